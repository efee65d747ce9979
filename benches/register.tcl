# ------------------------------------------------------------------
# register.tcl: setup, hold and clock-to-Q of the code register
# ------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here leg_table.tcl]

set cells {code_reg outbuf rail}
if {![info exists ::env(SIGNOFF_HEADER)]} {
    bench::standalone register $argv $cells
}

set period       5e-9
set first_edge   1e-9
set settle_edges 2
set code_edge    100e-12
set sample_lead  50e-12
set step_max     25e-12
set words        {0x555 0xaaa}

# Launches against the loading edge (ns), finer where the register decides.
set offsets_ns {-1.0 -0.5 -0.25 -0.1 -0.05 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.5 0.75 1.0}

# ------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------

# Each word is launched near every second loading edge of the clock
# source, in turn, so it has one edge to be taken at and one more to be
# taken by. The launch times are set on the clock source and measured
# again on the register's pins.
set vdd  [bench::vdd]
set half [expr {$vdd / 2}]
set launches {}
set held [lindex $words 0]
set olds {}
set news {}
set index 0
foreach offset $offsets_ns {
    set edge [expr {$settle_edges + 2 * $index}]
    lappend launches [expr {$first_edge + $edge * $period + $offset * 1e-9}]
    set word [lindex $words [expr {($index + 1) % 2}]]
    lappend olds [expr {$held}]
    lappend news [expr {$word}]
    set held $word
    incr index
}
set stop [expr {[lindex $launches end] + 2.5 * $period}]

set text "* code register taking words around its loading edge\n\n"
append text [bench::includes]
append text [format ".param period = %.6gn first_edge = %.6gn\n" [expr {$period * 1e9}] [expr {$first_edge * 1e9}]]
append text ".include [file join $here register.cir]\n\n"
for {set bit 11} {$bit >= 0} {incr bit -1} {
    set level [expr {([lindex $olds 0] >> $bit) & 1}]
    set points [list 0 [expr {$level * $vdd}]]
    foreach time $launches word $news {
        set next [expr {($word >> $bit) & 1}]
        if {$next != $level} {
            lappend points [format %.6gn [expr {($time - $code_edge / 2) * 1e9}]] [expr {$level * $vdd}]
            lappend points [format %.6gn [expr {($time + $code_edge / 2) * 1e9}]] [expr {$next * $vdd}]
            set level $next
        }
    }
    append text "Vcode$bit code_source$bit 0 pwl([join $points])\n"
}

set codes {}
for {set bit 11} {$bit >= 0} {incr bit -1} { lappend codes v(code$bit) }
set outputs {}
foreach side {coarse fine} {
    for {set bit 5} {$bit >= 0} {incr bit -1} { lappend outputs v(${side}_q$bit) }
}
set data [leg_table::transient register $text [concat v(clock) $codes $outputs] $stop $step_max 15]

# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

set times [measure::column $data time]
set loads [measure::edges $times [measure::column $data v(clock)] $half rise]

# first and last code line crossing of each launch against its loading edge
set crossings {}
foreach name $codes {
    set column [measure::column $data $name]
    lappend crossings [lsort -real [concat [measure::edges $times $column $half rise] \
        [measure::edges $times $column $half fall]]]
}
set early {}
set late {}
foreach launch $launches {
    set arrivals {}
    foreach line $crossings {
        set nearest {}
        foreach crossing $line {
            if {$nearest eq "" || abs($crossing - $launch) < abs($nearest - $launch)} { set nearest $crossing }
        }
        if {$nearest eq "" || abs($nearest - $launch) > $period / 4} {
            error "register: a code line did not follow the launch at [format %.4g $launch] s"
        }
        lappend arrivals $nearest
    }
    lappend early [tcl::mathfunc::min {*}$arrivals]
    lappend late [tcl::mathfunc::max {*}$arrivals]
}
set early_offsets [measure::edge_offsets $early $loads $period]
set late_offsets [measure::edge_offsets $late $loads $period]

# words read just ahead of the next two loading edges after each launch
set firsts {}
set seconds {}
set nexts {}
foreach launch $launches offset $late_offsets {
    set edge [expr {$launch - $offset}]
    set later {}
    foreach load $loads {
        if {$load > $edge + $period / 2} { lappend later $load }
    }
    if {[llength $later] < 2} {
        error "register: the run ends before the second loading edge after [format %.4g $launch] s"
    }
    lappend firsts [expr {[lindex $later 0] - $sample_lead}]
    lappend seconds [expr {[lindex $later 1] - $sample_lead}]
    lappend nexts $edge
}
set read {}
foreach moments [list $firsts $seconds] {
    set bit_values {}
    foreach name $outputs {
        lappend bit_values [measure::sample_at $times [measure::column $data $name] $moments 0]
    }
    lappend read [measure::held_words $bit_values $vdd]
}
set result [measure::load_outcomes $olds $news {*}$read]
set window [measure::register_window [dict get $result outcomes] $early_offsets $late_offsets]

# clock to Q of the earliest launch, to the last output to cross
set edge [lindex $nexts 0]
set settled $edge
foreach name $outputs {
    foreach crossing [concat [measure::edges $times [measure::column $data $name] $half rise] \
                             [measure::edges $times [measure::column $data $name] $half fall]] {
        if {$crossing > $edge && $crossing < $edge + $period} {
            set settled [expr {max($settled, $crossing)}]
        }
    }
}
if {$settled == $edge} {
    error "register: no output crossed within a period of the first loading edge"
}

set counts [dict create taken 0 kept 0 mixed 0]
foreach outcome [dict get $result outcomes] { dict incr counts $outcome }
foreach offset $late_offsets outcome [dict get $result outcomes] {
    puts [format "launch %7.3f ns  %s" [expr {$offset * 1e9}] $outcome]
}

bench::figure launches_taken   [dict get $counts taken]                      %d
bench::figure launches_kept    [dict get $counts kept]                       %d
bench::figure launches_mixed   [dict get $counts mixed]                      %d
bench::figure words_lost       [dict get $result lost]                       %d
bench::figure setup_ns         [expr {[dict get $window setup] * 1e9}]       %.3f
bench::figure hold_ns          [expr {[dict get $window hold] * 1e9}]        %.3f
bench::figure clock_to_q_ns    [expr {($settled - $edge) * 1e9}]             %.3f
bench::figure cpu_s            [bench::cpu_seconds]                          %.1f
