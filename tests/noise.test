# ------------------------------------------------------------------
# noise.test: noise budget script and kick measurement
# ------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set tests_dir [file dirname [file normalize [info script]]]
source [file join $tests_dir .. benches noise.tcl]
set cases [makeDirectory noise [file join $tests_dir cases]]
set budget_script [file join $tests_dir .. scripts noise_budget.py]

# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------

# Lists of numbers equal to within a relative 1e-6, or 1e-18 near zero.
proc approx {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {[catch {expr {abs($e - $a) > 1e-6 * abs($e) + 1e-18}} far] || $far} {
            return 0
        }
    }
    return 1
}
customMatch approx approx

proc write_file {name text} {
    global cases
    set path [file join $cases $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Runs the budget script on a sources file and returns its figures in
# picoseconds, or the error message when it fails.
proc budget {name text} {
    global budget_script cases
    set path [write_file $name $text]
    set output [exec python3 $budget_script $path [file join $cases [file rootname $name].table]]
    set figures {}
    foreach {whole figure value} [regexp -all -inline -line {^(\S+) = (\S+)$} $output] {
        dict set figures $figure $value
    }
    return $figures
}

proc budget_error {name text} {
    global budget_script cases
    set path [write_file $name $text]
    if {![catch {exec python3 $budget_script $path [file join $cases [file rootname $name].table]} message]} {
        return "no error"
    }
    return [lindex [split $message \n] 0]
}

# Band of the budget: reference rate, low edge and the loop's bandwidth
# (a 50 MHz update with two updates of latency).
set nyquist   100e6
set band_low  1e6
set loop_edge [expr {50e6 / (2 * acos(-1) * 3)}]

# ------------------------------------------------------------------
# Budget script
# ------------------------------------------------------------------

set two_sources {# name group kind count white flicker sensitivity window pole
leg_stage  leg      edge 1 4e-24 0 2e4 50e-12 0
rx_stage   decision edge 2 1e-23 0 1e4 100e-12 0
}

test noise-1.1 {two sources of known noise and sensitivity} -body {
    set figures [budget two.txt $two_sources]
    list [dict get $figures random_jitter_ps] [dict get $figures jitter_leg_ps] \
         [dict get $figures jitter_return_ps] [dict get $figures jitter_receivers_ps]
} -match approx -result [apply {{nyquist band_low loop_edge} {
    # per-edge variance (S/2) h^2 w of each, in s^2
    set leg [expr {4e-24 / 2 * 2e4 ** 2 * 50e-12}]
    set rx  [expr {2 * 1e-23 / 2 * 1e4 ** 2 * 100e-12}]
    set forward [expr {$leg * ($nyquist - $band_low) / $nyquist}]
    set return  [expr {$leg * ($loop_edge - $band_low) / $nyquist / 4}]
    set decided [expr {$rx * ($loop_edge - $band_low) / $nyquist / 4}]
    lmap value [list [expr {$forward + $return + $decided}] $forward $return $decided] {
        expr {sqrt($value) * 1e12}
    }
}} $nyquist $band_low $loop_edge]

test noise-1.2 {the known answer in round figures} -body {
    format %.4f [dict get [budget two.txt $two_sources] random_jitter_ps]
} -result 0.2004

test noise-1.3 {twice the sensitivity gives twice the jitter} -body {
    set single [dict get [budget one.txt "leg_stage leg edge 1 4e-24 0 2e4 50e-12 0\n"] random_jitter_ps]
    set double [dict get [budget double.txt "leg_stage leg edge 1 4e-24 0 4e4 50e-12 0\n"] random_jitter_ps]
    expr {$double / $single}
} -match approx -result 2.0

test noise-1.4 {four times the noise or twice the count gives twice the power} -body {
    set single [dict get [budget one.txt "leg_stage leg edge 1 4e-24 0 2e4 50e-12 0\n"] random_jitter_ps]
    set noisy [dict get [budget noisy.txt "leg_stage leg edge 1 16e-24 0 2e4 50e-12 0\n"] random_jitter_ps]
    set counted [dict get [budget counted.txt "leg_stage leg edge 2 4e-24 0 2e4 50e-12 0\n"] random_jitter_ps]
    list [expr {$noisy / $single}] [expr {($counted / $single) ** 2}]
} -match approx -result {2.0 2.0}

test noise-1.5 {flicker noise over the band's decades} -body {
    dict get [budget flicker.txt "leg_stage leg edge 1 0 1e-16 2e4 50e-12 0\n"] jitter_leg_ps
} -match approx -result [expr {sqrt((2e4 * 50e-12) ** 2 * 1e-16 * log(100)) * 1e12}]

test noise-1.6 {a first-order rail through its supply sensitivity} -body {
    set figures [budget rail.txt "rail leg supply 1 1e-18 0 4e-9 0 5e6\n"]
    list [dict get $figures jitter_rail_ps] [dict get $figures jitter_leg_ps]
} -match approx -result [list [expr {4e-9 * sqrt(1e-18 * 5e6 * (atan(100e6 / 5e6) - atan(1e6 / 5e6))) * 1e12}] 0.0]

test noise-1.7 {a sampler through the slope of its data edge} -body {
    dict get [budget sampler.txt "sampler decision sampler 1 1e-16 0 2e-11 50e-12 0\n"] jitter_detector_ps
} -match approx -result [expr {sqrt(1e-16 / (2 * 50e-12) * 2e-11 ** 2 * ($loop_edge - $band_low) / $nyquist / 4) * 1e12}]

test noise-1.8 {the table lists every path of every source} -body {
    budget two.txt $two_sources
    set handle [open [file join $cases two.table]]
    set rows [lsearch -all -inline -not -regexp [split [string trim [read $handle]] \n] {^#}]
    close $handle
    lmap row $rows {lrange $row 0 1}
} -result {{leg_stage forward} {leg_stage return} {rx_stage decision}}

test noise-1.9 {the output says that the figure is an estimate} -body {
    set path [write_file two.txt $two_sources]
    set output [exec python3 $budget_script $path [file join $cases two.table]]
    regexp {estimate from simulated sensitivities and device noise, never the jitter of a noiseless run} $output
} -result 1

test noise-1.10 {a garbled number fails} -body {
    budget_error garbled.txt "leg_stage leg edge 1 4e-2x 0 2e4 50e-12 0\n"
} -result {noise_budget: line 1: white "4e-2x" is not a number}

test noise-1.11 {nan fails} -body {
    budget_error nan.txt "leg_stage leg edge 1 nan 0 2e4 50e-12 0\n"
} -result {noise_budget: line 1: white is nan}

test noise-1.12 {a missing field fails} -body {
    budget_error short.txt "leg_stage leg edge 1 4e-24 0 2e4 50e-12\n"
} -result {noise_budget: line 1: 8 fields, 9 expected}

test noise-1.13 {an unknown kind fails} -body {
    budget_error kind.txt "leg_stage leg ramp 1 4e-24 0 2e4 50e-12 0\n"
} -result {noise_budget: line 1: unknown kind ramp}

test noise-1.14 {a source without sensitivity fails} -body {
    budget_error dead.txt "leg_stage leg edge 1 4e-24 0 0 50e-12 0\n"
} -result {noise_budget: line 1: leg_stage has no sensitivity}

test noise-1.15 {a repeated source fails} -body {
    budget_error twice.txt "a leg edge 1 4e-24 0 2e4 50e-12 0\na leg edge 1 4e-24 0 2e4 50e-12 0\n"
} -result {noise_budget: line 2: a is listed twice}

test noise-1.16 {a file without sources fails} -body {
    budget_error empty.txt "# name group kind count white flicker sensitivity window pole\n"
} -match glob -result {noise_budget: *empty.txt lists no sources}

test noise-1.17 {a missing file fails} -body {
    catch {exec python3 $budget_script [file join $cases absent.txt] [file join $cases absent.table]} message
    lindex [split $message \n] 0
} -match glob -result {noise_budget: cannot read *absent.txt: No such file or directory}

# ------------------------------------------------------------------
# Kick shifts and sensitivities
# ------------------------------------------------------------------

# Delays (s) of four groups of kicks, each kicked with both signs, on a
# base drifting by 0.1 ps a cycle. The odd parts are +3, -2, +5 and
# -1 ps, and every kicked cycle carries an even part of 0.4 ps.
set labels {+0 -0 +1 -1 +2 -2 +3 -3}
proc kicked {labels odd even drift curve} {
    set delays {}
    set index 0
    foreach label $labels {
        set part [dict get $odd [string trimleft $label +-]]
        set sign [expr {[string index $label 0] eq "-" ? -1 : 1}]
        lappend delays [expr {1e-9 + ($drift * $index + $curve * $index ** 2 + $sign * $part + $even) * 1e-12}]
        incr index
    }
    return $delays
}
set odd {0 3 1 -2 2 5 3 -1}

test noise-2.1 {group shifts come back from a drifting base, free of the even part} -body {
    set shifts [noise::shifts $labels [kicked $labels $odd 0.4 0.1 0]]
    lmap group {0 1 2 3} {expr {[dict get $shifts $group] * 1e12}}
} -match approx -result {3 -2 5 -1}

test noise-2.2 {a curved drift leaves the inner groups exact} -body {
    set shifts [noise::shifts $labels [kicked $labels $odd 0.4 0.1 0.05]]
    lmap group {1 2} {expr {[dict get $shifts $group] * 1e12}}
} -match approx -result {-2 5}

test noise-2.3 {the minus cycle first reverses the shift} -body {
    set swapped {-0 +0 -1 +1 -2 +2 -3 +3}
    set shifts [noise::shifts $swapped [kicked $labels $odd 0.4 0.1 0]]
    lmap group {0 1 2 3} {expr {[dict get $shifts $group] * 1e12}}
} -match approx -result {-3 2 -5 1}

test noise-2.4 {a single kick after the last group extrapolates the drift} -body {
    set plan {+0 -0 +1 -1 rail}
    expr {[dict get [noise::shifts $plan [kicked $plan [dict merge $odd {rail 7}] 0 0.1 0]] rail] * 1e12}
} -match approx -result 7

test noise-2.5 {a single kick between groups reads the line through both} -body {
    set plan {+0 -0 rail +1 -1 +2 -2}
    expr {[dict get [noise::shifts $plan [kicked $plan [dict merge $odd {rail -4}] 0 0.1 0]] rail] * 1e12}
} -match approx -result -4

test noise-2.6 {one group is too few} -body {
    noise::shifts {+0 -0 rail} {1e-9 1e-9 1e-9}
} -returnCodes error -result {noise: the plan has 1 kick groups, at least 2 are needed}

test noise-2.7 {labels and delays of different lengths fail} -body {
    noise::shifts {+0 -0 +1} {1e-9 1e-9}
} -returnCodes error -result {noise: 3 planned cycles against 2 delays}

test noise-2.8 {a garbled delay fails} -body {
    noise::shifts {+0 -0 +1 -1} {1e-9 nan 1e-9 1e-9}
} -returnCodes error -result {measure: delays holds "nan", which is not a number}

test noise-2.9 {a garbled label fails} -body {
    noise::shifts {+0 -0 *1 -1} {1e-9 1e-9 1e-9 1e-9}
} -returnCodes error -result {noise: plan label "*1" is neither a signed group nor a kick name}

test noise-2.10 {a group without its minus cycle fails} -body {
    noise::shifts {+0 -0 +1 +2 -2} {1e-9 1e-9 1e-9 1e-9 1e-9}
} -returnCodes error -result {noise: kick group 1 has no - cycle}

test noise-2.11 {a group kicked twice with one sign fails} -body {
    noise::shifts {+0 -0 +0 +1 -1} {1e-9 1e-9 1e-9 1e-9 1e-9}
} -returnCodes error -result {noise: kick group 0 has two + cycles}

test noise-2.12 {a single kick before every group fails} -body {
    noise::shifts {rail +0 -0 +1 -1} {1e-9 1e-9 1e-9 1e-9 1e-9}
} -returnCodes error -result {noise: the single kick rail has no kick group before it}

test noise-2.13 {sensitivity is shift over charge, whatever the sign} -body {
    list [noise::sensitivity a 3e-12 1e-15] [noise::sensitivity b -3e-12 1e-15] [noise::sensitivity c 6e-12 -1e-15]
} -match approx -result {3000 3000 6000}

test noise-2.14 {a shift too small to resolve fails} -body {
    noise::sensitivity a 0.1e-12 1e-15
} -returnCodes error -result {noise: the kick on a moved its edge by 0.1 ps, too little to resolve}

test noise-2.15 {a shift too large to be small fails} -body {
    noise::sensitivity a 30e-12 1e-15
} -returnCodes error -result {noise: the kick on a moved its edge by 30 ps, too far to be small}

test noise-2.16 {the leg dealt in turn and the rail between the receivers' groups, each with both signs} -body {
    noise::plan {a b c d e f} {{r1 r2} {r3 r4}} 2
} -result {{+0 {r1 r2}} {-0 {r1 r2}} {+1 {a c e}} {-1 {a c e}} {+2 {b d f}} {-2 {b d f}} {+3 rail} {-3 rail} {+4 {r3 r4}} {-4 {r3 r4}}}

test noise-2.17 {fewer leg kicks than groups fail} -body {
    noise::plan {a b} {{r1 r2}} 3
} -returnCodes error -result {noise: cannot deal 2 leg kicks to 3 groups}

# 2.5 ps on a coarse stage's first node (4.2 fF) at 20 V/ns is 0.21 fC.
test noise-2.18 {a kick is sized from its slope and signed to delay the edge} -body {
    list [noise::kick_charge coarse_first 2e10] [noise::kick_charge coarse_first -2e10] \
        [noise::kick_charge coarse_first -4e10]
} -match approx -result {-2.1e-16 2.1e-16 4.2e-16}

test noise-2.19 {a node kind without a capacitance fails} -body {
    noise::kick_charge coarse_third 2e10
} -returnCodes error -result {noise: no kick capacitance for a coarse_third node}

test noise-2.20 {a flat or garbled slope fails} -body {
    list [catch {noise::kick_charge fine 0} zero] $zero [catch {noise::kick_charge fine 1e1x} garbled] $garbled
} -result {1 {noise: a fine node has no slope to size its kick} 1 {measure: slope of a fine node holds "1e1x", which is not a number}}

# 0.21 fC that moves an edge of 20 V/ns by 2.5 ps finds 4.2 fF.
test noise-2.21 {a kick's charge over its shift and slope gives its capacitance} -body {
    list [noise::found_capacitance a -2.1e-16 2.5e-12 2e10] [noise::found_capacitance b 2.1e-16 2.5e-12 -2e10] \
        [noise::found_capacitance c -2.1e-16 5e-12 2e10]
} -match approx -result {4.2e-15 4.2e-15 2.1e-15}

test noise-2.22 {a kick that did not move its edge or a garbled shift fails} -body {
    list [catch {noise::found_capacitance a 1e-16 0 2e10} zero] $zero \
        [catch {noise::found_capacitance a 1e-16 nan 2e10} garbled] $garbled
} -result {1 {noise: the kick on a finds no capacitance (charge 1e-16 C, shift 0 s, slope 2e10 V/s)} 1 {measure: charge, shift and slope of the kick on a holds "nan", which is not a number}}

# Two coarse stages' first nodes against their starting 4.2 fF.
set two_stages {{name a kind coarse_first} {name b kind coarse_first} {name c kind fine}}

test noise-2.23 {the kick farthest from its starting capacitance stands for its kind, in either order} -body {
    set found {a 8.4e-15 b 3.15e-15 c 20e-15}
    list [noise::kind_ratios $two_stages $found] [noise::kind_ratios [lreverse $two_stages] $found]
} -match glob -result {{coarse_first {a 2.0*} fine {c 1.0*}} {fine {c 1.0*} coarse_first {a 2.0*}}}

test noise-2.24 {a capacitance below the starting one is farther than one a little above} -body {
    set found {a 2.1e-15 b 5.04e-15}
    list [lindex [dict get [noise::kind_ratios $two_stages $found] coarse_first] 0] \
        [lindex [dict get [noise::kind_ratios [lreverse $two_stages] $found] coarse_first] 0]
} -result {a a}

test noise-2.25 {a node kind without a starting capacitance fails} -body {
    noise::kind_ratios {{name a kind coarse_third}} {a 1e-15}
} -returnCodes error -result {noise: no starting capacitance for a coarse_third node}

test noise-2.26 {kicks beyond the factor either way, the farthest first, in either order} -body {
    set moves {a 2.5e-12 b 5e-12 c 1e-12 d -0.5e-12}
    set reversed {d -0.5e-12 c 1e-12 b 5e-12 a 2.5e-12}
    set off [concat [noise::off_kicks $moves 1.6] [noise::off_kicks $reversed 1.6]]
    list [lmap entry $off {lindex $entry 0}] [lmap entry $off {format %.6f [lindex $entry 1]}]
} -result {{d c b d c b} {0.200000 0.400000 2.000000 0.200000 0.400000 2.000000}}

test noise-2.27 {kicks within the factor are not listed} -body {
    noise::off_kicks {a 2.5e-12 b 3.9e-12 c -1.6e-12} 1.6
} -result {}

test noise-2.28 {a kick that did not move its edge or a garbled shift fails} -body {
    list [catch {noise::off_kicks {a 2.5e-12 b 0} 1.6} zero] $zero \
        [catch {noise::off_kicks {a 2.5e-12 b 1e-12x} 1.6} garbled] $garbled
} -result {1 {noise: the kick on b did not move its edge} 1 {measure: kick shifts holds "1e-12x", which is not a number}}

# ------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------

set ramp_times  {0 1e-11 2e-11 3e-11 4e-11 5e-11}
set ramp_values {0 0 0.6 1.2 1.8 1.8}

test noise-3.1 {a rising crossing and its slope} -body {
    noise::crossing_after $ramp_times $ramp_values 0.9 0 1e-9
} -match approx -result {2.5e-11 6e10}

test noise-3.2 {a falling crossing after a given time} -body {
    noise::crossing_after $ramp_times [lreverse $ramp_values] 0.9 1e-11 1e-9
} -match approx -result {2.5e-11 -6e10}

test noise-3.3 {no crossing within the limit fails} -body {
    noise::crossing_after $ramp_times $ramp_values 0.9 0 1e-11
} -returnCodes error -result {noise: no crossing within 1e-11 s after 0 s}

test noise-3.4 {a curved edge is placed on the cubic through its samples} -body {
    set values [lmap time $ramp_times {expr {1.8 * ($time / 5e-11) ** 2}}]
    lindex [noise::crossing_after $ramp_times $values 0.9 0 1e-9] 0
} -match approx -result [expr {5e-11 / sqrt(2)}]

set chain_waves [dict create time $ramp_times a $ramp_values b {0 0 0 0.6 1.2 1.8}]

test noise-3.5 {a chain of edges in order} -body {
    set edges [noise::trace $chain_waves {a b} 0 1e-9 0.9]
    list [lindex [dict get $edges a] 0] [lindex [dict get $edges b] 0]
} -match approx -result {2.5e-11 3.5e-11}

test noise-3.6 {a chain listed against the order of its edges fails} -body {
    noise::trace $chain_waves {b a} 0 1e-9 0.9
} -returnCodes error -match glob -result {noise: a has no edge after 3.5e-11 s: *}

# ------------------------------------------------------------------
# Noise analyses
# ------------------------------------------------------------------

set raw_text "Title: * test
Date: now
Plotname: Integrated Noise - V^2 or A^2
Flags: real
No. Variables: 4
No. Points: 1
Variables:
\t0\tonoise_total\tvoltage^2
\t1\tonoise_total.m.xa.xmn1.msky130_fd_pr__nfet_01v8\tvoltage^2
\t2\tonoise_total.m.xa.xmn1.msky130_fd_pr__nfet_01v8.1overf\tvoltage^2
\t3\tonoise_total_rpin_a\tvoltage^2
Values:
 0\t5.0e-12
\t3.0e-12
\t1.2e-12
\t2.0e-12
"

test noise-4.1 {an ASCII raw file of one point} -body {
    set raw [noise::read_raw [write_file one.raw $raw_text]]
    list [dict size $raw] [dict get $raw onoise_total_rpin_a]
} -result {4 2.0e-12}

# The pin (10 ohm at 27 C) injects 4kT/R into the node, so the device's
# output noise over the pin's is its current over 4kT/R.
test noise-4.2 {white density and flicker coefficient of a stage} -body {
    noise::stage_noise [noise::read_raw [write_file one.raw $raw_text]] xa {{xmn1 sky130_fd_pr__nfet_01v8}} rpin_a 27
} -match approx -result [apply {{} {
    set current [expr {4 * 1.380649e-23 * 300.15 / 10 / 2.0e-12}]
    list [expr {1.8e-12 * $current}] [expr {1.2e-12 * $current * 9e6 / log(10)}]
}}]

test noise-4.3 {a device missing from the analysis fails} -body {
    noise::stage_noise [noise::read_raw [write_file one.raw $raw_text]] xa {{xmp1 sky130_fd_pr__pfet_01v8}} rpin_a 27
} -returnCodes error -result {noise: the noise analysis has no onoise_total.m.xa.xmp1.msky130_fd_pr__pfet_01v8}

test noise-4.4a {a missing pin fails} -body {
    noise::stage_noise [noise::read_raw [write_file one.raw $raw_text]] xa {{xmn1 sky130_fd_pr__nfet_01v8}} rpin_b 27
} -returnCodes error -result {noise: the noise analysis has no onoise_total_rpin_b}

test noise-4.4 {a garbled raw value fails} -body {
    noise::read_raw [write_file garbled.raw [string map {3.0e-12 3.0e-1q} $raw_text]]
} -match glob -result {measure: values in *garbled.raw holds "3.0e-1q", which is not a number} -returnCodes error

test noise-4.5 {a raw file with a value short fails} -body {
    noise::read_raw [write_file short.raw [string map "\t2.0e-12\n {}" $raw_text]]
} -match glob -result {noise: *short.raw holds 4 names and 3 values} -returnCodes error

test noise-4.6 {a missing raw file fails} -body {
    noise::read_raw [file join $cases absent.raw]
} -match glob -result {noise: cannot read *absent.raw} -returnCodes error

test noise-4.7 {a first-order rail's density and pole come back} -body {
    set density 1e-18
    set pole 5e6
    set totals {}
    foreach band {{1e3 1e4} {1e4 1e10}} {
        lassign $band low high
        lappend totals [expr {$density * $pole * (atan($high / $pole) - atan($low / $pole))}]
    }
    noise::rail_spectrum {{1e3 1e4} {1e4 1e10}} $totals
} -match approx -result {1e-18 5e6}

test noise-4.8 {a rail that is twice as noisy keeps its pole} -body {
    set totals {}
    foreach band {{1e3 1e4} {1e4 1e10}} {
        lassign $band low high
        lappend totals [expr {2e-18 * 5e6 * (atan($high / 5e6) - atan($low / 5e6))}]
    }
    noise::rail_spectrum {{1e3 1e4} {1e4 1e10}} $totals
} -match approx -result {2e-18 5e6}

test noise-4.9 {a rail with no noise fails} -body {
    noise::rail_spectrum {{1e3 1e4} {1e4 1e10}} {0 1e-12}
} -returnCodes error -result {noise: the rail noise totals are not positive (0, 1e-12)}

# ------------------------------------------------------------------
# Selected path of a tap multiplexer
# ------------------------------------------------------------------

# A 4:1 multiplexer in reflected Gray order: tristate inverters pick
# taps 0 or 1 and 3 or 2 on sel[0], a transmission gate picks between
# them on sel[1], and an inverter restores the output.
set mux_netlist {.subckt tap_mux tap[3] tap[2] tap[1] tap[0] sel[1] sel[0] y VDD VSS
XMPS0 sel_b[0] sel[0] VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMNS0 sel_b[0] sel[0] VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
XMPS1 sel_b[1] sel[1] VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMNS1 sel_b[1] sel[1] VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
XMPDA[0] pull_up_a[0] tap[0] VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMPEA[0] level0[0] sel[0] pull_up_a[0] VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMNEA[0] level0[0] sel_b[0] pull_down_a[0] VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
XMNDA[0] pull_down_a[0] tap[0] VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
XMPDB[0] pull_up_b[0] tap[1] VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMPEB[0] level0[0] sel_b[0] pull_up_b[0] VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMNEB[0] level0[0] sel[0] pull_down_b[0] VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
XMNDB[0] pull_down_b[0] tap[1] VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
XMPDA[1] pull_up_a[1] tap[3] VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMPEA[1] level0[1] sel[0] pull_up_a[1] VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMNEA[1] level0[1] sel_b[0] pull_down_a[1] VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
XMNDA[1] pull_down_a[1] tap[3] VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
XMPDB[1] pull_up_b[1] tap[2] VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMPEB[1] level0[1] sel_b[0] pull_up_b[1] VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMNEB[1] level0[1] sel[0] pull_down_b[1] VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
XMNDB[1] pull_down_b[1] tap[2] VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
XMNTA1 level1 sel_b[1] level0[0] VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
XMPTA1 level1 sel[1] level0[0] VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMNTB1 level1 sel[1] level0[1] VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
XMPTB1 level1 sel_b[1] level0[1] VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMPR y level1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMNR y level1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
.ends
}
set mux_cell [noise::cell_devices $mux_netlist tap_mux]

test noise-5.1 {each tap takes its own path to the output} -body {
    lmap coarse {0 1 2 3} {noise::tap_path $mux_cell $coarse}
} -result {{{level0[0]} level1 y} {{level0[0]} level1 y} {{level0[1]} level1 y} {{level0[1]} level1 y}}

test noise-5.2 {a tap outside the multiplexer fails} -body {
    noise::tap_path $mux_cell 5
} -returnCodes error -result {noise: tap 5 does not reach the tap multiplexer output}

test noise-5.3 {a tristate leaf is driven by its own stack, not the next switch} -body {
    lsort [lmap device [noise::drivers $mux_cell {level0[1]} {} {level1 y}] {lindex $device 0}]
} -result {{xmnda[1]} {xmndb[1]} {xmnea[1]} {xmneb[1]} {xmpda[1]} {xmpdb[1]} {xmpea[1]} {xmpeb[1]}}

test noise-5.4 {the restoring inverter drives the output} -body {
    noise::drivers $mux_cell y {{level0[1]} level1} {}
} -result {{xmpr sky130_fd_pr__pfet_01v8} {xmnr sky130_fd_pr__nfet_01v8}}

test noise-5.5 {a subcircuit missing from the netlist fails} -body {
    noise::cell_devices $mux_netlist coarse_line
} -returnCodes error -result {noise: no coarse_line subcircuit in the netlist}

cleanupTests
