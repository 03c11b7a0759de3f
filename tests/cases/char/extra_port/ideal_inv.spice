* ideal_inv with its pull-up fed from a port VNW that the cell table does not know.
.subckt ideal_inv A Y VDD VSS VNW
SUP VNW Y VDD A up
SDOWN Y VSS A VSS down
CINT Y VSS 2f
CIN A VSS 3f
RLEAK VDD leak 1meg
SLEAK leak VSS A VSS down
.model up sw vt=0.6 vh=0 ron=5k roff=1e15
.model down sw vt=0.6 vh=0 ron=10k roff=1e15
.ends
