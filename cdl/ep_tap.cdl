.SUBCKT ep_tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
