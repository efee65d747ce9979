# ------------------------------------------------------------------
# loop_deck.tcl: transistor loop deck with the co-simulated controller
# ------------------------------------------------------------------

namespace eval loop_deck {
    variable period_ns 5.0
    # first reference edge, after the start-up from initial conditions
    variable first_edge_ns 1.0
    variable saved {ref mid clk_ctl up lock search
        code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
        xdut.xfwd.vddl xdut.xret.vddl xdut.ret}
    # SPICE files of the deskew top, in include order
    variable top_files {route.spice strap.spice block_pin.spice ctrl_inputs.spice leg.spice
        decision_hold.spice deskew.spice}
}

# Nodes of a vector are listed most significant bit first in the
# instance, so in_bus[15] (rst_n) comes first.
proc loop_deck::controller {vvp preset} {
    set text ""
    append text "* ------------------------------------------------------------------\n"
    append text "* Controller, co-simulated\n"
    append text "* ------------------------------------------------------------------\n\n"
    # One threshold at half the supply. A band between two thresholds reads
    # as unknown, and the controller takes 0 to unknown and unknown to 1 as
    # two clock edges.
    append text ".model ctrl_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)\n"
    append text ".model ctrl_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p)\n"
    append text "[bench::cosim_model ctrl $vvp $preset]\n"

    set analog_in {rst_a standby_a up_in clk_ctl_in we_a addr2_a addr1_a addr0_a
        data7_a data6_a data5_a data4_a data3_a data2_a data1_a data0_a}
    set digital_in {}
    foreach node $analog_in { lappend digital_in d_$node }
    append text "Actrl_in \[[join $analog_in]\] \[[join $digital_in]\] ctrl_in\n"

    set outputs {}
    foreach bit {11 10 9 8 7 6 5 4 3 2 1 0} { lappend outputs code$bit }
    lappend outputs search lock lol cal_fail
    foreach bit {7 6 5 4 3 2 1 0} { lappend outputs rdata$bit }
    set digital_out {}
    foreach node $outputs { lappend digital_out d_$node }
    append text "Actrl \[[join $digital_in]\] \[[join $digital_out]\] ctrl\n"
    append text "Actrl_out \[[join $digital_out]\] \[[join $outputs]\] ctrl_out\n"
    return $text
}

# Register port: CTRL (address 0) written with enable and gear set and
# standby clear, registered on controller edge release_edge counted from
# the first edge after count_start_ns. A shift register of stimulus flops
# on the bridged controller clock holds the write strobe high for exactly
# that edge, so the release does not hang on the divider's start-up.
proc loop_deck::register_write {release_edge count_start_ns} {
    if {$release_edge < 2} { error "loop_deck: release_edge must be 2 or more" }
    set text ""
    append text "Vrst rst_a 0 pwl(0 0 0.2n 0 0.3n {vdd})\n"
    append text "Vstandby standby_a 0 0\n"
    append text [format "Vcount count_a 0 pwl(0 0 %.3fn 0 %.3fn {vdd})\n" \
        $count_start_ns [expr {$count_start_ns + 0.1}]]
    append text "Acount \[count_a\] \[d_count\] ctrl_in\n"
    append text ".model stimulus_flop d_dff(clk_delay=1n set_delay=1n reset_delay=1n rise_delay=10p fall_delay=10p)\n"
    append text ".model stimulus_and d_and(rise_delay=10p fall_delay=10p)\n"
    set previous d_count
    for {set stage 1} {$stage <= $release_edge} {incr stage} {
        append text "Astage$stage $previous d_clk_ctl_in NULL NULL d_stage$stage d_stage${stage}_n stimulus_flop\n"
        set previous d_stage$stage
    }
    set last $release_edge
    set before [expr {$release_edge - 1}]
    append text "Awrite \[d_stage$before d_stage${last}_n\] d_write stimulus_and\n"
    append text "Awrite_level \[d_write\] \[we_a\] ctrl_out\n"
    foreach bit {2 1 0} {
        append text "Vaddr$bit addr${bit}_a 0 0\n"
    }
    foreach bit {7 6 5 4 3 2 1 0} value {0 0 0 0 0 1 0 1} {
        set level [expr {$value ? "{vdd}" : "0"}]
        append text "Vdata$bit data${bit}_a 0 $level\n"
    }
    return $text
}

# The divider starts in the state before clk_ctl rises (both counter
# outputs low, reference low), as the model's divider does, so the first
# reference edge raises clk_ctl. A port of the divider is no node of its
# own inside the instance, so its outputs are set on the nets that they
# drive in the deskew top (clk_ctl leaves the top as a port).
proc loop_deck::divider_phase {} {
    set high {a1 a1_stack b1 b1_stack b2 q1_b q2_b clk_b strobe_b strobe_late_b strobe_stack1}
    set low {q1 q1_stack a2 a2_stack b2_stack q2 q2_stack strobe_stack2 strobe_mid}
    set lines {}
    foreach node $high { lappend lines ".ic v(xdut.xdiv4.$node)={vdd}" }
    foreach node $low { lappend lines ".ic v(xdut.xdiv4.$node)=0" }
    foreach net {clk_ctl xdut.marker xdut.strobe} { lappend lines ".ic v($net)=0" }
    return $lines
}

# Both legs start from the operating point of one leg at code 0/0 with
# the reference low, and their rails at the loaded level that the code
# table measured, so the run needs no operating point of its own.
proc loop_deck::leg_state {table} {
    set levels [dict get $table start]
    dict for {node volts} [dict get $table rail start] {
        dict set levels $node $volts
    }
    set lines {}
    foreach leg {xfwd xret} {
        dict for {node volts} $levels {
            if {[string match xleg.* $node]} {
                lappend lines ".ic v(xdut.$leg.[string range $node 5 end])=$volts"
            }
        }
    }
    return $lines
}

# Whole deck. options: includes, vvp, preset (dict coarse fine carry or
# empty), stop_ns, release_edge, count_start_ns, initial (list of .ic
# lines), output (wrdata file name).
proc loop_deck::text {options} {
    variable period_ns
    variable first_edge_ns
    variable saved
    set high [expr {$period_ns / 2 - 0.1}]
    set text "* klasyncline loop on transistors\n\n"
    append text [dict get $options includes]
    foreach file $loop_deck::top_files {
        append text ".include [bench::spice $file]\n"
    }
    # The co-simulation bridges would cut trtol to 1 and double the step
    # count, so it is held at its default.
    append text "\n.option method=trap klu xtrtol=7\n\n"

    append text "* ------------------------------------------------------------------\n"
    append text "* Supply, reference and block pin\n"
    append text "* ------------------------------------------------------------------\n\n"
    append text "Vdd vdd 0 {vdd}\n"
    append text [format "Vref_source ref_source 0 pulse(0 {vdd} %.3fn 100p 100p %.3fn %.3fn)\n" \
        $first_edge_ns $high $period_ns]
    append text "Xref_buffer ref_source ref_drive vdd 0 outbuf\n"
    append text "Xref_route ref_drive ref 0 route\n"
    append text "Xblock_pin mid 0 block_pin\n\n"

    append text "Xctrl_inputs clk_ctl up clk_ctl_in up_in vdd 0 ctrl_inputs\n\n"

    append text "Xdut ref mid clk_ctl up search\n"
    append text "+ code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0\n"
    append text "+ vdd 0 deskew\n\n"

    append text [loop_deck::controller [dict get $options vvp] [dict get $options preset]]
    append text "\n"
    append text [loop_deck::register_write [dict get $options release_edge] \
        [dict get $options count_start_ns]]
    append text "\n"
    foreach line [dict get $options initial] {
        append text "$line\n"
    }

    append text "\n.control\n"
    append text "set num_threads=1\n"
    append text "save [join [lmap node $saved {string cat v( $node )}]]\n"
    append text [format "tran 25p %.3fn 0 25p uic\n" [dict get $options stop_ns]]
    append text "set wr_singlescale\nset wr_vecnames\n"
    append text "wrdata [dict get $options output] [join [lmap node $saved {string cat v( $node )}]]\n"
    append text ".endc\n.end\n"
    return $text
}
