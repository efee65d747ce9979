# ------------------------------------------------------------------
# lock_codes.tcl: lock code of a leg at this corner
# ------------------------------------------------------------------

namespace eval lock_codes {}

# Lower code of the pair that straddles one period, from a code table of
# this corner's own leg (a start, a warm run and eight one-edge runs,
# about 40 s of CPU). Returns the code and the table.
proc lock_codes::find {{period_ns 5.0}} {
    set table [leg_table::measure 0]
    return [dict create code [leg_table::lock_code $table $period_ns] table $table]
}
