# ------------------------------------------------------------------
# model_lib.tcl: block figures and the behavioural loop model
# ------------------------------------------------------------------

namespace eval model {
    variable here             [file dirname [file normalize [info script]]]
    variable root             [file normalize [file join $here ..]]

    variable period           5e-9
    variable first_edge       1e-9
    variable reset_release    0.3e-9
    variable reset_length     3.2e-6
    variable count_start      5e-9
    variable release_edge     2
    variable updates_after    20
    variable band_cycles      32
    variable tolerance        1e-12
    variable code_delay       15e-9
    variable lock_updates     16
    variable visit_margin     6

    # detector phase search
    variable first_step       64e-12
    variable warm_cycles      4
    variable detector_cycles  18
    variable resolution       0.5e-12
    variable detector_step    10e-12
}

source [file join $model::here common.tcl]
source [file join $model::here fine_steps.tcl]
source [file join $model::here .. scripts measure.tcl]

# ------------------------------------------------------------------
# Measurement procedures
# ------------------------------------------------------------------

proc model::check_numbers {name values} {
    if {[llength $values] == 0} {
        error "model: no $name given"
    }
    foreach value $values {
        if {![regexp $measure::number $value]} {
            error "model: $name holds \"$value\", which is not a number"
        }
    }
}

# Phase of RET against REF (s) at which the detector's decision turns
# from 1 (add delay) to 0. Returns the middle of the transition and its
# width, the gap between the latest phase that read 1 and the earliest
# that read 0, or their overlap where the decisions interleave.
proc model::transition {phases decisions} {
    check_numbers phases $phases
    if {[llength $decisions] != [llength $phases]} {
        error "model: [llength $phases] phases against [llength $decisions] decisions"
    }
    set ones {}
    set zeros {}
    foreach phase $phases decision $decisions {
        switch -- $decision {
            1 { lappend ones $phase }
            0 { lappend zeros $phase }
            default { error "model: decision \"$decision\" is neither 0 nor 1" }
        }
    }
    if {![llength $ones] || ![llength $zeros]} {
        error "model: the sweep never crossed the decision transition"
    }
    set last_one [tcl::mathfunc::max {*}$ones]
    set first_zero [tcl::mathfunc::min {*}$zeros]
    return [dict create \
        phase [expr {($last_one + $first_zero) / 2.0}] \
        width [expr {abs($first_zero - $last_one)}]]
}

# Delays of the marker and of clk_ctl after the REF rise that launches
# them, and the number of reference edges from clk_ctl's launch to the
# marker's. Every edge must follow its REF edge within half a period by
# the same delay to within a picosecond.
proc model::divider_timing {ref_edges clock_edges marker_edges period} {
    foreach name {ref_edges clock_edges marker_edges} {
        check_numbers $name [set $name]
    }
    set result {}
    foreach name {clock marker} edges [list $clock_edges $marker_edges] {
        set delays {}
        set indices {}
        foreach edge $edges {
            set index [expr {[lsearch -sorted -increasing -real -bisect $ref_edges $edge]}]
            if {$index < 0 || [lindex $ref_edges $index] == $edge} {
                error "model: $name edge at $edge s has no REF edge before it"
            }
            set delay [expr {$edge - [lindex $ref_edges $index]}]
            if {$delay >= $period / 2} {
                error "model: $name edge at $edge s is [format %.4g $delay] s after its REF edge, half a period or more"
            }
            lappend delays $delay
            lappend indices $index
        }
        if {[measure::peak_to_peak $delays] > 1e-12} {
            error "model: $name delays spread over [format %.3g [measure::peak_to_peak $delays]] s"
        }
        dict set result ${name}_delay [measure::mean $delays]
        dict set result ${name}_indices $indices
    }

    # each marker rise against the latest clk_ctl rise before it
    set phases {}
    foreach marker [dict get $result marker_indices] {
        set before {}
        foreach clock [dict get $result clock_indices] {
            if {$clock <= $marker} { set before $clock }
        }
        if {$before ne ""} { lappend phases [expr {$marker - $before}] }
    }
    if {![llength $phases]} {
        error "model: no clk_ctl rise comes before a marker rise"
    }
    if {[llength [lsort -unique $phases]] != 1 || [lindex $phases 0] > 3} {
        error "model: the marker is launched at varying edges after clk_ctl ($phases)"
    }
    return [dict create \
        marker_delay [dict get $result marker_delay] \
        clock_delay  [dict get $result clock_delay] \
        marker_phase [lindex $phases 0]]
}

# Time from the reset release to the LOCK rise after which LOCK stays
# high to the end of the run, or an empty string where it never does.
proc model::lock_time {times values release} {
    check_numbers times $times
    check_numbers values $values
    if {[llength $times] != [llength $values]} {
        error "model: [llength $times] times against [llength $values] LOCK values"
    }
    if {[lindex $values end] < 0.5} {
        return ""
    }
    set rises [measure::edges $times $values 0.5 rise]
    set falls [measure::edges $times $values 0.5 fall]
    if {![llength $rises]} {
        error "model: LOCK is high from the start of the run"
    }
    set rise [lindex $rises end]
    if {[llength $falls] && [lindex $falls end] > $rise} {
        error "model: LOCK fell after its last rise but ends high"
    }
    if {$rise < $release} {
        error "model: LOCK rose before the reset release"
    }
    return [expr {$rise - $release}]
}

# Lowest and highest code of the last count updates, each as written
# (coarse and fine) and as coarse * carry + fine.
proc model::dither_pair {codes carry count} {
    if {![string is integer -strict $carry] || $carry < 1 || $carry > 63} {
        error "model: CARRY must be an integer from 1 to 63, not \"$carry\""
    }
    if {[llength $codes] < $count} {
        error "model: [llength $codes] updates, the dither pair needs $count"
    }
    set lower {}
    set upper {}
    foreach code [lrange $codes end-[expr {$count - 1}] end] {
        if {[llength $code] != 2} {
            error "model: code \"$code\" is not a coarse and fine pair"
        }
        lassign $code coarse fine
        foreach value [list $coarse $fine] {
            if {![string is integer -strict $value] || $value < 0 || $value > 63} {
                error "model: code \"$code\" is out of range"
            }
        }
        set value [expr {$coarse * $carry + $fine}]
        if {$lower eq "" || $value < [lindex $lower 2]} { set lower [list $coarse $fine $value] }
        if {$upper eq "" || $value > [lindex $upper 2]} { set upper [list $coarse $fine $value] }
    }
    return [dict create lower [lrange $lower 0 1] upper [lrange $upper 0 1] \
        span [expr {[lindex $upper 2] - [lindex $lower 2]}]]
}

# Detector offset and preset for a relock across a carry. The offset
# places lock 1.5 fine steps below coarse + 1 at fine 0, which lies in
# coarse, and the preset is coarse + 1 at fine 2, about four steps
# above. The relock then steps down through fine 0 and borrows, so the
# number of steps it takes depends on CARRY.
proc model::carry_case {coarse_delays fine_delays coarse period} {
    if {[llength $coarse_delays] != 64 || [llength $fine_delays] != 64} {
        error "model: the leg table needs 64 coarse and 64 fine delays"
    }
    check_numbers "coarse delays" $coarse_delays
    check_numbers "fine delays" $fine_delays
    if {![string is integer -strict $coarse] || $coarse < 0 || $coarse > 62} {
        error "model: a relock across a carry needs a coarse code from 0 to 62, not \"$coarse\""
    }
    set lsb [expr {[lindex $fine_delays 63] / 63.0}]
    if {$lsb <= 0} {
        error "model: the fine range is not positive"
    }
    set target [expr {[lindex $coarse_delays $coarse+1] - 1.5 * $lsb}]
    if {$target < [lindex $coarse_delays $coarse]} {
        error "model: coarse step $coarse is under 1.5 fine steps"
    }
    return [dict create \
        offset_ps [expr {2 * ($target - $period * 1e9) * 1e3}] \
        preset    [list [expr {$coarse + 1}] 2]]
}

# ------------------------------------------------------------------
# Detector and divider deck
# ------------------------------------------------------------------

# The fixture is benches/detector.cir. Its cells come from the sign-off
# netlist, and fixtures (a list of SPICE files) adds the cells that a
# configuration without them needs. With no phases, a successive
# approximation on the decisions moves the phase once a cycle, by
# first_step and then half the step before. Otherwise the phase takes
# each of phases (s) in turn, one a cycle. Either moves in a 1 ns window
# that starts 3.5 ns after each REF edge, once the retimed decision has
# settled and before RET's next rise. step is the largest time step (s).
proc model::detector_deck {title warm cycles fixtures {phases {}} {step {}}} {
    variable here
    variable period
    variable first_edge
    variable first_step
    variable detector_step
    if {$step eq ""} { set step $detector_step }
    set stop [expr {$first_edge + ($cycles + 1) * $period}]
    set search_start [expr {$first_edge + $warm * $period}]

    set text "* $title\n\n"
    append text [bench::includes]
    foreach path $fixtures {
        append text ".include $path\n"
    }
    foreach file {route.spice block_pin.spice ctrl_inputs.spice} {
        append text ".include [bench::spice $file]\n"
    }
    append text "\n"
    append text [format ".param period       = %.6gn\n" [expr {$period * 1e9}]]
    append text ".param edge         = 100p\n"
    append text [format ".param first_edge   = %.6gn\n" [expr {$first_edge * 1e9}]]
    append text [format ".param search_start = %.6gn\n" [expr {$search_start * 1e9}]]
    append text [format ".param first_step   = %.6g\n\n" [expr {$first_step * 1e12}]]
    append text ".include [file join $here detector.cir]\n\n"

    if {![llength $phases]} {
        append text "Vwindow window 0 pulse(0 1 {search_start + 3.5n} 10p 10p 1n {period})\n"
        append text "Bstep   0 phase I = v(window) * first_step * pow(2, -floor((time - search_start) / period))\n"
        append text "+                   * (v(up) > vdd/2 ? 1 : -1) * 1p / 1.01n\n"
        append text "Cphase  phase 0 1p\n"
        append text ".ic v(phase)=0\n\n"
    } else {
        set points [list 0 [format %.4g [expr {[lindex $phases 0] * 1e12}]]]
        set previous [lindex $phases 0]
        set change [expr {$search_start + 3.5e-9}]
        foreach phase [lrange $phases 1 end] {
            lappend points [format %.6gn [expr {$change * 1e9}]] [format %.4g [expr {$previous * 1e12}]]
            lappend points [format %.6gn [expr {($change + 1e-9) * 1e9}]] [format %.4g [expr {$phase * 1e12}]]
            set previous $phase
            set change [expr {$change + $period}]
        }
        append text "Vphase  phase 0 pwl([join $points])\n\n"
    }

    set vectors {v(ref) v(ret) v(up) v(clk_ctl) v(marker_gated) v(phase)}
    append text ".control\n"
    append text "set num_threads=1\n"
    append text "set wr_singlescale\n"
    append text "set wr_vecnames\n"
    append text "save [join $vectors]\n"
    append text [format "tran 1p %.6gn 0 %.6gp\n" [expr {$stop * 1e9}] [expr {$step * 1e12}]]
    append text "wrdata [file join [bench::env SIGNOFF_DIR] [run_name $phases].txt] [join $vectors]\n"
    append text ".endc\n.end\n"
    return $text
}

proc model::run_name {phases} {
    return [expr {[llength $phases] ? "detector_sweep" : "detector"}]
}

# Pin phases of RET against REF and the decisions read for them, from
# the first searching cycle on, and the edges of REF, clk_ctl and the
# gated marker after the warm-up.
proc model::detector_run {warm cycles {fixtures {}} {phases {}} {step {}}} {
    variable period
    set name [run_name $phases]
    bench::ngspice $name [detector_deck "detector offset and divider timing" $warm $cycles $fixtures $phases $step] [list $name.txt]
    set data [measure::read_table [file join [bench::env SIGNOFF_DIR] $name.txt]]
    set times [measure::column $data time]
    set half [expr {[bench::vdd] / 2}]
    set refs [measure::edges $times [measure::column $data v(ref)] $half rise]
    set rets [measure::edges $times [measure::column $data v(ret)] $half rise]
    set up [measure::column $data v(up)]
    if {[llength $refs] < $cycles + 1} {
        error "model: the detector run has [llength $refs] REF edges, [expr {$cycles + 1}] are needed"
    }

    set phases {}
    set decisions {}
    for {set k $warm} {$k < $cycles} {incr k} {
        set ref [lindex $refs $k]
        set ret {}
        foreach edge $rets {
            if {abs($edge - $ref) < $period / 2} { set ret $edge }
        }
        if {$ret eq ""} {
            error "model: the detector run has no RET edge near REF edge $k"
        }
        lappend phases [expr {$ret - $ref}]
        set level [lindex [measure::sample_at $times $up [list [lindex $refs $k+1]] -0.5e-9] 0]
        lappend decisions [expr {$level > $half ? 1 : 0}]
    }

    set first [lindex $refs $warm]
    set clocks {}
    foreach edge [measure::edges $times [measure::column $data v(clk_ctl)] $half rise] {
        if {$edge > $first} { lappend clocks $edge }
    }
    set markers {}
    foreach edge [measure::edges $times [measure::column $data v(marker_gated)] $half rise] {
        if {$edge > $first} { lappend markers $edge }
    }
    return [dict create phases $phases decisions $decisions \
        refs [lrange $refs $warm end] clocks $clocks markers $markers]
}

# ------------------------------------------------------------------
# Block figures at this corner
# ------------------------------------------------------------------

# Offset at the middle of the detector run's decision transition, and
# the transition's width, printed as offset_width_ps so that the
# detector, model, loop and mismatch benches all report it. A width over
# the resolution is kept, with a note, because the search's steps can
# fall short: where UP falls inside the phase window, as at ss_n40C_1v71,
# a step after a decision from 1 to 0 runs partly the wrong way and can
# leave a gap. A width over bound stops the run, whether the decisions
# leave a gap or interleave, because the middle would then lie more
# than 1.5 ps from where the detector turns, a quarter of the smallest
# fine step (6.3 ps).
proc model::detector_offset {run {bound 3e-12}} {
    variable resolution
    set found [transition [dict get $run phases] [dict get $run decisions]]
    set width [dict get $found width]
    set width_ps [expr {$width * 1e12}]
    if {$width > $bound} {
        error [format "model: the detector decisions change over %.2f ps of phase, more than the %.1f ps at which their middle still gives the offset" \
            $width_ps [expr {$bound * 1e12}]]
    }
    if {$width > $resolution} {
        puts stderr [format "model: the detector transition is %.2f ps wide, over the %.1f ps resolution, and its middle is taken" \
            $width_ps [expr {$resolution * 1e12}]]
    }
    bench::figure offset_width_ps $width_ps %.3f
    return [dict create \
        offset_ps       [expr {[dict get $found phase] * 1e12}] \
        offset_width_ps $width_ps]
}

# Fine codes that a lock and a four-step relock visit near the lock code
# of a table: the lock fine code and margin codes either side, out to the
# second carry calibration point, about CARRY away on the side that the
# calibration takes. The span starts at a fine code that the table
# simulated, on which a stepped run is placed.
proc model::visited_fines {table period_ns margin} {
    lassign [leg_table::lock_code $table $period_ns] coarse fine
    set fines_ns [dict get $table fine]
    set step [expr {[leg_table::delay $table [expr {min($coarse + 1, 63)}] 0] - [leg_table::delay $table $coarse 0]}]
    set carry [expr {round($step / ([lindex $fines_ns 63] / 63.0))}]
    if {$fine >= 32} {
        set low [expr {$fine - $carry - $margin}]
        set high [expr {$fine + $margin}]
    } else {
        set low [expr {$fine - $margin}]
        set high [expr {$fine + $carry + $margin}]
    }
    set start 0
    foreach code $leg_table::fine_codes {
        if {$code <= $low} { set start $code }
    }
    set fines {}
    for {set code $start} {$code <= min($high, 63)} {incr code} { lappend fines $code }
    return $fines
}

# The leg's table takes its fine delays from the short stepped run at the
# lock coarse code, over every fine code (span all) or those that a lock
# and a relock visit (span visited), which start at one of the fine codes
# that the table's one-edge runs took.
proc model::measure_blocks {{span all}} {
    variable period
    variable warm_cycles
    variable detector_cycles
    variable visit_margin

    set period_ns [expr {$period * 1e9}]
    switch -- $span {
        all {
            set table [leg_table::measure 0 {0 63}]
            set fines {}
            for {set fine 0} {$fine < 64} {incr fine} { lappend fines $fine }
        }
        visited {
            set table [leg_table::measure 0]
            set fines [visited_fines $table $period_ns $visit_margin]
        }
        default { error "model: the fine span must be all or visited, not \"$span\"" }
    }
    lassign [leg_table::lock_code $table $period_ns] base
    set table [fine_steps::fitted $table [fine_steps::run $table $base $fines]]

    set run [detector_run $warm_cycles $detector_cycles]
    set divider [divider_timing [dict get $run refs] [dict get $run clocks] [dict get $run markers] $period]

    return [dict merge [detector_offset $run] [dict create \
        table            $table \
        marker_delay_ns  [expr {[dict get $divider marker_delay] * 1e9}] \
        marker_phase     [dict get $divider marker_phase] \
        clk_ctl_delay_ns [expr {[dict get $divider clock_delay] * 1e9}]]]
}

# ------------------------------------------------------------------
# Behavioural loop
# ------------------------------------------------------------------

# A SPICE function of a code from 0 to 63, linear between the delays (ns)
# of the codes.
proc model::code_function {name delays} {
    if {[llength $delays] != 64} {
        error "model: $name needs 64 delays, not [llength $delays]"
    }
    set text ".func $name\(code) \{pwl(code,\n"
    for {set first 0} {$first < 64} {incr first 8} {
        set pairs {}
        for {set code $first} {$code < $first + 8} {incr code} {
            lappend pairs [format "%d,%.5f" $code [lindex $delays $code]]
        }
        append text "+ [join $pairs {, }][expr {$first < 56 ? "," : ")\}"}]\n"
    }
    return $text
}

# Parameter file of the deck. settings: offset_ps, preset (empty or a
# dict of coarse fine carry), count_start and run_length in s, vvp.
proc model::corner_include {blocks settings title} {
    variable reset_release
    set table [dict get $blocks table]

    set text "* ------------------------------------------------------------------\n"
    append text "* loop_corner.inc: $title\n"
    append text "* ------------------------------------------------------------------\n\n"
    append text [format ".param offset        = %.3fp\n" [dict get $settings offset_ps]]
    append text [format ".param marker_delay  = %.4fn\n" [dict get $blocks marker_delay_ns]]
    append text [format ".param marker_phase  = %d\n" [dict get $blocks marker_phase]]
    append text [format ".param clk_ctl_delay = %.4fn\n" [dict get $blocks clk_ctl_delay_ns]]
    append text [format ".param reset_release = %.4gn\n" [expr {$reset_release * 1e9}]]
    append text [format ".param count_start   = %.6gn\n" [expr {[dict get $settings count_start] * 1e9}]]
    append text [format ".param run_length    = %.6gn\n\n" [expr {[dict get $settings run_length] * 1e9}]]

    append text "* leg delay in ns at fine 0, by coarse code\n"
    append text [code_function coarse_delay [dict get $table coarse]]
    append text "\n* delay added by the fine code in ns, by fine code\n"
    append text [code_function fine_delay [dict get $table fine]]
    append text "\n"

    append text [bench::cosim_model controller [dict get $settings vvp] [dict get $settings preset]]
    return $text
}

# Runs the deck in its own folder under SIGNOFF_DIR, so that its
# parameter file and waveform table sit beside it.
proc model::simulate {name include} {
    variable root
    set folder [file join [bench::env SIGNOFF_DIR] $name]
    file mkdir $folder
    set handle [open [file join $folder loop_corner.inc] w]
    puts -nonewline $handle $include
    close $handle
    set handle [open [file join $root model loop_model.cir]]
    set deck [read $handle]
    close $handle

    set previous [pwd]
    cd $folder
    try {
        bench::ngspice [file join $name loop_model] $deck [list [file join $name loop_model.txt]]
    } finally {
        cd $previous
    }
    return [file join $folder loop_model.txt]
}

# Figures of one model run from its waveform table. settings: mode
# (reset or relock), count_start in s, and for a relock band_cycles
# where it differs from the model's own.
proc model::analyse {path settings} {
    variable period
    variable reset_release
    variable release_edge
    variable code_delay
    variable lock_updates
    variable band_cycles
    variable tolerance

    set data [measure::read_table $path]
    set times [measure::column $data time]
    set end [lindex $times end]
    set refs [measure::edges $times [measure::column $data v(ref)] 0.5 rise]
    set mids [measure::edges $times [measure::column $data v(mid)] 0.5 rise]
    set clocks [measure::edges $times [measure::column $data v(clk_ctl)] 0.5 rise]
    set skews [measure::skews $refs $mids $period]

    # controller updates whose code has loaded into the legs by the end
    set mode [dict get $settings mode]
    if {$mode eq "relock"} {
        set counted {}
        foreach edge $clocks {
            if {$edge > [dict get $settings count_start]} { lappend counted $edge }
        }
        if {[llength $counted] < $release_edge + 8} {
            error "model: only [llength $counted] controller edges after the count start"
        }
        set release [lindex $counted $release_edge-1]
        set updates [lrange $counted $release_edge end]
    } elseif {$mode eq "reset"} {
        set release $reset_release
        set updates $clocks
    } else {
        error "model: run mode must be reset or relock, not \"$mode\""
    }
    set loaded {}
    foreach edge $updates {
        if {$edge + $code_delay < $end} { lappend loaded $edge }
    }
    set updates $loaded

    set codes {}
    foreach coarse [measure::sample_at $times [measure::column $data v(coarse)] $updates $code_delay] \
            fine [measure::sample_at $times [measure::column $data v(fine)] $updates $code_delay] {
        lappend codes [list [expr {round($coarse)}] [expr {round($fine)}]]
    }
    set decisions [lmap value [measure::sample_at $times [measure::column $data v(up)] $updates -0.3e-9] {
        expr {$value > 0.5 ? 1 : 0}
    }]
    set locks [lmap value [measure::sample_at $times [measure::column $data v(lock)] $updates 1e-9] {
        expr {$value > 0.5 ? 1 : 0}
    }]
    set carry [expr {round([lindex [measure::column $data v(carry)] end])}]

    set result [dict create release_time $release updates $updates codes $codes \
        decisions $decisions locks $locks skews $skews carry $carry]

    if {$mode eq "relock"} {
        set band [expr {[dict exists $settings band_cycles] ? [dict get $settings band_cycles] : $band_cycles}]
        dict set result relock_cycles [measure::relock_cycles $skews $release $period $band $tolerance]
    }

    # lock, dither pair and latency over the updates from LOCK on
    set lock [lock_time $times [measure::column $data v(lock)] $release]
    dict set result locked [expr {$lock ne ""}]
    if {$lock eq ""} {
        return $result
    }
    dict set result lock_time_us [expr {$lock * 1e6}]
    set first [lsearch -exact $locks 1]
    set tracked [lrange $codes $first end]
    set pair [dither_pair $tracked $carry [expr {min($lock_updates, [llength $tracked])}]]
    dict set result dither $pair
    lassign [dict get $pair lower] lock_coarse lock_fine
    dict set result lock_coarse $lock_coarse
    dict set result lock_fine $lock_fine
    set values [lmap code $tracked {expr {[lindex $code 0] * $carry + [lindex $code 1]}}]
    dict set result latency [measure::decision_latency $values [lrange $decisions $first end] 3]
    return $result
}

# options: mode (reset or relock), name (run folder), offset_ps (in
# place of the measured offset), preset (dict coarse fine carry, for a
# relock), updates_after (relock length in updates after the release)
# and band_cycles (skews of the settled band, for a relock).
proc model::run {blocks options} {
    variable root
    variable period
    variable reset_length
    variable count_start
    variable release_edge
    variable updates_after

    set mode [expr {[dict exists $options mode] ? [dict get $options mode] : "reset"}]
    set name [expr {[dict exists $options name] ? [dict get $options name] : "model_$mode"}]
    set offset [expr {[dict exists $options offset_ps] ? [dict get $options offset_ps] : [dict get $blocks offset_ps]}]
    set vvp [file join $root build rtl deskew_ctrl_cosim.vvp]
    if {![file readable $vvp]} { error "model: $vvp is missing; run make rtl" }

    set settings [dict create mode $mode offset_ps $offset vvp $vvp preset {}]
    if {$mode eq "reset"} {
        # count_start beyond the run, so CTRL is never written
        dict set settings count_start [expr {2 * $reset_length}]
        dict set settings run_length $reset_length
    } elseif {$mode eq "relock"} {
        if {![dict exists $options preset]} { error "model: a relock needs a preset" }
        set after [expr {[dict exists $options updates_after] ? [dict get $options updates_after] : $updates_after}]
        dict set settings preset [dict get $options preset]
        dict set settings count_start $count_start
        if {[dict exists $options band_cycles]} {
            dict set settings band_cycles [dict get $options band_cycles]
        }
        dict set settings run_length [expr {$count_start + ($release_edge + $after + 1) * 4 * $period}]
    } else {
        error "model: run mode must be reset or relock, not \"$mode\""
    }

    set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "this corner"}]
    set include [corner_include $blocks $settings "model parameters, $mode run at $corner"]
    set result [analyse [simulate $name $include] $settings]
    dict set result folder [file join [bench::env SIGNOFF_DIR] $name]
    return $result
}
