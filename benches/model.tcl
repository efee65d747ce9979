# ------------------------------------------------------------------
# model.tcl: block figures and the behavioural loop at a corner
# ------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here model_lib.tcl]

set cells {detector div4 inmux coarse_line tap_mux code_reg fine_load outbuf rail}

if {![info exists ::env(SIGNOFF_HEADER)]} {
    bench::standalone model $argv $cells
}

# ------------------------------------------------------------------
# Block figures
# ------------------------------------------------------------------

set blocks [model::measure_blocks]
set table [dict get $blocks table]

bench::figure fine_lsb_ps      [expr {[lindex [dict get $table fine] 63] / 63.0 * 1e3}] %.3f
bench::figure offset_ps        [dict get $blocks offset_ps]                     %.2f
bench::figure marker_delay_ns  [dict get $blocks marker_delay_ns]               %.4f
bench::figure clk_ctl_delay_ns [dict get $blocks clk_ctl_delay_ns]              %.4f

# ------------------------------------------------------------------
# Lock from reset
# ------------------------------------------------------------------

set reset [model::run $blocks {mode reset}]
bench::figure locked [dict get $reset locked] %d

# A loop that never locks gets the length of its run as the lock time.
# That bound lies above the lock-time limit, so the row fails on a
# figure rather than on a missing one, and the relock is not run.
if {![dict get $reset locked]} {
    bench::figure lock_time_us [expr {$model::reset_length * 1e6}] %.3f
    puts stderr "model: the loop did not lock from reset, so the relock across a carry was not run"
    bench::figure cpu_s [bench::cpu_seconds] %.1f
    exit 0
}
bench::figure lock_time_us     [dict get $reset lock_time_us]     %.3f
bench::figure lock_coarse      [dict get $reset lock_coarse]      %d
bench::figure lock_fine        [dict get $reset lock_fine]        %d
bench::figure carry            [dict get $reset carry]            %d
bench::figure latency_updates  [dict get $reset latency]          %d

# ------------------------------------------------------------------
# Relock across a carry
# ------------------------------------------------------------------

# The detector offset is moved so that lock falls 1.5 fine steps below
# the next coarse code at fine 0, and the run is preset two fine steps
# above that code with the CARRY found from reset. The four-step relock
# then borrows from the coarse code on its way down, and takes longer by
# as many steps as CARRY is off.
set case [model::carry_case [dict get $table coarse] [dict get $table fine] \
    [dict get $reset lock_coarse] $model::period]
lassign [dict get $case preset] preset_coarse preset_fine
set preset [dict create coarse $preset_coarse fine $preset_fine carry [dict get $reset carry]]
set relock [model::run $blocks [dict create mode relock name model_relock_carry \
    offset_ps [dict get $case offset_ps] preset $preset updates_after 30]]
if {![dict get $relock locked]} {
    error "model: the relock across a carry did not lock"
}
set crossed 0
foreach code [dict get $relock codes] {
    if {[lindex $code 0] < $preset_coarse} { set crossed 1 }
}
if {!$crossed} {
    error "model: the relock from $preset_coarse/$preset_fine never borrowed from the coarse code"
}
lassign [dict get $relock dither lower] final_coarse final_fine
set carry [dict get $reset carry]
bench::figure relock_carry_offset_ps [dict get $case offset_ps] %.2f
bench::figure relock_carry_steps \
    [expr {$preset_coarse * $carry + $preset_fine - $final_coarse * $carry - $final_fine}] %d
bench::figure relock_carry_cycles [dict get $relock relock_cycles] %d

bench::figure cpu_s [bench::cpu_seconds] %.1f
