# Builds every cell named in $CELLS into build/mag
if {[catch {
    foreach name $env(CELLS) {
        source [file join [file dirname [info script]] $name.tcl]
    }
} message]} {
    puts stderr "layout: $message"
    exit 1
}
quit -noprompt
