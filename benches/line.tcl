# ------------------------------------------------------------------
# line.tcl: delay range, fine range, current and code steps of one leg
# ------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]
source [file join $here fine_steps.tcl]
source [file join $here lock_codes.tcl]

set period_ns 5.0
set cells {inmux coarse_line tap_mux code_reg fine_load outbuf rail}

# The code steps run as benches of their own (argument steps, or carries
# for the carries), so that a register fault that stops the code table
# cannot take them down too, and a fault on the carries reruns the
# shorter run alone.
set part table
foreach name {steps carries sweep compare} {
    if {$name in $argv} { set part $name }
}
if {![info exists ::env(SIGNOFF_HEADER)]} {
    bench::standalone [dict get {table line steps line_steps carries line_carries sweep line_sweep compare line_compare} $part] $argv $cells
}

# ------------------------------------------------------------------
# Table and figures
# ------------------------------------------------------------------

# The table's fine delays come from the stepped run, so its one-edge runs
# take fine 0 and 63 only.
proc line_table {here period_ns} {
    set table [leg_table::measure 1 {0 63}]

    set coarse [dict get $table coarse]
    set step_max 0.0
    for {set k 1} {$k < 64} {incr k} {
        set step_max [expr {max($step_max, [lindex $coarse $k] - [lindex $coarse $k-1])}]
    }
    set range_min Inf
    foreach {code range} [dict get $table fine_ranges] {
        set range_min [expr {min($range_min, $range)}]
    }

    lassign [leg_table::lock_code $table $period_ns] base
    set fines {}
    for {set fine 0} {$fine < 64} {incr fine} { lappend fines $fine }
    set stepped [fine_steps::run $table $base $fines]
    set table [fine_steps::fitted $table $stepped]
    set fine [dict get $table fine]

    set check_error 0.0
    foreach check [dict get $table checks] {
        lassign $check coarse_code fine_code measured
        set check_error [expr {max($check_error, abs($measured - [leg_table::delay $table $coarse_code $fine_code]))}]
    }
    lassign [leg_table::lock_code $table $period_ns] lock_coarse lock_fine

    # The code steps, the mismatch samples and the power run start from
    # the model's lock code, which the table must still place near one
    # period. The crossings have no code steps and no model code.
    set lsb [expr {[lindex $fine 63] / 63.0}]
    set corner [bench::env SIGNOFF_CORNER]
    if {[dict exists $lock_codes::model_codes $corner]} {
        set model_code [lock_codes::model_code $corner]
        set model_error [expr {([leg_table::delay $table {*}$model_code] - $period_ns) / $lsb}]
        if {abs($model_error) > $lock_codes::model_code_band} {
            error "line: the model's lock code [join $model_code /] lies [format %.2f $model_error] fine steps from one period in this table, beyond $lock_codes::model_code_band; take the model bench's lock code into lock_codes.tcl again"
        }
        bench::figure model_code_error_lsb $model_error %.2f
    } else {
        puts stderr "line: $corner has no model lock code and no code steps, so the code check is left out"
    }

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
    bench::figure fine_lsb_ps        [expr {$lsb * 1e3}]                     %.3f
    bench::figure fine_step_min_ps   [expr {[dict get $stepped min] * 1e12}] %.3f
    bench::figure fine_step_max_ps   [expr {[dict get $stepped max] * 1e12}] %.3f
    bench::figure fine_step_mean_ps  [expr {[dict get $stepped mean] * 1e12}] %.3f
    bench::figure fine_step_max_lsb  [expr {[dict get $stepped max] / [dict get $stepped mean]}] %.3f
    bench::figure fine_step_max_code [dict get $stepped max_code]           %d
    bench::figure fine_step_min_code [dict get $stepped min_code]           %d
    bench::figure table_error_ps     [expr {$check_error * 1e3}]             %.2f
    bench::figure lock_coarse        $lock_coarse                            %d
    bench::figure lock_fine          $lock_fine                              %d
    bench::figure leg_current_ma     [dict get $table current_ma]            %.4f
}

# ------------------------------------------------------------------
# Whole leg against the short stepped run
# ------------------------------------------------------------------

# The fine code climbs from 0 to 63 through the whole leg at the lock
# coarse code in one transient from the rail level of the warm run, each
# code held for repeat reference periods. Each code is launched half a
# period before the loading edge that takes it, and the register is read
# at every measured edge. The time from the selected tap to MID is taken
# at every edge, so that the spread between edges of one code shows what
# the whole leg resolves.
namespace eval fine_stepped {
    variable settle_edges 2
    variable read_lead    0.2e-9
    variable tran_step    10e-12
}

proc fine_stepped {here period_ns table repeat} {
    set period [expr {$period_ns * 1e-9}]
    set settle $fine_stepped::settle_edges
    set ref_delay $leg_table::ref_delay
    lassign [leg_table::lock_code $table $period_ns] base

    # MID delay of each code from the table, which places the launches
    # and the edges looked for. Edge settle + k carries entry k, which
    # is launched half a period before edge settle + k - 1 reaches the
    # register.
    set codes {}
    set expected {}
    for {set fine 0} {$fine < 64} {incr fine} {
        for {set copy 0} {$copy < $repeat} {incr copy} {
            lappend codes [list $base $fine]
            lappend expected [expr {[leg_table::delay $table $base $fine] * 1e-9}]
        }
    }
    set count [llength $codes]
    set steps {}
    for {set index 1} {$index < $count} {incr index} {
        set time [expr {$ref_delay + ($settle + $index - 1) * $period + [lindex $expected $index-1] - $period / 2}]
        lappend steps [list $time $index]
    }
    set stop [expr {$ref_delay + ($settle + $count - 1) * $period + [lindex $expected end] + $period / 4}]

    # The rail starts at the loaded level of the warm run, less the
    # offset that the line's fill leaves and that decays with the rail's
    # time constant of about 20 ns.
    set rail [dict get $table rail]
    set fill [leg_table::warm_fill [dict get $rail levels xleg.vddl] [dict get $rail first xleg.vddl]]
    set guess [dict merge [dict get $table start] [dict get $rail start]]
    dict set guess xleg.vddl [expr {[dict get $guess xleg.vddl] - $fill}]
    set tap xleg.tap$base
    set vectors [concat [list v(ref) v($tap) v(xleg.fine_out) v(mid)] [leg_table::register_vectors]]
    set data [steps_run $here $period_ns fine_stepped $codes $steps $stop $vectors $guess $fine_stepped::tran_step]

    set times [measure::column $data time]
    set half [expr {[bench::vdd] / 2}]
    set rises {}
    foreach node [list ref $tap xleg.fine_out mid] {
        dict set rises $node [measure::edges $times [measure::column $data v($node)] $half rise]
    }
    set refs [lrange [dict get $rises ref] $settle [expr {$settle + $count - 1}]]
    if {[llength $refs] != $count} {
        error "line: the stepped whole-leg run has [llength $refs] reference edges after its settling edges, $count are needed"
    }
    set window [expr {$period / 4}]
    set delays [measure::edge_delays $refs [dict get $rises mid] $expected $window]
    set loads [measure::edge_delays $refs [dict get $rises xleg.fine_out] $expected $window]
    set mids [lmap ref $refs delay $delays {expr {$ref + $delay}}]
    set taps [measure::last_before [dict get $rises $tap] $mids [expr {$period / 2}]]
    set fine_delays [lmap mid $mids tap_edge $taps {expr {$mid - $tap_edge}}]

    set moments {}
    set sent {}
    foreach ref $refs load $loads code $codes {
        lappend moments [expr {$ref + $load - $period / 2}] [expr {$ref + $load - $fine_stepped::read_lead}]
        set word [leg_table::word {*}$code]
        lappend sent $word $word
    }
    set errors [measure::register_errors $sent [leg_table::register_samples $data $moments] [bench::vdd]]
    if {$errors} {
        error "line: the register did not hold the code at $errors of the [llength $sent] reads of the stepped whole-leg run"
    }

    set handle [open [file join [bench::env SIGNOFF_DIR] leg_steps.txt] w]
    puts $handle "fine ref_to_mid_ns tap_to_mid_ns"
    foreach code $codes delay $delays fine_delay $fine_delays {
        puts $handle [format "%d %.6f %.6f" [lindex $code 1] [expr {$delay * 1e9}] [expr {$fine_delay * 1e9}]]
    }
    close $handle
    return [dict create base $base delays $fine_delays]
}

# Steps of the short stepped run against those of the whole leg at the
# same coarse code, the whole leg taking each code for two edges and its
# steps timed from the second edge of a code to the first of the next,
# which leaves out most of its rail's slow settling. The difference is
# judged against the whole leg's own spread between the two edges of a
# code.
proc line_compare {here period_ns} {
    set table [leg_table::measure 0]
    set whole [fine_stepped $here $period_ns $table 2]
    set firsts {}
    set seconds {}
    foreach {first second} [dict get $whole delays] {
        lappend firsts $first
        lappend seconds $second
    }
    set fines {}
    for {set fine 0} {$fine < 64} {incr fine} { lappend fines $fine }
    set short [fine_steps::run $table [dict get $whole base] $fines]
    set compared [measure::step_agreement [dict get $short delays] $firsts $seconds]

    bench::figure compare_coarse          [dict get $whole base]                          %d
    bench::figure short_step_max_lsb      [expr {[dict get $short max] / [dict get $short mean]}] %.3f
    bench::figure whole_step_max_lsb      [dict get $compared whole_max_lsb]              %.3f
    bench::figure step_difference_ps      [expr {[dict get $compared difference] * 1e12}] %.3f
    bench::figure step_difference_code    [dict get $compared difference_code]            %d
    bench::figure whole_spread_ps         [expr {[dict get $compared spread] * 1e12}]     %.3f
    bench::figure step_difference_spreads [dict get $compared ratio]                      %.3f
}

# ------------------------------------------------------------------
# Code steps
# ------------------------------------------------------------------

# code-step run settings
namespace eval code_step {
    variable code_edge 100e-12
    variable tran_step 25e-12
}

# Operating point at code 0/0, the starting guess of the step runs. The
# register may come out of it holding any code, so every run settles for
# longer than the longest leg delay before its first step.
proc steps_guess {} {
    set runs [list [dict create name steps_start coarse 0 fine 0 stop 0]]
    return [leg_table::solution \
        [bench::ngspice steps_start [leg_table::deck "leg starting state" $runs {} {}]]]
}

# One leg taking codes (coarse fine pairs, the first held from the start)
# at the times of steps ({time launch} pairs), run to stop. Returns the
# table of vectors.
proc steps_run {here period_ns name codes steps stop vectors guess {tran_step {}}} {
    set code_edge $code_step::code_edge
    if {$tran_step eq ""} { set tran_step $code_step::tran_step }
    set ref_delay [set leg_table::ref_delay]

    set vdd [bench::vdd]
    set text "* one leg taking code steps\n\n"
    append text [bench::includes]
    foreach file {route.spice strap.spice block_pin.spice leg.spice} {
        append text ".include [bench::spice $file]\n"
    }
    append text [format ".param period = %.6gn ref_delay = %.6gn\n" $period_ns [expr {$ref_delay * 1e9}]]
    append text ".include [file join $here code_steps.cir]\n\n"
    append text [leg_table::code_sources $codes [lmap step $steps {lindex $step 0}] $code_edge]

    # The rail is held at its unloaded level for the operating point,
    # which spares the source stepping and pseudo-transient that Newton
    # otherwise needs at ff_n40C_1v89.
    set rail [concat xleg.vddl [lmap node [leg_table::rail_nodes] {string cat xleg.xrail. $node}]]
    dict for {node volts} $guess {
        if {[string match xleg.* $node] && $node ni $rail} {
            append text [format ".nodeset v(%s)=%.6f\n" $node $volts]
        }
    }
    foreach node $rail {
        append text [format ".ic v(%s)=%.6f\n" $node [dict get $guess $node]]
    }

    return [leg_table::transient $name $text $vectors $stop $tran_step 15]
}

proc code_steps {here period_ns group} {
    # Steps come once every period plus one launch step, so the launch
    # walks through the whole period and every step still meets a loading
    # edge of its own. Between loading edges the leg holds no state but its
    # slow rail, so this spacing stands for the controller's 20 ns updates.
    set launch_step  1e-9
    set launches     5
    set settle_edges 2
    set walk_steps   15
    set step_tail    3

    # Coarse steps down, then a 15-step write up (group steps) or carries
    # both ways (group carries), each kind taking every launch. They run
    # at fine 0, where the register loads soonest after the tap edge,
    # except for the carries to fine 63. Both groups start with the steps
    # down, so that the carries meet the rail as they did in one run of
    # all three kinds. Without the steps down, a carry launched at 0 ns
    # met the tap edge while its code lines moved at ss, and the register
    # took the fine code without the coarse code (line_carries, working
    # tree of 2026-12-21).
    if {$group ni {steps carries}} {
        error "line: code step group must be steps or carries, not \"$group\""
    }
    lassign [lock_codes::model_code [bench::env SIGNOFF_CORNER]] base
    set codes [list [list [expr {$base + 1 + $launches}] 0]]
    for {set k [expr {$launches - 1}]} {$k >= 0} {incr k -1} {
        lappend codes [list [expr {$base + 1 + $k}] 0]
    }
    if {$group eq "carries"} {
        for {set k 0} {$k < 2 * $launches} {incr k} {
            lappend codes [expr {$k % 2 ? [list [expr {$base + 1}] 0] : [list $base 63]}]
        }
    } else {
        for {set k 1} {$k <= $walk_steps} {incr k} {
            lappend codes [list [expr {$base + 1 + $k}] 0]
        }
    }

    set ref_delay [set leg_table::ref_delay]
    set steps {}
    for {set k 1} {$k < [llength $codes]} {incr k} {
        set time [expr {$ref_delay + ($settle_edges + $k - 1) * $period_ns * 1e-9 + ($k - 1) * $launch_step}]
        lappend steps [list $time [expr {(($k - 1) % $launches) * $launch_step}]]
    }
    set stop [expr {[lindex $steps end 0] + $step_tail * $period_ns * 1e-9}]

    set guess [steps_guess]
    set vdd [bench::vdd]
    set vectors [concat v(leg_out) [leg_table::register_vectors]]
    set data [steps_run $here $period_ns code_steps $codes $steps $stop $vectors $guess]

    # ---- figures
    set times [measure::column $data time]
    set out [measure::column $data v(leg_out)]
    set from [lindex $steps 0 0]
    set rises [measure::edges $times $out [expr {$vdd / 2}] rise]
    set falls [measure::edges $times $out [expr {$vdd / 2}] fall]
    set misses [measure::step_misses $rises [expr {$period_ns * 1e-9}] $from]
    set pulses [measure::step_pulses $rises $falls $steps]

    # Each code must be in the register when the next one is launched.
    set moments [lrange [lmap step $steps {lindex $step 0}] 1 end]
    lappend moments [lindex $times end]
    set sent [lmap code [lrange $codes 1 end] {leg_table::word {*}$code}]
    set register_errors [measure::register_errors $sent [leg_table::register_samples $data $moments] $vdd]

    bench::figure code_step_count           [llength $steps]                               %d
    bench::figure code_step_misses          $misses                                        %d
    bench::figure code_step_register_errors $register_errors                               %d
    bench::figure code_step_high_min_ns     [expr {[dict get $pulses high_min] * 1e9}]     %.4f
    bench::figure code_step_low_min_ns      [expr {[dict get $pulses low_min] * 1e9}]      %.4f
    bench::figure code_step_worst_launch_ns [expr {[dict get $pulses worst_launch] * 1e9}] %.0f
}

# ------------------------------------------------------------------
# Launch sweep
# ------------------------------------------------------------------

# Each kind of step, up and then back down at every launch: coarse steps,
# carries, and the fine steps at the two middle carries of the fine code.
# Launches come every 0.1 ns within 0.5 ns of the register's loading edge
# at the first code and every 1 ns elsewhere, in rising order so that each
# step meets a loading edge of its own.
proc code_sweep {here period_ns} {
    set period       [expr {$period_ns * 1e-9}]
    set window       0.5e-9
    set window_step  0.1e-9
    set grid_step    1e-9
    set settle_edges 2
    set step_tail    3
    set edge_cycles  4
    set sample_lead  50e-12

    lassign [lock_codes::model_code [bench::env SIGNOFF_CORNER]] base
    set above [expr {$base + 1}]
    set kinds [list \
        coarse  [list [list $above 0]  [list [expr {$base + 2}] 0]] \
        carry   [list [list $base 63]  [list $above 0]] \
        fine_15 [list [list $above 15] [list $above 16]] \
        fine_31 [list [list $above 31] [list $above 32]]]
    set ref_delay [set leg_table::ref_delay]
    set vdd [bench::vdd]
    set half [expr {$vdd / 2}]
    set guess [steps_guess]

    # ---- loading edge
    # The register loads on the rise of the fine output, whose phase
    # against REF is taken from a short run at the first code. Both runs
    # start at code 0/0, the code of the starting guess, because at
    # ff_n40C_1v89 the operating point at the first code failed in gmin
    # and source stepping (line_sweep, working tree of 2026-12-21).
    set first [lindex [dict get $kinds coarse] 0]
    set stop [expr {$ref_delay + $edge_cycles * $period}]
    set steps [list [list [expr {$ref_delay + $period / 2}] 0]]
    set data [steps_run $here $period_ns sweep_edge [list {0 0} $first] $steps $stop {v(ref) v(xleg.fine_out)} $guess]
    set times [measure::column $data time]
    set refs [measure::edges $times [measure::column $data v(ref)] $half rise]
    set loads [measure::edges $times [measure::column $data v(xleg.fine_out)] $half rise]
    if {[llength $loads] < 2 || [llength $refs] < 2} {
        error "line: the loading-edge run has [llength $loads] loading edges and [llength $refs] REF edges"
    }
    set load [lindex $loads end]
    set ref {}
    foreach edge $refs { if {$edge <= $load} { set ref $edge } }
    if {$ref eq ""} { error "line: no REF edge before the last loading edge" }
    set phase [expr {fmod($load - $ref, $period)}]

    # ---- launches
    set offsets {}
    for {set k -5} {$k <= 5} {incr k} {
        lappend offsets [expr {fmod($phase + $k * $window_step + $period, $period)}]
    }
    for {set launch 0.0} {$launch < $period - 1e-15} {set launch [expr {$launch + $grid_step}]} {
        set distance [expr {abs(fmod($launch - $phase + 1.5 * $period, $period) - $period / 2)}]
        if {$distance > $window + $window_step / 2} { lappend offsets $launch }
    }
    set offsets [lsort -real $offsets]
    set away [expr {fmod($phase + $period / 2, $period)}]

    set codes [list {0 0} $first]
    set plan [list [list $away $first start]]
    foreach {kind pair} $kinds {
        lassign $pair low high
        if {[lindex $codes end] ne $low} {
            lappend plan [list $away $low $kind,entry]
            lappend codes $low
        }
        foreach offset $offsets {
            lappend plan [list $offset $high $kind,up] [list $offset $low $kind,down]
            lappend codes $high $low
        }
    }
    set steps {}
    set edge [expr {$settle_edges - 1}]
    set last Inf
    set index 0
    foreach item $plan {
        lassign $item offset code label
        incr edge
        if {$offset < $last} { incr edge }
        set last $offset
        lappend steps [list [expr {$ref_delay + $edge * $period + $offset}] $index]
        if {$label eq "start"} { incr edge $settle_edges }
        incr index
    }
    set stop [expr {[lindex $steps end 0] + $step_tail * $period}]

    # ---- sweep run
    set vectors [concat v(leg_out) v(xleg.fine_out) [leg_table::register_vectors]]
    set data [steps_run $here $period_ns sweep $codes $steps $stop $vectors $guess]

    # ---- figures
    set times [measure::column $data time]
    set out [measure::column $data v(leg_out)]
    set rises [measure::edges $times $out $half rise]
    set falls [measure::edges $times $out $half fall]
    set loads [measure::edges $times [measure::column $data v(xleg.fine_out)] $half rise]
    # The start step from code 0/0 is no step of the sweep, and the
    # pulses are judged from the first step after it.
    set launch_times [lmap step $steps {lindex $step 0}]
    set misses [measure::step_misses $rises $period [lindex $launch_times 1]]
    set pulses [measure::step_pulses $rises $falls [lrange $steps 1 end]]
    set launch_offsets [measure::edge_offsets $launch_times $loads $period]

    # Launch coverage of the loading edge, from the edges of this run
    set inside {}
    foreach offset $launch_offsets {
        if {abs($offset) <= $window} { lappend inside $offset }
    }
    set inside [lsort -real $inside]
    set gap 0.0
    foreach earlier [lrange $inside 0 end-1] later [lrange $inside 1 end] {
        set gap [expr {max($gap, $later - $earlier)}]
    }

    # The register is read just ahead of each loading edge, where its
    # outputs are still, and must hold the last code launched or the one
    # before it, whole. A launch inside the window may leave a mixed word
    # for one cycle, and the read after it must be whole again.
    set words [lmap code $codes {leg_table::word {*}$code}]
    set launches [list [list 0 [lindex $words 0]]]
    foreach time $launch_times word [lrange $words 1 end] { lappend launches [list $time $word] }
    set moments [lmap load $loads {expr {$load - $sample_lead}}]
    set samples {}
    foreach moment $moments word [measure::held_words [leg_table::register_samples $data $moments] $vdd] {
        if {$moment > [lindex $launch_times 0]} { lappend samples [list $moment $word] }
    }
    set words_read [measure::window_errors [measure::stale_words $launches $samples] $launch_offsets $window]

    set worst [expr {[dict get $pulses low_min] < [dict get $pulses high_min] ? "low" : "high"}]
    set worst_step [dict get $pulses ${worst}_launch]
    set worst_kind [lindex $plan $worst_step 2]
    set worst_offset [lindex $launch_offsets $worst_step]

    bench::figure sweep_step_count        [llength $steps]                           %d
    bench::figure sweep_load_phase_ns     [expr {$phase * 1e9}]                      %.3f
    bench::figure sweep_window_launches   [llength $inside]                          %d
    bench::figure sweep_window_gap_ns     [expr {$gap * 1e9}]                        %.3f
    bench::figure sweep_misses            $misses                                    %d
    bench::figure sweep_window_mixed      [dict get $words_read mixed]               %d
    bench::figure sweep_register_errors   [dict get $words_read errors]              %d
    bench::figure sweep_high_min_ns       [expr {[dict get $pulses high_min] * 1e9}] %.4f
    bench::figure sweep_low_min_ns        [expr {[dict get $pulses low_min] * 1e9}]  %.4f
    bench::figure sweep_worst_offset_ns   [expr {$worst_offset * 1e9}]               %.3f
    puts "worst step: $worst_kind"
}

# ------------------------------------------------------------------
# Run
# ------------------------------------------------------------------

switch -- $part {
    table   { line_table $here $period_ns }
    sweep   { code_sweep $here $period_ns }
    compare { line_compare $here $period_ns }
    default { code_steps $here $period_ns $part }
}
bench::figure cpu_s [bench::cpu_seconds] %.1f
