* ideal_inv with the model of its pull-up left out, so ngspice stops on the deck.
.subckt ideal_inv A Y VDD VSS
SUP VDD Y VDD A up
SDOWN Y VSS A VSS down
CINT Y VSS 2f
CIN A VSS 3f
RLEAK VDD leak 1meg
SLEAK leak VSS A VSS down
.model down sw vt=0.6 vh=0 ron=10k roff=1e15
.ends
