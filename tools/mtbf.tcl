#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] options.tcl]

namespace eval mtbf {
    variable usage "usage: mtbf.tcl -ta S -fclock HZ -tau S (-tw S | -flops N -overhead S ?-slack S?)\
?-tau_slave S -duty SHARE? ?-fdata HZ?"
}

proc mtbf::positive {name value} {
    if {![string is double -strict $value] || $value <= 0} {
        error "$name must be a positive number, got '$value'"
    }
    return [expr {double($value)}]
}

proc mtbf::not_negative {name value} {
    if {![string is double -strict $value] || $value < 0} {
        error "$name must be a number of at least zero, got '$value'"
    }
    return [expr {double($value)}]
}

# Resolving time of a chain of flops: n - 1 intervals of the period less setup and CK-to-Q,
# and the slack after the last flop only when it is stated
proc mtbf::waiting {flops period overhead {slack 0}} {
    if {![string is integer -strict $flops] || $flops < 1} {
        error "the number of flops must be a whole number of at least 1, got '$flops'"
    }
    set period [positive period $period]
    set overhead [not_negative overhead $overhead]
    set slack [not_negative slack $slack]
    if {$overhead >= $period} {
        error "setup and CK-to-Q ($overhead s) leave no time in a period of $period s"
    }
    return [expr {($flops - 1) * ($period - $overhead) + $slack}]
}

# exp(-T_w / tau) written as its exponent. With a slave tau, each interval resolves with the
# master's tau while CK is high (duty of the period) and with the slave's for the rest.
# Stated slack is counted at the greater tau.
proc mtbf::exponent {flops period overhead tau {tau_slave ""} {duty 0.5} {slack 0}} {
    set tau [positive tau $tau]
    set waiting [waiting $flops $period $overhead 0]
    set slack [not_negative slack $slack]
    if {$tau_slave eq ""} {
        return [expr {($waiting + $slack) / $tau}]
    }
    set tau_slave [positive tau_slave $tau_slave]
    set duty [positive duty $duty]
    if {$duty >= 1} {
        error "duty must be under 1, got '$duty'"
    }
    set interval [expr {$period - $overhead}]
    set high [expr {min($interval, $duty * $period)}]
    set low [expr {$interval - $high}]
    return [expr {($flops - 1) * ($high / $tau + $low / $tau_slave) + $slack / max($tau, $tau_slave)}]
}

# P_sf = t_a * f_clock * exp(-T_w / tau)
proc mtbf::failure {ta fclock exponent} {
    set ta [positive t_a $ta]
    set fclock [positive f_clock $fclock]
    set exponent [not_negative exponent $exponent]
    return [expr {$ta * $fclock * exp(-$exponent)}]
}

# MTBF = 1 / (f_data * P_sf), in s
proc mtbf::mtbf {fdata failure} {
    set fdata [positive f_data $fdata]
    set failure [positive P_sf $failure]
    return [expr {1.0 / ($fdata * $failure)}]
}

proc mtbf::main {arguments} {
    variable usage
    set defaults [dict create -ta "" -fclock "" -tau "" -tw "" -flops "" -overhead "" -slack 0 \
        -tau_slave "" -duty 0.5 -fdata ""]
    set options [parse_options $arguments $defaults $usage]
    foreach option {-ta -fclock -tau} {
        if {[dict get $options $option] eq ""} {
            error "$option is missing; $usage"
        }
    }
    dict with options {}
    set fclock [positive f_clock ${-fclock}]
    if {${-tw} ne ""} {
        if {${-flops} ne "" || ${-tau_slave} ne ""} {
            error "-tw is given whole, so -flops and -tau_slave cannot be; $usage"
        }
        set exponent [expr {[not_negative T_w ${-tw}] / [positive tau ${-tau}]}]
    } elseif {${-flops} ne "" && ${-overhead} ne ""} {
        set exponent [exponent ${-flops} [expr {1.0 / $fclock}] ${-overhead} ${-tau} ${-tau_slave} ${-duty} ${-slack}]
    } else {
        error "give -tw, or -flops with -overhead; $usage"
    }
    set failure [failure ${-ta} $fclock $exponent]
    puts [format "exponent = %.6g" $exponent]
    puts [format "psf = %.6g" $failure]
    if {${-fdata} ne ""} {
        puts [format "mtbf_s = %.6g" [mtbf ${-fdata} $failure]]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {mtbf::main $::argv} message]} {
        puts stderr "mtbf.tcl: $message"
        exit 1
    }
}
