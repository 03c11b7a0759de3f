# The product's cell table with the hardening test cells added. Cells left
# out on purpose: hr3_not_in_table and the read_ cases.
source [file join [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]] char cells.tcl]

namespace eval cells {
    foreach case {
        hr1_ptap_gap_5nm hr1_ntap_side_gap_5nm hr1_ptap_corner hr1_nmos_outside
        hr1_pmos_in_ptap_ring hr1_ptap_island hr1_tap_split hr1_no_ntap
        hr2_no_ptapc hr2_no_ntapc_last hr2_ptapc_right_5nm hr2_ntapc_down_5nm
        hr2_no_bbox hr2_bbox_off_site hr2_bbox_wide hr2_bbox_shifted
    } {
        dict set table $case {}
    }

    foreach case {
        hr3_gap_0p99 hr3_gap_1p00 hr3_diagonal_0p997 hr3_diagonal_1p004
        hr3_nearest_first hr3_nearest_last hr3_through_gate hr3_contact_edge
        hr3_no_diffusion hr3_one_net hr4_no_label hr4_label_metal2 hr4_label_off_metal
    } {
        dict set table $case {latches {{A B}} filters {}}
    }
    dict set table hr3_pairs_least_first {latches {{A B} {SA SB}} filters {}}
    dict set table hr3_pairs_least_last {latches {{A B} {SA SB}} filters {}}
    dict set table hr3_bad_latches {latches {{A}} filters {}}
    dict set table hr4_filters {latches {{A B}} filters {FA FB}}
    dict set table hr4_filter_unlabelled {latches {{A B}} filters {FA FB}}
}
