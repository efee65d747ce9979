.. Written by scripts/characteristics.py (make plots). Do not edit.

Every figure in the table below comes from the sign-off run of commit 14e116c.

.. list-table::
   :header-rows: 1

   * - row
     - description
     - limit
     - tt_027C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
     - bench
     - netlist
     - status
   * - lock_typical
     - the loop reaches and holds lock (1) or not (0) (transistors, loop)
     - at least 1
     - 1
     - 
     - 
     - loop
     - schematic, extracted detector
     - met
   * - lock_corners
     - the loop reaches and holds lock (1) or not (0) at every corner (transistors, loop)
     - at least 1
     - 1
     - 1
     - 1
     - loop
     - schematic, extracted detector
     - met
   * - midpoint_skew
     - midpoint skew to the reference at lock, mean over the run (transistors, loop)
     - within ±25 ps
     - -4.98
     - -9.65
     - -4.42
     - loop
     - schematic, extracted detector
     - met
   * - relock_cycles
     - relock from held codes with a four-fine-step error, into the dither band (transistors, loop)
     - at most 40 reference cycles
     - 14
     - 14
     - 14
     - loop
     - schematic, extracted detector
     - met
   * - dither
     - peak-to-peak midpoint dither after relock (transistors, loop)
     - at most 30 ps
     - 9.45
     - 10.12
     - 9.79
     - loop
     - schematic, extracted detector
     - met
   * - model_agreement
     - model against transistors on the settling time of the four-step relock
     - at most 20 %
     - 0
     - 0
     - 0
     - loop
     - schematic, extracted detector
     - met
   * - power
     - total power, controller included (transistors, controller from its routed netlist)
     - at most 6 mW
     - 5.106
     - 
     - 
     - power
     - schematic, extracted detector, routed controller
     - met
   * - mismatch_skew
     - half the leg difference combined with half the detector-and-receiver offset (transistors, block benches)
     - within ±40 ps
     - -27.45 to 23.25
     - 
     - 
     - mismatch
     - schematic legs, extracted detector
     - met
   * - lock_time
     - lock time from reset (model)
     - at most 3 us
     - 1.542
     - 1.502
     - 1.902
     - model
     - model, extracted detector
     - met
   * - leg_delay_min
     - leg delay at the minimum code (transistors, line bench)
     - at most 4.25 ns
     - 1.313
     - 1.759
     - 0.9865
     - line
     - schematic
     - met
   * - leg_delay_max
     - leg delay at the maximum code (transistors, line bench)
     - at least 5.75 ns
     - 12.99
     - 16.98
     - 10.33
     - line
     - schematic
     - met
   * - fine_range
     - fine range over the largest coarse step (transistors, line bench)
     - at least 1.2 coarse steps
     - 2.896
     - 2.487
     - 3.016
     - line
     - schematic
     - met
   * - supply_jitter
     - peak-to-peak midpoint jitter for 20 mV peak-to-peak ripple at 20 MHz, at the locked code (transistors, line bench)
     - at most 100 ps
     - 29.67
     - 27.17
     - 33.32
     - ripple
     - schematic
     - met
   * - logic_bench
     - failed checks of the self-checking controller bench around the model, the calibration-failure case and the Icarus reset test
     - at most 0
     - 0
     - 
     - 
     - logic
     - RTL
     - met
   * - logic_setup_slack
     - worst setup slack of the routed controller at the slow and fast corners with a 5% derate
     - at least 0 ns
     - 0.1331
     - 
     - 
     - flow
     - routed controller
     - met
   * - logic_hold_slack
     - worst hold slack of the routed controller at the slow and fast corners with a 5% derate
     - at least 0 ns
     - 0.0723
     - 
     - 
     - flow
     - routed controller
     - met
   * - logic_violations
     - routing, antenna and design-rule violations of the routed controller
     - at most 0
     - 0
     - 
     - 
     - flow
     - routed controller
     - met
   * - random_jitter
     - random jitter at the midpoint, rms, estimated from .noise sensitivities
     - at most 8 ps
     - 0.759
     - 0.972
     - 1.022
     - noise
     - schematic, estimate
     - met (stretch)
   * - code_reg_setup
     - shortest lead of a code ahead of the code register's loading edge at which it and every earlier code were taken whole, in tracking, negative where a code that reaches the register after its clock pin rises is still taken; the controller's code bus keeps 0.5 ns (transistors, register)
     - at most 0.5 ns
     - -0.089
     - -0.101
     - -0.078
     - register
     - schematic
     - met
   * - code_reg_hold
     - shortest lag of a code after the code register's loading edge at which it and every later code were kept out, in tracking; the controller's code bus keeps 0.5 ns (transistors, register)
     - at most 0.5 ns
     - 0.199
     - 0.263
     - 0.145
     - register
     - schematic
     - met
   * - logic_up_setup_slack
     - worst setup slack of the routed controller's paths from UP over its four corners with a 5% derate, failing when none is timed
     - at least 0 ns
     - 0.514
     - 
     - 
     - flow
     - routed controller
     - met
   * - logic_code_bus_slack
     - worst setup slack of the routed controller's paths into the code bus over its four corners with a 5% derate, failing when none is timed
     - at least 0 ns
     - 0.1331
     - 
     - 
     - flow
     - routed controller
     - met
   * - fine_range_carry
     - fine range wide enough that one coarse step is worth at most 27 fine steps, so carry calibration always has a solution
     - at least 2.3 coarse steps
     - 2.896
     - 2.487
     - 3.016
     - line
     - schematic
     - met
   * - fine_step_max
     - largest of the 63 fine steps over their mean, each the change in the time from the selected tap to MID between two edges of one run in which the fine code climbs a code a period at the lock coarse code, so the dither at lock stays within two mean steps (transistors, line)
     - at most 1.5 LSB
     - 1.356
     - 1.329
     - 1.362
     - line
     - schematic
     - met
   * - fine_step_min
     - smallest of the 63 fine steps of the same stepped run; a tenth of a picosecond, so that the delay rises with every fine code (transistors, line)
     - at least 0.1 ps
     - 6.803
     - 6.774
     - 6.239
     - line
     - schematic
     - met
   * - relock_across_carry
     - four-step relock whose path borrows through a carry with the calibrated CARRY (model)
     - at most 40 reference cycles
     - 14
     - 14
     - 14
     - model
     - model, extracted detector
     - met
   * - relock_initial_error
     - held code minus the lower code of the final dither pair at the release of the relock run (transistors, loop)
     - exactly 4 codes
     - 4
     - 4
     - 4
     - loop
     - schematic, extracted detector
     - met
   * - mid_pulse_misses
     - reference edges after the release without exactly one MID rise within half a period (transistors, loop)
     - at most 0
     - 0
     - 0
     - 0
     - loop
     - schematic, extracted detector
     - met
   * - mid_high_min
     - shortest MID high time after the release (transistors, loop)
     - at least 2 ns
     - 2.693
     - 2.843
     - 2.388
     - loop
     - schematic, extracted detector
     - met
   * - mid_low_min
     - shortest MID low time after the release (transistors, loop)
     - at least 2 ns
     - 2.278
     - 2.128
     - 2.589
     - loop
     - schematic, extracted detector
     - met
   * - search_decision_below
     - decision at the controller's capture edge for every coarse code whose marker round trip is under 2T by more than 18 ps, search mode (transistors, search)
     - at least 1
     - 1
     - 1
     - 1
     - search
     - schematic, extracted detector
     - met
   * - search_decision_above
     - decision at the controller's capture edge for every coarse code whose marker round trip is over 2T by more than 18 ps, search mode (transistors, search)
     - exactly 0
     - 0
     - 0
     - 0
     - search
     - schematic, extracted detector
     - met
   * - search_capture_margin
     - least time between a capture edge of clk_ctl_in and a change of up_in over the search run (transistors, search)
     - at least 1 ns
     - 2.135
     - 1.949
     - 2.243
     - search
     - schematic, extracted detector
     - met
   * - search_register_errors
     - registered codes of either leg that differ from the code sent, read at each marker launch and capture edge after the common strobe (transistors, search)
     - at most 0
     - 0
     - 0
     - 0
     - search
     - schematic, extracted detector
     - met
   * - search_marker_misses
     - four-cycle windows from each marker launch without exactly one MID rise (transistors, search)
     - at most 0
     - 0
     - 0
     - 0
     - search
     - schematic, extracted detector
     - met
   * - code_step_misses
     - missing or extra pulses at the leg output over coarse steps down and a 15-step write up, each launched 0 to 4 ns after a REF edge (transistors, line_steps)
     - at most 0
     - 0
     - 0
     - 0
     - line_steps
     - schematic
     - met
   * - code_step_register_errors
     - codes that the leg's register does not hold when the next code is launched (transistors, line_steps)
     - at most 0
     - 0
     - 0
     - 0
     - line_steps
     - schematic
     - met
   * - code_step_high_min
     - shortest high time at the leg output over the code steps (transistors, line_steps)
     - at least 2 ns
     - 2.475
     - 2.546
     - 2.134
     - line_steps
     - schematic
     - met
   * - code_step_low_min
     - shortest low time at the leg output over the code steps (transistors, line_steps)
     - at least 2 ns
     - 2.336
     - 2.14
     - 2.672
     - line_steps
     - schematic
     - met
   * - carry_step_misses
     - missing or extra pulses at the leg output over coarse steps down and carries both ways, each launched 0 to 4 ns after a REF edge (transistors, line_carries)
     - at most 0
     - 0
     - 0
     - 0
     - line_carries
     - schematic
     - met
   * - carry_step_register_errors
     - codes that the leg's register does not hold when the next carry is launched (transistors, line_carries)
     - at most 0
     - 0
     - 0
     - 0
     - line_carries
     - schematic
     - met
   * - carry_step_high_min
     - shortest high time at the leg output over the carries (transistors, line_carries)
     - at least 2 ns
     - 2.333
     - 2.546
     - 2.024
     - line_carries
     - schematic
     - met
   * - carry_step_low_min
     - shortest low time at the leg output over the carries (transistors, line_carries)
     - at least 2 ns
     - 2.264
     - 2.021
     - 2.598
     - line_carries
     - schematic
     - met
   * - offset
     - systematic offset of receivers A and B with the detector, return input against reference input, extracted layout; the skew budget gives the detector 12 ps and the receivers 6 ps
     - within ±18 ps
     - -5.32
     - -9.68
     - -2.54
     - detector
     - extracted
     - met
   * - decision_sweep
     - decisions on the wrong side of the transition with RET from 1 ns early to 1 ns late, one phase a cycle (extracted)
     - at most 0
     - 0
     - 0
     - 0
     - detector
     - extracted
     - met
