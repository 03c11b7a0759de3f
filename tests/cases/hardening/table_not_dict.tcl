namespace eval cells {
    variable table {ep_inv_x1 {latches {}} ep_tap}
}
