# Writes build/block/final.gds from the routed DEF and the cell layouts in build/mag
if {[catch {
    set design cdc_handshake
    set out    build/block
    foreach file [list $out/final.def build/mag] {
        if {![file exists $file]} {
            error "$file is missing"
        }
    }

    lef read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
    addpath build/mag
    foreach name $env(CELLS) {
        load $name -silent
    }

    load $design -silent
    def read $out/final.def
    select top cell
    expand
    gds write $out/final.gds

    # save renames the cell after the path it is given, so it comes after the GDS
    save $out/$design
} message]} {
    puts stderr "gds: $message"
    exit 1
}
quit -noprompt
