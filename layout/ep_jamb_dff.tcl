source [file join [file dirname [info script]] lib.tcl]

ep::begin ep_jamb_dff 50

# HEIGHTS
set n_pad 1.53              ;# gate contacts above the n fingers
set p_pad 3.05              ;# and below the p fingers
set tg 2.29                 ;# poly between the inner strips: B, and CKS in the slave
set tp1 3.05                ;# poly over the stacks: D, DN and CKN
set tp2 3.53
set tp3 4.01
set tp4 4.31                ;# CKN over the pair, 0.16 high
set r1 0.54                 ;# Metal1 under the slave's n fingers: SA
set r5a 4.11                ;# Metal1 over the slave's p fingers: CKS, then SB
set r5 4.45                 ;# Metal1 under the VDD rail: A
set bus_n 0.57              ;# poly under the slave's n fingers: CKD
set bus_p 4.31              ;# poly over the slave's p fingers: CKD

# D AND ITS INVERTER (MN3, MP3)
set l [ep::strip ndiff 0.81 1.31 0.485 {{c vss} {g d} {c dn}}]
set lp [ep::strip pdiff 3.27 4.02 0.485 {{c vdd 0 {3.45 3.95}} {g d} {c dn 0.255 {3.34 3.80}}}]
set x_d [dict get $l d]
ep::pad n $x_d 1.31
ep::pad p $x_d 3.27
ep::rect m1 0.13 0 0.565 [lindex [dict get $l vss.metal] 1]
ep::inner_tie ptap 0.24
ep::rect m1 0.13 [lindex [dict get $lp vdd.metal] 0] 0.565 5.04
ep::inner_tie ntap 0.24
ep::pin D 1 [expr {$n_pad - 0.13}] [expr {$p_pad + 0.13}] input
set x_dn [expr {$x_d + 0.63}]
ep::wire [list [dict get $l dn] 1.06 $x_dn 1.06 $x_dn $tp2]
ep::wire [list [dict get $lp dn] $tp2 $x_dn $tp2]
ep::poly_contact $x_dn $tp2

# RESET AND SET STACKS (MN10 to MN15, MN4 to MN9)
# The set stacks stand next to the pair, so that A and B run equally far. A contact whose
# Metal1 rises past a gate contact stands 0.34 from it.
set m [ep::strip ndiff 0.51 1.31 [expr {$x_dn + 0.34}] {
    {c b1} {g ckn1 0.34} {g dn2} {c vss1} {g dn3} {g ckn4} {c b2 0.34} {g ckn5 0.34}
    {g dn6} {c vss2} {g d7} {g ckn8} {c a1 0.34} {g ckn9 0.34} {g d10} {c vss3}
    {g d11} {g ckn12} {c a2 0.34}
}]
foreach {gate contact} {ckn1 1 dn2 1 dn3 0 ckn4 1 ckn5 0 dn6 1 d7 1 ckn8 1 ckn9 0 d10 1 d11 0 ckn12 1} {
    ep::pad n [dict get $m $gate] 1.31 $contact
}
foreach {left right} {dn2 dn3 ckn4 ckn5 ckn8 ckn9 d10 d11} {
    ep::bridge [dict get $m $left] [dict get $m $right] $n_pad
}
foreach name {vss1 vss2 vss3} {
    ep::vss_down [dict get $m $name]
}
foreach {gate track} [list ckn1 $tp3 dn2 $tp2 ckn4 $tp3 dn6 $tp2 d7 $tp1 ckn8 $tp3 d10 $tp1 ckn12 $tp3] {
    set x [dict get $m $gate]
    ep::wire [list $x $n_pad $x $track]
    ep::poly_contact $x $track
}
foreach name {a1 a2} {
    ep::wire [list [dict get $m $name] 1.0 [dict get $m $name] $r5]
}
foreach name {b1 b2} {
    set x [dict get $m $name]
    ep::wire [list $x 1.0 $x $tg]
    ep::poly_contact $x $tg
}
ep::bridge [expr {$x_d - 0.15}] [expr {[dict get $m d10] + 0.15}] $tp1
ep::bridge $x_dn [expr {[dict get $m dn6] + 0.15}] $tp2

# CROSS-COUPLED PAIR (MN16, MN16B, MN17, MN17B; MP16 and MP17 as two 0.6 um fingers each)
# The pair's A and B diffusions stand 1.01 um apart (HR.3).
set pair {
    {c v1} {g b_1 0.34} {c a 0.34} {g b_2 0.34} {c v2 0.44} {g a_1 0.44} {c b 0.34}
    {g a_2 0.34} {c v3 0.34}
}
set xp [expr {[dict get $m a2] + 0.51}]
set pn [ep::strip ndiff 0.51 1.31 $xp $pair]
ep::strip pdiff 3.27 3.87 $xp $pair
foreach {gate contact} {b_1 1 b_2 0 a_1 1 a_2 0} {
    ep::pad n [dict get $pn $gate] 1.31 $contact
    ep::pad p [dict get $pn $gate] 3.27 $contact
}
foreach {left right} {b_1 b_2 a_1 a_2} {
    ep::bridge [dict get $pn $left] [dict get $pn $right] $n_pad
    ep::bridge [dict get $pn $left] [dict get $pn $right] $p_pad
}
foreach name {v1 v2 v3} {
    ep::vss_down [dict get $pn $name]
    ep::vdd_down [dict get $pn $name]
}
# B into the first inverter, A out of it, A into the second, B out of it
set x [dict get $pn b_1]
ep::wire [list $x $n_pad $x $p_pad]
ep::poly_contact $x $tg
set x [dict get $pn a]
ep::wire [list $x 1.0 $x $r5]
ep::node_label A $x 2.0
set x [dict get $pn a_1]
ep::wire [list $x $n_pad $x $r5]
set x [dict get $pn b]
ep::wire [list $x 1.0 $x 3.5]
ep::poly_contact $x $tg
ep::node_label B $x 1.9

# CKN: from the stacks' poly up over the pair's p fingers, and down again past them
set x_j [expr {$xp - 0.40}]
set x_k [expr {[dict get $pn v3] + 0.51}]
ep::bridge [expr {[dict get $m ckn1] - 0.15}] [expr {$x_j + 0.16}] $tp3
ep::rect poly $x_j $tp3 [expr {$x_j + 0.16}] [expr {$tp4 + 0.08}]
ep::bridge $x_j [expr {$x_k + 0.08}] $tp4 0.16
ep::rect poly [expr {$x_k - 0.15}] $tp3 [expr {$x_k + 0.15}] [expr {$tp4 + 0.08}]
ep::poly_contact $x_k $tp3

# CLOCKS: CKN and CKS inverters (MN0, MP0, MN1, MP1) on CK, and the pass gate (MN2, MP2)
# that is always on and gives CKD. The CK pin stands on the second inverter gate.
set xc [expr {[ep::track_at [expr {[dict get $pn v3] + 0.97 + 0.88}]] - 0.88}]
set clocks {{c ckn} {g ck1} {c mid} {g ck2 0.37} {c cks 0.37}}
set cn [ep::strip ndiff 0.51 1.31 $xc $clocks]
ep::strip pdiff 3.27 4.02 $xc [list {c ckn 0 {3.34 3.80}} {g ck1} {c mid 0.255 {3.34 3.80}} {g ck2 0.37} {c cks 0.37 {3.34 3.80}}]
set xt [expr {[dict get $cn cks] + 0.51}]
# The pass gate's n diffusion is on no supply, so it keeps 1.0 um from the NWell's
# nBuLay (NBL.e) and ends at 1.29
set tn [ep::strip ndiff 0.79 1.29 $xt {{c ck} {g gate 0.48} {c ckd 0.68}}]
set tpp [ep::strip pdiff 3.27 4.02 $xt {{c ck 0 {3.34 3.80}} {g gate 0.82} {c ckd 0.34 {3.34 3.80}}}]
ep::pad n [dict get $cn ck1] 1.31 0
ep::pad p [dict get $cn ck1] 3.27 0
ep::pad n [dict get $cn ck2] 1.31
ep::pad p [dict get $cn ck2] 3.27
foreach y [list $n_pad $p_pad] {
    ep::bridge [dict get $cn ck1] $xt $y
    ep::poly_contact $xt $y
}
ep::pin CK [expr {round(([dict get $cn ck2] - 0.24) / 0.48)}] [expr {$n_pad - 0.13}] [expr {$p_pad + 0.13}] input
set x [dict get $cn ckn]
ep::wire [list $x 1.0 $x $tp3 $x_k $tp3]
set x [dict get $cn mid]
ep::vss_down $x
ep::vdd_down $x
set x [dict get $cn cks]
ep::wire [list $x 1.0 $x $r5a]
ep::wire [list $xt 1.0 $xt 3.57]
# Pass gate: n gate to the inner ntap (VDD), p gate to the inner ptap (VSS)
set x [dict get $tn gate]
ep::pad n $x 1.29
ep::inner_contact ntap $x
ep::wire [list $x [expr {$n_pad - 0.02}] $x 2.68]
set x [dict get $tpp gate]
ep::pad p $x 3.27
ep::inner_contact ptap $x
ep::wire [list $x 1.9 $x $p_pad]
set x_ckd [dict get $tn ckd]
ep::wire [list $x_ckd $bus_n $x_ckd 3.57]
ep::poly_contact $x_ckd $bus_n h

# SLAVE: SA and SB are written by n stacks on CKD and p stacks on CKS while CK is high,
# and held by keepers on the opposite clocks (MN18 to MN25, MP18 to MP25). Each column
# has the same data net in both rows; the n gates on CKD reach the lower bus, the p gates
# on CKD the upper bus, and CKS runs on the poly between the inner strips.
set xs [expr {$x_ckd + 0.51}]
set half_a {{c v0} {g s1 0.34} {g s2} {c sa 0.34} {g s3 0.34} {g s4} {c v1 0.34}}
set sn [ep::strip ndiff 1.01 1.31 $xs $half_a]
ep::strip pdiff 3.27 3.87 $xs $half_a
set xg [expr {[dict get $sn v1] + 0.49}]
set half_b {{c v2} {g s5 0.34} {g s6} {c sb 0.34} {g s7 0.34} {g s8} {c v3 0.34}}
set sn [dict merge $sn [ep::strip ndiff 1.01 1.31 [expr {$xg + 0.49}] $half_b]]
ep::strip pdiff 3.27 3.87 [expr {$xg + 0.49}] $half_b
foreach gate {s1 s3 s4 s5 s6 s8} {
    ep::pad n [dict get $sn $gate] 1.31
}
foreach gate {s1 s2 s4 s5 s7 s8} {
    ep::pad p [dict get $sn $gate] 3.27
}
# CKD buses, joined in the gap between the two halves
foreach gate {s2 s7} {
    set x [dict get $sn $gate]
    ep::rect poly [expr {$x - 0.065}] [expr {$bus_n - 0.08}] [expr {$x + 0.065}] 1.01
}
foreach gate {s3 s6} {
    set x [dict get $sn $gate]
    ep::rect poly [expr {$x - 0.065}] 3.87 [expr {$x + 0.065}] [expr {$bus_p + 0.08}]
}
ep::bridge $x_ckd [dict get $sn s7] $bus_n 0.16
ep::bridge [dict get $sn s3] [dict get $sn s6] $bus_p 0.16
ep::rect poly [expr {$xg - 0.15}] [expr {$bus_n - 0.08}] [expr {$xg + 0.15}] 0.90
ep::poly_contact $xg 0.90 h
ep::rect poly [expr {$xg - 0.08}] 3.77 [expr {$xg + 0.08}] [expr {$bus_p + 0.08}]
ep::poly_contact $xg 3.77 h
ep::wire [list $xg 0.90 $xg 3.77]
# Data columns
set x [dict get $sn s1]
ep::wire [list $x $n_pad $x $p_pad]
ep::poly_contact $x $tg
set x [dict get $sn s4]
ep::wire [list $x $n_pad $x $r5a]
set x [dict get $sn s5]
ep::wire [list $x $r1 $x $p_pad]
set x [dict get $sn s8]
ep::wire [list $x $n_pad $x $r5]
set x [dict get $sn sa]
ep::wire [list $x $r1 $x 3.57]
ep::node_label SA $x 2.0
set x [dict get $sn sb]
ep::wire [list $x 1.1 $x $r5a]
ep::node_label SB $x 2.0
# CKS stubs to the poly between the strips
foreach {gate from} [list s2 $r5a s3 $n_pad s6 $n_pad s7 $p_pad] {
    set x [dict get $sn $gate]
    ep::wire [list $x $from $x $tg]
    ep::poly_contact $x $tg
}
ep::vss_down [dict get $sn v0]
ep::vdd_down [dict get $sn v0]
foreach name {v1 v2} {
    ep::vss_up [dict get $sn $name]
    ep::vdd_down [dict get $sn $name]
}
ep::vss_up [dict get $sn v3]
ep::vdd_up [dict get $sn v3]

# OUTPUT (MN26, MP26)
set xo [expr {[ep::track_at [expr {[dict get $sn v3] + 0.51 + 0.34 + 0.48}]] - 0.48 - 0.34}]
set on [ep::strip ndiff 0.57 1.31 $xo {{c vss 0 {0.85 1.24}} {g sa 0.34} {c q 0.34}}]
set op [ep::strip pdiff 3.27 4.39 $xo {{c vdd} {g sa 0.34} {c q 0.34}}]
set x [dict get $on sa]
ep::pad n $x 1.31
ep::pad p $x 3.27
ep::wire [list $x $r1 $x $p_pad]
ep::vss_up $xo
ep::vdd_up $xo
set x_q [expr {$x + 0.48}]
foreach places [list $on $op] {
    lassign [dict get $places q.metal] low high
    ep::rect m1 [expr {[dict get $places q] - 0.08}] $low [expr {$x_q + 0.11}] $high
}
ep::pin Q [expr {round(($x_q - 0.24) / 0.48)}] 0.92 3.98 output

# LONG TRACKS
ep::wire [list [dict get $m a1] $r5 [dict get $sn s8] $r5]
ep::bridge [expr {[dict get $m b1] - 0.15}] [expr {[dict get $sn s1] + 0.15}] $tg 0.16
ep::bridge [expr {[dict get $sn s2] - 0.15}] [expr {[dict get $sn s7] + 0.15}] $tg 0.16
ep::wire [list [dict get $cn cks] $r5a [dict get $sn s2] $r5a]
ep::wire [list [dict get $sn s4] $r5a [dict get $sn sb] $r5a]
ep::wire [list [dict get $sn sa] $r1 [dict get $on sa] $r1]

ep::finish {D CK Q VDD VSS}
