# ------------------------------------------------------------------
# loop.tcl: transistor relock run of the whole loop
# ------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here common.tcl]
source [file join $here leg_table.tcl]
source [file join $here loop_deck.tcl]
source [file join $here .. scripts measure.tcl]

set period_ns     5.0
set release_edge  2
set updates_after 20
set band_cycles   32
set tolerance_ps  1.0

# ------------------------------------------------------------------
# Code table and lock code at this corner
# ------------------------------------------------------------------

set table [leg_table::measure]
lassign [leg_table::lock_code $table $period_ns] lock_coarse lock_fine
set step [expr {[leg_table::delay $table [expr {$lock_coarse + 1}] 0] - [leg_table::delay $table $lock_coarse 0]}]
set lsb [expr {([leg_table::delay $table $lock_coarse 63] - [leg_table::delay $table $lock_coarse 0]) / 63.0}]
set carry [expr {round($step / $lsb)}]

# Start four fine steps above the lower code of the dither pair, with
# the carry that the code table gives.
set preset_fine [expr {$lock_fine + 4}]
set preset_coarse $lock_coarse
if {$preset_fine > 63} {
    incr preset_coarse
    set preset_fine [expr {$preset_fine - $carry}]
}
bench::figure lock_coarse $lock_coarse %d
bench::figure lock_fine $lock_fine %d
bench::figure carry $carry %d

# ------------------------------------------------------------------
# Relock run
# ------------------------------------------------------------------

# Controller edges are counted from count_start_ns, after the start-up
# settles, and the release is registered on the second counted edge.
set count_start_ns 5.0
set stop_ns [expr {$count_start_ns + ($release_edge + $updates_after + 1) * 4 * $period_ns}]
set vvp [file join $bench::root build rtl deskew_ctrl_cosim.vvp]
if {![file readable $vvp]} { error "loop: $vvp is missing; run make rtl" }

set options [dict create \
    includes     [bench::includes] \
    vvp          $vvp \
    preset       [dict create coarse $preset_coarse fine $preset_fine carry $carry] \
    stop_ns      $stop_ns \
    release_edge $release_edge \
    count_start_ns $count_start_ns \
    initial      [concat [loop_deck::divider_phase] [loop_deck::leg_state $table]] \
    output       [file join [bench::env SIGNOFF_DIR] loop.txt]]
bench::ngspice loop [loop_deck::text $options] {loop.txt}

# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

set data [measure::read_table [file join [bench::env SIGNOFF_DIR] loop.txt]]
set time [measure::column $data time]
set vdd [bench::vdd]
set half [expr {$vdd / 2}]
set period [expr {$period_ns * 1e-9}]

set ref_edges [measure::edges $time [measure::column $data v(ref)] $half rise]
set mid_edges [measure::edges $time [measure::column $data v(mid)] $half rise]
set clk_edges [measure::edges $time [measure::column $data v(clk_ctl)] $half rise]
set skews [measure::skews $ref_edges $mid_edges $period]
set counted {}
foreach edge $clk_edges {
    if {$edge > $count_start_ns * 1e-9} { lappend counted $edge }
}
if {[llength $counted] < $release_edge + 8} {
    error "loop: only [llength $counted] controller edges after the count start"
}
set release_time [lindex $counted [expr {$release_edge - 1}]]
set updates [lrange $counted $release_edge end]

# codes written at each update, and decisions read there
set bits {}
foreach bit {11 10 9 8 7 6 5 4 3 2 1 0} {
    lappend bits [measure::sample_at $time [measure::column $data v(code$bit)] $updates 3e-9]
}
set words [measure::bits_to_code $bits $half]
set codes {}
foreach word $words {
    set coarse [measure::gray_to_binary [expr {$word >> 6}]]
    lappend codes [expr {$coarse * $carry + ($word & 63)}]
}
set decisions {}
foreach value [measure::sample_at $time [measure::column $data v(up)] $updates -0.3e-9] {
    lappend decisions [expr {$value > $half ? 1 : 0}]
}
set locks {}
foreach value [measure::sample_at $time [measure::column $data v(lock)] $updates 1e-9] {
    lappend locks [expr {$value > $half ? 1 : 0}]
}

# LOCK must rise after the release and hold to the end of the run
set first_lock [lsearch -exact $locks 1]
set locked [expr {$first_lock >= 0 && [lsearch -exact [lrange $locks $first_lock end] 0] < 0}]
bench::figure locked $locked %d
if {$first_lock >= 0} {
    bench::figure lock_updates [expr {$first_lock + 1}] %d
}

set relock [measure::relock_cycles $skews $release_time $period $band_cycles [expr {$tolerance_ps * 1e-12}]]
bench::figure relock_cycles $relock %d

set settled_time [expr {$release_time + $relock * $period}]
set lock_time [expr {$first_lock >= 0 ? [lindex $updates $first_lock] : $settled_time}]
set at_lock {}
foreach pair $skews {
    if {[lindex $pair 0] >= $lock_time} { lappend at_lock [lindex $pair 1] }
}
bench::figure skew_ps [expr {[measure::mean $at_lock] * 1e12}] %.2f
bench::figure dither_pp_ps [expr {[measure::dither_pp $skews $settled_time] * 1e12}] %.2f
bench::figure latency_updates [measure::decision_latency $codes $decisions 3] %d
bench::figure cpu_s [bench::cpu_seconds] %.1f
