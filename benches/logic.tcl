# ------------------------------------------------------------------
# logic.tcl: controller's self-checking bench in Icarus Verilog
# ------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]

# Every case that logic_tb prints, in its order. A case missing from the
# log voids the run.
set cases {
    reset reset_sweep lock_positions search_wrong_decision burst_coarse burst_fine
    calibration_step calibration_burst crossing_63 latency_0 latency_1 latency_2
    release_before_search cal_fail carry_sweep_latency_0 carry_sweep_latency_2
    relock_carry forced_carry carry_kept carry_bounds code_saturation narrow_range_carry
    enable_in_standby far_writes release_fine_move lol registers search_burst standby_walk
    walk_after_lol stuck_decision drift_carry lol_quiet carry_relock_codes calibration_ends
    release_guard_points walk_guard_points carry_relock_points calibration_ends_points
    drift_carry_points drift_written_carry_points lock_at_period
}

# Cases that fail for a reason given in the design failure notes, printed
# with that reason and not counted. A listed case that passes counts as a
# failure, so that the list is kept current.
set misses {
    reset_sweep {with no marker delay the tracked code reads short of 2T on the marker, so the marker check fails and the search restarts for ever; the measured delay is 3.7 single-leg steps at every corner (Design failures, section 11)}
    carry_relock_codes {at a decision latency of one update, LOCK rises 56 reference cycles after a relock across a carry at tt and ff, because the walk, the carry and the overshoot break the 6-LSB lock window once (Design failures, section 11); the case's own standby write moves the codes 21 to 38 LSB from the lock at fine 40, more than the release guard's bound of 2 steps at tt and 1 at ss, so six runs restart the search at the release (Design failures, section 17)}
    drift_written_carry_points {with CARRY written (unmeasured), a drift across a carry restarts the search where the walk guard's bound is one step (tt at 250 MHz, ss at 200 and 250 MHz), because the carry counts 16 LSB, the whole bound, and the first LSB past it restarts the search; LOCK never rises away from 2T (Design failures, section 17)}
}

# The CPU time is printed on every way out, so that CI can account for
# a failed run too.
proc fail {message} {
    puts stderr "logic: $message"
    bench::figure cpu_s [bench::cpu_seconds] %.1f
    exit 1
}

# ------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------

if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set dir $::env(SIGNOFF_DIR)
} else {
    set dir [file join $bench::root build logic]
}
file mkdir $dir

set sources [list \
    [file join $bench::root rtl deskew_ctrl.sv] \
    [file join $bench::root benches logic_tb.sv]]
set image [file join $dir logic_tb.vvp]

# line figures and lock codes from the line bench, written by
# scripts/lock_points.tcl
set lock_points [file join $bench::root tests cases lock_points.txt]
if {![file readable $lock_points]} {
    fail "cannot read $lock_points"
}
set log [file join $dir logic_tb.log]
file delete -force $image $log

# ------------------------------------------------------------------
# Compile and run
# ------------------------------------------------------------------

if {[catch {exec iverilog -g2012 -o $image -s logic_tb {*}$sources 2>@1} message]} {
    fail "iverilog failed: $message"
}
if {![file exists $image]} {
    fail "iverilog wrote no $image"
}

# vvp exits non-zero on $fatal or a runtime error; its whole output is
# kept in the run folder.
set status [catch {exec vvp -n $image +lock_points=$lock_points > $log 2>@1} message]
set handle [open $log]
set text [read $handle]
close $handle
if {$status} {
    fail "vvp failed: $message"
}

# ------------------------------------------------------------------
# Case lines and figures
# ------------------------------------------------------------------

set failed 0
set missed 0
set stale 0
foreach name $cases {
    set lines [regexp -all -inline -line -- "^case [string map {. \\.} $name]: (pass|FAIL) .*$" $text]
    if {[llength $lines] != 2} {
        fail "case $name was not printed exactly once"
    }
    puts [lindex $lines 0]
    if {[lindex $lines 1] ne "FAIL"} {
        if {[dict exists $misses $name]} {
            puts "  listed as a miss but passed, which counts as a failure"
            incr stale
        }
        continue
    }
    incr failed
    if {[dict exists $misses $name]} {
        puts "  listed miss: [dict get $misses $name]"
        incr missed
    }
}
foreach name [dict keys $misses] {
    if {$name ni $cases} {
        fail "listed miss $name is not a case of the bench"
    }
}

# a case that the list does not know is a bench out of step with it
set printed [llength [regexp -all -inline -line -- {^case [^:]+: } $text]]
if {$printed != [llength $cases]} {
    fail "the bench printed $printed cases, [llength $cases] expected"
}

set figures [bench::values $text {failures cases lock_time_worst_us}]
set failures [dict get $figures failures]
if {![string is integer -strict $failures] || $failures != $failed} {
    fail "the bench counted $failures failures against $failed failed cases"
}
if {[dict get $figures cases] != [llength $cases]} {
    fail "the bench ran [dict get $figures cases] cases, [llength $cases] expected"
}

bench::figure lock_time_worst_us [dict get $figures lock_time_worst_us] %.3f
bench::figure listed_misses $missed %d
bench::figure failures [expr {$failures - $missed + $stale}] %d
bench::figure cpu_s [bench::cpu_seconds] %.1f
