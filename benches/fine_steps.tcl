# ------------------------------------------------------------------
# fine_steps.tcl: short stepped run of the fine code
# ------------------------------------------------------------------

namespace eval fine_steps {
    variable here [file dirname [file normalize [info script]]]

    variable stages_before 3
    variable stages_after  2
    variable settle_edges  2
    variable read_lead     0.2e-9
    variable code_edge     100e-12
    # At a largest time step of 10 ps the steps came within 0.2 ps of
    # those at 5 ps, where 25 ps was off by about 1 ps (Design failures,
    # section 9).
    variable tran_step     10e-12
}

source [file join $fine_steps::here leg_table.tcl]

# ------------------------------------------------------------------
# Line cut
# ------------------------------------------------------------------

# Stages first to last of the coarse line, cut from its subcircuit in
# the netlist at path, with the line's end load on the last tap, driving
# the part of the tap multiplexer that their edges reach at the coarse
# code. Taps are renamed tap0 to tap63 and the first stage's input is
# in.
proc fine_steps::line_cut {path first last coarse} {
    if {$first < 0 || $last > 63 || $first > $last} {
        error "fine_steps: stages $first to $last do not lie in the line"
    }
    set body {}
    set stages {}
    set end_load 0
    foreach line [dict get [leg_table::subcircuit $path coarse_line] body] {
        if {[regexp {^(\S+)\[(\d+)\]\s} $line -> name index]} {
            if {$index < $first || $index > $last} { continue }
            dict incr stages $index
        } elseif {[regexp -nocase {^X\S+\s+end_load\s} $line]} {
            set line [string map [list {tap[63]} "tap\[$last\]"] $line]
            incr end_load
        } else {
            error "fine_steps: line of the coarse line that is neither a stage nor its end load: $line"
        }
        if {$first > 0} {
            set line [string map [list "tap\[[expr {$first - 1}]\] " "in "] $line]
        }
        lappend body [regsub -all {tap\[(\d+)\]} $line {tap\1}]
    }
    for {set index $first} {$index <= $last} {incr index} {
        if {![dict exists $stages $index] || [dict get $stages $index] != 5} {
            error "fine_steps: stage $index of the coarse line does not have its four transistors and its wire"
        }
    }
    if {$end_load != 2} {
        error "fine_steps: the coarse line's end load has $end_load devices, 2 are expected"
    }

    set taps {}
    for {set tap $first} {$tap <= $last} {incr tap} { lappend taps $tap }
    set text ".subckt line_cut in sel5 sel4 sel3 sel2 sel1 sel0 y VDD VSS\n"
    append text [join $body \n]\n
    append text [mux_cut $path $coarse $taps]
    append text ".ends line_cut\n"
    return $text
}

# Nodes that edges on taps reach through the multiplexer's devices at a
# coarse code, and the levels that the select holds.
proc fine_steps::mux_reach {devices coarse taps} {
    set word [leg_table::gray $coarse]
    set held [dict create VDD 1 VSS 0]
    for {set bit 0} {$bit < 6} {incr bit} {
        dict set held "sel\[$bit\]" [expr {($word >> $bit) & 1}]
    }
    foreach device $devices {
        set gate [dict get $device gate]
        set source [dict get $device source]
        if {[string match {sel\[*} $gate] && [dict exists $held $gate] && $source in {VDD VSS}} {
            dict set held [dict get $device drain] [expr {1 - [dict get $held $gate]}]
        }
    }

    set reached [dict create]
    foreach tap $taps { dict set reached "tap\[$tap\]" 1 }
    set grown 1
    while {$grown} {
        set grown 0
        foreach device $devices {
            if {[dict get $device type] eq "c"} { continue }
            set gate [dict get $device gate]
            set ends [list [dict get $device drain] [dict get $device source]]
            if {[dict exists $reached $gate]} {
                set passes 1
            } elseif {[dict exists $held $gate] && [dict get $held $gate] == ([dict get $device type] eq "n")} {
                set passes 0
                foreach end $ends { if {[dict exists $reached $end]} { set passes 1 } }
            } else {
                set passes 0
            }
            if {!$passes} { continue }
            foreach end $ends {
                if {![dict exists $held $end] && ![dict exists $reached $end]} {
                    dict set reached $end 1
                    set grown 1
                }
            }
        }
    }
    return [dict create reached $reached held $held]
}

# The part of the multiplexer that edges on taps reach at a coarse code
# of the register: the transistors that touch a node those edges reach,
# the select drivers of their gates and the wire capacitance of those
# nodes. An edge passes a transistor whose gate it reaches, to both its
# channel ends, and a transistor whose gate the select holds on. Every
# other node is tied low, and the taps are renamed tap0 to tap63.
proc fine_steps::mux_cut {path coarse taps} {
    set cell [leg_table::subcircuit $path tap_mux]
    set devices {}
    foreach line [dict get $cell body] {
        set words [regexp -all -inline {\S+} $line]
        switch -regexp -- $line {
            {^[Xx][Mm]} {
                lassign $words name drain gate source bulk model
                if {[string match *nfet* $model]} {
                    set type n
                } elseif {[string match *pfet* $model]} {
                    set type p
                } else {
                    error "fine_steps: transistor $name of the multiplexer has the model $model"
                }
                lappend devices [dict create line $line type $type drain $drain gate $gate source $source]
            }
            {^[Cc]} {
                lappend devices [dict create line $line type c drain [lindex $words 1] gate {} source [lindex $words 2]]
            }
            default { error "fine_steps: line of the multiplexer that is neither a transistor nor a capacitor: $line" }
        }
    }

    set found [mux_reach $devices $coarse $taps]
    set reached [dict get $found reached]
    set held [dict get $found held]
    if {![dict exists $reached y]} {
        error "fine_steps: no edge on taps [join $taps {, }] reaches the multiplexer output at coarse code $coarse"
    }

    set kept {}
    set gates {}
    foreach device $devices {
        foreach pin {drain gate source} {
            if {[dict exists $reached [dict get $device $pin]]} {
                lappend kept $device
                if {[dict get $device gate] ne ""} { lappend gates [dict get $device gate] }
                break
            }
        }
    }
    foreach device $devices {
        if {[dict get $device drain] in $gates && [string match {sel\[*} [dict get $device gate]]
                && $device ni $kept} {
            lappend kept $device
        }
    }

    set keep [concat VDD VSS y [dict keys $reached] [dict keys $held]]
    set text ""
    foreach device $kept {
        set words [regexp -all -inline {\S+} [dict get $device line]]
        set count [expr {[dict get $device type] eq "c" ? 2 : 4}]
        set pins {}
        foreach node [lrange $words 1 $count] {
            if {[regexp {^tap\[(\d+)\]$} $node -> tap]} {
                lappend pins tap$tap
            } elseif {[regexp {^sel\[(\d+)\]$} $node -> bit]} {
                lappend pins sel$bit
            } elseif {$node in $keep} {
                lappend pins $node
            } else {
                lappend pins VSS
            }
        }
        append text "[join [concat [lindex $words 0] $pins [lrange $words $count+1 end]]]\n"
    }
    return $text
}

# ------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------

proc fine_steps::registers {} {
    set names {}
    foreach side {coarse fine} {
        for {set bit 5} {$bit >= 0} {incr bit -1} {
            lappend names v(${side}_q$bit)
        }
    }
    return $names
}

# One run of the deck: codes (coarse fine pairs, the first held from the
# start) launched at the times of launches, to stop. rail holds the
# levels of the leg's supply and return.
proc fine_steps::simulate {name base codes launches stop rail vectors} {
    variable here
    variable stages_before
    variable stages_after
    variable tran_step

    set first [expr {max(0, $base - $stages_before)}]
    set last [expr {min(63, $base + $stages_after)}]
    set text "* short stepped deck of the fine code\n\n"
    append text [bench::includes]
    foreach file {route.spice block_pin.spice} {
        append text ".include [bench::spice $file]\n"
    }
    append text [format ".param period = %.6gn ref_delay = %.6gn\n" \
        [expr {$leg_table::period * 1e9}] [expr {$leg_table::ref_delay * 1e9}]]
    append text [format ".param rail = %.6f rail_return = %.6f\n" [dict get $rail supply] [dict get $rail return]]
    append text ".include [file join $here fine_steps.cir]\n\n"
    append text [line_cut [bench::env SIGNOFF_NETLIST] $first $last $base]\n
    append text [leg_table::code_sources $codes $launches $fine_steps::code_edge]

    return [leg_table::transient $name $text $vectors $stop $tran_step 15]
}

# ------------------------------------------------------------------
# Stepped run
# ------------------------------------------------------------------

# The fine code climbs through fines at coarse code base, one code a
# reference period, from the operating point with the first code held.
# Each code is launched half a period after the loading edge two edges
# before the one that carries it, and the next loading edge takes it. A
# step is the change in the time from the selected tap to MID between
# two edges. Returns the codes, their delays (s) and the steps.
proc fine_steps::run {table base fines} {
    variable settle_edges
    variable stages_before
    variable read_lead

    set period $leg_table::period
    set ref_delay $leg_table::ref_delay
    set vdd [bench::vdd]
    set half [expr {$vdd / 2}]
    set rail [dict get $table rail]
    set levels [dict create supply [dict get $rail start xleg.vddl] return [dict get $rail return]]
    set codes [lmap fine $fines {list $base $fine}]
    set tap v(xline.tap$base)

    # ---- phase
    # MID's phase in the short run is the whole leg's delay at the first
    # code less the stages and input multiplexer that the run leaves out,
    # which overestimates it by the multiplexer's delay, about 0.2 ns. The
    # loading edge comes a little before MID. Both lie well inside the
    # windows below and the half period between launch and load, and the
    # phase may pass half a period.
    set coarse_delays [dict get $table coarse]
    set step [expr {([lindex $coarse_delays 63] - [lindex $coarse_delays 0]) / 63.0}]
    set first [expr {max(0, $base - $stages_before)}]
    set phase [expr {([leg_table::delay $table $base [lindex $fines 0]] - $first * $step) * 1e-9}]
    set fine_table [dict get $table fine]
    set span [expr {([lindex $fine_table [lindex $fines end]] - [lindex $fine_table [lindex $fines 0]]) * 1e-9}]
    if {$phase <= 0 || $phase + $span >= $period} {
        error "fine_steps: the short run's MID phase of [format %.3g $phase] s at $base/[lindex $fines 0] and its span of [format %.3g $span] s leave the period"
    }

    # ---- stepped run
    set launches {}
    for {set index 1} {$index < [llength $codes]} {incr index} {
        set before [lindex $fines [expr {max(0, $index - 2)}]]
        set moved [expr {([lindex $fine_table $before] - [lindex $fine_table [lindex $fines 0]]) * 1e-9}]
        lappend launches [expr {$ref_delay + ($settle_edges + $index - 2) * $period + $phase + $moved + $period / 2}]
    }
    set stop [expr {$ref_delay + ($settle_edges + [llength $codes] - 1) * $period + $phase + $span + $period / 4}]
    set vectors [concat v(ref) $tap v(fine_out) v(mid) [registers]]
    set data [simulate fine_steps $base $codes $launches $stop $levels $vectors]

    set times [measure::column $data time]
    set refs [measure::edges $times [measure::column $data v(ref)] $half rise]
    set refs [lrange $refs $settle_edges [expr {$settle_edges + [llength $codes] - 1}]]
    if {[llength $refs] != [llength $codes]} {
        error "fine_steps: the stepped run has [llength $refs] reference edges after its settling edges, [llength $codes] are needed"
    }
    set moves [lmap fine $fines {expr {([lindex $fine_table $fine] - [lindex $fine_table [lindex $fines 0]]) * 1e-9}}]
    set window [expr {$period / 4}]
    set loads [measure::edge_delays $refs [measure::edges $times [measure::column $data v(fine_out)] $half rise] \
        [lmap move $moves {expr {$phase + $move}}] $window]
    set mids [measure::edge_delays $refs [measure::edges $times [measure::column $data v(mid)] $half rise] \
        [lmap move $moves {expr {$phase + $move}}] $window]
    set mid_edges [lmap ref $refs lag $mids {expr {$ref + $lag}}]
    set tap_edges [measure::last_before [measure::edges $times [measure::column $data $tap] $half rise] \
        $mid_edges [expr {$period / 2}]]
    set delays [lmap mid $mid_edges tap_edge $tap_edges {expr {$mid - $tap_edge}}]

    # The register must hold each code from half a period before its
    # edge leaves the fine section until just before it does.
    set moments {}
    set sent {}
    foreach ref $refs load $loads code $codes {
        lappend moments [expr {$ref + $load - $period / 2}] [expr {$ref + $load - $read_lead}]
        set word [leg_table::word {*}$code]
        lappend sent $word $word
    }
    set samples [lmap name [registers] {measure::sample_at $times [measure::column $data $name] $moments 0}]
    set errors [measure::register_errors $sent $samples $vdd]
    if {$errors} {
        error "fine_steps: the register did not hold the code at $errors of the [llength $sent] reads"
    }

    set handle [open [file join [bench::env SIGNOFF_DIR] fine_steps.txt] w]
    puts $handle "fine tap_to_mid_ns"
    foreach fine $fines delay $delays {
        puts $handle [format "%d %.6f" $fine [expr {$delay * 1e9}]]
    }
    close $handle
    return [dict merge [measure::code_steps $delays] [dict create fines $fines delays $delays]]
}

# ------------------------------------------------------------------
# Fitted table
# ------------------------------------------------------------------

# The table with the fine delays of a stepped run in place of the sums
# of bit weights. A run that does not start at fine 0 is placed on the
# table's delay at its first code, which must be one of the codes that
# the table simulated.
proc fine_steps::fitted {table stepped} {
    set fines [dict get $stepped fines]
    set first [lindex $fines 0]
    if {$first ni $leg_table::fine_codes} {
        error "fine_steps: a stepped run from fine $first has no simulated code to start from"
    }
    set fine [dict get $table fine]
    set start [lindex $fine $first]
    set origin [lindex [dict get $stepped delays] 0]
    foreach code $fines delay [dict get $stepped delays] {
        lset fine $code [expr {$start + ($delay - $origin) * 1e9}]
    }
    dict set table fine $fine
    dict set table fitted $fines
    return $table
}
