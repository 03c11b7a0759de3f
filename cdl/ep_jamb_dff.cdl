.SUBCKT ep_jamb_dff D CK Q VDD VSS
*.PININFO D:I CK:I Q:O VDD:B VSS:B
* CLOCKS: CKN closes the master; CKS and CKD open the slave, CKD through a pass gate that is
* always on, so both slave clocks are one stage from CK and both Q edges see three stages
MN0 CKN CK VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
MP0 CKN CK VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MN1 CKS CK VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
MP1 CKS CK VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MN2 CK VDD CKD VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP2 CK VSS CKD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
* DATA
MN3 DN D VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP3 DN D VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
* MASTER SET, three stacks with the clock device next to A
MN4 A CKN S1 VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
MN5 S1 D VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
MN6 A CKN S2 VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
MN7 S2 D VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
MN8 A CKN S3 VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
MN9 S3 D VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
* MASTER RESET
MN10 B CKN R1 VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
MN11 R1 DN VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
MN12 B CKN R2 VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
MN13 R2 DN VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
MN14 B CKN R3 VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
MN15 R3 DN VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
* MASTER PAIR
MN16 A B VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
MN16B A B VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
MN16C A B VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
MP16 A B VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=1 m=1
MN17 B A VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
MN17B B A VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
MN17C B A VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
MP17 B A VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=1 m=1
* SLAVE DRIVERS: SA = !B and SB = !A while CK is high
MN18 SA CKD SA1 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN19 SA1 B VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MP18 SA CKS SA2 VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MP19 SA2 B VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MN20 SB CKD SB1 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN21 SB1 A VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MP20 SB CKS SB2 VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MP21 SB2 A VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
* SLAVE KEEPERS: SA = !SB and SB = !SA while CK is low
MN22 SA CKS KA1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN23 KA1 SB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP22 SA CKD KA2 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
MP23 KA2 SB VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
MN24 SB CKS KB1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN25 KB1 SA VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP24 SB CKD KB2 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
MP25 KB2 SA VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
* OUTPUT
MN26 Q SA VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
MP26 Q SA VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
