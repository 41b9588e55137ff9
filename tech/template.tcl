namespace eval newt {}

namespace eval newt {
    variable template [dict create]

    # Row and site
    dict set template cell_height 3.78
    dict set template site_width 0.48
    dict set template site CoreSite

    # Router tracks
    # Copied from the ORFS platform's track script. Metal2 tracks repeat every
    # 0.42 um against 0.48 um sites, so a pin sees seven track offsets.
    dict set template tracks {
        metal1 {pitch 0.48 offset 0.0 direction horizontal}
        metal2 {pitch 0.42 offset 0.0 direction vertical}
    }

    # Rails
    dict set template rail_width 0.44
    dict set template vss_rail_y 0.0
    dict set template vdd_rail_y 3.78

    # Tap strips
    dict set template ptap {bottom -0.15 top 0.15}
    dict set template ntap {bottom 3.63 top 3.93}

    # Well and implant
    dict set template nwell {bottom 1.75 top 4.17 overhang 0.24}
    dict set template psd_tap {bottom -0.18 top 0.18 overhang 0.07}
    dict set template psd_pmos {bottom 1.76 top 3.60 overhang 0.07}

    # Pins
    # A signal pin gives this much Metal1 along x so that a Metal2 track and its
    # Via1 land on it at every one of the seven offsets.
    dict set template pin_min_x 0.71

    # Hardening rules
    # The limits stay in spec/newt.limits.toml; these entries only name the rows.
    dict set template hardening {
        tap_distance {spec tap_distance well_of {nmos ptap pmos ntap}}
        node_spacing {spec node_spacing}
    }

    # Storage node labels
    dict set template storage_labels {
        newt_dfrbp_1 {m1 m2 m3 m4 s1 s2 s3 s4}
        newt_cnt_1 {m1 m2 m3 m4 s1 s2 s3 s4}
        newt_hitlat_1 {m1 m2 m3 m4 s1 s2 s3 s4}
    }

    # Kit cells that differ
    # The differs lines of tech/read_kit.py on the whole kit GDS. A key ending in
    # .left or .right is one side of an overhang, and a pair is the least and
    # greatest y of a stepped edge.
    dict set template kit_exceptions {
        sg13g2_a21o_2 {psd_pmos.overhang.right 0.12}
        sg13g2_and2_2 {psd_tap.overhang.right 0.03}
        sg13g2_buf_1 {psd_tap.overhang.left 0.065 psd_pmos.overhang.left 0.065}
        sg13g2_buf_2 {psd_pmos.overhang.right 0.16}
        sg13g2_buf_8 {psd_tap.overhang.left 0.24 psd_tap.overhang.right 0.24 psd_pmos.overhang.left 0.16 psd_pmos.overhang.right 0.16}
        sg13g2_decap_4 {psd_pmos.overhang.left 0.16}
        sg13g2_dfrbp_1 {nwell.bottom {1.74 2.215} psd_tap.overhang.right 0.08 psd_pmos.bottom {1.66 2.225} psd_pmos.overhang.right 0.08}
        sg13g2_dfrbp_2 {nwell.bottom {1.65 2.215} psd_pmos.bottom {1.66 2.225}}
        sg13g2_dfrbpq_1 {nwell.bottom {1.74 2.215} psd_pmos.bottom {1.66 2.225}}
        sg13g2_dfrbpq_2 {nwell.bottom {1.65 2.215} psd_pmos.bottom {1.66 2.225}}
        sg13g2_dlhq_1 {nwell.bottom {1.595 1.75} nwell.overhang.left 0.25 nwell.overhang.right 0.3 psd_pmos.bottom {1.6 1.76}}
        sg13g2_dlhr_1 {psd_tap.overhang.left 0.08 psd_pmos.overhang.left 0.08}
        sg13g2_dlhrq_1 {nwell.bottom {1.75 1.87} psd_pmos.bottom {1.76 1.88}}
        sg13g2_dllr_1 {nwell.bottom {1.62 1.75} psd_pmos.bottom {1.63 2.46}}
        sg13g2_ebufn_2 {psd_tap.overhang.left 0.3 psd_tap.overhang.right 0.3}
        sg13g2_ebufn_4 {psd_tap.overhang.right 0.08 psd_pmos.overhang.right 0.08}
        sg13g2_inv_16 {psd_tap.overhang.left 0.065 psd_pmos.overhang.left 0.065}
        sg13g2_lgcp_1 {nwell.bottom {1.75 1.89} psd_pmos.bottom {1.76 1.9}}
        sg13g2_mux4_1 {nwell.bottom {1.615 1.75} psd_pmos.bottom {1.625 1.76}}
        sg13g2_nor2b_1 {nwell.overhang.left 0.27 psd_pmos.overhang.left 0.1}
        sg13g2_nor2b_2 {nwell.overhang.left 0.27 psd_pmos.overhang.left 0.1}
        sg13g2_o21ai_1 {nwell.overhang.right 0.29}
        sg13g2_sdfrbp_1 {nwell.bottom {1.65 2.215} psd_pmos.bottom {1.66 2.225}}
        sg13g2_sdfrbp_2 {nwell.bottom {1.65 2.215} psd_pmos.bottom {1.66 2.225}}
        sg13g2_sdfrbpq_1 {nwell.bottom {1.74 2.215} psd_pmos.bottom {1.75 2.225}}
        sg13g2_sdfrbpq_2 {nwell.bottom {1.74 2.215} psd_pmos.bottom {1.75 2.225}}
        sg13g2_slgcp_1 {nwell.bottom {1.67 1.75} nwell.overhang.left 0.3 nwell.overhang.right 0.3 psd_tap.overhang.left 0.3 psd_tap.overhang.right 0.3 psd_pmos.bottom {1.68 1.76} psd_pmos.overhang.left 0.16 psd_pmos.overhang.right 0.16}
        sg13g2_xnor2_1 {psd_tap.overhang.left 0.08 psd_pmos.overhang.left 0.08}
    }
}

return $::newt::template
