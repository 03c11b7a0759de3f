source [file join [file dirname [info script]] lib.tcl]

ep::begin ep_jamb_dff 54

# HEIGHTS
set n_pad 1.53              ;# gate contacts above the n fingers
set p_pad 3.05              ;# and below the p fingers
set tg 2.29                 ;# poly between the inner strips: B, A, then CKS
set bus_n 0.47              ;# poly under the slave's n fingers: CKD
set lane_sa 0.54            ;# Metal1 under the slave's n fingers: SA
set lane_low 3.53           ;# poly over the stacks: DN, then B
set lane_d 4.01             ;# poly over the set stacks: D
set stub 3.77               ;# contacts of the upper buses, in gaps between strips
set lane_sb 4.11            ;# Metal1 over the slave's p fingers: SB
set bus_p 4.31              ;# poly over the slave's p fingers: CKS, then CKD
set lane_dh 4.46            ;# poly over the reset half: D
set lane_ckn 4.45           ;# Metal1 under the VDD rail: CKN

# One half of the master from its first VSS contact at x0: three stacks whose clock
# devices drain into the node (n0, n1), the node's inverter with three n fingers (g3, g2,
# g1 on the other node) and its p device as two fingers, and the node's drain n2 through
# both rows. The data gates reach a lane at y_data. Returns the n and p strips.
proc half {x0 y_data node} {
    global n_pad p_pad tg lane_ckn
    set n [ep::strip ndiff 0.51 1.31 $x0 {
        {c v0} {g data1} {g ckn1} {c n0} {g ckn2 0.34} {g data2} {c v1} {g data3} {g ckn3}
        {c n1 0.34} {g g3} {c v2} {g g2} {c n2} {g g1} {c v3}
    }]
    set p [ep::strip pdiff 3.27 4.02 [dict get $n v2] {{c vl} {g g2} {c n2} {g g1} {c vr}}]
    foreach gate {data1 data2 data3 ckn1 ckn2 ckn3 g3 g2 g1} contact {1 0 0 0 1 1 0 0 0} {
        ep::pad n [dict get $n $gate] 1.31 $contact
    }
    foreach {left right} {ckn1 ckn2 data2 data3 g3 g2 g2 g1} {
        ep::bridge [dict get $n $left] [dict get $n $right] $n_pad
    }
    foreach name {v0 v1 v2 v3} {
        ep::vss_down [dict get $n $name]
    }
    foreach name {vl vr} {
        ep::vdd_down [dict get $p $name]
    }
    # Data gates to their lane, CKN gates to the rail lane
    ep::poly_contact [dict get $n v1] $n_pad
    foreach x [list [dict get $n data1] [dict get $n v1]] {
        ep::wire [list $x $n_pad $x $y_data]
        ep::poly_contact $x $y_data
    }
    foreach gate {ckn2 ckn3} {
        set x [dict get $n $gate]
        ep::wire [list $x $n_pad $x $lane_ckn]
    }
    # Stack contacts to the poly between the strips, offset from the CKN columns
    foreach {name side} {n0 -1 n1 1} {
        set x [dict get $n $name]
        set xj [expr {$x + $side * 0.15}]
        ep::wire [list $x 1.0 $x 1.2 $xj 1.2 $xj $tg]
        ep::poly_contact $xj $tg
    }
    set x [dict get $n n2]
    ep::wire [list $x 1.0 $x 3.5]
    ep::poly_contact $x $tg
    ep::node_label $node $x 1.9
    return [list $n $p]
}

# D AND ITS INVERTER (MN3, MP3)
set l [ep::strip ndiff 0.81 1.31 0.485 {{c vss} {g d} {c dn}}]
set lp [ep::strip pdiff 3.27 4.02 0.485 {{c vdd 0 {3.45 3.95}} {g d} {c dn 0.255 {3.34 3.80}}}]
set x_d [dict get $l d]
ep::pad n $x_d 1.31
ep::pad p $x_d 3.27
ep::rect poly [expr {$x_d - 0.065}] 4.02 [expr {$x_d + 0.065}] [expr {$lane_dh + 0.08}]
ep::rect m1 0.13 0 0.565 [lindex [dict get $l vss.metal] 1]
ep::inner_tie ptap 0.24
ep::rect m1 0.13 [lindex [dict get $lp vdd.metal] 0] 0.565 5.04
ep::inner_tie ntap 0.24
ep::pin D 1 [expr {$n_pad - 0.13}] [expr {$p_pad + 0.13}] input
set x_dn [expr {$x_d + 0.63}]
ep::wire [list [dict get $l dn] 1.06 $x_dn 1.06 $x_dn $lane_low]
ep::wire [list [dict get $lp dn] $lane_low $x_dn $lane_low]
ep::poly_contact $x_dn $lane_low

# RESET HALF: three reset stacks (MN10 to MN15), then the n devices of the inverter
# that drives B (MN17, MN17B, MN17C) and its p device (MP17) as two fingers
lassign [half [expr {$x_dn + 0.34}] $lane_low B] bh bp
foreach gate {g2 g1} {
    ep::pad p [dict get $bp $gate] 3.27 0
}
ep::bridge [dict get $bp g2] [dict get $bp g1] $p_pad
ep::bridge [expr {$x_dn - 0.15}] [expr {[dict get $bh v1] + 0.15}] $lane_low 0.16

# CROSSING: the gates on A leave the reset half on both pad rows and meet A's poly between
# the strips in the gap. B's poly between the strips climbs to the low lane there and runs
# over the set stacks to the gates on B, away from A.
set x_b [expr {[dict get $bp vr] + 0.39}]
set x_a [expr {$x_b + 0.64}]
ep::bridge [dict get $bh g1] $x_a $n_pad
ep::bridge [dict get $bp g1] $x_a $p_pad 0.16
foreach y [list $n_pad $tg $p_pad] {
    ep::poly_contact $x_a $y
}
ep::wire [list $x_a $n_pad $x_a $p_pad]
ep::poly_contact $x_b $tg
ep::poly_contact $x_b $lane_low
ep::wire [list $x_b $tg $x_b $lane_low]
ep::bridge [expr {[dict get $bh n0] - 0.15}] [expr {$x_b + 0.15}] $tg 0.16

# SET HALF: three set stacks (MN4 to MN9), then the n devices of the inverter that
# drives A (MN16, MN16B, MN16C) and its p device (MP16) as two fingers
lassign [half [expr {$x_a + 0.39}] $lane_d A] ah ap
set ap [dict merge $ap [ep::strip pdiff 3.27 3.72 [dict get $ap vr] {
    {c vr 0 {3.34 3.95}} {g b19 0.44} {g cks1} {c sa 0.34}
}]]
foreach gate {g2 g1 b19} contact {0 0 1} {
    ep::pad p [dict get $ap $gate] 3.27 $contact
}
ep::bridge [dict get $ap g2] [dict get $ap b19] $p_pad
# B from the gap to the gates, dropping to the pad row before the p fingers
set x_drop [expr {[dict get $ap vl] - 0.30}]
ep::bridge [expr {$x_b - 0.15}] [expr {$x_drop + 0.08}] $lane_low 0.16
ep::rect poly [expr {$x_drop - 0.08}] [expr {$p_pad - 0.08}] [expr {$x_drop + 0.08}] [expr {$lane_low + 0.08}]
ep::bridge [expr {$x_drop - 0.08}] [dict get $ap g2] $p_pad 0.16
# D drops from the upper bus to its own lane in the gap
ep::bridge [expr {$x_d - 0.065}] [expr {$x_b + 0.08}] $lane_dh 0.16
ep::rect poly [expr {$x_b - 0.08}] [expr {$lane_d - 0.08}] [expr {$x_b + 0.08}] [expr {$lane_dh + 0.08}]
ep::bridge [expr {$x_b - 0.08}] [expr {[dict get $ah v1] + 0.15}] $lane_d 0.16

# SLAVE INPUTS (MN18 to MN21, MP18 to MP21): SA is written from B beside the set half,
# SB from A beside it. The n devices on CKD reach the lower bus, the p devices on CKS
# the upper bus.
set x_v3 [dict get $ah v3]
set s1 [ep::strip ndiff 0.91 1.31 $x_v3 {{c v 0 {0.58 1.24}} {g b19 0.44} {g ckd1} {c sa 0.34}}]
set x_sa [dict get $s1 sa]
set s2 [ep::strip ndiff 0.91 1.31 [expr {$x_sa + 0.51}] {{c v} {g a21 0.44} {g ckd2} {c sb 0.34}}]
set s2p [ep::strip pdiff 3.27 3.72 [dict get $s2 v] {{c v} {g a21 0.44} {g cks2} {c sb 0.34}}]
set x_sb [dict get $s2 sb]
ep::pad n [dict get $s1 b19] 1.31
ep::bridge [dict get $ah g1] [dict get $s1 b19] $n_pad
set x [dict get $s1 b19]
ep::wire [list $x $n_pad $x $p_pad]
ep::pad n [dict get $s2 a21] 1.31
ep::pad p [dict get $s2p a21] 3.27
ep::vss_up [dict get $s2 v]
ep::vdd_down [dict get $s2p v]
set x [dict get $s2 a21]
ep::wire [list $x $n_pad $x $p_pad]
ep::poly_contact $x $tg
ep::bridge [expr {$x_a - 0.15}] [expr {$x + 0.15}] $tg 0.16
foreach x [list [dict get $s1 ckd1] [dict get $s2 ckd2]] {
    ep::rect poly [expr {$x - 0.065}] [expr {$bus_n - 0.08}] [expr {$x + 0.065}] 0.91
}
# The p devices on CKS are 0.75 wide and those on A and B 0.45; the diffusion steps
# between the two gates
foreach x [list [dict get $ap cks1] [dict get $s2p cks2]] {
    ep::rect poly [expr {$x - 0.065}] 3.72 [expr {$x + 0.065}] [expr {$bus_p + 0.08}]
    ep::rect pdiff [expr {$x - 0.32}] 3.72 [expr {$x + 0.49}] 4.02
}
ep::wire [list $x_sa $lane_sa $x_sa 3.5]
ep::node_label SA $x_sa 2.0
ep::wire [list $x_sb 1.1 $x_sb $lane_sb]
ep::node_label SB $x_sb 2.0
# CKS from the upper bus down to the poly between the strips
set x_cks [expr {$x_sb + 0.39}]
ep::bridge [dict get $ap cks1] [expr {$x_cks + 0.08}] $bus_p 0.16
ep::stub $x_cks $bus_p $stub $tg
ep::poly_contact $x_cks $tg

# SLAVE KEEPERS (MN22 to MN25, MP22 to MP25): n devices on CKS, p devices on CKD
set kn [ep::strip ndiff 1.01 1.31 [expr {$x_cks + 0.39}] {
    {c sb} {g k1 0.34} {g k2} {c v 0.34} {g k4 0.34} {g k5} {c sa 0.40}
}]
set kp [ep::strip pdiff 3.27 3.87 [dict get $kn sb] {
    {c sb} {g k1 0.34} {g k2} {c v 0.34} {g k4 0.34} {g k5} {c sa 0.40}
}]
foreach gate {k1 k2 k4 k5} {
    ep::pad n [dict get $kn $gate] 1.31
}
foreach gate {k2 k4} {
    ep::pad p [dict get $kp $gate] 3.27
}
ep::vss_up [dict get $kn v]
ep::vdd_down [dict get $kp v]
foreach gate {k1 k5} {
    set x [dict get $kn $gate]
    ep::wire [list $x $n_pad $x $tg]
    ep::poly_contact $x $tg
    ep::rect poly [expr {$x - 0.065}] 3.87 [expr {$x + 0.065}] [expr {$bus_p + 0.08}]
}
set x [dict get $kn k2]
ep::wire [list $x $lane_sa $x $p_pad]
set x [dict get $kn k4]
ep::wire [list $x $n_pad $x $lane_sb]
set x [dict get $kn sb]
ep::wire [list $x 1.1 $x $lane_sb]
set x_sak [dict get $kn sa]
ep::wire [list $x_sak $lane_sa $x_sak 3.5]
ep::poly_contact $x_sak $p_pad
ep::wire [list $x_sa $lane_sa $x_sak $lane_sa]
ep::wire [list $x_sb $lane_sb [dict get $kn k4] $lane_sb]

# CKD: lower bus up to the upper bus in the gap after the keepers
set x_ckd [expr {$x_sak + 0.39}]
ep::bridge [expr {[dict get $s1 ckd1] - 0.065}] [expr {$x_ckd + 0.08}] $bus_n 0.16
ep::poly_contact $x_ckd 0.57 h
ep::stub $x_ckd $bus_p $stub 0.57

# OUTPUT (MN26; MP26 as two fingers)
set xo [expr {[ep::track_at [expr {$x_ckd + 0.39 + 0.74}]] - 0.74}]
set on [ep::strip ndiff 0.51 1.31 $xo {{c v 0 {0.85 1.24}} {g sa 0.34} {c q 0.40}}]
set op [ep::strip pdiff 3.27 3.83 $xo {{c v} {g sa1 0.34} {c q 0.40} {g sa2} {c v2}}]
ep::pad n [dict get $on sa] 1.31
ep::pad p [dict get $op sa1] 3.27
ep::pad p [dict get $op sa2] 3.27 0
ep::bridge [dict get $op sa1] [dict get $op sa2] $p_pad
ep::bridge $x_sak [dict get $op sa1] $p_pad 0.16
set x [dict get $on sa]
ep::wire [list $x $n_pad $x $p_pad]
ep::vss_down $xo
ep::vdd_down $xo
ep::vdd_down [dict get $op v2]
set x_q [dict get $on q]
ep::pin Q [expr {round(($x_q - 0.24) / 0.48)}] 0.92 3.78 output

# CLOCKS: the pass gate (MN2, MP2) that is always on gives CKD; the inverters give
# CKS (MN1, MP1) and CKN (MN0, MP0)
set xt [expr {[dict get $op v2] + 0.78}]
ep::stub [expr {$xt - 0.39}] $bus_p $stub $stub
ep::bridge [expr {[dict get $kn k1] - 0.065}] [expr {$xt - 0.39 + 0.08}] $bus_p 0.16
# The pass gate's n diffusion is on no supply, so it keeps 1.0 um from the NWell's
# nBuLay (NBL.e) and ends at 1.29
set tn [ep::strip ndiff 0.79 1.29 $xt {{c ckd} {g gate 0.68} {c ck 0.48}}]
set tpp [ep::strip pdiff 3.27 4.02 $xt {{c ckd 0 {3.34 3.80}} {g gate 0.34} {c ck 0.82 {3.34 3.80}}}]
ep::wire [list [expr {$xt - 0.39}] $stub $xt $stub]
ep::wire [list $xt 1.0 $xt 3.57]
set x [dict get $tn gate]
ep::pad n $x 1.29
ep::inner_contact ntap $x
ep::wire [list $x [expr {$n_pad - 0.02}] $x 2.68]
set x [dict get $tpp gate]
ep::pad p $x 3.27
ep::inner_contact ptap $x
ep::wire [list $x 1.9 $x $p_pad]
set x_ck [dict get $tn ck]
ep::wire [list $x_ck 1.0 $x_ck 3.57]
ep::poly_contact $x_ck $n_pad

set xc [expr {[ep::track_at [expr {$x_ck + 0.51 + 0.91}]] - 0.91}]
set cn [ep::strip ndiff 0.51 1.31 $xc {{c cks} {g ck1} {c v} {g ck2 0.40} {c ckn 0.40}}]
ep::strip pdiff 3.27 4.02 $xc [list {c cks 0 {3.34 3.80}} {g ck1} {c v 0.255 {3.34 3.80}} {g ck2 0.40} {c ckn 0.40 {3.34 3.80}}]
foreach gate {ck1 ck2} contact {0 1} {
    ep::pad n [dict get $cn $gate] 1.31 $contact
    ep::pad p [dict get $cn $gate] 3.27 $contact
}
foreach y [list $n_pad $p_pad] {
    ep::bridge [dict get $cn ck1] [dict get $cn ck2] $y
}
ep::bridge $x_ck [dict get $cn ck1] $n_pad
set x [dict get $cn v]
ep::vss_down $x
ep::vdd_down $x
set x [dict get $cn cks]
ep::wire [list $x 1.0 $x 3.57]
ep::poly_contact $x $tg
ep::bridge [expr {$x_cks - 0.15}] [expr {$x + 0.15}] $tg 0.16
set x [dict get $cn ckn]
ep::wire [list $x 1.0 $x $lane_ckn]
ep::wire [list [dict get $bh ckn2] $lane_ckn $x $lane_ckn]
ep::pin CK [expr {round(([dict get $cn ck2] - 0.24) / 0.48)}] [expr {$n_pad - 0.13}] [expr {$p_pad + 0.13}] input

ep::finish {D CK Q VDD VSS}
