# ------------------------------------------------------------------
# lock_codes.tcl: lock code of a leg at this corner
# ------------------------------------------------------------------

namespace eval lock_codes {
    # The transistor loop settles on a lower dither pair than the model,
    # this many codes along the line, because the return leg takes MID's
    # slower edge and drives RET's load, which no one-leg table holds.
    # The model's pair did not move with its fine table fitted to the
    # short stepped run, so the offset stays (loop bench at each corner,
    # working tree of 2026-12-23; clean-clone CI of commit ed6af57). The
    # loop bench stops when its initial error shows another offset.
    variable loop_offsets {
        tt_027C_1v80 -3
        ss_125C_1v71 -4
        ff_n40C_1v89 -2
    }

    # The model's lock codes from reset, the codes that the controller
    # tracks at (model bench at each corner, working tree of 2026-12-23).
    # The mismatch bench runs every sample there and the line's code
    # steps start from there. The line bench stops when its table puts
    # the code more than model_code_band fine steps from one period, and
    # the mismatch bench when MID no longer comes near REF.
    variable model_code_band 3
    variable model_codes {
        tt_027C_1v80 {19 38}
        ss_125C_1v71 {12 47}
        ff_n40C_1v89 {26 48}
    }
}

# Lower code of the pair that straddles one period, from a code table of
# this corner's own leg: a start, a warm run and one-edge runs at fine 0
# and 63 and at the top coarse code, with the fine delays linear between
# them, within a code or two of the stepped delays. Returns the code and
# the table.
proc lock_codes::find {{period_ns 5.0}} {
    set table [leg_table::measure 0 {0 63}]
    return [dict create code [leg_table::lock_code $table $period_ns] table $table]
}

proc lock_codes::loop_offset {corner} {
    variable loop_offsets
    if {![dict exists $loop_offsets $corner]} {
        error "lock_codes: no loop offset for corner $corner; run the loop bench with an offset of 0 and take the codes from its initial error"
    }
    return [dict get $loop_offsets $corner]
}

proc lock_codes::model_code {corner} {
    variable model_codes
    if {![dict exists $model_codes $corner]} {
        error "lock_codes: no model lock code for corner $corner; take the model bench's lock code there"
    }
    return [dict get $model_codes $corner]
}
