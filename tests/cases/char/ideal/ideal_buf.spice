* Switch-level buffer whose figures can be worked out by hand at 1.2 V.
* The pull-up (5 kohm) closes when A is above 0.6 V and the pull-down (10 kohm) when it is below.
* A leak of 1 Mohm from VDD to VSS conducts only while A is low.
.subckt ideal_buf A Y VDD VSS
SUP VDD Y A VSS up
SDOWN Y VSS VDD A down
CINT Y VSS 2f
CIN A VSS 3f
RLEAK VDD leak 1meg
SLEAK leak VSS VDD A down
.model up sw vt=0.6 vh=0 ron=5k roff=1e15
.model down sw vt=0.6 vh=0 ron=10k roff=1e15
.ends
