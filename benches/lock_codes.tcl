# ------------------------------------------------------------------
# lock_codes.tcl: lock codes of the legs at each corner
# ------------------------------------------------------------------

namespace eval lock_codes {
    # coarse and fine of the model from reset (model.lock_coarse and
    # model.lock_fine), signoff sim of the model bench at each corner,
    # working tree of 2026-12-22, and the same with the kit's extracted
    # cells
    variable table {
        tt_027C_1v80 {19 38}
        ss_125C_1v71 {12 47}
        ff_n40C_1v89 {26 48}
    }

    # The transistors settle on another dither pair than the model, this
    # many codes away from it (loop bench at each corner, working tree of
    # 2026-12-22). With the kit's extracted cells the loop bench read an
    # initial error of 5 codes at ss with -4 and 3 with -5, because the
    # controller stepped twice on every CLK_CTL edge after the first
    # (signoff sim of the loop bench at ss_125C_1v71, working tree of
    # 2026-12-22). Its clock bridge passes an unknown level between 0.45
    # and 0.55 of the supply, which the controller takes as a second
    # rising edge. With that band closed the same deck stepped once an
    # edge and read 4 codes at -4, so -4 is kept.
    variable transistor_offsets {
        tt_027C_1v80 -3
        ss_125C_1v71 -4
        ff_n40C_1v89 -2
    }
}

proc lock_codes::at {corner} {
    variable table
    if {![dict exists $table $corner]} {
        error "no lock code for corner $corner"
    }
    return [dict get $table $corner]
}

proc lock_codes::transistor_offset {corner} {
    variable transistor_offsets
    if {![dict exists $transistor_offsets $corner]} {
        error "no transistor offset for corner $corner"
    }
    return [dict get $transistor_offsets $corner]
}
