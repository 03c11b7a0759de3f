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
rect 32 -16 64 16
rect 128 -16 160 16
rect 224 -16 256 16
