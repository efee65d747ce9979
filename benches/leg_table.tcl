# ------------------------------------------------------------------
# leg_table.tcl: measured code table of one delay leg
# ------------------------------------------------------------------

namespace eval leg_table {
    variable here [file dirname [file normalize [info script]]]

    variable period       5e-9
    variable ref_delay    0.2e-9
    variable warm_cycles  6
    variable warm_code    {32 32}
    variable fine_coarse  20
    variable fine_codes   {0 1 3 7 15 31 63}
    variable top_coarse   63
    variable load_margin  0.2e-9
    variable tap_count    64
    variable start_temp   27
    variable step_max     25e-12
    variable warm_step    50e-12
}

source [file join $leg_table::here common.tcl]
source [file join $leg_table::here .. scripts measure.tcl]

# ------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------

proc leg_table::gray {coarse} {
    return [expr {$coarse ^ ($coarse >> 1)}]
}

# The 12-bit word of a code: the coarse code in reflected Gray above the
# fine code.
proc leg_table::word {coarse fine} {
    return [expr {([gray $coarse] << 6) | $fine}]
}

# Code bits 11 down to 0 as the leg port takes them.
proc leg_table::bits {coarse fine} {
    set word [word $coarse $fine]
    set bits {}
    for {set bit 11} {$bit >= 0} {incr bit -1} {
        lappend bits [expr {($word >> $bit) & 1}]
    }
    return $bits
}

proc leg_table::vectors {rail} {
    variable tap_count
    set names {v(ref) v(xleg.line_in)}
    for {set k 0} {$k < $tap_count} {incr k} {
        lappend names v(xleg.tap$k)
    }
    lappend names v(xleg.mux_out) v(xleg.fine_out) v(mid) v(leg_vss) i(vleg)
    foreach node $rail {
        lappend names v($node)
    }
    return [concat $names [register_vectors]]
}

# The register's outputs in the order of the word's bits, 11 down to 0.
proc leg_table::register_vectors {} {
    set names {}
    foreach side {coarse fine} {
        for {set bit 5} {$bit >= 0} {incr bit -1} {
            lappend names v(xleg.${side}_q$bit)
        }
    }
    return $names
}

# The register's outputs sampled at moments (s) of a run's table, one
# list of volts a bit, bit 11 first.
proc leg_table::register_samples {data moments} {
    set times [measure::column $data time]
    return [lmap name [register_vectors] {measure::sample_at $times [measure::column $data $name] $moments 0}]
}

# Lines of a subcircuit of the netlist at path, continuation lines
# joined, and its ports.
proc leg_table::subcircuit {path name} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines [split [string map {"\n+" " "} $text] \n]
    set start [lsearch -regexp -nocase $lines "^\\.subckt\\s+$name\\s"]
    if {$start < 0} {
        error "leg_table: no $name subcircuit in $path"
    }
    set end [lsearch -start $start -regexp -nocase $lines {^\.ends}]
    set body {}
    foreach line [lrange $lines $start+1 $end-1] {
        if {[string trim $line] ne "" && ![string match {\**} $line]} { lappend body $line }
    }
    return [dict create ports [lrange [lindex $lines $start] 2 end] body $body]
}

# Internal nodes of the rail block, whose charge sets the leg supply.
proc leg_table::rail_nodes {} {
    set cell [subcircuit [bench::env SIGNOFF_NETLIST] rail]
    set ports [string tolower [dict get $cell ports]]
    set nodes {}
    foreach line [dict get $cell body] {
        set words [regexp -all -inline {\S+} $line]
        set kind [string tolower [string index [lindex $words 0] 0]]
        switch -- $kind {
            r - c - l - d - v - i { set pins [lrange $words 1 2] }
            m { set pins [lrange $words 1 4] }
            x {
                set pins {}
                foreach word [lrange $words 1 end] {
                    if {[string first = $word] >= 0} { break }
                    lappend pins $word
                }
                set pins [lrange $pins 0 end-1]
            }
            default { set pins {} }
        }
        foreach pin $pins {
            set pin [string tolower $pin]
            if {$pin ni $ports && $pin ni {0 gnd} && $pin ni $nodes && ![regexp {[\[\]]} $pin]} {
                lappend nodes $pin
            }
        }
    }
    return $nodes
}

# Runs are dicts of name, coarse, fine, stop (s) and, where it differs
# from step_max, step (the largest time step, s). A run with stop 0
# only prints its operating point, solved at start_temp because at
# ff_n40C_1v89 Newton fails from logic-level hints alone and the
# pseudo-transient fallback leaves the register in any state. rail_start holds
# node to volts for .ic lines, empty for a start from the operating
# point. guess holds node to volts for .nodeset lines, empty for the
# logic levels of the starting state.
proc leg_table::deck {title runs rail_start guess} {
    variable period
    variable ref_delay
    variable tap_count
    variable start_temp
    variable step_max

    set vdd [bench::vdd]
    set text "* $title\n\n"
    append text [bench::includes]
    foreach file {route.spice strap.spice block_pin.spice leg.spice} {
        append text ".include [bench::spice $file]\n"
    }
    append text "\n"
    append text ".option method=trap klu\n\n"

    append text "* ------------------------------------------------------------------\n"
    append text "* Supplies and reference\n"
    append text "* ------------------------------------------------------------------\n\n"
    append text "vdd       vdd         0  {vdd}\n"
    append text "vleg      leg_supply  0  {vdd}\n"
    append text "* supply straps as in the deskew top\n"
    append text "xstrap_vdd leg_supply leg_vdd  strap\n"
    append text "xstrap_vss leg_vss    0        strap\n"
    append text [format "vref      ref_source  0  pulse(0 {vdd} %gn 100p 100p %gn %gn)\n" \
        [expr {$ref_delay * 1e9}] [expr {$period * 0.5e9 - 0.1}] [expr {$period * 1e9}]]
    append text "xrefbuf   ref_source ref_near vdd 0  outbuf\n"
    append text "xrefwire  ref_near ref 0             route\n\n"

    append text "* code lines\n"
    set ports {}
    for {set bit 11} {$bit >= 0} {incr bit -1} {
        append text [format "vcode%-3d code_source%-3d 0 dc 0\n" $bit $bit]
        append text [format "xcode%-3d code_source%-3d 0 0 vdd vdd code%d sky130_fd_sc_hd__buf_2\n" $bit $bit $bit]
        lappend ports code$bit
    }

    append text "\n* ------------------------------------------------------------------\n"
    append text "* Leg and MID load\n"
    append text "* ------------------------------------------------------------------\n\n"
    append text "xleg      ref 0 0 [join $ports] 0 0 leg_out leg_vdd leg_vss leg\n"
    append text "xmidwire  leg_out mid 0 route\n"
    append text "xmidpin   mid 0 block_pin\n"
    append text "xmidload  mid 0 0 load_out vdd 0 inmux\n\n"

    # Without a guess the operating point needs gmin stepping (2500
    # iterations at tt, over 10000 at ff_n40C_1v89 where it can end in a
    # pseudo-transient with the register in any state).
    append text "* starting state: reference low, code 0/0 in the register\n"
    set hints {}
    for {set k 0} {$k < $tap_count} {incr k} {
        lappend hints "v(xleg.tap$k)=0" "v(xleg.xline.half\[$k\])=$vdd"
    }
    foreach node {line_in mux_out fine_out} { lappend hints "v(xleg.$node)=0" }
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend hints "v(xleg.coarse_q$bit)=0" "v(xleg.fine_q$bit)=0"
    }
    for {set i 0} {$i < 32} {incr i} { lappend hints "v(xleg.xmux.level0\[$i\])=$vdd" }
    for {set i 0} {$i < 16} {incr i} {
        lappend hints "v(xleg.xmux.level1\[$i\])=$vdd" "v(xleg.xmux.restored1\[$i\])=0"
    }
    for {set i 0} {$i < 8} {incr i} { lappend hints "v(xleg.xmux.level2\[$i\])=0" }
    for {set i 0} {$i < 4} {incr i} {
        lappend hints "v(xleg.xmux.level3\[$i\])=0" "v(xleg.xmux.restored3\[$i\])=$vdd"
    }
    lappend hints "v(xleg.xmux.level4\[1\])=$vdd" "v(xleg.xmux.level4\[0\])=$vdd" "v(xleg.xmux.level5)=$vdd"
    lappend hints "v(xleg.xfine.node\[1\])=$vdd" "v(xleg.xfine.node\[2\])=0" "v(xleg.xfine.node\[3\])=$vdd"
    if {[dict size $guess]} {
        set hints {}
        dict for {node volts} $guess {
            if {![dict exists $rail_start $node]} { lappend hints "v($node)=$volts" }
        }
    }
    foreach hint $hints {
        append text ".nodeset $hint\n"
    }
    if {[dict size $rail_start]} {
        append text "\n* rail charged to its loaded level\n"
        dict for {node volts} $rail_start {
            append text [format ".ic v(%s)=%.6f\n" $node $volts]
        }
    }

    append text "\n.control\n"
    append text "set num_threads=1\n"
    append text "set wr_singlescale\n"
    append text "set wr_vecnames\n"
    set vectors [join [vectors [concat xleg.vddl [lmap node [rail_nodes] {string cat xleg.xrail. $node}]]]]
    foreach run $runs {
        append text "\n* [dict get $run name]\n"
        foreach bit {11 10 9 8 7 6 5 4 3 2 1 0} value [bits [dict get $run coarse] [dict get $run fine]] {
            append text [format "alter vcode%d dc=%g\n" $bit [expr {$value * $vdd}]]
        }
        if {[dict get $run stop] > 0} {
            set step [expr {[dict exists $run step] ? [dict get $run step] : $step_max}]
            append text [format "tran 5p %.4gn 0 %.4gp\n" [expr {[dict get $run stop] * 1e9}] [expr {$step * 1e12}]]
            append text "wrdata [file join [bench::env SIGNOFF_DIR] [dict get $run name].txt] $vectors\n"
        } else {
            append text "option temp=$start_temp\n"
            append text "op\n"
            append text "echo Starting operating point\n"
            append text "print all\n"
        }
        append text "destroy all\n"
    }
    append text ".endc\n.end\n"
    return $text
}

# Code line sources: codes (coarse fine pairs) of which the first is
# held from the start and each other changes at its launch time (s),
# each bit moving over edge (s).
proc leg_table::code_sources {codes launches edge} {
    if {[llength $launches] != [llength $codes] - 1} {
        error "leg_table: [llength $codes] codes against [llength $launches] launches"
    }
    set vdd [bench::vdd]
    set words [lmap code $codes {bits {*}$code}]
    set text ""
    for {set bit 11} {$bit >= 0} {incr bit -1} {
        set level [lindex $words 0 11-$bit]
        set points [list 0 [expr {$level * $vdd}]]
        foreach time $launches word [lrange $words 1 end] {
            set next [lindex $word 11-$bit]
            if {$next != $level} {
                lappend points [format %.6gn [expr {($time - $edge / 2) * 1e9}]] [expr {$level * $vdd}]
                lappend points [format %.6gn [expr {($time + $edge / 2) * 1e9}]] [expr {$next * $vdd}]
                set level $next
            }
        }
        append text "Vcode$bit code_source$bit 0 pwl([join $points])\n"
    }
    return $text
}

# ------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------

proc leg_table::load_wave {name} {
    set data [measure::read_table [file join [bench::env SIGNOFF_DIR] $name.txt]]
    set vdd [bench::vdd]
    set rises {}
    foreach column [dict keys $data] {
        if {[string match v(* $column]} {
            dict set rises $column [measure::edges [dict get $data time] [dict get $data $column] [expr {$vdd / 2}] rise]
        }
    }
    return [dict create data $data rises $rises]
}

# Register code lines of coarse and fine as node to volts.
proc leg_table::code_levels {coarse fine} {
    set levels [dict create]
    foreach bit {11 10 9 8 7 6 5 4 3 2 1 0} value [bits $coarse $fine] {
        dict set levels code$bit [expr {$value * [bench::vdd]}]
    }
    return $levels
}

# Starting lines of a transient: a hint for each node of guess that no
# source drives, unless start holds it or it matches a pattern of skip,
# and the nodes of start held.
proc leg_table::start_lines {guess start {skip {}}} {
    set text ""
    dict for {node volts} $guess {
        if {$node in {vdd leg_supply ref_source} || [string match code_source* $node]
                || [dict exists $start $node]} {
            continue
        }
        set hinted 1
        foreach pattern $skip {
            if {[string match $pattern $node]} { set hinted 0 }
        }
        if {$hinted} {
            append text [format ".nodeset v(%s)=%.6f\n" $node $volts]
        }
    }
    dict for {node volts} $start {
        append text [format ".ic v(%s)=%.6f\n" $node $volts]
    }
    return $text
}

# One transient of a deck to stop with the given largest step, which
# writes and returns the vectors, with digits significant digits where
# given. Time points near a source corner can lie closer together than
# the default digits of wrdata resolve.
proc leg_table::transient {name text vectors stop step_max {digits {}}} {
    append text "\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    if {$digits ne ""} { append text "set numdgt=$digits\n" }
    append text "save [join $vectors]\n"
    append text [format "tran 5p %.6gn 0 %.6gp\n" [expr {$stop * 1e9}] [expr {$step_max * 1e12}]]
    append text "wrdata [file join [bench::env SIGNOFF_DIR] $name.txt] [join $vectors]\n"
    append text ".endc\n.end\n"
    bench::ngspice $name $text [list $name.txt]
    return [measure::read_table [file join [bench::env SIGNOFF_DIR] $name.txt]]
}

# Node voltages of the operating point that a starting run prints, as
# name = value lines after its title, to six digits. Branch currents are
# left out.
proc leg_table::solution {log} {
    set start [string first "Starting operating point" $log]
    if {$start < 0} {
        error "leg_table: the starting run printed no operating point"
    }
    set solution {}
    foreach line [lrange [split [string range $log $start end] \n] 1 end] {
        if {![regexp {^\s*(\S+)\s+=\s+(\S+)\s*$} $line -> node volts]} { break }
        if {[string first # $node] >= 0} { continue }
        if {![string is double -strict $volts] || [string tolower $volts] in {nan -nan inf -inf}} {
            error "leg_table: the starting operating point gives $node as \"$volts\", which is not a number"
        }
        dict set solution $node [format %g $volts]
    }
    if {![dict size $solution]} {
        error "leg_table: the starting run printed an empty operating point"
    }
    return $solution
}

# The operating point of the starting run, which must hold code 0/0.
proc leg_table::operating_point {log} {
    set solution [solution $log]
    set vdd [bench::vdd]
    for {set bit 0} {$bit < 6} {incr bit} {
        foreach node [list xleg.coarse_q$bit xleg.fine_q$bit] {
            if {![dict exists $solution $node] || [dict get $solution $node] > 0.25 * $vdd} {
                error "leg_table: the starting operating point does not hold code 0/0 ($node)"
            }
        }
    }
    return $solution
}

# First rising edge of a node after a time, within half a period.
proc leg_table::next_rise {wave node time} {
    variable period
    foreach edge [dict get $wave rises $node] {
        if {$edge > $time} {
            if {$edge - $time > $period / 2} { break }
            return $edge
        }
    }
    error "leg_table: no edge on $node within half a period after [format %.4g $time] s"
}

# Follows reference edge number index (from 0) through the selected tap
# to MID. Each stage must respond within half a period, so an edge left
# over from the register load cannot be taken for it.
proc leg_table::trace {wave coarse index} {
    set refs [dict get $wave rises v(ref)]
    if {$index >= [llength $refs]} {
        error "leg_table: the run has no reference edge [expr {$index + 1}]"
    }
    set ref [lindex $refs $index]
    set time [next_rise $wave v(xleg.line_in) $ref]
    set taps {}
    for {set k 0} {$k <= $coarse} {incr k} {
        set time [next_rise $wave v(xleg.tap$k) $time]
        lappend taps $time
    }
    set mux [next_rise $wave v(xleg.mux_out) $time]
    set fine [next_rise $wave v(xleg.fine_out) $mux]
    set mid [next_rise $wave v(mid) $fine]
    return [dict create ref $ref taps $taps mux $mux fine $fine mid $mid delay [expr {$mid - $ref}]]
}

# The register must hold the code before the edge reaches the selected
# tap and keep it until MID.
proc leg_table::check_code {wave coarse fine edge} {
    variable load_margin
    set data [dict get $wave data]
    set times [dict get $data time]
    set vdd [bench::vdd]
    set word [word $coarse $fine]
    set moments [list [expr {[lindex [dict get $edge taps] end] - $load_margin}] [dict get $edge mid]]
    set bit 11
    foreach side {coarse fine} {
        for {set index 5} {$index >= 0} {incr index -1} {
            set want [expr {($word >> $bit) & 1}]
            foreach value [measure::sample_at $times [dict get $data v(xleg.${side}_q$index)] $moments 0] {
                if {$want ? $value < 0.75 * $vdd : $value > 0.25 * $vdd} {
                    error "leg_table: code $coarse/$fine not held in the register at the measured edge (bit $bit)"
                }
            }
            incr bit -1
        }
    }
}

proc leg_table::average {times values from to} {
    if {$from < [lindex $times 0] || $to > [lindex $times end] + 1e-12} {
        error "leg_table: average window lies outside the run"
    }
    set to [expr {min($to, [lindex $times end])}]
    set sum 0.0
    set time_0 [lindex $times 0]
    set value_0 [lindex $values 0]
    foreach time_1 [lrange $times 1 end] value_1 [lrange $values 1 end] {
        set start [expr {max($time_0, $from)}]
        set end [expr {min($time_1, $to)}]
        if {$end > $start} {
            set slope [expr {double($value_1 - $value_0) / ($time_1 - $time_0)}]
            set mean [expr {$value_0 + $slope * (($start + $end) / 2.0 - $time_0)}]
            set sum [expr {$sum + $mean * ($end - $start)}]
        }
        set time_0 $time_1
        set value_0 $value_1
    }
    return [expr {$sum / double($to - $from)}]
}

# Means of a node over the last three whole cycles of a run.
proc leg_table::cycle_levels {times values end} {
    variable period
    set levels {}
    foreach cycle {3 2 1} {
        set from [expr {$end - $cycle * $period}]
        lappend levels [average $times $values $from [expr {$from + $period}]]
    }
    return $levels
}

# The rail is a first-order filter, so its cycle means approach the
# loaded level geometrically and three of them give that level. A rail
# that has already settled, or moves the other way, keeps its last mean.
proc leg_table::settled_level {levels} {
    lassign $levels level_1 level_2 level_3
    set curve [expr {$level_3 - 2 * $level_2 + $level_1}]
    if {$level_2 == $level_1 || $curve == 0} {
        return $level_3
    }
    set ratio [expr {($level_3 - $level_2) / ($level_2 - $level_1)}]
    if {$ratio <= 0 || $ratio >= 0.95} {
        return $level_3
    }
    return [expr {$level_3 - ($level_3 - $level_2) ** 2 / $curve}]
}

# Time constant (s) of a rail whose cycle means approach its loaded
# level geometrically.
proc leg_table::rail_time {levels} {
    variable period
    measure::require_numbers "cycle means" $levels
    lassign $levels level_1 level_2 level_3
    set ratio 0.0
    if {[llength $levels] == 3 && $level_2 != $level_1} {
        set ratio [expr {($level_3 - $level_2) / ($level_2 - $level_1)}]
    }
    if {!($ratio > 0 && $ratio < 1)} {
        error "leg_table: cycle means $levels V give no rail time constant"
    }
    return [expr {-$period / log($ratio)}]
}

# A leg that starts from rest draws less current while its line fills,
# which leaves the rail an offset that decays with the rail time
# constant. The decay of the last cycle mean of a run ending at end,
# traced back to time 0, exceeds the true start offset (from start) by
# that much.
proc leg_table::fill_offset {levels start end} {
    variable period
    measure::require_numbers "rail start and run end" [list $start $end]
    set time [rail_time $levels]
    set loaded [settled_level $levels]
    set gain [expr {$period / $time / (1 - exp(-$period / $time))}]
    set traced [expr {([lindex $levels 2] - $loaded) * exp(($end - $period) / $time) * $gain}]
    return [expr {$traced - ($start - $loaded)}]
}

# The fill offset of a warm run (see fill_offset) from its cycle means of
# VDDL and the level VDDL started from.
proc leg_table::warm_fill {levels start} {
    variable ref_delay
    variable warm_cycles
    variable period
    return [fill_offset $levels $start [expr {$ref_delay + $warm_cycles * $period}]]
}

# Runs the leg at one code for warm_cycles from the starting guess and
# returns its complete edges, supply current and the rail's cycle means
# and loaded level. A run from a rail level already near the loaded one
# (rail_start) leaves less for the extrapolation to make up.
#
# The warm run gives levels and a current, averaged over whole cycles,
# so it takes the 100 steps a cycle of warm_step. Its edges only size
# the code runs: at 50 ps they come about 0.1 ns later than at 25 ps,
# while the rail levels agree within 0.05 mV and the current within
# 0.1% (leg_warm at tt, both steps, ngspice runs of 21 December 2026).
proc leg_table::warm {coarse fine guess name {rail_start {}}} {
    variable period
    variable ref_delay
    variable warm_cycles
    variable warm_step

    set stop [expr {$ref_delay + $warm_cycles * $period}]
    set runs [list [dict create name $name coarse $coarse fine $fine stop $stop step $warm_step]]
    bench::ngspice $name [deck "leg code table, warm run" $runs $rail_start $guess] [list $name.txt]
    set wave [load_wave $name]
    set data [dict get $wave data]
    set times [dict get $data time]

    # Edges after the register load. Edges ahead of the load are skipped,
    # and only the edges cut off by the end of the run may be incomplete.
    set edges {}
    set refs [dict get $wave rises v(ref)]
    for {set index 0} {$index < [llength $refs]} {incr index} {
        if {[catch {trace $wave $coarse $index} edge]} {
            set last [expr {[llength $edges] ? [dict get [lindex $edges end] delay] : 0}]
            if {[llength $edges] && [lindex $refs $index] + $last < [lindex $times end] - $period / 2} {
                error "leg_table: warm run edge [expr {$index + 1}] lost: $edge"
            }
            if {[llength $edges]} { break }
            continue
        }
        if {[catch {check_code $wave $coarse $fine $edge} message]} {
            if {[llength $edges]} { error $message }
            continue
        }
        lappend edges $edge
    }
    if {[llength $edges] < 3} {
        error "leg_table: the warm run gave [llength $edges] complete edges, 3 are needed"
    }

    set current [expr {-[average $times [dict get $data i(vleg)] [expr {$stop - 2 * $period}] $stop]}]
    set rail_start {}
    set rail_levels {}
    set rail_first {}
    foreach column [dict keys $data] {
        if {[regexp {^v\((xleg\.(vddl|xrail\..*))\)$} $column -> node]} {
            set levels [cycle_levels $times [dict get $data $column] $stop]
            dict set rail_levels $node $levels
            dict set rail_start $node [settled_level $levels]
            dict set rail_first $node [lindex [dict get $data $column] 0]
        }
    }
    set rail_return [settled_level [cycle_levels $times [dict get $data v(leg_vss)] $stop]]
    return [dict create edges $edges current $current rail_levels $rail_levels rail_start $rail_start \
        rail_first $rail_first rail_return $rail_return]
}

# ------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------

# Three ngspice sessions. The first finds the operating point at code
# 0/0, the starting guess of the others. The second runs the leg at a
# middle code until its rail has nearly settled, for the supply current
# and the loaded rail level. The third starts every run from that rail
# level and takes one clean edge per code: tap times from the top coarse
# code, fine bit weights from codes 0, 1, 3, 7, 15, 31 and 63 at
# fine_coarse, the offset from fine 0 at both coarse codes, the top code
# as a check of the fine range away from fine_coarse, and code 0/0 for
# the least delay. A table for the model (checks 0) leaves out the last
# two, which the fitted delays do not use. A table that only places the
# lock code can take fewer fine codes (fines), between which its fine
# delays are linear.
proc leg_table::measure {{checks 1} {fines {}}} {
    variable ref_delay
    variable warm_code
    variable fine_coarse
    variable fine_codes
    variable top_coarse

    if {![llength $fines]} { set fines $fine_codes }
    if {[lindex $fines 0] != 0 || [lindex $fines end] != 63} {
        error "leg_table: the fine codes of a table must run from 0 to 63, not $fines"
    }

    # ---- starting state
    set runs [list [dict create name leg_start coarse 0 fine 0 stop 0]]
    set guess [operating_point [bench::ngspice leg_start [deck "leg code table, starting state" $runs {} {}]]]

    # ---- warm run
    lassign $warm_code warm_coarse warm_fine
    set warm [warm $warm_coarse $warm_fine $guess leg_warm]
    set edges [dict get $warm edges]
    set current [dict get $warm current]
    set rail_levels [dict get $warm rail_levels]
    set rail_start [dict get $warm rail_start]
    set warm_delays {}
    foreach edge $edges { lappend warm_delays [dict get $edge delay] }

    # ---- code runs
    set warm_edge [lindex $edges end]
    set warm_delay [dict get $warm_edge delay]
    set warm_taps [dict get $warm_edge taps]
    set step [expr {([lindex $warm_taps end] - [lindex $warm_taps 0]) / double($warm_coarse)}]
    set fine_bound [expr {4.0 * $step}]
    set codes [expr {$checks ? [list {0 0} [list $top_coarse 0] [list $top_coarse 63]] : [list [list $top_coarse 0]]}]
    foreach fine $fines { lappend codes [list $fine_coarse $fine] }
    set runs {}
    foreach code $codes {
        lassign $code coarse fine
        set expected [expr {$warm_delay + ($coarse - $warm_coarse) * $step + ($fine - $warm_fine) / 63.0 * $fine_bound}]
        set expected [expr {max($expected, $warm_delay + ($coarse - $warm_coarse) * $step)}]
        set stop [expr {$ref_delay + 1.03 * $expected + 0.6e-9}]
        lappend runs [dict create name leg_${coarse}_$fine coarse $coarse fine $fine stop $stop]
    }
    set outputs {}
    foreach run $runs { lappend outputs [dict get $run name].txt }
    bench::ngspice leg_runs [deck "leg code table, code runs" $runs $rail_start $guess] $outputs

    set measured {}
    foreach run $runs {
        set coarse [dict get $run coarse]
        set fine [dict get $run fine]
        set wave [load_wave [dict get $run name]]
        set edge [trace $wave $coarse 0]
        check_code $wave $coarse $fine $edge
        dict set measured $coarse,$fine $edge
    }

    # ---- table
    # Tap times come from the top run. The rail recovers a little while
    # its one edge crosses the line, so the offset is fixed at both
    # measured coarse codes and taken as linear in between.
    set top [dict get $measured $top_coarse,0]
    set taps [lmap tap [dict get $top taps] {expr {$tap - [dict get $top ref]}}]
    set offsets {}
    foreach coarse [list $fine_coarse $top_coarse] {
        lappend offsets [expr {[dict get $measured $coarse,0 delay] - [lindex $taps $coarse]}]
    }
    lassign $offsets low high
    set slope [expr {($high - $low) / ($top_coarse - $fine_coarse)}]
    set coarse_delays {}
    set coarse 0
    foreach tap $taps {
        lappend coarse_delays [expr {($tap + $low + $slope * ($coarse - $fine_coarse)) * 1e9}]
        incr coarse
    }
    set weights {}
    set previous [dict get $measured $fine_coarse,0 delay]
    foreach fine [lrange $fines 1 end] {
        set delay [dict get $measured $fine_coarse,$fine delay]
        lappend weights [expr {($delay - $previous) * 1e9}]
        set previous $delay
    }
    set fine_deltas {}
    if {$fines eq $fine_codes} {
        for {set fine 0} {$fine < 64} {incr fine} {
            set sum 0.0
            for {set bit 0} {$bit < 6} {incr bit} {
                if {($fine >> $bit) & 1} { set sum [expr {$sum + [lindex $weights $bit]}] }
            }
            lappend fine_deltas $sum
        }
    } else {
        set base [dict get $measured $fine_coarse,0 delay]
        foreach low [lrange $fines 0 end-1] high [lrange $fines 1 end] {
            set from [expr {([dict get $measured $fine_coarse,$low delay] - $base) * 1e9}]
            set to [expr {([dict get $measured $fine_coarse,$high delay] - $base) * 1e9}]
            for {set fine $low} {$fine < $high} {incr fine} {
                lappend fine_deltas [expr {$from + ($to - $from) * ($fine - $low) / double($high - $low)}]
            }
        }
        lappend fine_deltas [expr {([dict get $measured $fine_coarse,63 delay] - $base) * 1e9}]
    }
    set table [dict create coarse $coarse_delays fine $fine_deltas weights $weights]

    set check_list {}
    dict for {code edge} $measured {
        lassign [split $code ,] coarse fine
        lappend check_list [list $coarse $fine [expr {[dict get $edge delay] * 1e9}] [delay $table $coarse $fine]]
    }
    set ranges {}
    foreach coarse [list $fine_coarse $top_coarse] {
        if {![dict exists $measured $coarse,63]} { continue }
        lappend ranges $coarse [expr {([dict get $measured $coarse,63 delay] - [dict get $measured $coarse,0 delay]) * 1e9}]
    }
    dict set table checks $check_list
    dict set table fine_ranges $ranges
    dict set table current_ma [expr {$current * 1e3}]
    dict set table rail [dict create levels $rail_levels start $rail_start first [dict get $warm rail_first] \
        return [dict get $warm rail_return]]
    dict set table warm [dict create code $warm_code delays_ns [lmap value $warm_delays {expr {$value * 1e9}}]]
    dict set table start $guess
    return $table
}

# ------------------------------------------------------------------
# Table look-ups
# ------------------------------------------------------------------

proc leg_table::delay {table coarse fine} {
    if {$coarse < 0 || $coarse > 63 || $fine < 0 || $fine > 63} {
        error "leg_table: code $coarse/$fine is out of range"
    }
    return [expr {[lindex [dict get $table coarse] $coarse] + [lindex [dict get $table fine] $fine]}]
}

# Delay of a code that the table runs simulated, not a prediction.
proc leg_table::simulated {table coarse fine} {
    foreach check [dict get $table checks] {
        lassign $check check_coarse check_fine measured
        if {$check_coarse == $coarse && $check_fine == $fine} { return $measured }
    }
    error "leg_table: code $coarse/$fine was not simulated"
}

# The lower code of the pair that straddles target_ns: the highest
# coarse code whose fine-0 delay is at most the target, and in it the
# highest fine code that stays at or below the target.
proc leg_table::lock_code {table target_ns} {
    if {[delay $table 0 0] > $target_ns} {
        error "leg_table: $target_ns ns is below the least delay, [format %.3f [delay $table 0 0]] ns"
    }
    set coarse 63
    while {[delay $table $coarse 0] > $target_ns} { incr coarse -1 }
    if {[delay $table $coarse 63] <= $target_ns} {
        error "leg_table: $target_ns ns is beyond the fine range at coarse $coarse"
    }
    set fine 0
    while {[delay $table $coarse [expr {$fine + 1}]] <= $target_ns} { incr fine }
    return [list $coarse $fine]
}
