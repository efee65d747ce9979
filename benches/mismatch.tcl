# ------------------------------------------------------------------
# mismatch.tcl: midpoint skew of one mismatch sample
# ------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here model_lib.tcl]
source [file join $here lock_codes.tcl]

set cells {detector div4 inmux coarse_line tap_mux code_reg fine_load outbuf rail}
if {![info exists ::env(SIGNOFF_HEADER)]} {
    bench::standalone mismatch $argv $cells
}

set period     5e-9
set first_edge 1e-9
set cycles     5
set spread     10e-12

lassign [lock_codes::at [bench::env SIGNOFF_CORNER]] coarse fine

# ------------------------------------------------------------------
# Detector and receivers
# ------------------------------------------------------------------

set run [model::detector_run $model::warm_cycles $model::detector_cycles]
set offset [dict get [model::detector_offset $run] offset_ps]

# ------------------------------------------------------------------
# Both legs
# ------------------------------------------------------------------

# one leg's operating point at code 0/0 as the starting guess of both
set runs [list [dict create name leg_start coarse 0 fine 0 stop 0]]
set guess [leg_table::operating_point \
    [bench::ngspice leg_start [leg_table::deck "leg starting state" $runs {} {}]]]

set text "* both legs at the lock code\n\n"
append text [bench::includes]
foreach file {route.spice strap.spice block_pin.spice leg.spice} {
    append text ".include [bench::spice $file]\n"
}
append text [format "\n.param period = %.6gn first_edge = %.6gn\n" [expr {$period * 1e9}] [expr {$first_edge * 1e9}]]
foreach bit {11 10 9 8 7 6 5 4 3 2 1 0} value [leg_table::bits $coarse $fine] {
    append text ".param code$bit = $value\n"
}
append text ".include [file join $here mismatch.cir]\n\n"
dict for {node volts} $guess {
    if {[string match xleg.* $node]} {
        foreach leg {xfwd xret} {
            append text [format ".nodeset v(%s.%s)=%.6f\n" $leg [string range $node 5 end] $volts]
        }
    }
}
set vectors {v(ref) v(mid) v(ret)}
foreach leg {xfwd xret} {
    foreach side {coarse fine} {
        for {set bit 5} {$bit >= 0} {incr bit -1} { lappend vectors v($leg.${side}_q$bit) }
    }
}
append text "\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
append text "save [join $vectors]\n"
append text [format "tran 5p %.6gn 0 25p\n" [expr {($first_edge + ($cycles + 0.5) * $period) * 1e9}]]
append text "wrdata [file join [bench::env SIGNOFF_DIR] legs.txt] [join $vectors]\n"
append text ".endc\n.end\n"
bench::ngspice legs $text {legs.txt}

# ------------------------------------------------------------------
# Leg difference
# ------------------------------------------------------------------

set data [measure::read_table [file join [bench::env SIGNOFF_DIR] legs.txt]]
set times [measure::column $data time]
set half [expr {[bench::vdd] / 2}]

set mids [measure::edges $times [measure::column $data v(mid)] $half rise]
set rets [measure::edges $times [measure::column $data v(ret)] $half rise]

# The register may come out of the operating point holding any code, and
# its first edge can then load the lock code too late for the next
# reference edge, so only the last two of five cycles count. The
# difference still moves by a few picoseconds a cycle while the rails
# settle (5.8 ps in one sample at tt), so the two are averaged and a
# spread over 10 ps voids the sample.
set legs [expr {[measure::paired_difference $mids $rets $period 2 $spread] * 1e12}]

# Both registers must hold the lock code while the measured edges cross
# the line, a nanosecond ahead of MID, and at the end.
set moments [list [expr {[lindex $mids end-1] - 1e-9}] [expr {[lindex $mids end] - 1e-9}] [lindex $times end]]
set code [leg_table::bits $coarse $fine]
foreach leg {xfwd xret} {
    set bit 11
    foreach side {coarse fine} {
        for {set index 5} {$index >= 0} {incr index -1} {
            set want [lindex $code 11-$bit]
            foreach value [measure::sample_at $times [measure::column $data v($leg.${side}_q$index)] $moments 0] {
                if {($value > $half) != $want} {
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
