# ------------------------------------------------------------------
# lock_codes.tcl: lock code of a leg at this corner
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
    # many codes away from it (loop bench at each corner with the kit's
    # extracted cells and the bridge of one threshold, working tree of
    # 2026-12-22, and the clean-clone CI of commit 239ba40).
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

# Lower code of the pair that straddles one period, from a code table of
# this corner's own leg (a start, a warm run and eight one-edge runs,
# about 40 s of CPU). Returns the code and the table.
proc lock_codes::find {{period_ns 5.0}} {
    set table [leg_table::measure 0]
    return [dict create code [leg_table::lock_code $table $period_ns] table $table]
}
