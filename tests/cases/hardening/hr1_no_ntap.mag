magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797730848
<< checkpaint >>
rect -2073 -1542 2169 3092
rect -2025 -2036 2121 -1542
rect -2000 -2048 2096 -2036
<< nwell >>
rect -73 458 169 1092
<< ptapdiff >>
rect -25 396 121 410
rect -25 364 32 396
rect 64 364 121 396
rect -25 308 121 364
rect -25 276 32 308
rect 64 276 121 308
rect -25 240 121 276
rect -25 208 32 240
rect 64 208 121 240
rect -25 172 121 208
rect -25 140 32 172
rect 64 140 121 172
rect -25 104 121 140
rect -25 72 32 104
rect 64 72 121 104
rect -25 16 121 72
rect -25 -16 32 16
rect 64 -16 121 16
rect -25 -36 121 -16
<< ptapdiffcont >>
rect 32 364 64 396
rect 32 276 64 308
rect 32 208 64 240
rect 32 140 64 172
rect 32 72 64 104
rect 32 -16 64 16
<< metal1 >>
rect 0 960 96 1056
rect 26 506 70 960
rect 26 396 70 410
rect 26 364 32 396
rect 64 364 70 396
rect 26 308 70 364
rect 26 276 32 308
rect 64 276 70 308
rect 26 240 70 276
rect 26 208 32 240
rect 64 208 70 240
rect 26 172 70 208
rect 26 140 32 172
rect 64 140 70 172
rect 26 104 70 140
rect 26 72 32 104
rect 64 72 70 104
rect 26 48 70 72
rect 0 16 96 48
rect 0 -16 32 16
rect 64 -16 96 16
rect 0 -48 96 -16
<< labels >>
rlabel metal1 0 -48 96 48 0 VSS
port 2 nsew ground bidirectional
rlabel metal1 0 960 96 1056 0 VDD
port 1 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 96 1008
string LEFclass CORE WELLTAP
string LEFsite ep_site
string LEFsymmetry X Y
<< end >>
