# ------------------------------------------------------------------
# power.tcl: total power at lock, transistors and routed controller
# ------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]
source [file join $here leg_table.tcl]
source [file join $here loop_deck.tcl]
source [file join $here lock_codes.tcl]
source [file join $bench::root scripts measure.tcl]
source [file join $bench::root scripts power_report.tcl]

set cells {detector div4 inmux coarse_line tap_mux code_reg fine_load outbuf rail}
if {![info exists ::env(SIGNOFF_HEADER)]} {
    bench::standalone power $argv $cells
}

set corner_name     tt_027C_1v80
set period_ns       20.0
set periods         5
set tolerance       0.01
set release_edge    2
set count_start_ns  0.5
set code_band       4
set nominal_carry   25
set register_share  0.9

set flow_results [file join $bench::root build flow results sky130hd deskew_ctrl base]
set vcd_scope    logic_tb.controller

# the kit's typical Liberty, characterised at 25 C
set liberty_name sky130_fd_sc_hd__tt_025C_1v80.lib

proc fail {message} {
    puts stderr "power: $message"
    exit 1
}

# The controller's figure comes from the typical Liberty alone, so the
# bench runs at the typical corner only.
set corner [bench::env SIGNOFF_CORNER]
if {$corner ne $corner_name} {
    fail "the controller is read from the typical Liberty only, so the bench runs at $corner_name, not $corner"
}
set dir [bench::env SIGNOFF_DIR]
set vdd [bench::vdd]
# The loop starts at the transistors' dither pair, the model's lock code
# moved by their offset, so that its current settles within the run. The
# code band below stops the run when the codes walk away from it.
lassign [lock_codes::model_code $corner] coarse fine
set fine [expr {$fine + [lock_codes::loop_offset $corner]}]
if {$fine < 0 || $fine > 63} {
    fail "the transistors' lock code $coarse/$fine lies outside the fine range"
}

# routed controller, checked ahead of the long transistor run
set netlist     [file join $flow_results 6_final_extracted.v]
set parasitics  [file join $flow_results 6_final.spef]
set constraints [file join $flow_results 6_final.sdc]
foreach path [list $netlist $parasitics $constraints] {
    if {![file readable $path]} {
        fail "$path is missing; the routed controller comes from make flow"
    }
}
set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set liberty [file join $pdk sky130A libs.ref sky130_fd_sc_hd lib $liberty_name]
if {![file readable $liberty]} { fail "$liberty is missing" }
set vvp [file join $bench::root build rtl deskew_ctrl_cosim.vvp]
if {![file readable $vvp]} { fail "$vvp is missing; run make rtl" }

# ------------------------------------------------------------------
# Starting state
# ------------------------------------------------------------------

# one leg's operating point at code 0/0, then its rail at the lock code
set runs [list [dict create name leg_start coarse 0 fine 0 stop 0]]
set guess [leg_table::operating_point \
    [bench::ngspice leg_start [leg_table::deck "leg starting state" $runs {} {}]]]
set warm [leg_table::warm $coarse $fine $guess leg_held]
set table [dict create start $guess rail [dict create start [dict get $warm rail_start]]]

# ------------------------------------------------------------------
# Transistor loop at lock
# ------------------------------------------------------------------

# CARRY only acts when the fine code wraps, which a dither around the
# lock code never reaches, so the controller's nominal value serves.
set preset [dict create coarse $coarse fine $fine carry $nominal_carry]

set loop_deck::saved {clk_ctl code11 code10 code9 code8 code7 code6 code5 code4 code3 code2
    code1 code0 vip#branch vdd#branch}
# Edges are counted from before the first reference edge, so the release
# is registered on the second controller edge of the run.
set stop_ns [expr {$loop_deck::first_edge_ns + ($release_edge - 1 + $periods) * $period_ns + 1.5}]
set options [dict create \
    includes       [bench::includes] \
    vvp            $vvp \
    preset         $preset \
    stop_ns        $stop_ns \
    release_edge   $release_edge \
    count_start_ns $count_start_ns \
    initial        [concat [loop_deck::divider_phase] [loop_deck::leg_state $table]] \
    output         [file join $dir power.txt]]
set text [loop_deck::text $options]

# The IP and the controller's input cells get their own source (Vip), so
# the bench's reference driver stays on Vdd and out of the figure.
foreach {old new} {
    "Vdd vdd 0 {vdd}\n"                  "Vdd vdd 0 {vdd}\nVip vip 0 {vdd}\n"
    "+ vdd 0 deskew\n"                   "+ vip 0 deskew\n"
    "up_in vdd 0 ctrl_inputs\n"          "up_in vip 0 ctrl_inputs\n"
} {
    if {[regexp -all ***=$old $text] != 1} {
        fail "the loop deck no longer holds exactly one line ending \"[string trim $old]\""
    }
    set text [string map [list $old $new] $text]
}
if {[catch {bench::ngspice power $text {power.txt}} message]} { fail $message }

# ------------------------------------------------------------------
# Supply current
# ------------------------------------------------------------------

set data [measure::read_table [file join $dir power.txt]]
set time [measure::column $data time]
set half [expr {$vdd / 2}]

set clk_edges [measure::edges $time [measure::column $data v(clk_ctl)] $half rise]
set counted {}
foreach edge $clk_edges {
    if {$edge > $count_start_ns * 1e-9} { lappend counted $edge }
}
set boundaries [lrange $counted $release_edge-1 end]
if {[llength $boundaries] < $periods + 1} {
    fail "only [llength $boundaries] controller edges from the release, [expr {$periods + 1}] needed"
}
set boundaries [lrange $boundaries 0 $periods]
foreach from [lrange $boundaries 0 end-1] to [lrange $boundaries 1 end] {
    if {abs(($to - $from) * 1e9 - $period_ns) > 0.05 * $period_ns} {
        fail "a controller period from the release lasts [format %.3f [expr {($to - $from) * 1e9}]] ns"
    }
}

# Periods are controller periods from the release, so each holds whole
# cycles of every block. In the dither the codes change on every update
# and the period means alternate by up to 2%, so a window is two periods
# (one dither cycle), stepped by one period. The current has settled
# once two successive windows agree within the tolerance, and the figure
# is the mean of the periods from that pair to the end of the run.
# Before that the rails settle from their preset level. A source's
# branch current is negative while it delivers power.
set ip_current [lmap value [measure::column $data v(vip#branch)] {expr {-$value}}]
set driver_current [lmap value [measure::column $data v(vdd#branch)] {expr {-$value}}]
set period_means [power_report::window_means $time $ip_current $boundaries]
set means [power_report::pair_means $period_means]
if {[catch {power_report::settled_count $means $tolerance} settled]} { fail $settled }
set settled_means [lrange $period_means $settled-2 end]
set ip_mean [measure::mean $settled_means]
set spread [expr {[tcl::mathfunc::max {*}$settled_means] - [tcl::mathfunc::min {*}$settled_means]}]
set driver_mean [power_report::average $time $driver_current [lindex $boundaries 0] [lindex $boundaries end]]

# codes written over the periods, each read 3 ns after its update
set bits {}
foreach bit {11 10 9 8 7 6 5 4 3 2 1 0} {
    lappend bits [measure::sample_at $time [measure::column $data v(code$bit)] [lrange $boundaries 0 end-1] 3e-9]
}
set codes {}
foreach word [measure::bits_to_code $bits $half] {
    lappend codes [expr {[measure::gray_to_binary [expr {$word >> 6}]] * 64 + ($word & 63)}]
}
set code_error [power_report::farthest $codes [expr {$coarse * 64 + $fine}]]
if {$code_error > $code_band} {
    fail "the codes left the lock code by $code_error steps in the periods ($codes)"
}

bench::figure windows           [llength $means]                   %d
bench::figure settled_windows   $settled                           %d
bench::figure period_spread_pct [expr {100.0 * $spread / $ip_mean}] %.2f
bench::figure code_error_steps  $code_error                        %d
bench::figure analog_ma         [expr {$ip_mean * 1e3}]            %.4f
bench::figure analog_mw         [expr {$ip_mean * $vdd * 1e3}]     %.4f
bench::figure ref_driver_mw     [expr {$driver_mean * $vdd * 1e3}] %.4f

# ------------------------------------------------------------------
# Controller activity at lock
# ------------------------------------------------------------------

set image [file join $dir activity.vvp]
set vcd [file join $dir activity.vcd]
set log [file join $dir activity.log]
file delete -force $image $vcd $log
if {[catch {exec iverilog -g2012 -o $image -s logic_tb \
        [file join $bench::root rtl deskew_ctrl.sv] [file join $bench::root benches logic_tb.sv] 2>@1} message]} {
    fail "iverilog failed: $message"
}
if {[catch {exec vvp -n $image +activity=$vcd +activity_coarse=$coarse +activity_fine=$fine > $log 2>@1} message]} {
    fail "vvp failed: $message (see $log)"
}
set handle [open $log]
set printed [bench::values [read $handle] {activity_updates activity_start_ns activity_end_ns}]
close $handle

set activity [power_report::vcd_activity $vcd $vcd_scope]
set span_ns [expr {[dict get $activity span] * 1e9}]
set expected_ns [expr {[dict get $printed activity_updates] * $period_ns}]
if {abs($span_ns - $expected_ns) > 1e-3} {
    fail "the activity dump spans $span_ns ns, not $expected_ns ns"
}
set table_path [file join $dir activity.txt]
set handle [open $table_path w]
puts $handle [join [power_report::activity_lines $activity] \n]
close $handle

# ------------------------------------------------------------------
# Controller power
# ------------------------------------------------------------------

# read_vcd only matches the controller's ports, so every net of the
# routed netlist that keeps an RTL name gets that signal's activity on
# its driver. A register whose output net was renamed by a buffer is
# matched by its cell name, which the synthesis takes from the register.
set script [file join $dir power_sta.tcl]
set handle [open $script w]
puts $handle [string map [list \
    @LIBERTY@ $liberty @NETLIST@ $netlist @SDC@ $constraints @SPEF@ $parasitics \
    @VCD@ $vcd @SCOPE@ [string map {. /} $vcd_scope] @TABLE@ $table_path] {
read_liberty @LIBERTY@
read_verilog @NETLIST@
link_design deskew_ctrl
read_sdc @SDC@
read_spef @SPEF@
read_vcd -scope @SCOPE@ @VCD@

set activity {}
set handle [open @TABLE@]
foreach line [split [string trim [read $handle]] \n] {
    lassign $line name density duty
    dict set activity $name [list $density $duty]
}
close $handle

proc annotate {pins entry} {
    lassign $entry density duty
    set_power_activity -pins $pins -density $density -duty $duty
}

set nets 0
dict for {name entry} $activity {
    set net [get_nets -quiet [string map {[ \\[ ] \\]} $name]]
    if {[llength $net] != 1} { continue }
    incr nets
    set drivers [get_pins -quiet -of_objects $net -filter "direction == output"]
    if {[llength $drivers]} { annotate $drivers $entry }
}

set registers 0
set matched 0
foreach cell [get_cells *] {
    set path [get_full_name $cell]
    set output [get_pins -quiet $path/Q]
    if {![llength [get_pins -quiet $path/CLK]] || ![llength $output]} { continue }
    incr registers
    if {[dict exists $activity [get_full_name [get_nets -of_objects $output]]]} {
        incr matched
        continue
    }
    set name [lindex [split $path $] 0]
    if {[dict exists $activity $name]} {
        annotate $output [dict get $activity $name]
        incr matched
    }
}
puts "activity_nets = $nets"
puts "registers = $registers"
puts "activity_registers = $matched"
report_activity_annotation
report_power -digits 4
}]
close $handle

set sta_log [file join $dir power_sta.log]
if {[catch {exec sta -no_init -no_splash -exit $script > $sta_log 2>@1} message]} {
    fail "sta failed: $message (see $sta_log)"
}
set handle [open $sta_log]
set report [read $handle]
close $handle
if {[catch {power_report::sta_fault $report} fault]} {
    fail $fault
}
if {$fault ne ""} {
    fail "sta reported a fault: $fault"
}
if {![regexp -line {^Annotated ([0-9]+) pin activities\.$} $report -> port_pins]} {
    fail "read_vcd reported no annotation (see $sta_log)"
}
set counts [bench::values $report {activity_nets registers activity_registers}]
set registers [dict get $counts registers]
set annotated [dict get $counts activity_registers]

# Register outputs seed every activity that the power tool propagates
# through the logic. One left unmatched falls back on the tool's default
# input activity (0.1 transitions a clock period), which is not the
# design's, so the figure means little unless nearly all are matched.
if {$registers == 0 || $annotated < $register_share * $registers} {
    fail "only $annotated of $registers registers got activity from the dump, [expr {round($register_share * 100)}]% needed"
}
lassign [power_report::total_power $report] internal switching leakage total

bench::figure activity_ports     $port_pins                        %d
bench::figure activity_nets      [dict get $counts activity_nets]  %d
bench::figure registers          $registers                        %d
bench::figure activity_registers $annotated                        %d
bench::figure controller_mw      [expr {$total * 1e3}]             %.4f

# ------------------------------------------------------------------
# Total
# ------------------------------------------------------------------

# The controller's co-simulated stand-in in the loop deck draws nothing
# from the supply, so its share comes from the routed netlist alone.
bench::figure total_mw [expr {$ip_mean * $vdd * 1e3 + $total * 1e3}] %.4f
bench::figure cpu_s    [bench::cpu_seconds]                          %.1f
