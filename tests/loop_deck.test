# ------------------------------------------------------------------
# loop_deck.test: the loop deck holds transistor blocks only
# ------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches common.tcl]
source [file join $root benches loop_deck.tcl]

set leaves {rx bbpd div4 inmux coarse_line tap_mux code_reg fine_load outbuf rail}

# The detector's schematic file holds rx and bbpd below its SPICE level.
set files [list [file join $root build detector detector.spice]]
foreach leaf [lrange $leaves 2 end] {
    lappend files [file join $root build xschem $leaf.spice]
}
set cases [file join $root tests cases loop_deck]
file mkdir $cases

# ------------------------------------------------------------------
# Netlist reader
# ------------------------------------------------------------------

# Joins continuation lines and drops comments.
proc spice_lines {path} {
    set handle [open $path]
    set lines {}
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $handle
    return $lines
}

# Reads .subckt bodies from the files a deck includes, except the
# kit's model files. Returns the top lines and the subcircuits.
proc read_deck {path} {
    set top {}
    set subckts [dict create]
    set pending [list $path]
    set seen {}
    while {[llength $pending]} {
        set pending [lassign $pending file]
        if {$file in $seen} continue
        lappend seen $file
        set current ""
        foreach line [spice_lines $file] {
            set words [regexp -all -inline {\S+} $line]
            set keyword [string tolower [lindex $words 0]]
            switch -- $keyword {
                .include {
                    set name [string trim [lindex $words 1] \"']
                    if {![string match */sky130A/libs.tech/* $name]} { lappend pending $name }
                }
                .subckt {
                    set current [lindex $words 1]
                    dict set subckts $current ports [lrange $words 2 end]
                    dict set subckts $current lines {}
                }
                .ends { set current "" }
                default {
                    if {[string index $keyword 0] eq "."} continue
                    if {$current eq ""} {
                        lappend top $line
                    } else {
                        dict with subckts $current { lappend lines $line }
                    }
                }
            }
        }
    }
    return [list $top $subckts]
}

# The subcircuit that an X line calls: the last word before parameters.
proc called {words} {
    set name ""
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} break
        set name $word
    }
    return $name
}

# Walks the hierarchy below a subcircuit. Returns the project cells
# reached and every element that is not a kit device or a plain wire.
proc walk {subckts name reached_var foreign_var} {
    upvar $reached_var reached $foreign_var foreign
    lappend reached $name
    foreach line [dict get $subckts $name lines] {
        set words [regexp -all -inline {\S+} $line]
        set kind [string toupper [string index [lindex $words 0] 0]]
        switch -- $kind {
            X {
                set callee [called $words]
                if {[string match sky130_fd_pr__* $callee] || [string match sky130_fd_sc_hd__* $callee]} {
                    continue
                }
                if {![dict exists $subckts $callee]} {
                    lappend foreign "$name: $callee is not defined"
                    continue
                }
                walk $subckts $callee reached foreign
            }
            M - C { }
            R {
                # plain resistors are wire estimates and carry that name
                set plain [string is double -strict [lindex $words 3]]
                if {!($plain && [string match -nocase rwire_* [lindex $words 0]])
                        && ![string match sky130_fd_pr__res_* [lindex $words 3]]} {
                    lappend foreign "$name: [lindex $words 0] is not a kit resistor"
                }
            }
            default { lappend foreign "$name: [lindex $words 0]" }
        }
    }
}

# Nets that the element lines of a body connect, in lower case.
proc nets {lines} {
    set nets {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set pins {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} break
            lappend pins $word
        }
        if {[string index [lindex $words 0] 0] eq "x"} { set pins [lrange $pins 0 end-1] }
        foreach pin $pins {
            if {$pin ni $nets} { lappend nets $pin }
        }
    }
    return $nets
}

# Whether a dotted node name (xdut.xdiv4.a1) is a net of the deck below
# the instances it names, and not a port there.
proc inner_node {top subckts path} {
    set parts [split [string tolower $path] .]
    set lines $top
    set ports {}
    foreach instance [lrange $parts 0 end-1] {
        set line [lsearch -inline -regexp -nocase $lines "^$instance\\s"]
        if {$line eq ""} { return 0 }
        set callee [called [regexp -all -inline {\S+} $line]]
        if {![dict exists $subckts $callee]} { return 0 }
        set lines [dict get $subckts $callee lines]
        set ports [string tolower [dict get $subckts $callee ports]]
    }
    set node [lindex $parts end]
    return [expr {$node in [nets $lines] && $node ni $ports}]
}

# ------------------------------------------------------------------
# Deck of the typical corner
# ------------------------------------------------------------------

set netlist [file join $cases cells.spice]
set handle [open $netlist w]
foreach path $files {
    if {![file readable $path]} { error "loop_deck.test: $path is missing; run make netlists" }
    set source [open $path]
    puts $handle [read $source]
    close $source
}
close $handle

set options [dict create \
    includes     ".include $netlist\n" \
    vvp          [file join $root build rtl deskew_ctrl_cosim.vvp] \
    preset       [dict create coarse 31 fine 20 carry 25] \
    stop_ns      600 \
    release_edge 2 \
    count_start_ns 5 \
    initial      [loop_deck::divider_phase] \
    output       loop.txt]
set deck [file join $cases loop.sp]
set handle [open $deck w]
puts $handle [loop_deck::text $options]
close $handle
lassign [read_deck $deck] top subckts

# ------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------

test loop_deck-1.1 {every leaf block is reached below the deskew top} -body {
    set reached {}
    set foreign {}
    walk $subckts deskew reached foreign
    lmap leaf $leaves { expr {$leaf in $reached ? "" : $leaf} }
} -result [lrepeat 10 {}]

test loop_deck-1.2 {no behavioural element in or between the analog blocks} -body {
    set reached {}
    set foreign {}
    walk $subckts deskew reached foreign
    set foreign
} -result {}

test loop_deck-1.3 {every leaf block holds kit transistors} -body {
    set empty {}
    foreach leaf $leaves {
        set devices [lsearch -all -inline -regexp [dict get $subckts $leaf lines] {sky130_fd_pr__[np]fet}]
        if {![llength $devices]} { lappend empty $leaf }
    }
    set empty
} -result {}

test loop_deck-1.4 {the reference reaches the top through the output buffer and route copies} -body {
    set source [lsearch -inline -regexp $top {^Vref_source}]
    set buffer [lsearch -inline -regexp $top {^Xref_buffer}]
    set route [lsearch -inline -regexp $top {^Xref_route}]
    list [lindex $source 1] [lrange $buffer 1 2] [lindex $buffer end] [lindex $route end] [lindex $route 2]
} -result {ref_source {ref_source ref_drive} outbuf route ref}

# Top-level elements other than the deskew instance may only be the
# controller and its bridges, the supply, the reference source, its
# buffer and route copies, the block pin and the register stimulus.
test loop_deck-1.5 {the controller's outputs meet the analog blocks only at code and search} -body {
    set dut [regexp -all -inline {\S+} [lsearch -inline -regexp $top {^Xdut}]]
    set ports [dict get $subckts deskew ports]
    set pins {}
    foreach node [lrange $dut 1 end-1] port $ports { dict set pins $port $node }
    set bridged {}
    foreach line [lsearch -all -inline -regexp $top {^A}] {
        foreach group [regexp -all -inline {\[[^\]]*\]} $line] {
            foreach node [string trim $group {[]}] {
                if {![string match d_* $node]} { lappend bridged $node }
            }
        }
    }
    set touching {}
    dict for {port node} $pins {
        if {$node in $bridged} { lappend touching $port }
    }
    lsort $touching
} -result [lsort {search code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0}]

# clk_ctl and up each drive a wire estimate and a kit cell, whose output
# is what the controller's bridge reads.
test loop_deck-1.8 {clk_ctl and up reach the controller through a wire and a kit cell} -body {
    set dut [regexp -all -inline {\S+} [lsearch -inline -regexp $top {^Xdut}]]
    set ports [dict get $subckts deskew ports]
    set pins {}
    foreach node [lrange $dut 1 end-1] port $ports { dict set pins $port $node }
    set inputs [regexp -all -inline {\S+} [lsearch -inline -regexp $top {ctrl_inputs$}]]
    set bridge [lsearch -inline -regexp $top {^Actrl_in }]
    set bridged [string trim [lindex [regexp -all -inline {\[[^\]]*\]} $bridge] 0] {[]}]
    set body [dict get $subckts ctrl_inputs lines]
    set reached {}
    foreach port {clk_ctl up} position {1 2} {
        if {[lindex $inputs $position] ne [dict get $pins $port]} continue
        set stub [regexp -all -inline {\S+} [lsearch -inline -regexp $body "^X\\S+\\s+$port\\s+\\S+\\s+VSS\\s+stub$"]]
        set far [lindex $stub 2]
        set cell [regexp -all -inline {\S+} [lsearch -inline -regexp $body "^X\\S+\\s+$far\\s+VSS VSS VDD VDD \\S+ sky130_fd_sc_hd__"]]
        set out [lindex $cell 6]
        set outer [lindex $inputs [expr {[lsearch -exact [dict get $subckts ctrl_inputs ports] $out] + 1}]]
        if {$far ne "" && $outer in $bridged} { lappend reached $port }
    }
    set reached
} -result {clk_ctl up}

test loop_deck-1.6 {no behavioural source at the top} -body {
    lsearch -all -inline -regexp $top {^[BEFGHSWTLK]}
} -result {}

test loop_deck-1.7 {the deck co-simulates the controller with the preset} -body {
    set handle [open $deck]
    set text [read $handle]
    close $handle
    list [regexp {d_cosim simulation="ivlng"} $text] \
        [regexp {\+preset_coarse=31.*\+preset_fine=20.*\+preset_carry=25} $text]
} -result {1 1}

# The divider's ports are nodes of the nets they drive, not of the
# instance, and ngspice ignores an initial condition on a port name.
test loop_deck-1.9 {every node of the divider's start exists, and every inner node is set} -body {
    set nodes {}
    foreach line [loop_deck::divider_phase] {
        if {![regexp {^\.ic v\(([^)]+)\)=} $line -> node]} { error "not an initial condition: $line" }
        lappend nodes [string tolower $node]
    }
    set missing [lmap node $nodes { expr {[inner_node $top $subckts $node] ? [continue] : $node} }]
    set inner [lmap net [nets [dict get $subckts div4 lines]] {
        expr {$net in [string tolower [dict get $subckts div4 ports]] ? [continue] : $net}
    }]
    set unset [lmap net $inner { expr {"xdut.xdiv4.$net" in $nodes ? [continue] : $net} }]
    list $missing $unset [lsort [lsearch -all -inline -not -glob $nodes xdut.xdiv4.*]]
} -result {{} {} {clk_ctl xdut.marker xdut.strobe}}

test loop_deck-1.10 {a port of the divider is not taken for a node of its own} -body {
    list [inner_node $top $subckts xdut.xdiv4.marker] [inner_node $top $subckts xdut.xdiv4.q1] \
        [inner_node $top $subckts xdut.marker] [inner_node $top $subckts xdut.clk_ctl] \
        [inner_node $top $subckts clk_ctl] [inner_node $top $subckts xnone.q1]
} -result {0 1 1 0 1 0}

file delete -force $cases
test loop_deck-2.1 {the controller model carries the preset in order} -body {
    bench::cosim_model ctrl /work/build/d.vvp [dict create carry 23 fine 13 coarse 27]
} -result ".model ctrl d_cosim simulation=\"ivlng\" sim_args=\[\"/work/build/d.vvp\" \"+preset_coarse=27\" \"+preset_fine=13\" \"+preset_carry=23\"\]\n"

test loop_deck-2.2 {an image path with a capital letter fails} -body {
    bench::cosim_model ctrl /work/Build/d.vvp {}
} -returnCodes error -match glob -result {*capital letter*}

cleanupTests
