source [file join [file dirname [info script]] lib.tcl]

ep::begin ep_tap 1 "CORE WELLTAP"

# One site, so the side segments of each ring merge into one column
ep::rect ptap -0.125 -0.18 0.605 2.05
ep::rect ntap -0.125 2.53 0.605 5.22

ep::inner_tie ptap 0.24
ep::contact_column ptapc 0.24 0.26 1.64
ep::inner_tie ntap 0.24
ep::contact_column ntapc 0.24 2.94 4.78

ep::finish {VDD VSS}
