# ------------------------------------------------------------------
# detector.tcl: offset of the drawn detector by phase search
# ------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here model_lib.tcl]

if {![info exists ::env(SIGNOFF_HEADER)]} {
    bench::standalone detector $argv {detector}
}

# ------------------------------------------------------------------
# Fixture cells
# ------------------------------------------------------------------

# The sources, loads and divider of the fixture come from the leaf
# netlists. Its kit cells come with the configuration, extracted.
set fixtures {}
foreach cell {outbuf inmux div4} {
    lappend fixtures [file join $model::root build xschem $cell.spice]
}
foreach path $fixtures {
    if {![file readable $path]} { error "detector: $path is missing; run make netlists" }
}

# ------------------------------------------------------------------
# Phase search
# ------------------------------------------------------------------

# The offset is the middle of the decision transition, and
# model::detector_offset prints the transition's width beside it.
set run [model::detector_run $model::warm_cycles $model::detector_cycles $fixtures]
set found [model::detector_offset $run]

bench::figure offset_ps [dict get $found offset_ps] %.2f

# ------------------------------------------------------------------
# Decision over the phase range
# ------------------------------------------------------------------

# The first drawn detector read 0 again with RET over 125 ps early, which
# a phase search near the transition never sees. Each phase of the sweep
# is held for one cycle, and its steps stay under 1 ns so RET has no
# extra edge.
set sweep_ps {-1000 -640 -320 -160 -80 -40 40 80 160 320 640 1000}
set sweep [model::detector_run $model::warm_cycles [expr {$model::warm_cycles + [llength $sweep_ps]}] \
    $fixtures [lmap phase $sweep_ps {expr {$phase * 1e-12}}]]
bench::figure sweep_errors \
    [measure::decision_errors [dict get $sweep phases] [dict get $sweep decisions] [expr {[dict get $found offset_ps] * 1e-12}]] %d

# ------------------------------------------------------------------
# Divider on the receiver
# ------------------------------------------------------------------

# The fixture's divider runs from receiver A, so the crossings of this
# bench show it dividing as well.
set clocks [dict get $run clocks]
set divider [model::divider_timing [dict get $run refs] $clocks [dict get $run markers] $model::period]

bench::figure divide_ratio     [measure::divide_ratio $clocks $model::period] %.3f
bench::figure clk_ctl_delay_ns [expr {[dict get $divider clock_delay] * 1e9}]  %.4f
bench::figure marker_delay_ns  [expr {[dict get $divider marker_delay] * 1e9}] %.4f
bench::figure cpu_s            [bench::cpu_seconds]                          %.1f
