# ------------------------------------------------------------------
# line.tcl: delay range, fine range and current of one leg
# ------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]
source [file join $here leg_table.tcl]

set period_ns 5.0
set cells {inmux coarse_line tap_mux code_reg fine_load outbuf rail}

if {![info exists ::env(SIGNOFF_HEADER)]} {
    bench::standalone line $argv $cells
}

# ------------------------------------------------------------------
# Table and figures
# ------------------------------------------------------------------

set table [leg_table::measure]

set coarse [dict get $table coarse]
set step_max 0.0
for {set k 1} {$k < 64} {incr k} {
    set step_max [expr {max($step_max, [lindex $coarse $k] - [lindex $coarse $k-1])}]
}
set range_min Inf
foreach {code range} [dict get $table fine_ranges] {
    set range_min [expr {min($range_min, $range)}]
}

set fine [dict get $table fine]
set fine_step_min Inf
set fine_step_max 0.0
for {set code 1} {$code < 64} {incr code} {
    set step [expr {[lindex $fine $code] - [lindex $fine $code-1]}]
    set fine_step_min [expr {min($fine_step_min, $step)}]
    set fine_step_max [expr {max($fine_step_max, $step)}]
}

set check_error 0.0
foreach check [dict get $table checks] {
    lassign $check coarse_code fine_code measured predicted
    set check_error [expr {max($check_error, abs($measured - $predicted))}]
}
lassign [leg_table::lock_code $table $period_ns] lock_coarse lock_fine

# code table, kept in the run folder for the tuning-curve plot
set handle [open [file join [bench::env SIGNOFF_DIR] leg_table.txt] w]
puts $handle "code coarse_ns fine_ns"
for {set code 0} {$code < 64} {incr code} {
    puts $handle [format "%d %.5f %.5f" $code [lindex $coarse $code] [lindex $fine $code]]
}
close $handle

bench::figure delay_min_ns       [leg_table::simulated $table 0 0]       %.4f
bench::figure delay_max_ns       [leg_table::simulated $table 63 63]     %.4f
bench::figure fine_range_steps   [expr {$range_min / $step_max}]         %.3f
bench::figure coarse_step_max_ps [expr {$step_max * 1e3}]                %.2f
bench::figure fine_lsb_ps        [expr {[lindex $fine 63] / 63.0 * 1e3}] %.3f
bench::figure fine_step_min_ps   [expr {$fine_step_min * 1e3}]           %.3f
bench::figure fine_step_max_ps   [expr {$fine_step_max * 1e3}]           %.3f
bench::figure table_error_ps     [expr {$check_error * 1e3}]             %.2f
bench::figure lock_coarse        $lock_coarse                            %d
bench::figure lock_fine          $lock_fine                              %d
bench::figure leg_current_ma     [dict get $table current_ma]            %.4f
bench::figure cpu_s              [bench::cpu_seconds]                    %.1f
