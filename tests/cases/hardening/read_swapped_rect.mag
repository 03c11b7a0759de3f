magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797730848
<< checkpaint >>
rect -2073 -1542 2457 3092
rect -2025 -2036 2409 -1542
rect -2000 -2048 2384 -2036
<< nwell >>
rect -73 458 457 1092
<< nmos >>
rect 135 102 161 250
<< pmos >>
rect 135 682 161 906
<< ndiff >>
rect 67 219 135 250
rect 67 187 81 219
rect 113 187 135 219
rect 67 151 135 187
rect 67 119 81 151
rect 113 119 135 151
rect 67 102 135 119
rect 161 219 229 250
rect 161 187 183 219
rect 215 187 229 219
rect 161 151 229 187
rect 161 119 183 151
rect 215 119 229 151
rect 161 102 229 119
<< pdiff >>
rect 67 884 135 906
rect 67 852 81 884
rect 113 852 135 884
rect 67 816 135 852
rect 67 784 81 816
rect 113 784 135 816
rect 67 748 135 784
rect 67 716 81 748
rect 113 716 135 748
rect 67 682 135 716
rect 161 884 229 906
rect 161 852 183 884
rect 215 852 229 884
rect 161 816 229 852
rect 161 784 183 816
rect 215 784 229 816
rect 161 748 229 784
rect 161 716 183 748
rect 215 716 229 748
rect 161 682 229 716
<< ndiffc >>
rect 81 187 113 219
rect 81 119 113 151
rect 183 187 215 219
rect 183 119 215 151
<< pdiffc >>
rect 81 852 113 884
rect 81 784 113 816
rect 81 716 113 748
rect 183 852 215 884
rect 183 784 215 816
rect 183 716 215 748
<< ptapdiff >>
rect -25 396 409 410
rect -25 364 32 396
rect 64 364 409 396
rect -25 350 409 364
rect -25 36 25 350
rect 359 36 409 350
rect -25 16 409 36
rect -25 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 409 16
rect -25 -36 409 -16
<< ntapdiff >>
rect -25 1024 409 1044
rect -25 992 32 1024
rect 64 992 128 1024
rect 160 992 224 1024
rect 256 992 320 1024
rect 352 992 409 1024
rect -25 972 409 992
rect -25 566 25 972
rect 359 566 409 972
rect -25 552 409 566
rect -25 520 32 552
rect 64 520 409 552
rect -25 506 409 520
<< ptapdiffcont >>
rect 32 364 64 396
rect 64 -16 32 16
rect 128 -16 160 16
rect 224 -16 256 16
rect 320 -16 352 16
<< ntapdiffcont >>
rect 32 992 64 1024
rect 128 992 160 1024
rect 224 992 256 1024
rect 320 992 352 1024
rect 32 520 64 552
<< poly >>
rect 135 906 161 942
rect 135 668 161 682
rect 118 654 178 668
rect 118 622 132 654
rect 164 622 178 654
rect 118 608 178 622
rect 118 310 178 324
rect 118 278 132 310
rect 164 278 178 310
rect 118 264 178 278
rect 135 250 161 264
rect 135 66 161 102
<< polycont >>
rect 132 622 164 654
rect 132 278 164 310
<< metal1 >>
rect 0 1024 384 1056
rect 0 992 32 1024
rect 64 992 128 1024
rect 160 992 224 1024
rect 256 992 320 1024
rect 352 992 384 1024
rect 0 960 384 992
rect 26 884 113 960
rect 26 852 81 884
rect 26 816 113 852
rect 26 784 81 816
rect 26 748 113 784
rect 26 716 81 748
rect 26 706 113 716
rect 183 884 262 894
rect 215 852 262 884
rect 183 816 262 852
rect 215 784 262 816
rect 183 748 262 784
rect 215 716 262 748
rect 183 706 262 716
rect 26 552 70 706
rect 26 520 32 552
rect 64 520 70 552
rect 26 506 70 520
rect 122 654 166 664
rect 122 622 132 654
rect 164 622 166 654
rect 26 396 70 410
rect 26 364 32 396
rect 64 364 70 396
rect 26 229 70 364
rect 122 310 166 622
rect 122 278 132 310
rect 164 278 166 310
rect 122 268 166 278
rect 218 229 262 706
rect 26 219 113 229
rect 26 187 81 219
rect 26 151 113 187
rect 26 119 81 151
rect 26 48 113 119
rect 183 219 262 229
rect 215 187 262 219
rect 183 151 262 187
rect 215 119 262 151
rect 183 109 262 119
rect 0 16 384 48
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 384 16
rect 0 -48 384 -16
<< labels >>
rlabel metal1 0 -48 384 48 0 VSS
port 4 nsew ground bidirectional
rlabel metal1 0 960 384 1056 0 VDD
port 3 nsew power bidirectional
rlabel metal1 122 268 166 664 0 A
port 1 nsew signal input
rlabel metal1 218 109 262 894 0 Y
port 2 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 384 1008
string LEFclass CORE
string LEFsite ep_site
string LEFsymmetry X Y
<< end >>
