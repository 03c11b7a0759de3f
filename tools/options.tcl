# Option and value pairs over a dict of defaults; an unknown option or a missing value gives usage
proc parse_options {arguments defaults usage} {
    if {[llength $arguments] % 2} {
        error $usage
    }
    foreach {option value} $arguments {
        if {![dict exists $defaults $option]} {
            error $usage
        }
        dict set defaults $option $value
    }
    return $defaults
}
