magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797738027
<< checkpaint >>
rect -2073 -1542 3225 3092
rect -2025 -2036 3177 -1542
rect -2000 -2048 3152 -2036
<< nwell >>
rect -73 458 1225 1092
<< ndiff >>
rect 60 166 120 180
rect 60 134 74 166
rect 106 134 120 166
rect 60 120 120 134
rect 200 166 260 180
rect 200 134 214 166
rect 246 134 260 166
rect 200 120 260 134
rect 450 166 510 180
rect 450 134 464 166
rect 496 134 510 166
rect 450 120 510 134
rect 660 166 720 180
rect 660 134 674 166
rect 706 134 720 166
rect 660 120 720 134
rect 880 166 940 180
rect 880 134 894 166
rect 926 134 940 166
rect 880 120 940 134
<< ndiffc >>
rect 74 134 106 166
rect 214 134 246 166
rect 464 134 496 166
rect 674 134 706 166
rect 894 134 926 166
<< ptapdiff >>
rect -25 350 1177 410
rect -25 36 25 350
rect 1127 36 1177 350
rect -25 16 1177 36
rect -25 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 512 16
rect 544 -16 608 16
rect 640 -16 704 16
rect 736 -16 800 16
rect 832 -16 896 16
rect 928 -16 992 16
rect 1024 -16 1088 16
rect 1120 -16 1177 16
rect -25 -36 1177 -16
<< ntapdiff >>
rect -25 1024 1177 1044
rect -25 992 32 1024
rect 64 992 128 1024
rect 160 992 224 1024
rect 256 992 320 1024
rect 352 992 416 1024
rect 448 992 512 1024
rect 544 992 608 1024
rect 640 992 704 1024
rect 736 992 800 1024
rect 832 992 896 1024
rect 928 992 992 1024
rect 1024 992 1088 1024
rect 1120 992 1177 1024
rect -25 972 1177 992
rect -25 566 25 972
rect 1127 566 1177 972
rect -25 506 1177 566
<< ptapdiffcont >>
rect 32 -16 64 16
rect 128 -16 160 16
rect 224 -16 256 16
rect 320 -16 352 16
rect 416 -16 448 16
rect 512 -16 544 16
rect 608 -16 640 16
rect 704 -16 736 16
rect 800 -16 832 16
rect 896 -16 928 16
rect 992 -16 1024 16
rect 1088 -16 1120 16
<< ntapdiffcont >>
rect 32 992 64 1024
rect 128 992 160 1024
rect 224 992 256 1024
rect 320 992 352 1024
rect 416 992 448 1024
rect 512 992 544 1024
rect 608 992 640 1024
rect 704 992 736 1024
rect 800 992 832 1024
rect 896 992 928 1024
rect 992 992 1024 1024
rect 1088 992 1120 1024
<< metal1 >>
rect 0 1024 1152 1056
rect 0 992 32 1024
rect 64 992 128 1024
rect 160 992 224 1024
rect 256 992 320 1024
rect 352 992 416 1024
rect 448 992 512 1024
rect 544 992 608 1024
rect 640 992 704 1024
rect 736 992 800 1024
rect 832 992 896 1024
rect 928 992 992 1024
rect 1024 992 1088 1024
rect 1120 992 1152 1024
rect 0 960 1152 992
rect 64 240 256 280
rect 64 166 116 240
rect 64 134 74 166
rect 106 134 116 166
rect 64 124 116 134
rect 204 166 256 240
rect 204 134 214 166
rect 246 134 256 166
rect 204 124 256 134
rect 454 240 936 280
rect 454 166 506 240
rect 454 134 464 166
rect 496 134 506 166
rect 454 124 506 134
rect 664 166 716 240
rect 664 134 674 166
rect 706 134 716 166
rect 664 124 716 134
rect 884 166 936 240
rect 884 134 894 166
rect 926 134 936 166
rect 884 124 936 134
rect 0 16 1152 48
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 512 16
rect 544 -16 608 16
rect 640 -16 704 16
rect 736 -16 800 16
rect 832 -16 896 16
rect 928 -16 992 16
rect 1024 -16 1088 16
rect 1120 -16 1152 16
rect 0 -48 1152 -16
<< labels >>
rlabel metal1 0 -48 1152 48 0 VSS
port 1 nsew ground bidirectional
rlabel metal1 0 960 1152 1056 0 VDD
port 2 nsew power bidirectional
rlabel metal1 64 124 116 176 0 B
rlabel metal1 884 124 936 176 0 A
<< properties >>
string FIXED_BBOX 0 0 1152 1008
string LEFclass CORE
string LEFsite ep_site
string LEFsymmetry X Y
<< end >>
