# ------------------------------------------------------------------
# plots.tcl: tuning, relock and jitter plots for the datasheet
# ------------------------------------------------------------------

# usage: tclsh scripts/plots.tcl LEG_TABLE LOOP_WAVES NOISE_TABLE CORNER OUT_DIR
# LEG_TABLE is the line bench's leg_table.txt, LOOP_WAVES the loop
# bench's loop.txt and NOISE_TABLE the noise bench's noise_table.txt,
# all from the run folders of one corner.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts measure.tcl]

lassign $argv table_path loop_path noise_path corner out_dir
if {[llength $argv] != 5} { error "usage: plots.tcl LEG_TABLE LOOP_WAVES NOISE_TABLE CORNER OUT_DIR" }
set work [file join [file dirname $loop_path] plots]
file mkdir $work $out_dir

# ------------------------------------------------------------------
# Tuning curve
# ------------------------------------------------------------------

set handle [open $table_path]
gets $handle header
if {$header ne "code coarse_ns fine_ns"} { error "plots: $table_path is not a leg table" }
set coarse {}
set fine {}
while {[gets $handle line] >= 0} {
    lassign $line code coarse_ns fine_ns
    lappend coarse $coarse_ns
    lappend fine $fine_ns
}
close $handle
if {[llength $coarse] != 64} { error "plots: $table_path has [llength $coarse] codes, 64 expected" }

set handle [open [file join $work tuning.dat] w]
for {set code 0} {$code < 64} {incr code} {
    puts $handle "$code [lindex $coarse $code] [expr {[lindex $coarse $code] + [lindex $fine 63]}] [expr {[lindex $fine $code] * 1e3}]"
}
close $handle

# ------------------------------------------------------------------
# Relock
# ------------------------------------------------------------------

set data [measure::read_table $loop_path]
set time [measure::column $data time]
set half 0.9
set ref_edges [measure::edges $time [measure::column $data v(ref)] $half rise]
set mid_edges [measure::edges $time [measure::column $data v(mid)] $half rise]
set handle [open [file join $work relock.dat] w]
foreach pair [measure::skews $ref_edges $mid_edges 5e-9] {
    lassign $pair at skew
    if {$at > 20e-9} { puts $handle "[expr {$at * 1e9}] [expr {$skew * 1e12}]" }
}
close $handle

# ------------------------------------------------------------------
# Jitter by source
# ------------------------------------------------------------------

# Sources are independent, so each block's stages add in power.
set blocks {
    inmux_*   "input mux"
    coarse_*  "coarse line"
    tap_mux_* "tap mux"
    fine_*    "fine load"
    outbuf_*  "output buffer"
    rail      "rail filter"
    rx_*      "receivers"
    sampler   "detector"
}
set power [dict create]
foreach {pattern name} $blocks {
    dict set power $name [dict create forward 0.0 loop 0.0 rows 0]
}
set handle [open $noise_path]
set rows 0
while {[gets $handle line] >= 0} {
    if {[string match #* $line] || [string trim $line] eq ""} { continue }
    if {[llength $line] != 3 || ![string is double -strict [lindex $line 2]]} {
        error "plots: $noise_path has the line \"$line\""
    }
    lassign $line source path jitter
    set block ""
    foreach {pattern name} $blocks {
        if {[string match $pattern $source]} { set block $name; break }
    }
    if {$block eq ""} { error "plots: $noise_path has the unknown source $source" }
    set side [expr {$path eq "forward" ? "forward" : "loop"}]
    dict set power $block $side [expr {[dict get $power $block $side] + $jitter ** 2}]
    dict set power $block rows [expr {[dict get $power $block rows] + 1}]
    incr rows
}
close $handle
if {!$rows} { error "plots: $noise_path has no source" }

set handle [open [file join $work jitter.dat] w]
foreach {pattern name} $blocks {
    if {![dict get $power $name rows]} { continue }
    puts $handle [format "\"%s\" %.5f %.5f" $name \
        [expr {sqrt([dict get $power $name forward])}] \
        [expr {sqrt([dict get $power $name loop])}]]
}
close $handle

# ------------------------------------------------------------------
# gnuplot
# ------------------------------------------------------------------

set script [file join $work plots.gp]
set handle [open $script w]
puts $handle "set terminal png size 640,420 font ',10' noenhanced
set grid
set output '[file join $out_dir tuning_$corner.png]'
set multiplot layout 1,2 title 'Leg delay, line bench, transistors, $corner'
set xlabel 'coarse code'
set ylabel 'REF pin to MID (ns)'
set key top left
plot '[file join $work tuning.dat]' using 1:2 with lines title 'fine 0', '' using 1:3 with lines title 'fine 63'
set xlabel 'fine code'
set ylabel 'fine delay (ps)'
unset key
plot '[file join $work tuning.dat]' using 1:4 with linespoints pt 7 ps 0.4
unset multiplot
set output '[file join $out_dir relock_$corner.png]'
set title 'Relock from four fine steps, loop bench, transistors, $corner'
set xlabel 'time (ns)'
set ylabel 'MID minus REF (ps)'
plot '[file join $work relock.dat]' using 1:2 with linespoints pt 7 ps 0.4 notitle
set output '[file join $out_dir jitter_$corner.png]'
set title 'Random jitter at MID by block, estimate from .noise and impulse sensitivities, $corner'
set xlabel ''
set ylabel 'jitter at MID (ps rms)'
set style data histograms
set style histogram clustered gap 1
set style fill solid 0.6 border -1
set xtics rotate by -30
set key top right
plot '[file join $work jitter.dat]' using 2:xtic(1) title 'forward leg', '' using 3 title 'return leg and detector, through the loop'"
close $handle
exec gnuplot $script
puts "plots: [file join $out_dir tuning_$corner.png] [file join $out_dir relock_$corner.png] [file join $out_dir jitter_$corner.png]"
