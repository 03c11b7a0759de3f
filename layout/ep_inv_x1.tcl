source [file join [file dirname [info script]] lib.tcl]

ep::begin ep_inv_x1 4

# N FINGER
ep::rect ndiff 0.335 0.51 1.145 1.25
set n_pad [ep::gate n 0.74 0.51 1.25]
set vss [ep::contact_column ndc 0.485 0.58 1.115]
set n_out [ep::contact_column ndc 0.995 0.58 1.115]

# P FINGER
ep::rect pdiff 0.335 3.41 1.145 4.53
set p_pad [ep::gate p 0.74 3.41 4.53]
set vdd [ep::contact_column pdc 0.485 3.545 4.46]
set p_out [ep::contact_column pdc 0.995 3.545 4.46]

# SUPPLIES
ep::rect m1 0.13 0 0.565 [lindex $vss 1]
ep::inner_tie ptap 0.24
ep::rect m1 0.13 [lindex $vdd 0] 0.565 5.04
ep::inner_tie ntap 0.24

# PINS
ep::pin A 1 [expr {[lindex $n_pad 1] - 0.13}] [expr {[lindex $p_pad 1] + 0.13}] input
ep::rect m1 0.915 [lindex $n_out 0] 1.31 [lindex $n_out 1]
ep::rect m1 0.915 [lindex $p_out 0] 1.31 [lindex $p_out 1]
ep::pin Y 2 [lindex $n_out 0] [lindex $p_out 1] output

ep::finish {A Y VDD VSS}
