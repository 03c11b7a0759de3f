# Mismatch of two positive figures in % of their mean
proc mismatch_pct {first second} {
    foreach value [list $first $second] {
        if {![string is double -strict $value] || $value <= 0} {
            error "'$value' is not a positive number"
        }
    }
    return [expr {100.0 * abs($first - $second) / (($first + $second) / 2.0)}]
}
