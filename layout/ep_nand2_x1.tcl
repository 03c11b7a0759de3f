source [file join [file dirname [info script]] lib.tcl]

ep::begin ep_nand2_x1 5

# N STACK
ep::rect ndiff 0.335 0.51 2.065 1.31
set a_n [ep::gate n 0.74 0.51 1.31]
set b_n [ep::gate n 1.66 0.51 1.31]
set vss [ep::contact_column ndc 0.485 0.58 1.115]
set n_out [ep::contact_column ndc 1.915 0.58 1.115]

# P PAIR
ep::rect pdiff 0.335 3.81 2.065 4.53
set a_p [ep::gate p 0.74 3.81 4.53]
set b_p [ep::gate p 1.66 3.81 4.53]
set vdd_left [ep::contact_column pdc 0.485 3.945 4.46]
set p_out [ep::contact_column pdc 1.20 3.945 4.46]
set vdd_right [ep::contact_column pdc 1.915 3.945 4.46]

# SUPPLIES
ep::rect m1 0.13 0 0.565 [lindex $vss 1]
ep::inner_tie ptap 0.24
ep::rect m1 0.13 [lindex $vdd_left 0] 0.565 5.04
ep::inner_tie ntap 0.24
ep::rect m1 1.835 [lindex $vdd_right 0] 2.27 5.04
ep::inner_tie ntap 2.16

# PINS
set bottom [lindex $n_out 0]
ep::rect m1 1.09 $bottom 1.995 [expr {$bottom + 0.22}]
ep::pin A 1 [expr {[lindex $a_n 1] - 0.13}] [expr {[lindex $a_p 1] + 0.13}] input
ep::pin B 3 [expr {[lindex $b_n 1] - 0.13}] [expr {[lindex $b_p 1] + 0.13}] input
ep::pin Y 2 $bottom [lindex $p_out 1] output

ep::finish {A B Y VDD VSS}
