magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797738027
<< checkpaint >>
rect -2073 -1542 3033 3092
rect -2025 -2036 2985 -1542
rect -2000 -2048 2960 -2036
<< nwell >>
rect -73 458 1033 1092
<< ndiff >>
rect 200 166 260 180
rect 200 134 214 166
rect 246 134 260 166
rect 200 120 260 134
rect 460 166 520 180
rect 460 134 474 166
rect 506 134 520 166
rect 460 120 520 134
<< ndiffc >>
rect 214 134 246 166
rect 474 134 506 166
<< ptapdiff >>
rect -25 350 985 410
rect -25 36 25 350
rect 935 36 985 350
rect -25 16 985 36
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
rect 928 -16 985 16
rect -25 -36 985 -16
<< ntapdiff >>
rect -25 1024 985 1044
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
rect 928 992 985 1024
rect -25 972 985 992
rect -25 566 25 972
rect 935 566 985 972
rect -25 506 985 566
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
<< metal1 >>
rect 0 1024 960 1056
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
rect 928 992 960 1024
rect 0 960 960 992
rect 204 166 256 176
rect 204 134 214 166
rect 246 134 256 166
rect 204 124 256 134
rect 464 166 516 176
rect 464 134 474 166
rect 506 134 516 166
rect 464 124 516 134
rect 0 16 960 48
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
rect 928 -16 960 16
rect 0 -48 960 -16
<< via1 >>
rect 214 134 246 166
<< metal2 >>
rect 210 166 250 170
rect 210 134 214 166
rect 246 134 250 166
rect 210 130 250 134
<< labels >>
rlabel metal1 0 -48 960 48 0 VSS
port 1 nsew ground bidirectional
rlabel metal1 0 960 960 1056 0 VDD
port 2 nsew power bidirectional
rlabel metal1 464 124 516 176 0 B
rlabel metal2 210 130 250 170 0 A
<< properties >>
string FIXED_BBOX 0 0 960 1008
string LEFclass CORE
string LEFsite ep_site
string LEFsymmetry X Y
<< end >>
