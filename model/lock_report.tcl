# ------------------------------------------------------------------
# lock_report.tcl: lock figures of a model run from reset
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. benches model_lib.tcl]

if {[llength $argv] != 1} {
    error "usage: tclsh model/lock_report.tcl WAVEFORM_TABLE"
}
set result [model::analyse [lindex $argv 0] {mode reset}]

bench::figure locked [dict get $result locked] %d
if {[dict get $result locked]} {
    bench::figure lock_time_us    [dict get $result lock_time_us] %.3f
    bench::figure lock_coarse     [dict get $result lock_coarse]  %d
    bench::figure lock_fine       [dict get $result lock_fine]    %d
    bench::figure carry           [dict get $result carry]        %d
    bench::figure latency_updates [dict get $result latency]      %d
}
