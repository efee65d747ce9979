# ------------------------------------------------------------------
# lock_codes.tcl: lock codes of the legs at each corner
# ------------------------------------------------------------------

namespace eval lock_codes {
    # coarse and fine of the model from reset (model.lock_coarse and
    # model.lock_fine) in the clean-clone CI run of commit fd7819f
    variable table {
        tt_027C_1v80 {27 11}
        ss_125C_1v71 {17 23}
        ff_n40C_1v89 {37 16}
    }
}

proc lock_codes::at {corner} {
    variable table
    if {![dict exists $table $corner]} {
        error "no lock code for corner $corner"
    }
    return [dict get $table $corner]
}
