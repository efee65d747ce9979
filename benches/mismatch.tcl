# ------------------------------------------------------------------
# mismatch.tcl: midpoint skew of one mismatch sample
# ------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here model_lib.tcl]
source [file join $here lock_codes.tcl]

# ------------------------------------------------------------------
# Starting state
# ------------------------------------------------------------------

# Node voltages of the table that ngspice prints as the Initial
# Transient Solution, without branch currents.
proc transient_start {log} {
    set start [string first "Initial Transient Solution" $log]
    if {$start < 0} {
        error "mismatch: the log holds no initial transient solution"
    }
    set lines [split [string range $log $start end] \n]
    set first [lsearch -regexp $lines {^\s*Node\s+Voltage\s*$}]
    if {$first < 0 || ![regexp {^\s*-+\s+-+\s*$} [lindex $lines $first+1]]} {
        error "mismatch: the initial transient solution has no node table"
    }
    set solution {}
    foreach line [lrange $lines $first+2 end] {
        if {[string trim $line] eq ""} { break }
        if {![regexp {^\s*(\S+)\s+(\S+)\s*$} $line -> node volts]} {
            error "mismatch: cannot read \"$line\" in the initial transient solution"
        }
        if {[string first # $node] >= 0} { continue }
        if {![string is double -strict $volts] || [string tolower $volts] in {nan -nan inf -inf}} {
            error "mismatch: the initial transient solution gives $node as \"$volts\", which is not a number"
        }
        dict set solution $node $volts
    }
    if {![dict size $solution]} {
        error "mismatch: the initial transient solution is empty"
    }
    return $solution
}

# Levels of one leg with the reference low and the register holding
# the code, as .nodeset lines. Every node is hinted, the idle side of a
# stack at the level it floats to, because each Newton iteration of the
# operating point evaluates every transistor of both legs.
proc lock_state {leg code vdd} {
    set levels [list $leg.vddl $vdd $leg.line_in 0 $leg.mux_out 0 $leg.fine_out 0]

    # coarse line and selector
    for {set k 0} {$k < 64} {incr k} {
        lappend levels $leg.tap$k 0 $leg.xline.half\[$k\] $vdd
    }
    lappend levels $leg.xline.end_load $vdd
    for {set i 0} {$i < 32} {incr i} {
        lappend levels $leg.xmux.level0\[$i\] $vdd $leg.xmux.pull_up_a\[$i\] $vdd $leg.xmux.pull_up_b\[$i\] $vdd \
            $leg.xmux.pull_down_a\[$i\] [expr {0.78 * $vdd}] $leg.xmux.pull_down_b\[$i\] 0
    }
    for {set i 0} {$i < 16} {incr i} {
        lappend levels $leg.xmux.level1\[$i\] $vdd $leg.xmux.restored1\[$i\] 0
    }
    for {set i 0} {$i < 8} {incr i} { lappend levels $leg.xmux.level2\[$i\] 0 }
    for {set i 0} {$i < 4} {incr i} {
        lappend levels $leg.xmux.level3\[$i\] 0 $leg.xmux.restored3\[$i\] $vdd
    }
    lappend levels $leg.xmux.level4\[1\] $vdd $leg.xmux.level4\[0\] $vdd $leg.xmux.level5 $vdd

    # input select, fine section and output driver
    lappend levels $leg.xinmux.selb $vdd $leg.xinmux.na $vdd $leg.xinmux.na_x 0 \
        $leg.xinmux.nb $vdd $leg.xinmux.nb_x 0 $leg.xinmux.y_x 0
    lappend levels $leg.xfine.node\[1\] $vdd $leg.xfine.node\[2\] 0 $leg.xfine.node\[3\] $vdd $leg.xout.mid $vdd

    # Plates hang on nodes at 0 (in and node 2) or at vdd (nodes 1 and 3).
    # A closed switch to a high node charges its plate to about vdd less
    # a threshold. Switch i of a group of 15 takes fine bit 2 + log2(i + 1),
    # and node 2 has bits 1 and 0 on two more plates.
    set fine_bits [lreverse [lrange $code 6 end]]
    for {set i 0} {$i < 15} {incr i} {
        set on [lindex $fine_bits [expr {int(log($i + 1) / log(2) + 1e-9) + 2}]]
        foreach plate {plate_1 plate_3} {
            lappend levels $leg.xfine.$plate\[$i\] [expr {$on * 0.75 * $vdd}]
        }
        lappend levels $leg.xfine.plate_in\[$i\] 0
    }
    for {set i 0} {$i < 17} {incr i} { lappend levels $leg.xfine.plate_2\[$i\] 0 }

    # register
    lappend levels $leg.xreg.clock 0 $leg.xreg.clock_b $vdd $leg.xreg.clock_raw 0 \
        $leg.xreg.pick_clk $vdd $leg.xreg.pick_strobe $vdd $leg.xreg.search_b $vdd \
        $leg.xreg.stack_clock_raw 0 $leg.xreg.stack_pick_clk 0 $leg.xreg.stack_pick_strobe 0
    foreach bit {11 10 9 8 7 6 5 4 3 2 1 0} value $code {
        set high [expr {$value * $vdd}]
        set low  [expr {(1 - $value) * $vdd}]
        if {$bit >= 6} {
            set index [expr {$bit - 6}]
            lappend levels $leg.coarse_q$index $high $leg.xmux.sel_b\[$index\] $low
        } else {
            lappend levels $leg.fine_q$bit $high
        }
        lappend levels $leg.xreg.master\[$bit\] $high $leg.xreg.master_b\[$bit\] $low \
            $leg.xreg.slave\[$bit\] $low $leg.xreg.master_hold_p\[$bit\] $vdd $leg.xreg.master_hold_n\[$bit\] 0 \
            $leg.xreg.slave_hold_p\[$bit\] [expr {$value ? 0.15 * $vdd : $vdd}] \
            $leg.xreg.slave_hold_n\[$bit\] [expr {$value ? 0 : 0.78 * $vdd}]
    }

    set text ""
    foreach {node volts} $levels {
        append text [format ".nodeset v(%s)=%g\n" $node $volts]
    }
    return $text
}

# Hints from the operating point of the detector run for the nodes of
# the legs deck that belong to the same cells in the same state: the
# reference buffer and route, the detector and the routes of both legs.
# The detector's latch has a metastable operating point that Newton can
# reach from a cold start and then leaves only by gmin stepping (134 s
# of CPU on this deck at tt, seed 1, ngspice run of 21 December 2026).
proc detector_hints {solution} {
    set copies {
        xref_buffer {xref_buffer}
        xref_route  {xref_route xroute_fwd xroute_ret}
        xdetector   {xdetector}
        ref_drive   {ref_drive}
        ref         {ref}
        up          {up}
        div_clk     {div_clk}
    }
    set text ""
    dict for {node volts} $solution {
        set parts [split $node .]
        if {![dict exists $copies [lindex $parts 0]]} {
            continue
        }
        foreach copy [dict get $copies [lindex $parts 0]] {
            append text [format ".nodeset v(%s)=%.6f\n" [join [lreplace $parts 0 0 $copy] .] $volts]
        }
    }
    if {[string first xdetector. $text] < 0} {
        error "mismatch: the detector run's operating point has no detector node"
    }
    return $text
}

if {[info exists ::mismatch_procedures_only]} {
    return
}

set cells {detector div4 inmux coarse_line tap_mux code_reg fine_load outbuf rail}
if {![info exists ::env(SIGNOFF_HEADER)]} {
    bench::standalone mismatch $argv $cells
}

set period     $model::period
set first_edge 0.2e-9
set edges      2
set tail       0.4e-9
set spread     10e-12

# The legs run at the model's lock code of the corner, the same for
# every sample. A code table of each sample's own leg cost about a minute
# of CPU a sample, and a leg with its mismatch can come out of the
# table's operating point holding another code than 0/0 (sample 18 at
# tt, working tree of 2026-12-23). MID must then come within lock_band of
# a REF edge, which stops the run once the code no longer locks.
lassign [lock_codes::model_code [bench::env SIGNOFF_CORNER]] coarse fine
set lock_band 0.3e-9
set vdd  [bench::vdd]
set half [expr {$vdd / 2}]
set code [leg_table::bits $coarse $fine]

# ------------------------------------------------------------------
# Detector and receivers
# ------------------------------------------------------------------

# The search halves its step every cycle and brackets the transition
# within its last step. Edge times are interpolated between time steps,
# so a last step equal to the resolution can leave a bracket a little
# wider (0.51 ps at tt, seed 1, signoff sim of 21 December 2026), and
# the search goes one halving below the resolution.
set halvings [expr {round(log($model::first_step / $model::resolution) / log(2))}]
if {abs($model::first_step / 2.0 ** $halvings - $model::resolution) > 1e-3 * $model::resolution} {
    error "mismatch: the first search step is not a power of two times the resolution"
}
set decisions [expr {$halvings + 3}]

# The search takes the 25 ps step of the skew benches. Against 10 ps the
# offsets of samples 2 to 17 moved by -0.6 to +0.6 ps, with brackets of
# 0.21 to 0.38 ps, at half the CPU (detector decks of the CI run of
# c3c5be8, ngspice runs of 21 December 2026).
set detector_step 25e-12
set run [model::detector_run $model::warm_cycles [expr {$model::warm_cycles + $decisions}] {} {} $detector_step]
set offset [dict get [model::detector_offset $run] offset_ps]

set handle [open [file join [bench::env SIGNOFF_DIR] detector.log]]
set detector_log [read $handle]
close $handle

# ------------------------------------------------------------------
# Both legs
# ------------------------------------------------------------------

# The netlist is the one of earlier runs of this bench, and only the
# starting state and the run length differ. ngspice hands the seed's
# numbers to the devices in an order set by the whole netlist, so any
# change to it would draw other legs for the same seed.
set text "* both legs at the lock code\n\n"
append text [bench::includes]
foreach file {route.spice strap.spice block_pin.spice leg.spice} {
    append text ".include [bench::spice $file]\n"
}
append text [format "\n.param period = %.6gn first_edge = %.6gn\n" [expr {$period * 1e9}] [expr {$first_edge * 1e9}]]
foreach bit {11 10 9 8 7 6 5 4 3 2 1 0} value $code {
    append text ".param code$bit = $value\n"
}
append text ".include [file join $here mismatch.cir]\n\n"
append text [lock_state xfwd $code $vdd]
append text [lock_state xret $code $vdd]
foreach node {fwd_out mid mid_load_out ret_out ret} {
    append text ".nodeset v($node)=0\n"
}
foreach node {vdd_fwd vdd_ret} {
    append text ".nodeset v($node)=$vdd\n"
}
foreach node {selb na nb} {
    append text ".nodeset v(xmid_load.$node)=$vdd\n"
}
foreach node {na_x nb_x y_x} {
    append text ".nodeset v(xmid_load.$node)=0\n"
}
foreach bit {11 10 9 8 7 6 5 4 3 2 1 0} value $code {
    append text ".nodeset v(code$bit)=[expr {$value * $vdd}]\n"
}
append text [detector_hints [transient_start $detector_log]]

set vectors {v(ref) v(mid) v(ret)}
foreach leg {xfwd xret} {
    foreach side {coarse fine} {
        for {set bit 5} {$bit >= 0} {incr bit -1} { lappend vectors v($leg.${side}_q$bit) }
    }
}
set stop [expr {$first_edge + $edges * $period + $tail}]
append text "\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
append text "save [join $vectors]\n"
append text [format "tran 5p %.6gn 0 25p\n" [expr {$stop * 1e9}]]
append text "wrdata [file join [bench::env SIGNOFF_DIR] legs.txt] [join $vectors]\n"
append text ".endc\n.end\n"
bench::ngspice legs $text {legs.txt}

# ------------------------------------------------------------------
# Leg difference
# ------------------------------------------------------------------

set data [measure::read_table [file join [bench::env SIGNOFF_DIR] legs.txt]]
set times [measure::column $data time]

set mids [measure::edges $times [measure::column $data v(mid)] $half rise]
set rets [measure::edges $times [measure::column $data v(ret)] $half rise]
foreach name {mids rets} {
    if {[llength [set $name]] != $edges} {
        error "mismatch: [llength [set $name]] rising edges in $name, one for each of the $edges reference edges is needed"
    }
}

set refs [measure::edges $times [measure::column $data v(ref)] $half rise]
foreach pair [measure::skews $refs $mids $period] {
    if {abs([lindex $pair 1]) > $lock_band} {
        error "mismatch: MID lies [format %.3f [expr {[lindex $pair 1] * 1e9}]] ns from REF at $coarse/$fine, beyond [expr {$lock_band * 1e9}] ns, so the code no longer locks; take the model's lock code again"
    }
}

# Both legs start at the lock code with their rails unloaded, and the
# difference moves by up to a few picoseconds from one edge to the next
# as the rails sag, so the edges are averaged and a spread over 10 ps
# voids the sample.
set legs [expr {[measure::paired_difference $mids $rets $period $edges $spread] * 1e12}]

# Both registers must hold the lock code from the start, while each
# measured edge crosses the line a nanosecond ahead of MID, and at the end.
set moments [list [lindex $times 0]]
foreach mid $mids { lappend moments [expr {$mid - 1e-9}] }
lappend moments [lindex $times end]
foreach leg {xfwd xret} {
    set bit 11
    foreach side {coarse fine} {
        for {set index 5} {$index >= 0} {incr index -1} {
            set want [lindex $code 11-$bit]
            foreach value [measure::sample_at $times [measure::column $data v($leg.${side}_q$index)] $moments 0] {
                if {$want ? $value < 0.75 * $vdd : $value > 0.25 * $vdd} {
                    error "mismatch: $leg does not hold code $coarse/$fine (bit $bit)"
                }
            }
            incr bit -1
        }
    }
}

bench::figure leg_half_ps      [expr {$legs / 2}]             %.3f
bench::figure detector_half_ps [expr {$offset / 2}]           %.3f
bench::figure skew_ps          [expr {($legs + $offset) / 2}] %.3f
bench::figure cpu_s            [bench::cpu_seconds]           %.1f
