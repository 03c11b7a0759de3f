# Writes one LEF abstract per cell of $CELLS from build/mag into build/lef
if {[catch {
    file mkdir build/lef
    foreach name $env(CELLS) {
        if {![file exists build/mag/$name.mag]} {
            error "build/mag/$name.mag is missing"
        }
        load build/mag/$name -silent
        lef write build/lef/$name.lef -nomaster
    }
} message]} {
    puts stderr "lef: $message"
    exit 1
}
quit -noprompt
