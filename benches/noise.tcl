# ------------------------------------------------------------------
# noise.tcl: random jitter at MID from device noise
# ------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here leg_table.tcl]
source [file join $here lock_codes.tcl]
source [file join $here .. scripts jitter.tcl]

namespace eval noise {
    variable here [file dirname [file normalize [info script]]]

    variable period            5e-9
    variable first_edge        $leg_table::ref_delay
    variable step_max          20e-12
    variable warm_cycles       2
    variable mid_reach         5.6e-9
    variable rail_tolerance    1.5e-3
    variable kick_groups       4
    variable spread_limit      0.35
    variable kick_shift        2.5e-12
    variable kick_width        10e-12
    variable rail_charge       1.5e-12
    variable rail_gap          20e-12
    variable rail_width        0.1e-9
    variable pin_resistance    10
    variable open_resistance   1e12
    variable white_band        {1e6 1e7}
    variable rail_bands        {{1e3 1e4} {1e4 1e10}}
    variable shift_range       {0.2e-12 20e-12}
    variable size_tolerance    2
    variable capacitance_limit 8

    # At 25 ps the edge times of cycles without a kick scatter by 0.6 ps
    # rms at ff, about as much as a kick moves them, because the time
    # grid differs from cycle to cycle. At 20 ps, which divides the period
    # and the reference edges, the scatter is 0.12 ps for 4% more CPU
    # (kick decks at ff_n40C_1v89 with the kicks taken out, run at 15,
    # 18, 20 and 25 ps, working tree of 2026-12-21).

    # The drawn detector's extracted netlist is flat, with a node such as
    # xrx_a.mid named xrx_a_mid, so detector nodes go through
    # detector_node.
    variable detector_flat   0

    # Starting state of RET's path and the detector with REF and RET low.
    # Without it the operating point takes over a minute of gmin stepping.
    variable detector_high {
        xretbuf.mid xdetector.xrx_a.mid xdetector.xrx_b.mid xdetector.load_match_out
        xdetector.xbbpd.left xdetector.xbbpd.right xdetector.xbbpd.set_b xdetector.xbbpd.reset_b
        xdetector.xbbpd.set_stack xdetector.xbbpd.reset_stack xdetector.xbbpd.sample_b
        xdetector.xbbpd.clk_b xdetector.xbbpd.master_b xdetector.xbbpd.slave xdetector.xbbpd.slave_hold
    }
    variable detector_low {
        ret_near xretwire.n1 xretwire.n2 xretwire.n3 xretwire.n4 ret xdetector.ref_rx xdetector.ret_rx
        div_clk xdetector.dummy_clk up xdetector.xbbpd.tail xdetector.xbbpd.set xdetector.xbbpd.reset
        xdetector.xbbpd.sample xdetector.xbbpd.clk_d xdetector.xbbpd.master xdetector.xbbpd.master_hold
        xdetector.xbbpd.slave_b
    }

    # The same with REF and RET high and the sampler decided, for the
    # operating points of the noise analyses.
    variable held_high {
        xdetector.ref_rx xdetector.ret_rx div_clk xdetector.dummy_clk up
        xdetector.xbbpd.reset_b xdetector.xbbpd.set xdetector.xbbpd.sample xdetector.xbbpd.clk_d
        xdetector.xbbpd.master xdetector.xbbpd.master_hold xdetector.xbbpd.slave_b
        xdetector.xbbpd.set_stack xdetector.xbbpd.reset_stack
    }
    variable held_low {
        xdetector.xrx_a.mid xdetector.xrx_b.mid xdetector.load_match_out xdetector.xbbpd.tail
        xdetector.xbbpd.left xdetector.xbbpd.right xdetector.xbbpd.set_b xdetector.xbbpd.reset
        xdetector.xbbpd.sample_b xdetector.xbbpd.clk_b xdetector.xbbpd.master_b xdetector.xbbpd.slave
        xdetector.xbbpd.slave_hold
    }

    # Starting capacitance (F) by node kind: the charge that moves MID
    # (a receiver's output for the receivers) by 1 ps, over the node's
    # slope in V/ps. The first kick run sizes each kick as this times its
    # node's slope and kick_shift, and the capacitance that its shift
    # gives sizes it again where the two differ by more than
    # size_tolerance. Beyond capacitance_limit the shift lies too near
    # the edges of shift_range to size anything, and the bench stops.
    # Values from the noise bench at tt_027C_1v80, ss_125C_1v71 and
    # ff_n40C_1v89 (working tree of 2026-12-21).
    variable capacitances {
        inmux_a        19e-15
        inmux_b        15e-15
        coarse_first  4.2e-15
        coarse_second  12e-15
        tap_level      12e-15
        tap_mux        27e-15
        tap_out        34e-15
        fine           20e-15
        outbuf_mid     65e-15
        outbuf_out    290e-15
        rx_mid         50e-15
        rx_out         40e-15
    }
}

# ------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------

# Transistors of one subcircuit as dicts of name, drain, gate, source
# and model, with the subcircuit's ports.
proc noise::cell_devices {text cell} {
    set lines [split [string map {"\n+" " "} $text] \n]
    set first [lsearch -regexp -nocase $lines "^\\.subckt\\s+$cell\\s"]
    if {$first < 0} {
        error "noise: no $cell subcircuit in the netlist"
    }
    set last [lsearch -start $first -regexp -nocase $lines {^\.ends}]
    set ports [string tolower [lrange [regexp -all -inline {\S+} [lindex $lines $first]] 2 end]]
    set devices {}
    foreach line [lrange $lines $first+1 $last-1] {
        set words [string tolower [regexp -all -inline {\S+} $line]]
        if {[string index [lindex $words 0] 0] ne "x" || [llength $words] < 6} { continue }
        set model [lindex $words 5]
        if {![regexp {^sky130_fd_pr__[np]fet_} $model]} { continue }
        lappend devices [dict create name [lindex $words 0] drain [lindex $words 1] \
            gate [lindex $words 2] source [lindex $words 3] model $model]
    }
    if {![llength $devices]} {
        error "noise: the $cell subcircuit has no kit transistors"
    }
    return [dict create ports $ports devices $devices]
}

proc noise::is_supply {node} {
    return [expr {$node in {vdd vss vddl 0}}]
}

# Nodes of the tap multiplexer that carry the selected tap to its output,
# in order. Select lines hold their code, so a transistor gated by a
# select line either conducts or not, and the edge passes from a gate to
# its channel and through every conducting switch.
proc noise::tap_path {cell coarse} {
    set devices [dict get $cell devices]
    set select [leg_table::gray $coarse]
    set levels {vdd 1 vss 0}
    for {set bit 0} {$bit < 6} {incr bit} {
        dict set levels "sel\[$bit\]" [expr {($select >> $bit) & 1}]
        dict set levels "sel_b\[$bit\]" [expr {1 - (($select >> $bit) & 1)}]
    }

    set forward {}
    foreach device $devices {
        set gate [dict get $device gate]
        set ends [list [dict get $device drain] [dict get $device source]]
        if {[dict exists $levels $gate]} {
            set on [expr {[string match *nfet* [dict get $device model]] ? [dict get $levels $gate] : ![dict get $levels $gate]}]
            if {!$on} { continue }
            foreach {a b} [list {*}$ends {*}[lreverse $ends]] {
                if {![is_supply $b]} { dict lappend forward $a $b }
            }
        } else {
            foreach end $ends {
                if {![is_supply $end]} { dict lappend forward $gate $end }
            }
        }
    }

    # breadth-first from the tap, keeping the hop count
    set start "tap\[$coarse\]"
    set hops [dict create $start 0]
    set queue [list $start]
    while {[llength $queue]} {
        set queue [lassign $queue node]
        if {![dict exists $forward $node]} { continue }
        foreach next [dict get $forward $node] {
            if {![dict exists $hops $next]} {
                dict set hops $next [expr {[dict get $hops $node] + 1}]
                lappend queue $next
            }
        }
    }
    if {![dict exists $hops y]} {
        error "noise: tap $coarse does not reach the tap multiplexer output"
    }

    # nodes from which the output is reached, walking back over the reached set
    set backward {}
    dict for {node nexts} $forward {
        if {![dict exists $hops $node]} { continue }
        foreach next $nexts { dict lappend backward $next $node }
    }
    set useful [dict create y 1]
    set queue {y}
    while {[llength $queue]} {
        set queue [lassign $queue node]
        if {![dict exists $backward $node]} { continue }
        foreach previous [dict get $backward $node] {
            if {![dict exists $useful $previous]} {
                dict set useful $previous 1
                lappend queue $previous
            }
        }
    }

    set path {}
    dict for {node hop} $hops {
        if {[dict exists $useful $node] && [regexp {^(level|restored)[0-9]+(\[[0-9]+\])?$|^y$} $node]} {
            lappend path [list $node $hop]
        }
    }
    set path [lsort -integer -index 1 $path]
    set hop_list [lmap entry $path {lindex $entry 1}]
    if {[llength [lsort -unique $hop_list]] != [llength $hop_list]} {
        error "noise: the selected tap path branches ([join [lmap entry $path {lindex $entry 0}]])"
    }
    return [lmap entry $path {lindex $entry 0}]
}

# Transistors that inject current into a node: those whose channel ends
# on it, and those in series with them through internal stack nodes. A
# node that drives a gate, a port or a path node ends the stack. A switch
# between two path nodes counts at the later one only.
proc noise::drivers {cell node earlier later} {
    set devices [dict get $cell devices]
    set gates [lsort -unique [lmap device $devices {dict get $device gate}]]
    set nodes [list $node]
    set found {}
    set queue [list $node]
    while {[llength $queue]} {
        set queue [lassign $queue current]
        foreach device $devices {
            set ends [list [dict get $device drain] [dict get $device source]]
            if {$current ni $ends} { continue }
            if {[llength [lmap end $ends {expr {$end in $later ? $end : [continue]}}]]} { continue }
            set name [dict get $device name]
            if {$name ni $found} { lappend found $name }
            foreach end $ends {
                if {$end in $nodes || [is_supply $end] || $end in $gates
                        || $end in [dict get $cell ports] || $end in $earlier || $end in $later} { continue }
                lappend nodes $end
                lappend queue $end
            }
        }
    }
    if {![llength $found]} {
        error "noise: no transistor drives node $node"
    }
    return [lmap name $found {
        set model {}
        foreach device $devices {
            if {[dict get $device name] eq $name} { set model [dict get $device model] }
        }
        list $name $model
    }]
}

# ------------------------------------------------------------------
# Stages along the path to MID
# ------------------------------------------------------------------

# One entry a measured node: name for the table, group, cell, instance
# and node inside the cell, node in the leg (or the detector instance),
# the node whose edge drives it, kind of node, the entry whose kick gives
# its sensitivity, and how many stages of the path it stands for.
proc noise::stages {cells coarse} {
    set stages {}
    lappend stages [dict create name inmux_nand_a cell inmux instance xinmux local na \
        node xinmux.na gate ref kind inmux_a count 1]
    lappend stages [dict create name inmux_nand_b cell inmux instance xinmux local y \
        node line_in gate xinmux.na kind inmux_b count 1]

    # Every coarse stage has the same cells and load, so the first and the
    # middle stage stand for half of the selected stages each.
    set middle [expr {$coarse / 2}]
    set representatives [lsort -unique -integer [list 0 $middle]]
    set remaining [expr {$coarse + 1}]
    foreach k $representatives {
        set count [expr {$k == [lindex $representatives end] ? $remaining : ($coarse + 1) / 2}]
        set remaining [expr {$remaining - $count}]
        set before [expr {$k > 0 ? "tap[expr {$k - 1}]" : "line_in"}]
        lappend stages [dict create name coarse_${k}_first cell coarse_line instance xline local "half\[$k\]" \
            node "xline.half\[$k\]" gate $before kind coarse_first count $count]
        lappend stages [dict create name coarse_${k}_second cell coarse_line instance xline local "tap\[$k\]" \
            node tap$k gate "xline.half\[$k\]" kind coarse_second count $count]
    }

    # A transmission gate's output moves with the node that drives it, so
    # it takes that node's kick.
    set gate tap$coarse
    set path [tap_path [dict get $cells tap_mux] $coarse]
    set head {}
    foreach local $path {
        set node [expr {$local eq "y" ? "mux_out" : "xmux.$local"}]
        set name [string map {\[ _ \] {}} "tap_mux_$local"]
        if {[regexp {^level0|^restored|^y$} $local] || $head eq ""} {
            set head $name
        }
        set kind [expr {$local eq "y" ? "tap_out" : ([string match level0* $local] ? "tap_level" : "tap_mux")}]
        lappend stages [dict create name $name cell tap_mux instance xmux local $local \
            node $node gate $gate kind $kind count 1 kick $head]
        set gate $node
    }

    foreach local {node[1] node[2] node[3] out} {
        set node [expr {$local eq "out" ? "fine_out" : "xfine.$local"}]
        set name [string map {\[ _ \] {}} "fine_$local"]
        lappend stages [dict create name $name cell fine_load instance xfine local $local \
            node $node gate $gate kind fine count 1]
        set gate $node
    }
    lappend stages [dict create name outbuf_first cell outbuf instance xout local mid \
        node xout.mid gate fine_out kind outbuf_mid count 1]
    lappend stages [dict create name outbuf_second cell outbuf instance xout local out \
        node out gate xout.mid kind outbuf_out count 1]

    foreach side {a b} pin {ref ret} output {ref_rx ret_rx} {
        set first [detector_node xdetector.xrx_$side.mid]
        if {$noise::detector_flat} {
            set places [list detector xdetector [string range $first 10 end] $output]
        } else {
            set places [list rx xdetector.xrx_$side mid out]
        }
        lassign $places cell instance first_local second_local
        lappend stages [dict create name rx_${side}_first cell $cell instance $instance local $first_local \
            node $first gate $pin kind rx_mid count 1]
        lappend stages [dict create name rx_${side}_second cell $cell instance $instance local $second_local \
            node xdetector.$output gate $first kind rx_out count 1]
    }

    set result {}
    foreach stage $stages {
        set group [expr {[string match rx_* [dict get $stage name]] ? "decision" : "leg"}]
        dict set stage group $group
        if {![dict exists $stage kick]} {
            dict set stage kick [dict get $stage name]
        }
        set cell [dict get $cells [dict get $stage cell]]
        set earlier {}
        set later {}
        if {[dict get $stage cell] eq "tap_mux"} {
            set position [lsearch -exact $path [dict get $stage local]]
            set earlier [lrange $path 0 $position-1]
            set later [lrange $path $position+1 end]
        }
        dict set stage devices [drivers $cell [dict get $stage local] $earlier $later]
        lappend result $stage
    }
    return $result
}

proc noise::detector_node {node} {
    variable detector_flat
    if {$detector_flat && [regexp {^xdetector\.(x[a-z0-9_]+)\.(.+)$} $node -> instance inner]} {
        return xdetector.${instance}_$inner
    }
    return $node
}

# The sampler's input transistors: those gated by its data input whose
# channel ends on its left side.
proc noise::sampler_devices {cells} {
    variable detector_flat
    if {!$detector_flat} {
        return [list xdetector.xbbpd {{xmi1 sky130_fd_pr__nfet_01v8}}]
    }
    set devices {}
    foreach device [dict get $cells detector devices] {
        if {[dict get $device gate] eq "ret_rx" && "xbbpd_left" in [list [dict get $device drain] [dict get $device source]]} {
            lappend devices [list [dict get $device name] [dict get $device model]]
        }
    }
    if {![llength $devices]} {
        error "noise: the flat detector has no sampler input transistor"
    }
    return [list xdetector $devices]
}

# Node names in the kick deck (leg inside xleg) and the noise deck (leg
# blocks at the top).
proc noise::kick_node {node} {
    if {$node in {ref ret mid} || [string match xdetector.* $node]} { return $node }
    if {$node eq "out"} { return leg_out }
    return xleg.$node
}

proc noise::dc_node {node} {
    return [expr {$node eq "out" ? "leg_out" : $node}]
}

# ------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------

# First crossing of level after a time and within limit of it, in either
# direction, as {time slope}. The crossing is found on the cubic through
# the two samples either side of it, because the time step near an edge
# is up to a quarter of the edge and a straight line between samples
# misplaces it by up to a picosecond.
proc noise::crossing_after {times values level after limit} {
    set index [lsearch -sorted -increasing -real -bisect $times $after]
    set index [expr {max($index, 0)}]
    set count [llength $times]
    for {} {$index < $count - 1} {incr index} {
        set time_0 [lindex $times $index]
        if {$time_0 > $after + $limit} { break }
        set value_0 [lindex $values $index]
        set value_1 [lindex $values $index+1]
        if {($value_0 < $level) != ($value_1 < $level)} {
            set time_1 [lindex $times $index+1]
            set crossing [cubic_crossing $times $values $index $level]
            if {[lindex $crossing 0] > $after} {
                return $crossing
            }
        }
    }
    error "noise: no crossing within [format %.3g $limit] s after [format %.6g $after] s"
}

# Crossing of level between samples index and index + 1, with its slope.
proc noise::cubic_crossing {times values index level} {
    set first [expr {max($index - 1, 0)}]
    set last [expr {min($index + 2, [llength $times] - 1)}]
    set points {}
    for {set k $first} {$k <= $last} {incr k} {
        lappend points [lindex $times $k] [lindex $values $k]
    }
    set time_0 [lindex $times $index]
    set time_1 [lindex $times $index+1]
    set value_0 [expr {[lindex $values $index] - $level}]

    # bisection on the interpolating polynomial, which changes sign in
    # the interval because it passes through both samples
    set low $time_0
    set high $time_1
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2}]
        set value [expr {[lagrange $points $middle] - $level}]
        if {($value < 0) == ($value_0 < 0)} { set low $middle } else { set high $middle }
    }
    set time [expr {($low + $high) / 2}]
    set delta [expr {($time_1 - $time_0) * 1e-3}]
    set slope [expr {([lagrange $points [expr {$time + $delta}]] - [lagrange $points [expr {$time - $delta}]]) / (2 * $delta)}]
    return [list $time $slope]
}

proc noise::lagrange {points time} {
    set sum 0.0
    foreach {time_j value_j} $points {
        set term $value_j
        foreach {time_k value_k} $points {
            if {$time_k != $time_j} {
                set term [expr {$term * ($time - $time_k) / ($time_j - $time_k)}]
            }
        }
        set sum [expr {$sum + $term}]
    }
    return $sum
}

# Crossing times of a chain of vectors, each after the one before it,
# from a start time.
proc noise::trace {data chain start limit level} {
    set times [measure::column $data time]
    set result {}
    set time $start
    foreach name $chain {
        if {[catch {crossing_after $times [measure::column $data $name] $level $time $limit} crossing]} {
            error "noise: $name has no edge after [format %.6g $time] s: $crossing"
        }
        dict set result $name $crossing
        set time [lindex $crossing 0]
    }
    return $result
}

# ------------------------------------------------------------------
# Sensitivities
# ------------------------------------------------------------------

# Shift of each kick group and single kick, with one label and one delay
# a cycle. Labels +N and -N mark the cycles of group N kicked with each
# sign; any other word marks a single kick. Half the difference of a
# group's two cycles holds the odd part of its kicks only, less half
# the drift between the cycles. The drift's slope comes from the means
# of the neighbouring groups, in which the odd parts cancel. A single
# kick is read against the line through the means of the groups either
# side of it, or of the last two before it when none follows.
proc noise::shifts {labels delays} {
    measure::require_numbers delays $delays
    if {[llength $labels] != [llength $delays]} {
        error "noise: [llength $labels] planned cycles against [llength $delays] delays"
    }
    set sides {+ {} - {}}
    set singles {}
    set index 0
    foreach label $labels {
        if {[regexp {^([+-])([0-9]+)$} $label -> sign group]} {
            if {[dict exists $sides $sign $group]} {
                error "noise: kick group $group has two $sign cycles"
            }
            dict set sides $sign $group $index
        } elseif {[regexp {^[a-z][a-z0-9_]*$} $label]} {
            dict set singles $label $index
        } else {
            error "noise: plan label \"$label\" is neither a signed group nor a kick name"
        }
        incr index
    }

    # group centres and means
    set centres {}
    dict for {group plus} [dict get $sides +] {
        if {![dict exists $sides - $group]} {
            error "noise: kick group $group has no - cycle"
        }
        set minus [dict get $sides - $group]
        lappend centres [list $group [expr {($plus + $minus) / 2.0}] \
            [expr {([lindex $delays $plus] + [lindex $delays $minus]) / 2.0}]]
    }
    foreach group [dict keys [dict get $sides -]] {
        if {![dict exists $sides + $group]} {
            error "noise: kick group $group has no + cycle"
        }
    }
    set count [llength $centres]
    if {$count < 2} {
        error "noise: the plan has $count kick groups, at least 2 are needed"
    }
    set centres [lsort -real -index 1 $centres]

    set result {}
    for {set k 0} {$k < $count} {incr k} {
        set group [lindex $centres $k 0]
        lassign [lindex $centres [expr {max($k - 1, 0)}]] - time_1 mean_1
        lassign [lindex $centres [expr {min($k + 1, $count - 1)}]] - time_2 mean_2
        set slope [expr {($mean_2 - $mean_1) / ($time_2 - $time_1)}]
        set plus [dict get $sides + $group]
        set minus [dict get $sides - $group]
        dict set result $group [expr {([lindex $delays $plus] - [lindex $delays $minus] \
            - $slope * ($plus - $minus)) / 2.0}]
    }

    dict for {label index} $singles {
        set before -1
        foreach centre $centres {
            if {[lindex $centre 1] < $index} { incr before }
        }
        if {$before < 0} {
            error "noise: the single kick $label has no kick group before it"
        }
        set first [expr {min($before, $count - 2)}]
        lassign [lindex $centres $first] - time_1 mean_1
        lassign [lindex $centres $first+1] - time_2 mean_2
        set base [expr {$mean_1 + ($mean_2 - $mean_1) * ($index - $time_1) / ($time_2 - $time_1)}]
        dict set result $label [expr {[lindex $delays $index] - $base}]
    }
    return $result
}

# Kick charge (C) on a node of a kind whose edge has a slope (V/s),
# signed so that the kick delays the edge.
proc noise::kick_charge {kind slope} {
    variable capacitances
    variable kick_shift
    if {![dict exists $capacitances $kind]} {
        error "noise: no kick capacitance for a $kind node"
    }
    measure::require_numbers "slope of a $kind node" [list $slope]
    if {$slope == 0} {
        error "noise: a $kind node has no slope to size its kick"
    }
    set size [expr {$kick_shift * [dict get $capacitances $kind] * abs($slope)}]
    return [expr {$slope > 0 ? -$size : $size}]
}

# Effective capacitance (F) that a kick finds: its charge (C) over the
# shift (s) it gave and its node's slope (V/s).
proc noise::found_capacitance {name charge shift slope} {
    measure::require_numbers "charge, shift and slope of the kick on $name" [list $charge $shift $slope]
    if {$charge == 0 || $shift == 0 || $slope == 0} {
        error "noise: the kick on $name finds no capacitance (charge $charge C, shift $shift s, slope $slope V/s)"
    }
    return [expr {abs($charge / ($shift * $slope))}]
}

# The kick of each node kind whose found capacitance (name to F) lies
# farthest from the starting one, as kind to name and ratio.
proc noise::kind_ratios {stages found} {
    variable capacitances
    set result {}
    foreach stage $stages {
        set name [dict get $stage name]
        if {![dict exists $found $name]} { continue }
        set kind [dict get $stage kind]
        if {![dict exists $capacitances $kind]} {
            error "noise: no starting capacitance for a $kind node"
        }
        set ratio [expr {[dict get $found $name] / [dict get $capacitances $kind]}]
        if {![dict exists $result $kind] || abs(log($ratio)) > abs(log([lindex [dict get $result $kind] 1]))} {
            dict set result $kind [list $name $ratio]
        }
    }
    return $result
}

# Kicks whose shift (name to s) lies beyond a factor of kick_shift either
# way, as name and factor, the farthest first.
proc noise::off_kicks {moves factor} {
    variable kick_shift
    measure::require_numbers "kick shifts" [dict values $moves]
    set off {}
    dict for {name move} $moves {
        if {$move == 0} {
            error "noise: the kick on $name did not move its edge"
        }
        set ratio [expr {abs($move) / $kick_shift}]
        if {$ratio > $factor || $ratio < 1.0 / $factor} {
            lappend off [list $name $ratio [expr {abs(log($ratio))}]]
        }
    }
    return [lmap entry [lsort -real -decreasing -index 2 $off] {lrange $entry 0 1}]
}

# Sensitivity of an edge to a kick (s/C or s/V), with the shift held to
# the range in which it is both resolved and small.
proc noise::sensitivity {name shift size} {
    variable shift_range
    measure::require_numbers "shift of $name" [list $shift $size]
    lassign $shift_range low high
    if {abs($shift) < $low} {
        error "noise: the kick on $name moved its edge by [format %.3g [expr {$shift * 1e12}]] ps, too little to resolve"
    }
    if {abs($shift) > $high} {
        error "noise: the kick on $name moved its edge by [format %.3g [expr {$shift * 1e12}]] ps, too far to be small"
    }
    if {$size == 0} {
        error "noise: the kick on $name has no size"
    }
    return [expr {abs($shift / $size)}]
}

# ------------------------------------------------------------------
# Noise analyses
# ------------------------------------------------------------------

# Values of an ASCII raw file with one point, as a dict.
proc noise::read_raw {path} {
    if {![file readable $path]} {
        error "noise: cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set split [string first "\nValues:" $text]
    if {$split < 0 || ![regexp {No\. Points:\s*1\s} $text]} {
        error "noise: $path is not a one-point ASCII raw file"
    }
    set names [regexp -all -inline -line {^\t[0-9]+\t(\S+)\t} [string range $text 0 $split]]
    set values [lrange [regexp -all -inline {\S+} [string range $text $split+8 end]] 1 end]
    set names [lmap {whole name} $names {set name}]
    if {[llength $names] != [llength $values] || ![llength $names]} {
        error "noise: $path holds [llength $names] names and [llength $values] values"
    }
    measure::require_numbers "values in $path" $values
    set result {}
    foreach name $names value $values { dict set result $name $value }
    return $result
}

# White density (A^2/Hz) and flicker coefficient (A^2, density K/f) of
# the current that a stage's transistors inject into its pinned node. The
# pin resistor injects 4kT/R into the same node, so the ratio of the two
# at the output, integrated over white_band, gives the current without
# the node's transimpedance.
proc noise::stage_noise {raw instance devices pin temperature} {
    variable white_band
    variable pin_resistance
    lassign $white_band low high
    set key onoise_total_$pin
    if {![dict exists $raw $key]} {
        error "noise: the noise analysis has no $key"
    }
    set pin_total [dict get $raw $key]
    if {$pin_total <= 0} {
        error "noise: the pin $pin adds no noise"
    }
    set scale [expr {4 * 1.380649e-23 * ($temperature + 273.15) / $pin_resistance / $pin_total}]
    set white 0.0
    set flicker 0.0
    foreach device $devices {
        lassign $device name model
        set key "onoise_total.m.$instance.$name.m$model"
        foreach suffix {{} .1overf} {
            if {![dict exists $raw $key$suffix]} {
                error "noise: the noise analysis has no $key$suffix"
            }
        }
        set total [dict get $raw $key]
        set one_over_f [dict get $raw $key.1overf]
        set white [expr {$white + ($total - $one_over_f) * $scale}]
        set flicker [expr {$flicker + $one_over_f * $scale * ($high - $low) / log($high / $low)}]
    }
    return [list $white $flicker]
}

# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------

proc noise::parameters {coarse fine} {
    variable period
    variable first_edge
    set text [format ".param period = %.6gn first_edge = %.6gn\n" [expr {$period * 1e9}] [expr {$first_edge * 1e9}]]
    foreach bit {11 10 9 8 7 6 5 4 3 2 1 0} value [leg_table::bits $coarse $fine] {
        append text ".param code$bit = $value\n"
    }
    return $text
}

# One transient of the kick deck from the operating point, with the rail
# nodes held at start (node to volts) where given. lines holds further
# deck lines (probes and kicks), and step the largest time step where it
# differs from step_max.
proc noise::transient {name coarse fine guess start lines stop vectors {step {}}} {
    variable here
    variable step_max

    if {$step eq ""} { set step $step_max }

    set text "* one leg and the detector with charge kicks\n\n"
    append text [bench::includes]
    foreach file {route.spice strap.spice block_pin.spice leg.spice} {
        append text ".include [bench::spice $file]\n"
    }
    append text "\n[parameters $coarse $fine]"
    append text ".include [file join $here noise.cir]\n\n"
    foreach line $lines {
        append text "$line\n"
    }

    # The guess holds code 0/0 in the register, which loads the lock code
    # on the first edge.
    set code [leg_table::code_levels $coarse $fine]
    foreach node $noise::detector_high { dict set code [detector_node $node] [bench::vdd] }
    foreach node $noise::detector_low { dict set code [detector_node $node] 0 }
    # KLU cannot take a hint on a probe, which only a controlled source
    # drives.
    append text [leg_table::start_lines [dict merge $guess $code] $start {p_*}]
    return [leg_table::transient $name $text $vectors $stop $step]
}

# Noise analyses at the held state, REF and RET high after the edge that
# launches the MID rise. held lists the nodes of the paths, each held at
# its level through a low resistance. groups maps each stage to one of
# two analyses, in which its node is pinned to mid-supply instead, so
# that its driver sees its input switched and its output halfway, as in
# the middle of its edge. Neighbouring nodes are never pinned together.
# The sampler's two sides are pinned with the second group, and the rail
# is analysed in the held state with every hold open.
proc noise::analyses {coarse fine stages held groups sampler} {
    variable here
    variable pin_resistance
    variable open_resistance
    variable white_band
    variable rail_bands

    set dir [bench::env SIGNOFF_DIR]
    set vdd [bench::vdd]
    set temperature [bench::env SIGNOFF_TEMP]
    set text "* leg blocks and detector for noise analysis\n\n"
    append text [bench::includes]
    foreach file {route.spice strap.spice block_pin.spice} {
        append text ".include [bench::spice $file]\n"
    }
    append text "\n[parameters $coarse $fine]"
    append text ".include [file join $here noise_dc.cir]\n\n"

    # ngspice reads brackets in a vector name as an index, so each node is
    # read through a unity copy with a plain name.
    set pinned {}
    foreach stage $stages {
        dict set pinned [dict get $stage name] [dc_node [dict get $stage node]]
    }
    dict set pinned sampler_left [detector_node xdetector.xbbpd.left]
    dict set pinned sampler_right [detector_node xdetector.xbbpd.right]
    lassign $sampler sampler_instance sampler_devices
    dict for {name node} $pinned {
        append text [format "Rpin_%-20s pin_level %-26s %g\n" $name $node $open_resistance]
        append text [format "Eprobe_%-18s probe_%-22s 0 %-26s 0 1\n" $name $name $node]
    }
    append text "Itest_rail 0 vddl dc 0 ac 1\n"

    # The held state with every pin open. Solved first, it seeds the
    # pinned runs and the rail's, which from logic levels alone each take
    # gmin stepping.
    set state "$text\n"
    foreach node $noise::held_high { append state [format ".nodeset v(%s)=%.6f\n" [detector_node $node] $vdd] }
    foreach node $noise::held_low { append state ".nodeset v([detector_node $node])=0\n" }
    append state "\n.control\nset num_threads=1\nset filetype=ascii\nop\n"
    append state "write [file join $dir noise_held.raw]\n.endc\n.end\n"
    bench::ngspice noise_held $state {noise_held.raw}

    set levels {}
    dict for {name volts} [read_raw [file join $dir noise_held.raw]] {
        if {[regexp {^v\(([^#]*)\)$} $name -> node] && $node ne "0"} {
            append text [format ".nodeset v(%s)=%.6f\n" $node $volts]
            dict set levels $node $volts
        }
    }
    foreach node $held {
        set node [dc_node $node]
        if {![dict exists $levels $node]} {
            error "noise: the held state has no level for $node"
        }
        set name [probe $node]
        append text [format "Vhold_%-26s hold_%-26s 0 %.6f\n" $name $name [dict get $levels $node]]
        append text [format "Rhold_%-26s hold_%-26s %-26s %g\n" $name $name $node $pin_resistance]
    }

    # one output, the sum of the pinned nodes, for each group
    set members {0 {} 1 {sampler_left sampler_right}}
    foreach stage $stages {
        dict lappend members [dict get $groups [dict get $stage name]] [dict get $stage name]
    }
    # The sampler's sides enter as their difference, which its input pair
    # drives.
    foreach group {0 1} {
        set terms {}
        foreach name [dict get $members $group] {
            lappend terms [expr {$name eq "sampler_right" ? "- v(probe_$name)" : "+ v(probe_$name)"}]
        }
        append text "Bsum_$group sum_$group 0 V = [string range [join $terms { }] 2 end]\n"
    }

    lassign $white_band low high
    append text "\n.control\nset num_threads=1\nset sqrnoise\nset filetype=ascii\n"
    foreach group {0 1} {
        set switches {}
        foreach name [dict get $members $group] {
            if {![string match sampler_* $name]} {
                set hold rhold_[probe [dict get $pinned $name]]
                append text "alter $hold = $open_resistance\n"
                lappend switches "alter $hold = $pin_resistance"
            }
            append text "alter rpin_$name = $pin_resistance\n"
            lappend switches "alter rpin_$name = $open_resistance"
        }
        append text [format "noise v(sum_%d) itest_rail dec 1 %g %g 1\n" $group $low $high]
        append text "write [file join $dir noise_group$group.raw]\n"
        if {$group == 1} {
            foreach device $sampler_devices {
                lassign $device name model
                append text "print @m.$sampler_instance.$name.m$model\[gm\]\n"
            }
        }
        append text "destroy all\n[join $switches \n]\n"
    }

    # the rail in the held state, every hold open
    foreach node $held {
        append text "alter rhold_[probe [dc_node $node]] = $open_resistance\n"
    }
    set index 0
    foreach range $rail_bands {
        lassign $range low high
        append text [format "noise v(vddl) itest_rail dec 1 %g %g\n" $low $high]
        append text "write [file join $dir noise_rail$index.raw]\ndestroy all\n"
        incr index
    }
    append text ".endc\n.end\n"
    set log [bench::ngspice noise_dc $text {noise_group0.raw noise_group1.raw noise_rail0.raw noise_rail1.raw}]

    set raws {}
    foreach group {0 1} {
        dict set raws $group [read_raw [file join $dir noise_group$group.raw]]
    }
    set result {}
    foreach stage $stages {
        set name [dict get $stage name]
        dict set result $name [stage_noise [dict get $raws [dict get $groups $name]] \
            [dict get $stage instance] [dict get $stage devices] rpin_$name $temperature]
    }
    set gm 0.0
    foreach device $sampler_devices {
        lassign $device name model
        set vector "@m.$sampler_instance.$name.m$model\[gm\]"
        set found {}
        foreach line [split $log \n] {
            if {[string first $vector $line] == 0 && [regexp {=\s*(\S+)\s*$} $line -> value]} {
                lappend found $value
            }
        }
        if {[llength $found] != 1} {
            error "noise: $vector was printed [llength $found] times"
        }
        measure::require_numbers "sampler gm" $found
        set gm [expr {$gm + [lindex $found 0]}]
    }
    lassign [stage_noise [dict get $raws 1] $sampler_instance $sampler_devices \
        rpin_sampler_left $temperature] white flicker
    dict set result sampler [dict create gm $gm white $white flicker $flicker]

    set totals {}
    foreach index {0 1} {
        set raw [read_raw [file join $dir noise_rail$index.raw]]
        if {![dict exists $raw onoise_total]} {
            error "noise: the rail analysis has no onoise_total"
        }
        lappend totals [dict get $raw onoise_total]
    }
    dict set result rail [rail_spectrum $rail_bands $totals]
    return $result
}

# Low-frequency density (V^2/Hz) and pole (Hz) of a first-order rail from
# its noise integrated over a low band and a wide band above it. The
# ratio of the two totals grows with the pole, which bisection finds.
proc noise::rail_spectrum {bands totals} {
    measure::require_numbers "rail noise totals" $totals
    lassign $bands low_band wide_band
    lassign $low_band low_1 low_2
    lassign $wide_band wide_1 wide_2
    lassign $totals low_total wide_total
    if {$low_total <= 0 || $wide_total <= 0} {
        error "noise: the rail noise totals are not positive ($low_total, $wide_total)"
    }
    set ratio [expr {$wide_total / $low_total}]
    set lower $low_2
    set upper $wide_2
    foreach {pole side} [list $lower below $upper above] {
        set value [expr {(atan($wide_2 / $pole) - atan($wide_1 / $pole)) / (atan($low_2 / $pole) - atan($low_1 / $pole))}]
        if {$side eq "below" ? $value > $ratio : $value < $ratio} {
            error "noise: the rail noise has no first-order pole between [format %g $lower] and [format %g $upper] Hz"
        }
    }
    for {set step 0} {$step < 200} {incr step} {
        set pole [expr {sqrt($lower * $upper)}]
        set value [expr {(atan($wide_2 / $pole) - atan($wide_1 / $pole)) / (atan($low_2 / $pole) - atan($low_1 / $pole))}]
        if {$value > $ratio} { set upper $pole } else { set lower $pole }
    }
    set pole [expr {sqrt($lower * $upper)}]
    set density [expr {$low_total / ($pole * (atan($low_2 / $pole) - atan($low_1 / $pole)))}]
    return [list $density $pole]
}

# ------------------------------------------------------------------
# Kick plan
# ------------------------------------------------------------------

# Cycles of the kick run as label and kicks. Each group of kicks takes
# two adjacent cycles, +N with its charges and -N with them reversed.
# The leg's kicks, in path order, are dealt to groups groups in turn, so
# the kicks that share a cycle lie at least groups nodes apart. The rail
# kicks follow them, because their charge stays on the rail for several
# cycles. The receivers hang on the ideal supply: their first group
# opens the plan, on the edge that loads the register and the next, and
# gives the rail two cycles to settle; the others close it, where the
# run need not wait a period for MID.
proc noise::plan {leg_kicks rx_kicks groups} {
    if {$groups < 1 || [llength $leg_kicks] < $groups} {
        error "noise: cannot deal [llength $leg_kicks] leg kicks to $groups groups"
    }
    set sets [lrange $rx_kicks 0 0]
    for {set group 0} {$group < $groups} {incr group} {
        set kicks {}
        for {set index $group} {$index < [llength $leg_kicks]} {incr index $groups} {
            lappend kicks [lindex $leg_kicks $index]
        }
        lappend sets $kicks
    }
    lappend sets rail {*}[lrange $rx_kicks 1 end]
    set cycles {}
    set group 0
    foreach kicks $sets {
        lappend cycles [list +$group $kicks] [list -$group $kicks]
        incr group
    }
    return $cycles
}

# ------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------

proc noise::probe {node} {
    return p_[regsub -all {[^a-z0-9]} [string tolower $node] _]
}

proc noise::run {} {
    variable period
    variable first_edge
    variable kick_width
    variable rail_gap
    variable rail_width
    variable rail_charge
    variable here
    variable warm_cycles
    variable mid_reach
    variable rail_tolerance
    variable kick_groups
    variable spread_limit
    variable kick_shift
    variable size_tolerance
    variable capacitance_limit

    set dir [bench::env SIGNOFF_DIR]
    set vdd [bench::vdd]
    set half [expr {$vdd / 2}]
    puts "noise: random jitter here is an estimate from .noise device noise and simulated impulse sensitivities, never the jitter of a noiseless run"
    set found_code [lock_codes::find [expr {$period * 1e9}]]
    lassign [dict get $found_code code] coarse fine
    set code_table [dict get $found_code table]
    puts "noise: leg at lock code $coarse/$fine from the code table of the leg"

    # ---- cells and stages
    set handle [open [bench::env SIGNOFF_NETLIST]]
    set netlist [read $handle]
    close $handle
    set noise::detector_flat [expr {![regexp -nocase -line {^\.subckt\s+rx\s} $netlist]}]
    set cells {}
    foreach cell [list inmux coarse_line tap_mux fine_load outbuf [expr {$noise::detector_flat ? "detector" : "rx"}]] {
        dict set cells $cell [cell_devices $netlist $cell]
    }
    set stages [stages $cells $coarse]
    set by_name {}
    foreach stage $stages {
        dict set by_name [dict get $stage name] $stage
    }

    # ---- chains of edges from REF to MID and through the receivers
    set leg_chain {ref xinmux.na line_in}
    for {set k 0} {$k <= $coarse} {incr k} {
        if {[dict exists $by_name coarse_${k}_first]} { lappend leg_chain "xline.half\[$k\]" }
        lappend leg_chain tap$k
    }
    foreach stage $stages {
        set node [dict get $stage node]
        if {[dict get $stage group] eq "leg" && $node ni $leg_chain} { lappend leg_chain $node }
    }
    lappend leg_chain mid
    set rx_chains [list \
        xdetector.ref_rx [list ref [detector_node xdetector.xrx_a.mid] xdetector.ref_rx] \
        xdetector.ret_rx [list ret [detector_node xdetector.xrx_b.mid] xdetector.ret_rx]]
    set left [detector_node xdetector.xbbpd.left]
    set right [detector_node xdetector.xbbpd.right]

    set probes {}
    foreach node [concat $leg_chain {*}[dict values $rx_chains] $left $right] {
        dict set probes $node [probe $node]
    }
    set probe_lines {}
    dict for {node name} $probes {
        lappend probe_lines [format "E%-30s %-30s 0 %-32s 0 1" $name $name [kick_node $node]]
    }
    set registers {}
    foreach side {coarse fine} {
        for {set bit 5} {$bit >= 0} {incr bit -1} { lappend registers v(xleg.${side}_q$bit) }
    }
    set rail_nodes [concat xleg.vddl [lmap node [leg_table::rail_nodes] {string cat xleg.xrail. $node}] leg_vss]
    set vectors [concat [lmap name [dict values $probes] {string cat v( $name )}] \
        [lmap node $rail_nodes {string cat v( $node )}] $registers]

    # ---- starting state
    # The code table solved the leg's starting state at code 0/0, which
    # is the guess of every run here.
    set guess [dict get $code_table start]

    # ---- loaded rail
    # A run from rest on the ideal supply gives the rail's cycle means,
    # from which its loaded levels and the line-fill lift are taken. The
    # kick runs start VDDL that lift below its loaded level, so that the
    # rail sits at that level once the line has filled and the edges
    # come where the kicks are timed. A run of 4 cycles does not find the
    # level at ss_125C_1v71, where the rail's time constant is about 6
    # cycles.
    set corner [bench::env SIGNOFF_CORNER]
    set rail_stop [expr {$first_edge + $leg_table::warm_cycles * $period}]
    set rail_run [transient noise_rail $coarse $fine $guess {} {} $rail_stop \
        [lmap node $rail_nodes {string cat v( $node )}] $leg_table::warm_step]
    set columns {}
    foreach node $rail_nodes {
        dict set columns $node [measure::column $rail_run v($node)]
    }
    set rail_entry [jitter::loaded_rail [measure::column $rail_run time] $columns xleg.vddl $rail_stop]
    set rail_start [dict get $rail_entry levels]
    set loaded [dict get $rail_start xleg.vddl]
    set lift [dict get $rail_entry offset]
    dict set rail_start xleg.vddl [expr {$loaded - $lift}]
    puts [format "noise: loaded rail {%s}, line-fill lift %.2f mV" \
        [dict map {node volts} [dict get $rail_entry levels] {format %.5f $volts}] [expr {$lift * 1e3}]]

    # ---- warm run: edge times at the lock code on the loaded rail
    set warm_stop [expr {$first_edge + ($warm_cycles - 1) * $period + $mid_reach}]
    set warm [waves [transient noise_warm $coarse $fine $guess $rail_start $probe_lines $warm_stop $vectors] $probes]
    set times [dict get $warm time]
    set source [expr {$first_edge + ($warm_cycles - 1) * $period}]
    if {[catch {cycle_edges $warm $leg_chain $rx_chains $source $half} edges]} {
        error "noise: the last cycle of the warm run: $edges"
    }
    if {[lindex [dict get $edges ref] 1] <= 0 || [lindex [dict get $edges mid] 1] <= 0} {
        error "noise: the traced edge does not rise at REF and MID"
    }
    set offsets {}
    dict for {node crossing} $edges {
        dict set offsets $node [expr {[lindex $crossing 0] - $source}]
    }
    set level [leg_table::average $times [dict get $warm xleg.vddl] \
        [lindex [dict get $edges ref] 0] [lindex [dict get $edges mid] 0]]
    puts [format "noise: MID %.1f ps after the reference source, rail at %.2f mV from its loaded level" \
        [expr {[dict get $offsets mid] * 1e12}] [expr {($level - $loaded) * 1e3}]]
    if {abs($level - $loaded) > $rail_tolerance} {
        error [format "noise: the rail averages %.4f V in the warm run, %.1f mV from the loaded level of %.4f V that the rail run found at %s" \
            $level [expr {($level - $loaded) * 1e3}] $loaded $corner]
    }

    # sampler window and slope of its data input
    set clock_time [lindex [dict get $edges xdetector.ref_rx] 0]
    set sides {}
    foreach side [list $left $right] {
        lappend sides [lindex [crossing_after $times [dict get $warm $side] $half $clock_time $period] 0]
    }
    set sampler_window [expr {[tcl::mathfunc::min {*}$sides] - $clock_time}]
    set data_slope [expr {abs([lindex [dict get $edges xdetector.ret_rx] 1])}]

    # ---- kick charges from the starting capacitances
    set charges [dict create rail $rail_charge]
    set slopes {}
    foreach stage $stages {
        set name [dict get $stage name]
        if {[dict get $stage kick] eq $name} {
            set slope [lindex [dict get $edges [dict get $stage node]] 1]
            dict set slopes $name $slope
            dict set charges $name [kick_charge [dict get $stage kind] $slope]
        }
    }

    # ---- kick plan
    set leg_kicks {}
    foreach stage $stages {
        if {[dict get $stage group] eq "leg" && [dict get $stage kick] eq [dict get $stage name]} {
            lappend leg_kicks [dict get $stage name]
        }
    }
    set rx_kicks {{rx_a_first rx_b_first} {rx_a_second rx_b_second}}
    set plan [plan $leg_kicks $rx_kicks $kick_groups]
    dict set by_name rail [dict create name rail node vddl]
    set labels {}
    set kick_sets {}
    foreach entry $plan {
        lassign $entry label names
        lappend labels $label
        dict set kick_sets [string trimleft $label +-] $names
    }
    set cycles [llength $plan]

    # The leg is traced from its first kicked cycle to the rail kicks',
    # the receivers in every cycle. The first edge loads the lock code
    # into the register, so only the receivers' kicks ride on it.
    set leg_first 0
    foreach entry $plan {
        if {[lindex $entry 1 0] in $leg_kicks} { break }
        incr leg_first
    }
    set leg_cycles [expr {[lindex [lsearch -exact -index 1 -all $plan rail] end] + 1}]
    set leg_labels [lrange $labels $leg_first $leg_cycles-1]
    set rail_group [lindex [dict keys [dict filter $kick_sets value rail]] 0]
    set rx_end [tcl::mathfunc::max [dict get $offsets xdetector.ref_rx] [dict get $offsets xdetector.ret_rx]]
    set stop [expr {$first_edge + ($leg_cycles - 1) * $period + [dict get $offsets mid]}]
    set stop [expr {max($stop, $first_edge + ($cycles - 1) * $period + $rx_end) + 0.3e-9}]

    # The kicks are first sized from the starting capacitances. When a
    # kick moves its edge by more than size_tolerance times kick_shift
    # or less than its inverse, every kick is sized again from the
    # capacitance that its own shift gives, and the run is repeated once.
    set attempt 0
    while 1 {
        set run_name [expr {$attempt ? "noise_kicks_resized" : "noise_kicks"}]
        set kick_lines {}
        set index 0
        foreach entry $plan {
            lassign $entry label names
            set sign [expr {[string index $label 0] eq "-" ? -1 : 1}]
            set source [expr {$first_edge + $index * $period}]
            foreach name $names {
                set stage [dict get $by_name $name]
                # The rail's kick follows the MID edge of the cycle
                # before, which it must not move, and lands as its own
                # cycle's edge enters the leg. It is quick beside the
                # rail's pole, so it is a step of rail voltage.
                if {$name eq "rail"} {
                    set centre [expr {$source - $period + [dict get $offsets mid] + $rail_gap + $rail_width / 2}]
                    set width $rail_width
                } else {
                    set centre [expr {$source + ([dict get $offsets [dict get $stage gate]] + [dict get $offsets [dict get $stage node]]) / 2}]
                    set width $kick_width
                }
                set peak [expr {2 * $sign * [dict get $charges $name] / $width}]
                lappend kick_lines [format "Ikick_%-26s 0 %-30s pwl(0 0 %.6gp 0 %.6gp %.6g %.6gp 0)" \
                    ${name}_$index [kick_node [dict get $stage node]] \
                    [expr {($centre - $width / 2) * 1e12}] [expr {$centre * 1e12}] $peak \
                    [expr {($centre + $width / 2) * 1e12}]]
            }
            incr index
        }
        puts "noise: [llength $kick_lines] kicks in $cycles cycles ($run_name)"
        set run [waves [transient $run_name $coarse $fine $guess $rail_start [concat $probe_lines $kick_lines] $stop $vectors] $probes]
        set times [dict get $run time]

        # time step
        set longest 0.0
        foreach previous [lrange $times 0 end-1] time [lrange $times 1 end] {
            set longest [expr {max($longest, $time - $previous)}]
        }
        if {$longest > $noise::step_max * 1.001} {
            error "noise: a time step of [format %.4g $longest] s is longer than $noise::step_max s"
        }

        # edge times a cycle
        set delays {}
        set rail_means {}
        set moments {}
        for {set index 0} {$index < $cycles} {incr index} {
            set source [expr {$first_edge + $index * $period}]
            set on_leg [expr {$index >= $leg_first && $index < $leg_cycles}]
            if {[catch {cycle_edges $run [expr {$on_leg ? $leg_chain : {}}] $rx_chains $source $half} edges]} {
                error "noise: cycle $index of the kick run: $edges"
            }
            dict for {node crossing} $edges {
                dict lappend delays $node [expr {[lindex $crossing 0] - $source}]
            }
            if {$on_leg} {
                set mid_time [lindex [dict get $edges mid] 0]
                lappend rail_means [leg_table::average $times [dict get $run xleg.vddl] [lindex [dict get $edges ref] 0] $mid_time]
                lappend moments [expr {$mid_time - 1e-9}]
            }
        }

        # lock code held in the register
        lappend moments [lindex $times end]
        foreach node $registers want [leg_table::bits $coarse $fine] {
            set levels [measure::logic_levels [measure::sample_at $times [dict get $run [string range $node 2 end-1]] $moments 0] $vdd]
            if {$want ni $levels || [llength [lsort -unique $levels]] != 1} {
                error "noise: the register does not hold code $coarse/$fine ($node)"
            }
        }

        set shifts {}
        dict for {node values} $delays {
            dict set shifts $node [shifts [expr {[llength $values] == $cycles ? $labels : $leg_labels}] $values]
        }
        set rail_step [dict get [shifts $leg_labels $rail_means] $rail_group]

        # A kick's own shift is read two nodes down the chain, less the
        # shift two nodes up, which the kicks ahead of it have made. The
        # node just ahead is not used, because the kick reaches it
        # through the gate capacitance of the kicked stage. The shifts of
        # a group must add up to MID's, which then scales them, so each
        # is a shift of MID.
        set increments {}
        set spreads {}
        dict for {group names} $kick_sets {
            if {$group eq $rail_group || [string match rx_* [lindex $names 0]]} { continue }
            set total 0.0
            foreach name $names {
                set stage [dict get $by_name $name]
                set position [lsearch -exact $leg_chain [dict get $stage node]]
                set before [lindex $leg_chain [expr {max($position - 2, 0)}]]
                set after [lindex $leg_chain [expr {min($position + 2, [llength $leg_chain] - 1)}]]
                set increment [expr {[dict get $shifts $after $group] - [dict get $shifts $before $group]}]
                dict set increments $name $increment
                set total [expr {$total + $increment}]
            }
            set mid_shift [dict get $shifts mid $group]
            set ratio [expr {$total == 0 ? 0 : $mid_shift / $total}]
            dict set spreads $group [list $ratio $total $mid_shift $names]
            foreach name $names {
                dict set increments $name [expr {[dict get $increments $name] * $ratio}]
            }
        }
        set moves $increments
        dict for {group names} $kick_sets {
            if {![string match rx_* [lindex $names 0]]} { continue }
            foreach name $names {
                set output [expr {[string match rx_a_* $name] ? "xdetector.ref_rx" : "xdetector.ret_rx"}]
                dict set moves $name [dict get $shifts $output $group]
            }
        }

        # effective capacitances found against the starting ones
        set found {}
        dict for {name move} $moves {
            dict set found $name [found_capacitance $name [dict get $charges $name] $move [dict get $slopes $name]]
        }
        dict for {kind worst} [kind_ratios $stages $found] {
            lassign $worst name ratio
            puts [format "noise: %-13s starting capacitance %6.1f fF, its kick on %s finds %6.1f fF" \
                $kind [expr {[dict get $noise::capacitances $kind] * 1e15}] $name [expr {[dict get $found $name] * 1e15}]]
            if {$ratio > $capacitance_limit || $ratio < 1.0 / $capacitance_limit} {
                error [format "noise: the kick on %s finds %.1f fF against the starting capacitance of %.1f fF of a %s node, beyond a factor %g; its shift cannot be trusted to size the kicks" \
                    $name [expr {[dict get $found $name] * 1e15}] [expr {[dict get $noise::capacitances $kind] * 1e15}] $kind $capacitance_limit]
            }
        }
        set off [off_kicks $moves $size_tolerance]
        if {![llength $off]} { break }
        lassign [lindex $off 0] name factor
        if {$attempt} {
            error [format "noise: the resized kick on %s still moves its edge by %.3f ps, %.2f times kick_shift, beyond a factor %g" \
                $name [expr {[dict get $moves $name] * 1e12}] $factor $size_tolerance]
        }
        puts [format "noise: %d kicks beyond a factor %g of kick_shift, the worst on %s at %.2f times; every kick is sized again" \
            [llength $off] $size_tolerance $name $factor]
        dict for {name capacitance} $found {
            set slope [dict get $slopes $name]
            set size [expr {$kick_shift * $capacitance * abs($slope)}]
            dict set charges $name [expr {$slope > 0 ? -$size : $size}]
        }
        incr attempt
    }

    # ---- sensitivities
    dict for {group spread} $spreads {
        lassign $spread ratio total mid_shift names
        puts [format "noise: group %d moves MID by %.3f ps for kicks adding to %.3f ps (%s)" \
            $group [expr {$mid_shift * 1e12}] [expr {$total * 1e12}] [join $names]]
        if {abs($ratio - 1) > $spread_limit} {
            error "noise: the kicks of group $group add to [format %.3f [expr {$total * 1e12}]] ps but move MID by [format %.3f [expr {$mid_shift * 1e12}]] ps"
        }
    }

    set sensitivities {}
    dict for {name increment} $increments {
        dict set sensitivities $name [sensitivity $name $increment [dict get $charges $name]]
        puts [format "noise: kick of %7.3f fC on %-22s moves MID by %8.3f ps" \
            [expr {[dict get $charges $name] * 1e15}] $name [expr {$increment * 1e12}]]
    }
    set rail_shift [dict get $shifts mid $rail_group]
    if {abs($rail_step) < 1e-4} {
        error "noise: the rail kick moved the rail by [format %.3g [expr {$rail_step * 1e3}]] mV only"
    }
    dict set sensitivities rail [sensitivity rail $rail_shift $rail_step]
    puts [format "noise: kick of %7.1f fC on %-22s moves MID by %8.3f ps for %.3f mV" \
        [expr {$rail_charge * 1e15}] rail [expr {$rail_shift * 1e12}] [expr {$rail_step * 1e3}]]
    dict for {group names} $kick_sets {
        if {![string match rx_* [lindex $names 0]]} { continue }
        foreach name $names {
            set output [expr {[string match rx_a_* $name] ? "xdetector.ref_rx" : "xdetector.ret_rx"}]
            set shift [dict get $moves $name]
            dict set sensitivities $name [sensitivity $name $shift [dict get $charges $name]]
            puts [format "noise: kick of %7.3f fC on %-22s moves %s by %8.3f ps" \
                [expr {[dict get $charges $name] * 1e15}] $name $output [expr {$shift * 1e12}]]
        }
    }

    # ---- device noise
    set held {}
    foreach node [concat $leg_chain {*}[dict values $rx_chains]] {
        if {$node ni {ref ret} && $node ni $held} { lappend held $node }
    }
    set groups {}
    foreach stage $stages {
        set node [dict get $stage node]
        set chain [expr {[dict get $stage group] eq "leg" ? $leg_chain : [lindex [dict values $rx_chains] [string match rx_b_* [dict get $stage name]]]}]
        set position [lsearch -exact $chain $node]
        if {$position < 0} {
            error "noise: $node is on no chain"
        }
        dict set groups [dict get $stage name] [expr {$position % 2}]
    }
    set device_noise [analyses $coarse $fine $stages $held $groups [sampler_devices $cells]]

    # ---- sources for the budget
    set path [file join $dir noise_sources.txt]
    set handle [open $path w]
    puts $handle "# name group kind count white flicker sensitivity window pole"
    foreach stage $stages {
        set name [dict get $stage name]
        lassign [dict get $device_noise $name] white flicker
        set window [expr {[dict get $offsets [dict get $stage node]] - [dict get $offsets [dict get $stage gate]]}]
        if {$window <= 0} {
            error "noise: $name switches before its input"
        }
        puts $handle [format "%-22s %-8s edge    %3d %.6e %.6e %.6e %.6e 0" $name [dict get $stage group] \
            [dict get $stage count] $white $flicker [dict get $sensitivities [dict get $stage kick]] $window]
    }
    set sampler [dict get $device_noise sampler]
    set gm [dict get $sampler gm]
    if {$gm <= 0} {
        error "noise: the sampler's input pair carries no current (gm $gm S)"
    }
    puts $handle [format "%-22s %-8s sampler %3d %.6e %.6e %.6e %.6e 0" sampler decision 1 \
        [expr {2 * [dict get $sampler white] / $gm ** 2}] [expr {2 * [dict get $sampler flicker] / $gm ** 2}] \
        [expr {1.0 / $data_slope}] $sampler_window]
    lassign [dict get $device_noise rail] density pole
    puts $handle [format "%-22s %-8s supply  %3d %.6e %.6e %.6e %.6e %.6e" rail leg 1 \
        $density 0 [dict get $sensitivities rail] 0 $pole]
    close $handle

    # ---- budget
    set table [file join $dir noise_table.txt]
    set output [exec python3 [file join $here .. scripts noise_budget.py] $path $table]
    foreach line [split $output \n] {
        if {![regexp {^\S+ = } $line]} { puts "budget: $line" }
    }
    set names {random_jitter_ps jitter_leg_ps jitter_rail_ps jitter_return_ps jitter_receivers_ps jitter_detector_ps}
    return [bench::values $output $names]
}

# Columns of a transient by node, read through their probes.
proc noise::waves {data probes} {
    set result [dict create time [measure::column $data time]]
    dict for {node name} $probes {
        dict set result $node [measure::column $data v($name)]
    }
    foreach column [dict keys $data] {
        if {[regexp {^v\((.*)\)$} $column -> node] && ![string match p_* $node]} {
            dict set result $node [dict get $data $column]
        }
    }
    return $result
}

# Crossings of every chained node for the reference edge launched at
# source: the leg from REF to MID and each receiver from its pin.
proc noise::cycle_edges {waves leg_chain rx_chains source level} {
    variable period
    set edges [trace $waves $leg_chain $source $period $level]
    foreach {output chain} $rx_chains {
        set edges [dict merge $edges [trace $waves $chain [expr {$source - $period / 4}] [expr {$period / 2}] $level]]
    }
    return $edges
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set cells {detector inmux coarse_line tap_mux code_reg fine_load outbuf rail}
    if {![info exists ::env(SIGNOFF_HEADER)]} {
        bench::standalone noise $argv $cells
    }
    if {[catch {noise::run} figures]} {
        puts stderr $figures
        bench::figure cpu_s [bench::cpu_seconds] %.1f
        exit 1
    }
    puts "noise: the figures below are estimates from .noise device noise and simulated impulse sensitivities"
    dict for {name value} $figures {
        bench::figure $name $value %.3f
    }
    bench::figure cpu_s [bench::cpu_seconds] %.1f
}
