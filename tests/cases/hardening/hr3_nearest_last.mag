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
rect 280 166 340 180
rect 280 134 294 166
rect 326 134 340 166
rect 280 120 340 134
rect 500 166 560 180
rect 500 134 514 166
rect 546 134 560 166
rect 500 120 560 134
rect 750 166 810 180
rect 750 134 764 166
rect 796 134 810 166
rect 750 120 810 134
rect 940 166 1000 180
rect 940 134 954 166
rect 986 134 1000 166
rect 940 120 1000 134
<< ndiffc >>
rect 74 134 106 166
rect 294 134 326 166
rect 514 134 546 166
rect 764 134 796 166
rect 954 134 986 166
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
rect 64 240 556 280
rect 64 166 116 240
rect 64 134 74 166
rect 106 134 116 166
rect 64 124 116 134
rect 284 166 336 240
rect 284 134 294 166
rect 326 134 336 166
rect 284 124 336 134
rect 504 166 556 240
rect 504 134 514 166
rect 546 134 556 166
rect 504 124 556 134
rect 754 240 996 280
rect 754 166 806 240
rect 754 134 764 166
rect 796 134 806 166
rect 754 124 806 134
rect 944 166 996 240
rect 944 134 954 166
rect 986 134 996 166
rect 944 124 996 134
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
rlabel metal1 64 124 116 176 0 A
rlabel metal1 944 124 996 176 0 B
<< properties >>
string FIXED_BBOX 0 0 1152 1008
string LEFclass CORE
string LEFsite ep_site
string LEFsymmetry X Y
<< end >>
