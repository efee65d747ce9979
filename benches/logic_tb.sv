// ------------------------------------------------------------------
// logic_tb.sv: controller closed around a behavioural round trip
// ------------------------------------------------------------------

`timescale 1ns/1ps

module logic_tb;

    // ------------------------------------------------------------------
    // Controller
    // ------------------------------------------------------------------

    logic       clk = 1'b0;
    logic       rst_n;
    logic       standby_pin = 1'b0;
    logic       up = 1'b0;
    logic [2:0] reg_addr = 3'd1;
    logic [7:0] reg_wdata = 8'd0;
    logic       reg_we = 1'b0;
    wire  [7:0] reg_rdata;
    wire  [5:0] coarse_sel, fine;
    wire        search, lock, lol, cal_fail;

    deskew_ctrl controller (
        .clk        (clk),
        .rst_n      (rst_n),
        .standby    (standby_pin),
        .up         (up),
        .reg_addr   (reg_addr),
        .reg_wdata  (reg_wdata),
        .reg_we     (reg_we),
        .reg_rdata  (reg_rdata),
        .coarse_sel (coarse_sel),
        .fine       (fine),
        .search     (search),
        .lock       (lock),
        .lol        (lol),
        .cal_fail   (cal_fail)
    );

    // 50 MHz controller clock, REF/4
    always #10 clk = ~clk;

    localparam logic [2:0] ADDR_CTRL   = 3'd0;
    localparam logic [2:0] ADDR_STATUS = 3'd1;
    localparam logic [2:0] ADDR_COARSE = 3'd2;
    localparam logic [2:0] ADDR_FINE   = 3'd3;
    localparam logic [2:0] ADDR_CARRY  = 3'd4;

    localparam int  STATE_SEARCH    = 1;
    localparam int  STATE_COARSE    = 2;
    localparam int  STATE_FINE      = 3;
    localparam int  STATE_TRACK     = 4;
    localparam int  STATE_FAIL      = 5;
    localparam int  STATE_CALIBRATE = 6;
    localparam int  STATE_VERIFY    = 7;

    localparam int  LOCK_UPDATES  = 150;     // 3 us of controller time
    localparam int  RELOCK_CYCLES = 40;

    // ------------------------------------------------------------------
    // Behavioural round trip
    // ------------------------------------------------------------------

    // Each leg is base + coarse * step + fine * lsb, and both legs take the
    // same code. phase_ps is added to the round trip to make phase steps.
    // The reference period is 5 ns unless a case sets period_ps after the
    // line, while the controller's clock stays at 20 ns an update.
    // The fine step into uneven_code is uneven_lsb LSB instead of one when
    // uneven_code is set, and range_steps is the whole fine range.
    real base_ps, step_ps, range_steps, marker_ps, offset_ps, phase_ps;
    real period_ps = 5000.0;
    real uneven_lsb = 1.0;
    int  uneven_code = -1;
    int  latency;

    function automatic real lsb_ps();
        return step_ps * range_steps / (63.0 + (uneven_code < 0 ? 0.0 : uneven_lsb - 1.0));
    endfunction

    function automatic real carry_true();
        return step_ps / lsb_ps();
    endfunction

    // A coarse step is carry_true() fine codes, or one code less the uneven
    // step's excess where the two codes straddle it.
    function automatic bit carry_near(input int carry);
        real excess;
        excess = (uneven_code < 0) ? 0.0 : uneven_lsb - 1.0;
        return (carry - carry_true() <= 1.0 && carry_true() - excess - carry <= 1.0);
    endfunction

    // fine delay in LSB, linear past either end
    function automatic real fine_lsb(input real position);
        if (uneven_code >= 0 && position >= uneven_code) return position + uneven_lsb - 1.0;
        else                                             return position;
    endfunction

    function automatic int binary_of(input logic [5:0] gray);
        logic [5:0] value;
        value[5] = gray[5];
        for (int k = 4; k >= 0; k--) value[k] = value[k+1] ^ gray[k];
        return value;
    endfunction

    function automatic real leg_ps(input int coarse_code, input int fine_code);
        return base_ps + coarse_code * step_ps + fine_lsb(fine_code) * lsb_ps();
    endfunction

    function automatic real round_trip_ps(input int coarse_code, input int fine_code);
        return 2.0 * leg_ps(coarse_code, fine_code) + phase_ps;
    endfunction

    function automatic real wrap(input real value, input real span);
        return value - span * $floor(value / span);
    endfunction

    // During the search the sample two reference cycles after the marker's
    // launch reads 1 while the marker, high for 2T, has come back; on REF
    // the sampled return is high when the round trip is just under 2T.
    function automatic logic decide(input int coarse_code, input int fine_code, input logic marker);
        real trip;
        trip = round_trip_ps(coarse_code, fine_code);
        if (marker) return wrap(trip + marker_ps, 4.0 * period_ps) < 2.0 * period_ps;
        else        return wrap(trip + offset_ps, period_ps) >= 0.5 * period_ps;
    endfunction

    function automatic bit searching();
        return controller.state == STATE_SEARCH;
    endfunction

    function automatic int coarse_now();
        return binary_of(coarse_sel);
    endfunction

    function automatic real trip_now();
        return round_trip_ps(binary_of(coarse_sel), fine);
    endfunction

    // Decision pipeline, written half a cycle after each update. With no
    // added latency the decision read at update n+1 reflects the codes
    // written at update n.
    logic [2:0] decisions = '0;

    // Wrong decisions. flip_read inverts one search decision, counted from
    // 0 over the decisions that the search reads while stepping up. A burst
    // of burst_length decisions of burst_value starts burst_delay updates
    // after the controller enters burst_state.
    int   search_reads = 0;
    int   flip_read = -1;
    int   burst_state = -1;
    int   burst_delay = 0;
    int   burst_length = 0;
    logic burst_value = 1'b0;
    int   burst_left = 0;
    int   burst_wait = -1;

    // a phase step of phase_step, step_delay updates after entering step_state
    int   step_state = -1;
    int   step_delay = 0;
    int   step_wait = -1;
    real  phase_step = 0.0;

    // Searches started after the first one, and updates with LOCK high away
    // from a round trip of 2T, over the whole bench.
    int   search_restarts = 0;
    int   period_off_updates = 0;
    logic search_seen = 1'b1;
    bit   monitor_armed = 1'b0;

    // A disturbance delay counts down once an update and ends at 0
    task automatic count_down(inout int remaining, output bit ended);
        ended = remaining == 0;
        if (ended) remaining = -1;
        else if (remaining > 0) remaining--;
    endtask

    always @(negedge clk) begin
        logic decision;
        bit   ended;
        decisions = {decisions[1:0], decide(binary_of(coarse_sel), fine, search)};
        decision = decisions[latency];
        if (controller.state == STATE_SEARCH && controller.flush == 2'd0 && !controller.confirming) begin
            if (search_reads == flip_read) decision = !decision;
            search_reads++;
        end
        if (burst_state >= 0 && controller.state == burst_state && controller.flush == 2'd0
            && burst_wait < 0 && burst_left == 0) begin
            burst_wait = burst_delay;
            burst_state = -1;
        end
        count_down(burst_wait, ended);
        if (ended) burst_left = burst_length;
        if (burst_left > 0) begin
            decision = burst_value;
            burst_left--;
        end
        if (step_state >= 0 && controller.state == step_state && controller.flush == 2'd0 && step_wait < 0) begin
            step_wait = step_delay;
            step_state = -1;
        end
        count_down(step_wait, ended);
        if (ended) phase_ps = phase_step;
        up <= decision;

        // the marker check raises SEARCH too, without a new search
        if (searching() && !search_seen && monitor_armed) search_restarts++;
        search_seen = searching();
        if (monitor_armed && lock && (trip_now() + offset_ps - 2.0 * period_ps > 0.25 * period_ps
                     || trip_now() + offset_ps - 2.0 * period_ps < -0.25 * period_ps))
            period_off_updates++;
    end

    task automatic clear_wrong_decisions();
        flip_read    = -1;
        burst_state  = -1;
        burst_left   = 0;
        burst_wait   = -1;
        step_state   = -1;
        step_wait    = -1;
        search_reads = 0;
    endtask

    // ------------------------------------------------------------------
    // Results
    // ------------------------------------------------------------------

    int  failures = 0;
    int  cases = 0;
    real release_ns;
    real worst_lock_ns = 0.0;

    task automatic report(input string name, input bit passed, input string figures);
        cases++;
        if (!passed) failures++;
        $display("case %s: %s (%s)", name, passed ? "pass" : "FAIL", figures);
    endtask

    task automatic note(input string text);
        $display("  %s", text);
    endtask

    // ------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------

    task automatic set_line(input real base, input real step, input real range,
                            input real marker, input real offset, input int decision_latency);
        base_ps     = base;
        step_ps     = step;
        range_steps = range;
        marker_ps   = marker;
        offset_ps   = offset;
        phase_ps    = 0.0;
        period_ps   = 5000.0;
        latency     = decision_latency;
        uneven_code = -1;
        uneven_lsb  = 1.0;
        // a new line under a held lock is no lock away from 2T
        monitor_armed = 1'b0;
    endtask

    // Base delay that puts the lock point at coarse_code and a fraction of
    // fine steps.
    function automatic real base_for(input int coarse_code, input real fine_position);
        return period_ps - offset_ps / 2.0 - coarse_code * step_ps - fine_lsb(fine_position) * lsb_ps();
    endfunction

    // Reset asserted between clock edges and released between them.
    task automatic reset_controller();
        @(negedge clk);
        #3 rst_n = 1'b0;
        standby_pin = 1'b0;
        reg_we      = 1'b0;
        reg_addr    = ADDR_STATUS;
        decisions   = {3{decide(0, 0, 1'b1)}};
        search_reads = 0;
        repeat (2) @(negedge clk);
        #5 rst_n = 1'b1;
        release_ns = $realtime;
        search_seen = 1'b1;
        monitor_armed = 1'b1;
    endtask

    task automatic write_reg(input logic [2:0] address, input logic [7:0] data);
        @(negedge clk);
        reg_addr  = address;
        reg_wdata = data;
        reg_we    = 1'b1;
        @(negedge clk);
        reg_we    = 1'b0;
        reg_addr  = ADDR_STATUS;
    endtask

    task automatic read_reg(input logic [2:0] address, output logic [7:0] data);
        logic [2:0] kept;
        kept     = reg_addr;
        reg_addr = address;
        #1 data  = reg_rdata;
        reg_addr = kept;
    endtask

    task automatic updates(input int count);
        repeat (count) @(negedge clk);
    endtask

    // Waits for LOCK, counting updates; lock_ns is controller time from
    // the reference instant given, or -1.
    task automatic wait_lock(input int limit, input real from_ns, output real lock_ns);
        lock_ns = -1.0;
        for (int k = 0; k < limit; k++) begin
            @(negedge clk);
            if (lock) begin
                lock_ns = $realtime - 10.0 - from_ns;
                break;
            end
        end
    endtask

    // Clears standby, notes a search restart in the next six updates and
    // waits for LOCK, then observes the loop
    task automatic release_standby(output int restarted, output real lock_ns);
        standby_pin = 1'b0;
        restarted = 0;
        for (int k = 0; k < 6; k++) begin
            @(negedge clk);
            if (search) restarted = 1;
        end
        wait_lock(3 * LOCK_UPDATES, $realtime, lock_ns);
        observe(24);
    endtask

    // Round trip and flags over a number of updates
    real trip_min, trip_max, trip_mean;
    int  lock_low, lol_high, fail_high, search_high;

    task automatic observe(input int count);
        real sum;
        trip_min = 1.0e9;
        trip_max = -1.0e9;
        sum = 0.0;
        lock_low = 0;
        lol_high = 0;
        fail_high = 0;
        search_high = 0;
        for (int k = 0; k < count; k++) begin
            @(negedge clk);
            if (trip_now() < trip_min) trip_min = trip_now();
            if (trip_now() > trip_max) trip_max = trip_now();
            sum += trip_now();
            if (!lock) lock_low++;
            if (lol) lol_high++;
            if (cal_fail) fail_high++;
            if (search) search_high++;
        end
        trip_mean = sum / count;
    endtask

    // dither in fine steps of one leg, and the round-trip error of its mean
    function automatic real dither_lsb();
        return (trip_max - trip_min) / (2.0 * lsb_ps());
    endfunction

    function automatic real error_ps();
        return trip_mean + offset_ps - 2.0 * period_ps;
    endfunction

    // The mean of a bang-bang dither sits within one code of the crossing
    // plus the codes that the decisions in flight carry it past.
    function automatic bit at_period();
        return error_ps() <= (latency + 1.5) * 2.0 * lsb_ps()
            && error_ps() >= -(latency + 1.5) * 2.0 * lsb_ps();
    endfunction

    // Reset to lock and the checks shared by the acquisition cases. A run
    // passes when LOCK rises within 3 us, holds with LOL and CAL_FAIL low,
    // the round trip sits at 2T, the dither stays within the codes that the
    // latency allows, and a measured CARRY is within one LSB.
    real run_lock_ns, run_dither, run_error;
    int  run_carry, run_restarts, run_period_off;
    bit  run_measured, run_estimated;

    task automatic lock_from_reset(output bit passed, output string why);
        lock_within(LOCK_UPDATES, passed, why);
    endtask

    // The same with a limit of its own, for runs that restart the search
    task automatic lock_within(input int limit, output bit passed, output string why);
        logic [7:0] status, carry_read;
        int restarts, period_off;
        restarts = search_restarts;
        period_off = period_off_updates;
        reset_controller();
        wait_lock(limit, release_ns, run_lock_ns);
        passed = 1'b1;
        why = "";
        run_dither = -1.0;
        run_error = 0.0;
        run_restarts = search_restarts - restarts;
        run_period_off = 0;
        run_measured = 1'b0;
        run_estimated = 1'b0;
        if (run_lock_ns < 0.0) begin
            passed = 1'b0;
            why = $sformatf("no lock within 3 us, state %0d coarse %0d fine %0d",
                            controller.state, coarse_now(), fine);
            return;
        end
        if (run_lock_ns > worst_lock_ns && limit == LOCK_UPDATES) worst_lock_ns = run_lock_ns;
        observe(24);
        run_dither = dither_lsb();
        run_error = error_ps();
        run_period_off = period_off_updates - period_off;
        read_reg(ADDR_STATUS, status);
        read_reg(ADDR_CARRY, carry_read);
        run_carry = carry_read[5:0];
        run_measured = status[7];
        run_estimated = carry_read[7];
        if (run_period_off != 0) begin
            passed = 1'b0;
            why = $sformatf("LOCK high for %0d updates away from 2T", run_period_off);
        end else if (lock_low != 0 || lol_high != 0 || fail_high != 0) begin
            passed = 1'b0;
            why = $sformatf("flags after lock: lock low %0d, lol %0d, cal_fail %0d", lock_low, lol_high, fail_high);
        end else if (!at_period()) begin
            passed = 1'b0;
            why = $sformatf("round trip %.1f ps from 2T", run_error);
        end else if (run_dither > 2 * latency + 1.5 + (uneven_lsb - 1.0)) begin
            passed = 1'b0;
            why = $sformatf("dither %.2f LSB", run_dither);
        end else if (run_measured && !carry_near(run_carry)) begin
            passed = 1'b0;
            why = $sformatf("CARRY %0d against %.2f", run_carry, carry_true());
        end else if (run_estimated && run_carry > carry_true() + 1.0) begin
            // an estimate is a bound from below
            passed = 1'b0;
            why = $sformatf("CARRY estimated %0d against %.2f", run_carry, carry_true());
        end
    endtask

    // ------------------------------------------------------------------
    // Corners
    // ------------------------------------------------------------------

    // Leg figures measured by the line bench: minimum code delay, coarse
    // step and fine range in coarse steps. The cases written before the
    // lock points, and the activity dump that the power bench runs, keep
    // these figures. The lock point cases take theirs from the case file.
    real corner_base [3] = '{1270.0, 1720.0, 960.0};
    real corner_step [3] = '{135.3, 181.2, 107.4};
    real corner_range[3] = '{2.70, 2.35, 2.81};
    string corner_name[3] = '{"tt", "ss", "ff"};

    task automatic set_corner(input int corner, input real marker_steps, input int decision_latency);
        set_line(corner_base[corner], corner_step[corner], corner_range[corner],
                 marker_steps * corner_step[corner], 6.0, decision_latency);
    endtask

    // Locks from reset at one corner with the crossing at a coarse code
    // and fine position, noting the corner where no lock comes
    task automatic lock_at_corner(input int index, input real marker, input int coarse,
                                  input real position, output bit passed);
        string why;
        set_corner(index, marker, 0);
        base_ps = base_for(coarse, position);
        lock_from_reset(passed, why);
        if (!passed) note($sformatf("%s: no lock to start from: %s", corner_name[index], why));
    endtask

    // Locks at the tt corner with the lock point placed inside a coarse step
    task automatic lock_tt(input int coarse_code, input real fine_position, input int decision_latency,
                           output bit passed, output string why);
        set_corner(0, 1.5, decision_latency);
        base_ps = base_for(coarse_code, fine_position);
        lock_from_reset(passed, why);
    endtask

    // ------------------------------------------------------------------
    // Reset
    // ------------------------------------------------------------------

    function automatic bit outputs_unknown();
        return (^{reg_rdata, coarse_sel, fine, search, lock, lol, cal_fail}) === 1'bx;
    endfunction

    task automatic case_reset();
        bit passed = 1'b1;
        int unknown = 0;
        int early = 0;
        string why = "";
        logic [7:0] value;

        // from power-up, with every input driven and reset asserted
        set_corner(0, 1.5, 0);
        #1 rst_n = 1'b0;
        #1;
        for (int address = 0; address < 8; address++) begin
            reg_addr = 3'(address);
            #1 if (outputs_unknown()) unknown++;
        end
        reg_addr = ADDR_STATUS;
        repeat (3) @(negedge clk);
        if (outputs_unknown()) unknown++;
        #5 rst_n = 1'b1;
        release_ns = $realtime;
        for (int k = 0; k < 40; k++) begin
            @(negedge clk);
            for (int address = 0; address < 8; address++) begin
                reg_addr = 3'(address);
                #1 if (outputs_unknown()) unknown++;
            end
            reg_addr = ADDR_STATUS;
        end
        if (unknown != 0) begin
            passed = 1'b0;
            why = $sformatf("%0d samples with an unknown output", unknown);
        end

        // Asserted between edges, reset acts at once; released between
        // edges, it holds for two more edges.
        updates(20);
        #4 rst_n = 1'b0;
        #1;
        read_reg(ADDR_CTRL, value);
        if (outputs_unknown() || coarse_sel !== 6'd0 || fine !== 6'd0 || search !== 1'b1
            || lock !== 1'b0 || lol !== 1'b0 || cal_fail !== 1'b0 || value !== 8'h05) begin
            passed = 1'b0;
            why = "asynchronous assertion left outputs set";
        end
        updates(2);
        #4 rst_n = 1'b1;
        decisions = '0;
        @(posedge clk);
        #1 if (controller.reset_n !== 1'b0) early++;
        @(posedge clk);
        #1 if (controller.reset_n !== 1'b1) early++;
        if (early != 0) begin
            passed = 1'b0;
            why = "reset release is not two edges long";
        end
        if (why != "") why = {", ", why};
        report("reset", passed, $sformatf("unknown samples %0d%s", unknown, why));
    endtask

    // ------------------------------------------------------------------
    // Acquisition
    // ------------------------------------------------------------------

    // Stage delay, base delay and marker delay over the three corners, at
    // decision latencies of 0, 1 and 2. The model bench measured a marker
    // delay of 3.7 single-leg steps at every corner (working tree of
    // 2026-12-21). A clean start never restarts the search.
    real sweep_markers[5] = '{0.0, 0.75, 1.5, 3.7, 5.0};

    task automatic case_reset_sweep();
        int runs = 0, failed = 0, restarted = 0;
        real worst = 0.0;
        bit passed;
        string why;
        for (int stage = 0; stage < 3; stage++)
            for (int base = 0; base < 3; base++)
                for (int marker = 0; marker < 5; marker++)
                    for (int decision_latency = 0; decision_latency < 3; decision_latency++) begin
                        set_line(corner_base[base], corner_step[stage], corner_range[stage],
                                 sweep_markers[marker] * corner_step[stage], 6.0, decision_latency);
                        lock_from_reset(passed, why);
                        runs++;
                        if (run_lock_ns > worst) worst = run_lock_ns;
                        if (run_restarts != 0) restarted++;
                        if (passed && run_restarts != 0) begin
                            passed = 1'b0;
                            why = $sformatf("%0d search restarts", run_restarts);
                        end
                        if (!passed) begin
                            failed++;
                            note($sformatf("step %.1f base %.0f marker %.2f steps latency %0d: %s",
                                 step_ps, base_ps, sweep_markers[marker], decision_latency, why));
                        end
                    end
        report("reset_sweep", failed == 0, $sformatf("%0d runs, %0d failed, %0d restarted the search, worst lock %.2f us",
               runs, failed, restarted, worst / 1000.0));
    endtask

    // Eight lock points across one coarse step, at fine ranges down to the
    // specification's minimum of 1.2 steps, marker delays of 1.5, 3.7 and 5
    // steps and decision latencies of 0, 1 and 2.
    task automatic case_lock_positions();
        int runs = 0, failed = 0, measured = 0, estimated = 0, restarted = 0;
        real worst = 0.0;
        real ranges[3] = '{2.70, 1.6, 1.2};
        real markers[3] = '{1.5, 3.7, 5.0};
        bit passed;
        string why;
        for (int range = 0; range < 3; range++)
            for (int marker = 0; marker < 3; marker++)
                for (int decision_latency = 0; decision_latency < 3; decision_latency++)
                    for (int position = 0; position < 8; position++) begin
                        set_corner(0, markers[marker], decision_latency);
                        range_steps = ranges[range];
                        base_ps = base_for(27, position * carry_true() / 8.0 + 0.3);
                        lock_from_reset(passed, why);
                        runs++;
                        if (run_lock_ns > worst) worst = run_lock_ns;
                        if (run_measured) measured++;
                        if (run_estimated) estimated++;
                        if (run_restarts != 0) restarted++;
                        if (passed && run_restarts != 0) begin
                            passed = 1'b0;
                            why = $sformatf("%0d search restarts", run_restarts);
                        end
                        // a fine range of two steps or more always has a second crossing
                        if (passed && range_steps >= 2.0 && !run_measured) begin
                            passed = 1'b0;
                            why = "CARRY not measured";
                        end
                        if (!passed) begin
                            failed++;
                            note($sformatf("range %.2f marker %.1f latency %0d position %0d: %s",
                                 range_steps, markers[marker], decision_latency, position, why));
                        end
                    end
        report("lock_positions", failed == 0,
               $sformatf("%0d runs, %0d failed, %0d with CARRY measured, %0d estimated, %0d restarted the search, worst lock %.2f us",
               runs, failed, measured, estimated, restarted, worst / 1000.0));
    endtask

    // The search meets its crossing between codes 62 and 63, with and
    // without decisions in flight.
    task automatic case_crossing_63();
        int failed = 0;
        int tested[2] = '{0, 0};
        real worst = 0.0;
        bit passed;
        string why;
        for (int run = 0; run < 2; run++) begin
            set_line(960.0, 0.0, 2.81, 200.0, 6.0, 2 * run);
            step_ps = (period_ps - marker_ps / 2.0 - base_ps) / 62.7;
            reset_controller();
            // coarse code at the end of the search
            for (int k = 0; k < 100; k++) begin
                @(negedge clk);
                if (!search) break;
            end
            tested[run] = coarse_now();
            wait_lock(LOCK_UPDATES, release_ns, run_lock_ns);
            if (run_lock_ns > worst) worst = run_lock_ns;
            if (run_lock_ns > worst_lock_ns) worst_lock_ns = run_lock_ns;
            observe(24);
            passed = run_lock_ns > 0.0 && lock_low == 0 && fail_high == 0 && at_period() && tested[run] == 62;
            if (!passed) begin
                failed++;
                note($sformatf("latency %0d: lock %.0f ns, search ended at %0d, error %.1f ps, cal_fail %0d",
                     latency, run_lock_ns, tested[run], error_ps(), fail_high));
            end
        end
        report("crossing_63", failed == 0, $sformatf("search ended at %0d and %0d, worst lock %.2f us",
               tested[0], tested[1], worst / 1000.0));
    endtask

    // decision latency of 0, 1 and 2 updates at every corner
    task automatic case_latency(input int decision_latency);
        int failed = 0;
        real worst_dither = 0.0, worst = 0.0;
        bit passed;
        string why;
        for (int corner = 0; corner < 3; corner++) begin
            set_corner(corner, 1.0, decision_latency);
            lock_from_reset(passed, why);
            if (run_dither > worst_dither) worst_dither = run_dither;
            if (run_lock_ns > worst) worst = run_lock_ns;
            if (!passed) begin
                failed++;
                note($sformatf("%s latency %0d: %s", corner_name[corner], decision_latency, why));
            end
        end
        report($sformatf("latency_%0d", decision_latency), failed == 0,
               $sformatf("worst dither %.1f LSB, worst lock %.2f us", worst_dither, worst / 1000.0));
    endtask

    // ------------------------------------------------------------------
    // Wrong decisions
    // ------------------------------------------------------------------

    // One wrong decision at every search update before the crossing, at
    // every corner and decision latency, with the measured marker delay
    task automatic case_search_wrong_decision();
        int runs = 0, failed = 0, clean_reads;
        real worst = 0.0;
        bit passed;
        string why;
        for (int corner = 0; corner < 3; corner++)
            for (int decision_latency = 0; decision_latency < 3; decision_latency++) begin
                // decisions read before the first 0 on a clean start
                set_corner(corner, 3.7, decision_latency);
                clear_wrong_decisions();
                reset_controller();
                for (int k = 0; k < 100 && !controller.confirming; k++) @(negedge clk);
                clean_reads = search_reads - 1;
                for (int flip = 0; flip < clean_reads; flip++) begin
                    set_corner(corner, 3.7, decision_latency);
                    clear_wrong_decisions();
                    flip_read = flip;
                    lock_within(2 * LOCK_UPDATES, passed, why);
                    runs++;
                    if (run_lock_ns > worst) worst = run_lock_ns;
                    if (!passed) begin
                        failed++;
                        note($sformatf("%s latency %0d, read %0d of %0d: %s", corner_name[corner],
                             decision_latency, flip, clean_reads, why));
                    end
                end
            end
        clear_wrong_decisions();
        report("search_wrong_decision", failed == 0, $sformatf("%0d runs, %0d failed, worst lock %.2f us",
               runs, failed, worst / 1000.0));
    endtask

    // Bursts of 16 and 20 equal decisions from the first decision that an
    // acquisition reads, and three updates later, at every corner, decision
    // latency and marker delay of 3.7 and 5 steps
    task automatic case_burst(input int state, input string name);
        int runs = 0, failed = 0, restarted = 0;
        int lengths[2] = '{16, 20};
        int delays[2] = '{0, 3};
        real markers[2] = '{3.7, 5.0};
        real worst = 0.0;
        bit passed;
        string why;
        for (int corner = 0; corner < 3; corner++)
            for (int marker = 0; marker < 2; marker++)
                for (int decision_latency = 0; decision_latency < 3; decision_latency++)
                    for (int length = 0; length < 2; length++)
                        for (int delay = 0; delay < 2; delay++)
                            for (int value = 0; value < 2; value++) begin
                                set_corner(corner, markers[marker], decision_latency);
                                clear_wrong_decisions();
                                burst_state  = state;
                                burst_delay  = delays[delay];
                                burst_length = lengths[length];
                                burst_value  = 1'(value);
                                lock_within(3 * LOCK_UPDATES, passed, why);
                                runs++;
                                if (run_lock_ns > worst) worst = run_lock_ns;
                                if (run_restarts != 0) restarted++;
                                if (!passed) begin
                                    failed++;
                                    note($sformatf("%s marker %.1f latency %0d, %0d decisions of %0d after %0d: %s",
                                         corner_name[corner], markers[marker], decision_latency,
                                         lengths[length], value, delays[delay], why));
                                end
                            end
        clear_wrong_decisions();
        report(name, failed == 0, $sformatf("%0d runs, %0d failed, %0d restarted the search, worst lock %.2f us",
               runs, failed, restarted, worst / 1000.0));
    endtask

    // A phase step of 20 LSB at the midpoint (40 LSB of round trip), either
    // way, and bursts of 20 equal decisions, during the calibration. CARRY
    // is taken only when right, otherwise it keeps its reset value.
    task automatic check_calibration(input string what, inout int runs, inout int failed,
                                     inout int measured);
        bit passed;
        string why;
        lock_within(2 * LOCK_UPDATES, passed, why);
        runs++;
        if (run_measured) measured++;
        if (passed && run_measured && (run_carry - carry_true() > 1.0 || carry_true() - run_carry > 1.0)) begin
            passed = 1'b0;
            why = $sformatf("CARRY %0d taken against %.2f", run_carry, carry_true());
        end
        if (passed && !run_measured && !run_estimated && run_carry != 25) begin
            passed = 1'b0;
            why = $sformatf("CARRY %0d left, not measured", run_carry);
        end
        if (!passed) begin
            failed++;
            note($sformatf("%s: %s", what, why));
        end
    endtask

    int calibration_states[2] = '{STATE_CALIBRATE, STATE_VERIFY};

    task automatic case_calibration_step();
        int runs = 0, failed = 0, measured = 0;
        int delays[3] = '{0, 4, 8};
        for (int corner = 0; corner < 3; corner++)
            for (int decision_latency = 0; decision_latency < 3; decision_latency++)
                for (int state = 0; state < 2; state++)
                    for (int delay = 0; delay < 3; delay++)
                        for (int sign = -1; sign <= 1; sign += 2) begin
                            if (state == 1 && delay != 0) continue;
                            set_corner(corner, 3.7, decision_latency);
                            clear_wrong_decisions();
                            step_state = calibration_states[state];
                            step_delay = delays[delay];
                            phase_step = sign * 40.0 * lsb_ps();
                            check_calibration($sformatf("%s latency %0d, step %+0d LSB %0d updates into state %0d",
                                              corner_name[corner], decision_latency, 20 * sign, delays[delay],
                                              calibration_states[state]), runs, failed, measured);
                        end
        clear_wrong_decisions();
        report("calibration_step", failed == 0, $sformatf("%0d runs, %0d failed, %0d with CARRY taken", runs, failed, measured));
    endtask

    task automatic case_calibration_burst();
        int runs = 0, failed = 0, measured = 0;
        int delays[3] = '{0, 4, 8};
        for (int corner = 0; corner < 3; corner++)
            for (int decision_latency = 0; decision_latency < 3; decision_latency++)
                for (int state = 0; state < 2; state++)
                    for (int delay = 0; delay < 3; delay++)
                        for (int value = 0; value < 2; value++) begin
                            if (state == 1 && delay != 0) continue;
                            set_corner(corner, 3.7, decision_latency);
                            clear_wrong_decisions();
                            burst_state  = calibration_states[state];
                            burst_delay  = delays[delay];
                            burst_length = 20;
                            burst_value  = 1'(value);
                            check_calibration($sformatf("%s latency %0d, 20 decisions of %0d %0d updates into state %0d",
                                              corner_name[corner], decision_latency, value, delays[delay],
                                              calibration_states[state]), runs, failed, measured);
                        end
        clear_wrong_decisions();
        report("calibration_burst", failed == 0, $sformatf("%0d runs, %0d failed, %0d with CARRY taken", runs, failed, measured));
    endtask

    // ------------------------------------------------------------------
    // Standby
    // ------------------------------------------------------------------

    // Holds the codes through CTRL, walks them to a target and releases on
    // a counted edge. The walk moves coarse and fine one step an update.
    task automatic hold_and_write(input int coarse_code, input int fine_code);
        write_reg(ADDR_CTRL, 8'h07);
        write_reg(ADDR_COARSE, 8'(coarse_code));
        write_reg(ADDR_FINE, 8'(fine_code));
        updates(66);
    endtask

    task automatic release_ctrl();
        write_reg(ADDR_CTRL, 8'h05);
        release_ns = $realtime - 10.0;
    endtask

    // Updates from the release until the round trip enters, and stays in,
    // the band that it dithers in at the end of the run, and until LOCK
    // first rises (-1 for none).
    int relock_updates, relock_lock_updates;

    task automatic relock_run(input int count);
        real trips[$];
        real low, high;
        trips = {};
        relock_lock_updates = -1;
        for (int k = 0; k < count; k++) begin
            @(negedge clk);
            trips.push_back(trip_now());
            if (lock && relock_lock_updates < 0) relock_lock_updates = k + 1;
        end
        low = 1.0e9;
        high = -1.0e9;
        for (int k = count - 16; k < count; k++) begin
            if (trips[k] < low)  low = trips[k];
            if (trips[k] > high) high = trips[k];
        end
        relock_updates = 0;
        for (int k = 0; k < count; k++)
            if (trips[k] < low - 0.5 * lsb_ps() || trips[k] > high + 0.5 * lsb_ps())
                relock_updates = k + 1;
    endtask

    // Release before the search has finished: the search starts again from
    // code 0, whatever was written in standby.
    task automatic case_release_before_search();
        bit passed = 1'b1;
        int restarted_at = -1;
        real lock_ns, search_lock_ns, search_error;
        string why = "";
        logic [7:0] status;
        set_corner(0, 1.0, 0);
        reset_controller();
        updates(12);
        standby_pin = 1'b1;
        updates(4);
        write_reg(ADDR_COARSE, 8'd45);
        updates(20);
        standby_pin = 1'b0;
        for (int k = 0; k < 6; k++) begin
            @(negedge clk);
            if (search && coarse_now() == 0 && fine == 0 && restarted_at < 0) restarted_at = k;
        end
        wait_lock(LOCK_UPDATES, $realtime, lock_ns);
        observe(24);
        if (restarted_at < 0) begin
            passed = 1'b0;
            why = ", search did not restart from code 0";
        end else if (lock_ns < 0.0 || lock_low != 0 || !at_period()) begin
            passed = 1'b0;
            why = $sformatf(", lock %.0f ns, error %.1f ps", lock_ns, error_ps());
        end
        search_lock_ns = lock_ns;
        search_error = error_ps();

        // Standby during the carry calibration: the release acquires again
        // from the coarse step, without a new search.
        reset_controller();
        for (int k = 0; k < LOCK_UPDATES && controller.state != 3'd6; k++) @(negedge clk);
        standby_pin = 1'b1;
        updates(8);
        standby_pin = 1'b0;
        wait_lock(LOCK_UPDATES, $realtime, lock_ns);
        observe(24);
        read_reg(ADDR_STATUS, status);
        if (lock_ns < 0.0 || lock_low != 0 || search_high != 0 || !at_period() || !status[7]) begin
            passed = 1'b0;
            why = {why, $sformatf(", release in calibration: lock %.0f ns, error %.1f ps, CARRY measured %0d",
                   lock_ns, error_ps(), status[7])};
        end
        report("release_before_search", passed,
               $sformatf("restart %0d updates after release, lock %.2f us, error %.1f ps, lock %.2f us after a release in calibration%s",
               restarted_at, search_lock_ns / 1000.0, search_error, lock_ns / 1000.0, why));
    endtask

    // eight updates with the codes held and no search
    task automatic watch_held(input int held_coarse, input int held_fine,
                              inout bit moved, inout int searched);
        for (int k = 0; k < 8; k++) begin
            @(negedge clk);
            if (coarse_now() != held_coarse || fine != held_fine) moved = 1'b1;
            if (search) searched++;
        end
    endtask

    // Enable toggled while standby is held, by the pin and by CTRL
    task automatic case_enable_in_standby();
        bit passed, moved;
        int held_coarse, held_fine, searched = 0;
        real lock_ns;
        string why;
        logic [7:0] status;
        lock_tt(27, 20.5, 0, passed, why);
        if (!passed) begin
            report("enable_in_standby", 1'b0, $sformatf("no lock to start from: %s", why));
            return;
        end
        moved = 1'b0;

        // pin held
        standby_pin = 1'b1;
        updates(3);
        held_coarse = coarse_now();
        held_fine = fine;
        write_reg(ADDR_CTRL, 8'h04);
        updates(3);
        write_reg(ADDR_CTRL, 8'h05);
        watch_held(held_coarse, held_fine, moved, searched);
        read_reg(ADDR_STATUS, status);
        if (status[6:4] != STATE_TRACK) moved = 1'b1;
        standby_pin = 1'b0;
        wait_lock(40, $realtime, lock_ns);
        observe(16);
        searched += search_high;
        passed = !moved && searched == 0 && lock_ns >= 0.0 && at_period();

        // CTRL standby bit held
        write_reg(ADDR_CTRL, 8'h07);
        held_coarse = coarse_now();
        held_fine = fine;
        write_reg(ADDR_CTRL, 8'h06);
        updates(3);
        write_reg(ADDR_CTRL, 8'h07);
        watch_held(held_coarse, held_fine, moved, searched);
        release_ctrl();
        wait_lock(40, release_ns, lock_ns);
        observe(16);
        searched += search_high;
        passed = passed && !moved && searched == 0 && lock_ns >= 0.0 && at_period();
        why = "held";
        if (moved) why = "moved";
        report("enable_in_standby", passed, $sformatf("codes %s, %0d updates in search, relock %.0f ns",
               why, searched, lock_ns));
    endtask

    // Far writes in standby never lock a period off: a move of more than
    // three coarse steps from the last lock restarts the search, and a
    // nearer one is tracked back.
    task automatic case_far_writes();
        int failed = 0;
        int lock_coarse, lock_fine;
        int targets[5] = '{-18, 18, 2, -3, 4};
        int restarted;
        real lock_ns;
        bit passed;
        string why;
        lock_tt(27, 20.5, 0, passed, why);
        if (!passed) begin
            report("far_writes", 1'b0, $sformatf("no lock to start from: %s", why));
            return;
        end
        for (int run = 0; run < 5; run++) begin
            lock_coarse = coarse_now();
            lock_fine = fine;
            standby_pin = 1'b1;
            updates(3);
            write_reg(ADDR_COARSE, 8'(lock_coarse + targets[run]));
            updates(24);
            release_standby(restarted, lock_ns);
            passed = lock_ns >= 0.0 && lock_low == 0 && at_period()
                  && restarted == (targets[run] > 3 || targets[run] < -3);
            if (!passed) begin
                failed++;
                note($sformatf("coarse %+0d: restart %0d, lock %.0f ns, error %.1f ps",
                     targets[run], restarted, lock_ns, error_ps()));
            end
        end

        // two near moves in a row, the second before the loop relocked
        lock_coarse = coarse_now();
        standby_pin = 1'b1;
        updates(3);
        write_reg(ADDR_COARSE, 8'(lock_coarse + 3));
        updates(8);
        standby_pin = 1'b0;
        updates(4);
        standby_pin = 1'b1;
        updates(3);
        write_reg(ADDR_COARSE, 8'(lock_coarse + 6));
        updates(8);
        release_standby(restarted, lock_ns);
        passed = restarted == 1 && lock_ns >= 0.0 && at_period();
        if (!passed) begin
            failed++;
            note($sformatf("chained moves: restart %0d, lock %.0f ns, error %.1f ps", restarted, lock_ns, error_ps()));
        end
        report("far_writes", failed == 0, $sformatf("6 moves, %0d failed", failed));
    endtask

    // Locked at fine 59, the codes written three coarse codes down and to
    // fine 0 in standby: 3 coarse steps and 59 LSB, so the release restarts
    // the search at every corner.
    task automatic case_release_fine_move();
        int failed = 0, restarted, lock_coarse, lock_fine;
        real lock_ns, position;
        bit passed;
        for (int corner = 0; corner < 3; corner++) begin
            lock_at_corner(corner, 3.7, 27, 40.5, passed);
            if (!passed) begin
                failed++;
                continue;
            end

            // the crossing drifts up to fine 59.5, and tracking follows it
            lock_coarse = coarse_now();
            for (position = fine + 0.5; position < 59.5; position += 0.25) begin
                base_ps = base_for(lock_coarse, position);
                @(negedge clk);
            end
            base_ps = base_for(lock_coarse, 59.5);
            wait_lock(40, $realtime, lock_ns);
            observe(16);
            lock_coarse = coarse_now();
            lock_fine = fine;
            if (lock_ns < 0.0 || lock_fine < 58 || lock_fine > 61 || !at_period()) begin
                failed++;
                note($sformatf("%s: not locked at fine 59 (codes %0d/%0d, lock %.0f ns)", corner_name[corner],
                     lock_coarse, lock_fine, lock_ns));
                continue;
            end

            standby_pin = 1'b1;
            updates(3);
            write_reg(ADDR_COARSE, 8'(lock_coarse - 3));
            write_reg(ADDR_FINE, 8'd0);
            updates(66);
            release_standby(restarted, lock_ns);
            if (!restarted || lock_ns < 0.0 || lock_low != 0 || !at_period()) begin
                failed++;
                note($sformatf("%s: restart %0d, lock %.0f ns, error %.1f ps", corner_name[corner],
                     restarted, lock_ns, error_ps()));
            end
        end
        report("release_fine_move", failed == 0, $sformatf("3 corners, %0d failed", failed));
    endtask

    // ------------------------------------------------------------------
    // Carry calibration
    // ------------------------------------------------------------------

    // Lock points a fraction of an LSB apart across a whole coarse step, so
    // that the acquisition ends on every fine code it can reach.
    task automatic case_carry_sweep(input int decision_latency);
        int runs = 0, failed = 0, worst_code = 0;
        real worst_error = 0.0, carry_error;
        bit covered[64];
        int first_code = 64, last_code = -1, count_codes = 0;
        bit passed;
        string why;
        foreach (covered[k]) covered[k] = 1'b0;
        for (int corner = 0; corner < 3; corner++) begin
            set_corner(corner, 1.0, decision_latency);
            for (real position = 0.25; position < carry_true() + 1.0; position += 1.0) begin
                set_corner(corner, 1.0, decision_latency);
                base_ps = base_for(25, position);
                lock_from_reset(passed, why);
                runs++;
                carry_error = run_carry - carry_true();
                if (carry_error < 0.0) carry_error = -carry_error;
                if (carry_error > worst_error) worst_error = carry_error;
                if (passed && !run_measured) begin
                    passed = 1'b0;
                    why = "CARRY not measured";
                end
                if (controller.reach_first >= decision_latency + 1 && controller.reach_first - decision_latency - 1 < 64)
                    covered[controller.reach_first - decision_latency - 1] = 1'b1;
                if (!passed) begin
                    failed++;
                    note($sformatf("%s position %.2f: %s", corner_name[corner], position, why));
                end
            end
        end
        foreach (covered[k]) if (covered[k]) begin
            count_codes++;
            if (k < first_code) first_code = k;
            if (k > last_code) last_code = k;
        end
        report($sformatf("carry_sweep_latency_%0d", decision_latency), failed == 0,
               $sformatf("%0d runs, %0d failed, worst CARRY error %.2f LSB, crossings at fine %0d to %0d (%0d codes)",
               runs, failed, worst_error, first_code, last_code, count_codes));
    endtask

    // A four-step relock whose path crosses a carry, at every corner
    task automatic case_relock_carry();
        int failed = 0, worst = 0, lock_coarse;
        bit passed, crossed;
        logic [7:0] carry_read;
        for (int corner = 0; corner < 3; corner++) begin
            lock_at_corner(corner, 1.0, 25, 20.3, passed);
            if (!passed) begin
                failed++;
                continue;
            end
            read_reg(ADDR_CARRY, carry_read);

            // Move the crossing to a fine code that the coarse code below
            // cannot reach, and track it there.
            lock_coarse = coarse_now();
            base_ps = base_for(lock_coarse, 64.5 - carry_true() + 1.0);
            hold_and_write(lock_coarse, int'(64.5 - carry_true() + 1.0));
            release_ctrl();
            relock_run(40);

            // four steps below on the lower coarse code, so that the relock
            // carries from fine 63
            hold_and_write(lock_coarse - 1, fine + carry_read - 4);
            release_ctrl();
            crossed = 1'b0;
            relock_run(48);
            crossed = coarse_now() == lock_coarse;
            observe(16);
            passed = crossed && relock_updates * 4 <= RELOCK_CYCLES && lol_high == 0 && lock_low == 0 && at_period();
            if (relock_updates > worst) worst = relock_updates;
            if (!passed) begin
                failed++;
                note($sformatf("%s: crossed %0d, relock %0d cycles, lol %0d, error %.1f ps",
                     corner_name[corner], crossed, relock_updates * 4, lol_high, error_ps()));
            end
        end
        report("relock_carry", failed == 0, $sformatf("worst relock %0d reference cycles", worst * 4));
    endtask

    // Fine range of 1.2 steps, lock at fine 62, then a drift that forces a
    // carry: the midpoint moves at most 3 LSB at the carry and LOL stays low.
    task automatic case_forced_carry();
        bit passed;
        string why;
        int lock_coarse, last_coarse, carries = 0, lol_seen = 0;
        real jump, worst_jump = 0.0, last_leg;
        logic [7:0] carry_read;
        set_corner(0, 1.0, 0);
        range_steps = 1.2;
        base_ps = base_for(27, 62.5);
        lock_from_reset(passed, why);
        read_reg(ADDR_CARRY, carry_read);
        if (!passed) begin
            report("forced_carry", 1'b0, $sformatf("no lock to start from: %s", why));
            return;
        end
        hold_and_write(27, 62);
        release_ctrl();
        wait_lock(40, release_ns, run_lock_ns);
        observe(16);
        lock_coarse = coarse_now();
        passed = run_lock_ns >= 0.0 && lock_coarse == 27 && fine >= 60;
        last_coarse = coarse_now();
        last_leg = leg_ps(coarse_now(), fine);
        for (int k = 0; k < 40; k++) begin
            if (k == 4) phase_ps = -6.0 * lsb_ps();
            @(negedge clk);
            if (coarse_now() != last_coarse) begin
                carries++;
                jump = leg_ps(coarse_now(), fine) - last_leg;
                if (jump < 0.0) jump = -jump;
                if (jump / lsb_ps() > worst_jump) worst_jump = jump / lsb_ps();
            end
            if (lol) lol_seen++;
            last_coarse = coarse_now();
            last_leg = leg_ps(coarse_now(), fine);
        end
        observe(16);
        passed = passed && carries > 0 && worst_jump <= 3.0 && lol_seen == 0 && lol_high == 0 && at_period();
        report("forced_carry", passed, $sformatf("CARRY %0d against %.2f, %0d carries, worst midpoint step %.2f LSB, lol %0d",
               carry_read, carry_true(), carries, worst_jump, lol_seen + lol_high));
    endtask

    // CARRY writes outside 16 to 53 saturate at the nearer bound, as any
    // write does, and clear STATUS bit 7. With CARRY written to either
    // bound, a far COARSE write in standby still restarts the search.
    task automatic case_carry_bounds();
        int failed = 0, restarted;
        int written[7] = '{0, 1, 15, 54, 63, 100, 255};
        int saturated[7] = '{16, 16, 16, 53, 53, 53, 53};
        int bounds[2] = '{16, 53};
        int moves[2] = '{18, -18};
        int lock_coarse;
        real lock_ns;
        bit passed;
        string why;
        logic [7:0] data;
        lock_tt(27, 20.5, 0, passed, why);
        if (!passed) begin
            report("carry_bounds", 1'b0, $sformatf("no lock to start from: %s", why));
            return;
        end
        foreach (written[k]) begin
            write_reg(ADDR_CARRY, 8'(written[k]));
            read_reg(ADDR_CARRY, data);
            if (data !== 8'(saturated[k])) begin
                failed++;
                note($sformatf("CARRY write of %0d read back %0d, expected %0d", written[k], data, saturated[k]));
            end
            read_reg(ADDR_STATUS, data);
            if (data[7] !== 1'b0) begin
                failed++;
                note($sformatf("CARRY write of %0d left STATUS bit 7 set", written[k]));
            end
        end
        for (int bound = 0; bound < 2; bound++) begin
            write_reg(ADDR_CARRY, 8'(bounds[bound]));
            read_reg(ADDR_CARRY, data);
            if (data !== 8'(bounds[bound])) begin
                failed++;
                note($sformatf("CARRY write of %0d read back %0d", bounds[bound], data));
            end
            lock_coarse = coarse_now();
            standby_pin = 1'b1;
            updates(3);
            write_reg(ADDR_COARSE, 8'(lock_coarse + moves[bound]));
            write_reg(ADDR_FINE, 8'd0);
            updates(30);
            release_standby(restarted, lock_ns);
            if (!restarted || lock_ns < 0.0 || lock_low != 0 || !at_period()) begin
                failed++;
                note($sformatf("CARRY %0d, coarse %+0d: restart %0d, lock %.0f ns, error %.1f ps",
                     bounds[bound], moves[bound], restarted, lock_ns, error_ps()));
            end
        end
        report("carry_bounds", failed == 0, $sformatf("7 writes saturated, 2 far moves, %0d checks failed", failed));
    endtask

    // COARSE and FINE writes of 63 to 255 in standby give 63. The codes
    // walk there, and the release restarts the search from that far code.
    task automatic case_code_saturation();
        int failed = 0, restarted;
        int written[4] = '{63, 64, 100, 255};
        real lock_ns;
        bit passed;
        string why;
        lock_tt(27, 20.5, 0, passed, why);
        if (!passed) begin
            report("code_saturation", 1'b0, $sformatf("no lock to start from: %s", why));
            return;
        end
        standby_pin = 1'b1;
        updates(3);
        foreach (written[k]) begin
            write_reg(ADDR_COARSE, 8'(written[k]));
            write_reg(ADDR_FINE, 8'(written[k]));
            updates(80);
            expect_reg(ADDR_COARSE, 8'd63, $sformatf("COARSE after a write of %0d", written[k]), failed);
            expect_reg(ADDR_FINE, 8'd63, $sformatf("FINE after a write of %0d", written[k]), failed);
            if (coarse_now() != 63 || fine != 63) begin
                failed++;
                note($sformatf("codes %0d/%0d after writes of %0d", coarse_now(), fine, written[k]));
            end
        end
        release_standby(restarted, lock_ns);
        if (!restarted || lock_ns < 0.0 || lock_low != 0 || !at_period()) begin
            failed++;
            note($sformatf("release from 63/63: restart %0d, lock %.0f ns, error %.1f ps",
                 restarted, lock_ns, error_ps()));
        end
        report("code_saturation", failed == 0, $sformatf("4 writes to each code, release from 63/63, %0d checks failed", failed));
    endtask

    // Fine ranges of 2.0 and 1.9 coarse steps whose step into fine 32 is
    // 1.8 LSB, eight lock points across a coarse step. Where the crossing
    // lies above fine 63 the fine acquisition carries. After lock the
    // crossing drifts toward the nearer end of the fine range until the
    // first carry, whose midpoint step is printed.
    task automatic case_narrow_range_carry();
        int runs = 0, failed = 0, measured = 0, estimated = 0, last_coarse, carried;
        real ranges[2] = '{2.0, 1.9};
        real worst[2] = '{0.0, 0.0};
        real jump, last_leg;
        bit passed, upward;
        string why;
        for (int range = 0; range < 2; range++)
            for (int position = 0; position < 8; position++) begin
                set_corner(0, 3.7, 1);
                range_steps = ranges[range];
                uneven_code = 32;
                uneven_lsb  = 1.8;
                base_ps = base_for(27, 32.3 + (position + 0.75) * carry_true() / 8.0);
                lock_from_reset(passed, why);
                runs++;
                if (run_measured) measured++;
                if (run_estimated) estimated++;
                if (!passed) begin
                    failed++;
                    note($sformatf("range %.1f position %0d: %s", range_steps, position, why));
                    continue;
                end
                upward = fine >= 32;
                last_coarse = coarse_now();
                last_leg = leg_ps(coarse_now(), fine);
                carried = 0;
                jump = 0.0;
                for (int k = 0; k < 400 && !carried; k++) begin
                    phase_ps += upward ? -lsb_ps() : lsb_ps();
                    @(negedge clk);
                    if (coarse_now() != last_coarse) begin
                        carried = 1;
                        jump = leg_ps(coarse_now(), fine) - last_leg;
                        if (jump < 0.0) jump = -jump;
                        jump = jump / lsb_ps();
                    end
                    last_coarse = coarse_now();
                    last_leg = leg_ps(coarse_now(), fine);
                end
                if (jump > worst[range]) worst[range] = jump;
                if (!carried || jump > 3.0) begin
                    failed++;
                    note($sformatf("range %.1f position %0d: CARRY %0d (measured %0d, estimated %0d) against %.2f, midpoint step %.2f LSB at the first carry%s",
                         range_steps, position, run_carry, run_measured, run_estimated, carry_true(), jump,
                         carried ? "" : ", no carry"));
                end
            end
        report("narrow_range_carry", failed == 0,
               $sformatf("%0d runs, %0d failed, %0d with CARRY measured, %0d estimated, worst midpoint step at the first carry %.2f LSB at 2.0 steps and %.2f at 1.9",
               runs, failed, measured, estimated, worst[0], worst[1]));
    endtask

    // Calibration with no second crossing in range keeps CARRY at its
    // reset value and still locks.
    task automatic case_carry_kept();
        bit passed;
        string why;
        set_corner(0, 1.0, 0);
        range_steps = 1.2;
        base_ps = base_for(27, 40.5);
        lock_from_reset(passed, why);
        passed = passed && !run_measured && run_carry == 25;
        if (why != "") why = {", ", why};
        report("carry_kept", passed, $sformatf("CARRY %0d, measured %0d, lock %.2f us%s",
               run_carry, run_measured, run_lock_ns / 1000.0, why));
    endtask

    // ------------------------------------------------------------------
    // Failures
    // ------------------------------------------------------------------

    // Lines too short and too long for the search: CAL_FAIL with the codes
    // parked at minimum, held there through standby with COARSE and FINE
    // written, and cleared by an enable restart once the line is right.
    task automatic case_cal_fail();
        int failed = 0, moved;
        real lock_ns;
        logic [7:0] status;
        string kinds[2] = '{"short", "long"};
        for (int run = 0; run < 2; run++) begin
            set_corner(0, 1.0, 0);
            if (run == 0) step_ps = 55.0;
            else          base_ps = 6000.0;
            reset_controller();
            updates(90);
            read_reg(ADDR_STATUS, status);
            if (!cal_fail || coarse_now() != 0 || fine != 0 || lock || status[6:4] != STATE_FAIL) begin
                failed++;
                note($sformatf("%s line: cal_fail %0d, codes %0d/%0d, state %0d", kinds[run],
                     cal_fail, coarse_now(), fine, status[6:4]));
            end
            standby_pin = 1'b1;
            updates(3);
            write_reg(ADDR_COARSE, 8'd20);
            write_reg(ADDR_FINE, 8'd40);
            moved = 0;
            for (int k = 0; k < 20; k++) begin
                @(negedge clk);
                if (coarse_now() != 0 || fine != 0 || !cal_fail) moved++;
            end
            if (moved != 0) begin
                failed++;
                note($sformatf("%s line: codes off 0/0 or CAL_FAIL low for %0d updates in standby", kinds[run], moved));
            end
            standby_pin = 1'b0;
            updates(4);
            if (!cal_fail || coarse_now() != 0 || fine != 0) begin
                failed++;
                note($sformatf("%s line: codes %0d/%0d after a standby release", kinds[run], coarse_now(), fine));
            end
            set_corner(0, 1.0, 0);
            write_reg(ADDR_CTRL, 8'h04);
            write_reg(ADDR_CTRL, 8'h05);
            wait_lock(LOCK_UPDATES, $realtime, lock_ns);
            observe(16);
            if (lock_ns < 0.0 || fail_high != 0 || !at_period()) begin
                failed++;
                note($sformatf("%s line: no relock after the enable restart", kinds[run]));
            end
        end
        report("cal_fail", failed == 0, $sformatf("2 lines, %0d checks failed", failed));
    endtask

    // LOL on a phase step, held through a standby release, cleared by the
    // relock; and LOL when the crossing leaves the code range.
    task automatic case_lol();
        int failed = 0, lol_at = -1, relock_at = -1, lol_after_release;
        bit passed;
        string why;
        logic [7:0] status;
        lock_tt(27, 20.5, 0, passed, why);
        if (!passed) begin
            report("lol", 1'b0, $sformatf("no lock to start from: %s", why));
            return;
        end
        phase_ps = 400.0;
        for (int k = 0; k < 30; k++) begin
            @(negedge clk);
            if (lol && lol_at < 0) lol_at = k;
        end
        if (lol_at < 0 || lock) begin
            failed++;
            note($sformatf("phase step: LOL at %0d, LOCK %0d", lol_at, lock));
        end
        standby_pin = 1'b1;
        updates(4);
        standby_pin = 1'b0;
        updates(3);
        lol_after_release = lol;
        if (!lol_after_release) begin
            failed++;
            note("LOL cleared by a standby release");
        end
        for (int k = 0; k < 80; k++) begin
            @(negedge clk);
            if (lock && relock_at < 0) relock_at = k;
            if (relock_at >= 0) break;
        end
        #1;
        observe(16);
        if (relock_at < 0 || lol || lol_high != 0 || search_high != 0 || !at_period()) begin
            failed++;
            note($sformatf("recovery: relock at %0d, LOL %0d, error %.1f ps", relock_at, lol, error_ps()));
        end

        // crossing pushed past the top of the code range
        set_line(960.0, 0.0, 2.81, 200.0, 6.0, 0);
        step_ps = (period_ps - offset_ps / 2.0 - base_ps) / (63.0 + 30.5 * range_steps / 63.0);
        lock_from_reset(passed, why);
        if (!passed) begin
            failed++;
            note($sformatf("range end: no lock to start from: %s", why));
        end else begin
            phase_ps = -80.0 * lsb_ps();
            updates(130);
            read_reg(ADDR_STATUS, status);
            if (!lol || !cal_fail || coarse_now() != 0 || fine != 0) begin
                failed++;
                note($sformatf("range end: LOL %0d, CAL_FAIL %0d, codes %0d/%0d", lol, cal_fail, coarse_now(), fine));
            end
        end
        report("lol", failed == 0, $sformatf("LOL %0d updates after the step, relock %0d updates after release, %0d checks failed",
               lol_at, relock_at, failed));
    endtask


    // ------------------------------------------------------------------
    // Guards
    // ------------------------------------------------------------------

    // Bursts of 4, 8 and 16 wrong 0 decisions from every search read before
    // the crossing, at tt with the measured marker delay and decision
    // latencies of 0, 1 and 2. The search may start again, and a burst that
    // the confirmation walks down to code 0 ends in CAL_FAIL with LOCK low,
    // as a line too long does. LOCK never rises away from 2T, and the clean
    // start never restarts.
    task automatic case_search_burst();
        int runs = 0, failed = 0, restarted = 0, parked = 0, clean_reads;
        int lengths[3] = '{4, 8, 16};
        real worst = 0.0;
        bit passed;
        string why;
        for (int decision_latency = 0; decision_latency < 3; decision_latency++) begin
            set_corner(0, 3.7, decision_latency);
            clear_wrong_decisions();
            lock_from_reset(passed, why);
            clean_reads = search_reads - 1;
            if (!passed || run_restarts != 0) begin
                failed++;
                note($sformatf("latency %0d clean start: %0d restarts %s", decision_latency, run_restarts, why));
            end
            for (int length = 0; length < 3; length++)
                for (int offset = 0; offset < clean_reads; offset++) begin
                    set_corner(0, 3.7, decision_latency);
                    clear_wrong_decisions();
                    burst_state  = STATE_SEARCH;
                    burst_delay  = offset;
                    burst_length = lengths[length];
                    burst_value  = 1'b0;
                    lock_within(3 * LOCK_UPDATES, passed, why);
                    runs++;
                    if (run_restarts != 0) restarted++;
                    if (run_lock_ns > worst) worst = run_lock_ns;
                    if (run_lock_ns < 0.0 && cal_fail && !lock && controller.state == STATE_FAIL) begin
                        parked++;
                        passed = 1'b1;
                    end
                    if (!passed) begin
                        failed++;
                        note($sformatf("latency %0d, %0d decisions of 0 from read %0d of %0d: %s",
                             decision_latency, lengths[length], offset, clean_reads, why));
                    end
                end
        end
        clear_wrong_decisions();
        report("search_burst", failed == 0, $sformatf("%0d runs, %0d failed, %0d restarted the search, %0d ended in CAL_FAIL, worst lock %.2f us",
               runs, failed, restarted, parked, worst / 1000.0));
    endtask

    // The round trip moved by +-0.5, +-1.0, +-1.5 and +3.0 ns while the
    // codes are held for 1,000 updates, at each corner's parameters, then a
    // release. The bench's return is high for half a period, so only a move
    // past T/2 decides toward the alias crossing. A move of -3 ns would take
    // the round trip at ff under its minimum. The walk guard may restart the
    // search, and LOCK rises only at 2T.
    task automatic case_standby_walk();
        int runs = 0, failed = 0, restarts = 0, restarted, period_off;
        real moves[7] = '{-1500.0, -1000.0, -500.0, 500.0, 1000.0, 1500.0, 3000.0};
        real lock_ns;
        bit passed;
        string why;
        for (int corner = 0; corner < 3; corner++)
            for (int move = 0; move < 7; move++) begin
                set_corner(corner, 3.7, 1);
                lock_from_reset(passed, why);
                if (!passed) begin
                    failed++;
                    note($sformatf("%s: no lock to start from: %s", corner_name[corner], why));
                    continue;
                end
                period_off = period_off_updates;
                restarted = search_restarts;
                standby_pin = 1'b1;
                updates(3);
                phase_ps = moves[move];
                updates(1000);
                standby_pin = 1'b0;
                wait_lock(3 * LOCK_UPDATES, $realtime, lock_ns);
                observe(24);
                runs++;
                if (search_restarts != restarted) restarts++;
                if (lock_ns < 0.0 || lock_low != 0 || !at_period() || period_off_updates != period_off) begin
                    failed++;
                    note($sformatf("%s, %+.1f ns: lock %.0f ns, error %.1f ps, %0d updates with LOCK away from 2T",
                         corner_name[corner], moves[move] / 1000.0, lock_ns, error_ps(), period_off_updates - period_off));
                end
            end
        report("standby_walk", failed == 0, $sformatf("%0d runs, %0d failed, %0d restarted the search",
               runs, failed, restarts));
    endtask

    // LOL from a 1 ns step that the loop must walk up, then a further step
    // while LOCK is low that leaves the nearest crossing upward at 3T. The
    // walk guard restarts the search, which finds 2T again.
    task automatic case_walk_after_lol();
        int failed = 0, lol_at, period_off, restarted, restarts = 0;
        real lock_ns;
        bit passed;
        string why;
        for (int corner = 0; corner < 3; corner++) begin
            set_corner(corner, 3.7, 1);
            lock_from_reset(passed, why);
            if (!passed) begin
                failed++;
                note($sformatf("%s: no lock to start from: %s", corner_name[corner], why));
                continue;
            end
            period_off = period_off_updates;
            restarted = search_restarts;
            phase_ps = -1000.0;
            lol_at = -1;
            for (int k = 0; k < 30 && lol_at < 0; k++) begin
                @(negedge clk);
                if (lol) lol_at = k;
            end
            phase_ps = 3000.0;
            updates(300);
            wait_lock(3 * LOCK_UPDATES, $realtime, lock_ns);
            observe(24);
            if (search_restarts != restarted) restarts++;
            if (lol_at < 0 || lock_ns < 0.0 || !at_period() || period_off_updates != period_off) begin
                failed++;
                note($sformatf("%s: LOL at %0d, lock %.0f ns, error %.1f ps, %0d updates with LOCK away from 2T",
                     corner_name[corner], lol_at, lock_ns, error_ps(), period_off_updates - period_off));
            end
        end
        report("walk_after_lol", failed == 0, $sformatf("3 corners, %0d failed, %0d restarted the search", failed, restarts));
    endtask

    // Decision stuck at 0 and at 1 for 20 updates in lock, at every corner
    // and latency: LOL within 8 + 2L updates, counted from the update that
    // takes the first stuck decision.
    task automatic case_stuck_decision();
        int runs = 0, failed = 0, lol_at, worst_margin = 100;
        bit passed;
        string why;
        for (int corner = 0; corner < 3; corner++)
            for (int decision_latency = 0; decision_latency < 3; decision_latency++)
                for (int value = 0; value < 2; value++) begin
                    set_corner(corner, 3.7, decision_latency);
                    lock_from_reset(passed, why);
                    if (!passed) begin
                        failed++;
                        note($sformatf("%s latency %0d: no lock to start from: %s", corner_name[corner],
                             decision_latency, why));
                        continue;
                    end
                    @(negedge clk);
                    #1;
                    burst_value = 1'(value);
                    burst_left = 20;
                    lol_at = -1;
                    for (int k = 0; k < 20 && lol_at < 0; k++) begin
                        @(negedge clk);
                        if (lol) lol_at = k;
                    end
                    burst_left = 0;
                    runs++;
                    if (lol_at > 0 && 8 + 2 * decision_latency - lol_at < worst_margin)
                        worst_margin = 8 + 2 * decision_latency - lol_at;
                    if (lol_at < 0 || lol_at > 8 + 2 * decision_latency) begin
                        failed++;
                        note($sformatf("%s latency %0d, stuck at %0d: LOL after %0d updates (measured latency %0d, codes %0d/%0d)",
                             corner_name[corner], decision_latency, value, lol_at, controller.latency, coarse_now(), fine));
                    end
                end
        report("stuck_decision", failed == 0, $sformatf("%0d runs, %0d failed, least margin to 8 + 2L %0d updates",
               runs, failed, worst_margin));
    endtask

    // Drift of 5 ps/us of round trip toward the nearer end of the fine
    // range, at fine ranges of 1.2, 1.6 and 2.3 steps, at every corner,
    // with CARRY as calibrated and with CARRY written to its reset value of
    // 25 (unmeasured). LOCK is never high more than 4 LSB off for more than
    // 3 updates in a row, through and after the first carry.
    task automatic case_drift_carry();
        int runs = 0, failed = 0, carried, after, off_run, worst_run = 0, last_coarse;
        real ranges[3] = '{1.2, 1.6, 2.3};
        real error_lsb, worst_error = 0.0;
        bit passed, upward;
        string why;
        logic [7:0] carry_before, carry_after, status;
        for (int corner = 0; corner < 3; corner++)
            for (int range = 0; range < 3; range++)
                for (int written = 0; written < 2; written++)
                    for (int side = 0; side < 2; side++) begin
                        set_corner(corner, 3.7, 1);
                        range_steps = ranges[range];
                        base_ps = base_for(27, side ? 1.7 : 61.3);
                        lock_from_reset(passed, why);
                        if (!passed) begin
                            failed++;
                            note($sformatf("%s range %.1f: no lock to start from: %s", corner_name[corner],
                                 range_steps, why));
                            continue;
                        end
                        // the crossing moved 2 LSB inside the nearer end, tracked there
                        upward = fine >= 32;
                        if (fine < 59 && fine > 4) begin
                            base_ps = base_for(coarse_now(), upward ? 61.3 : 1.7);
                            hold_and_write(coarse_now(), upward ? 61 : 2);
                            release_ctrl();
                            wait_lock(LOCK_UPDATES, release_ns, run_lock_ns);
                        end
                        if (written) write_reg(ADDR_CARRY, 8'd25);
                        read_reg(ADDR_CARRY, carry_before);
                        read_reg(ADDR_STATUS, status);
                        carried = 0;
                        after = 0;
                        off_run = 0;
                        last_coarse = coarse_now();
                        for (int k = 0; k < 3000 && after < 150; k++) begin
                            phase_ps += upward ? -0.1 : 0.1;
                            @(negedge clk);
                            if (coarse_now() != last_coarse) carried = 1;
                            last_coarse = coarse_now();
                            if (carried) after++;
                            error_lsb = (trip_now() + offset_ps - 2.0 * period_ps) / (2.0 * lsb_ps());
                            if (error_lsb < 0.0) error_lsb = -error_lsb;
                            if (lock && error_lsb > worst_error) worst_error = error_lsb;
                            if (lock && error_lsb > 4.0) off_run++;
                            else off_run = 0;
                            if (off_run > worst_run) worst_run = off_run;
                            if (off_run > 3) passed = 1'b0;
                        end
                        read_reg(ADDR_CARRY, carry_after);
                        runs++;
                        if (!carried || !passed) begin
                            failed++;
                            note($sformatf("%s range %.1f, CARRY %0d (measured %0d) against %.2f, %s: %s, CARRY %0d after",
                                 corner_name[corner], range_steps, carry_before[5:0], status[7], carry_true(),
                                 upward ? "up" : "down", carried ? "LOCK high over 4 LSB off" : "no carry",
                                 carry_after[5:0]));
                        end
                    end
        report("drift_carry", failed == 0, $sformatf("%0d runs, %0d failed, longest run of LOCK over 4 LSB off %0d updates, worst error with LOCK %.1f LSB",
               runs, failed, worst_run, worst_error));
    endtask

    // LOL stays low through a four-step relock, a forced carry at a 1.2-step
    // range and a 20 MHz ripple of 60 ps peak to peak on the round trip, at
    // decision latencies of 0, 1 and 2.
    task automatic case_lol_quiet();
        int failed = 0, lol_seen, lock_coarse, carries, last_coarse;
        bit passed;
        string why;
        for (int decision_latency = 0; decision_latency < 3; decision_latency++) begin
            // four-step relock at every corner
            for (int corner = 0; corner < 3; corner++) begin
                set_corner(corner, 3.7, decision_latency);
                base_ps = base_for(27, 20.5);
                lock_from_reset(passed, why);
                if (!passed) begin
                    failed++;
                    note($sformatf("%s latency %0d: no lock to start from: %s", corner_name[corner], decision_latency, why));
                    continue;
                end
                hold_and_write(coarse_now(), fine + 4);
                release_ctrl();
                relock_run(48);
                observe(16);
                if (lol_high != 0 || lock_low != 0 || !at_period()) begin
                    failed++;
                    note($sformatf("%s latency %0d relock: LOL %0d, LOCK low %0d, error %.1f ps", corner_name[corner],
                         decision_latency, lol_high, lock_low, error_ps()));
                end

                // 20 MHz ripple, 2.5 updates a period
                lol_seen = 0;
                for (int k = 0; k < 400; k++) begin
                    phase_ps = 30.0 * $sin(2.0 * 3.14159265 * k / 2.5);
                    @(negedge clk);
                    if (lol || !lock) lol_seen++;
                end
                phase_ps = 0.0;
                if (lol_seen != 0) begin
                    failed++;
                    note($sformatf("%s latency %0d ripple: %0d updates with LOL high or LOCK low", corner_name[corner],
                         decision_latency, lol_seen));
                end
            end

            // forced carry at a 1.2-step range
            set_corner(0, 1.0, decision_latency);
            range_steps = 1.2;
            base_ps = base_for(27, 62.5);
            lock_from_reset(passed, why);
            if (!passed) begin
                failed++;
                note($sformatf("forced carry latency %0d: no lock to start from: %s", decision_latency, why));
                continue;
            end
            hold_and_write(27, 62);
            release_ctrl();
            wait_lock(40, release_ns, run_lock_ns);
            observe(16);
            lol_seen = 0;
            carries = 0;
            last_coarse = coarse_now();
            for (int k = 0; k < 60; k++) begin
                if (k == 4) phase_ps = -6.0 * lsb_ps();
                @(negedge clk);
                if (coarse_now() != last_coarse) carries++;
                last_coarse = coarse_now();
                if (lol) lol_seen++;
            end
            if (carries == 0 || lol_seen != 0) begin
                failed++;
                note($sformatf("forced carry latency %0d: %0d carries, LOL high for %0d updates", decision_latency,
                     carries, lol_seen));
            end
        end
        report("lol_quiet", failed == 0, $sformatf("relock, ripple and forced carry at 3 latencies, %0d checks failed", failed));
    endtask

    // Four-step relocks across a carry down to and up from the model's lock
    // coarse code of each corner (19, 12 and 26, model bench on commit
    // ce1e44d), the first as the model bench's relock: no restart, and both
    // the settling and LOCK within 40 reference cycles of the release.
    int corner_lock_coarse[3] = '{19, 12, 26};

    task automatic case_carry_relock_codes();
        int failed = 0, worst_settle = 0, worst_lock = 0, code, restarted;
        bit passed, crossed;
        string why;
        logic [7:0] carry_read;
        for (int corner = 0; corner < 3; corner++)
            for (int decision_latency = 0; decision_latency < 2; decision_latency++)
                for (int upward = 0; upward < 2; upward++) begin
                    code = corner_lock_coarse[corner] + (upward ? 0 : 1);
                    set_corner(corner, 3.7, decision_latency);
                    base_ps = base_for(code, 40.3);
                    lock_from_reset(passed, why);
                    if (!passed) begin
                        failed++;
                        note($sformatf("%s: no lock to start from: %s", corner_name[corner], why));
                        continue;
                    end
                    read_reg(ADDR_CARRY, carry_read);
                    restarted = search_restarts;

                    // lock 1.5 LSB past the code's end, codes held two inside it
                    write_reg(ADDR_CTRL, 8'h07);
                    base_ps = base_for(code, upward ? 64.5 : -1.5);
                    hold_and_write(code, upward ? 61 : 2);
                    release_ctrl();
                    relock_run(48);
                    crossed = coarse_now() == (upward ? code + 1 : code - 1);
                    observe(16);
                    if (relock_updates > worst_settle) worst_settle = relock_updates;
                    if (relock_lock_updates > worst_lock) worst_lock = relock_lock_updates;
                    if (!crossed || search_restarts != restarted || relock_updates * 4 > RELOCK_CYCLES
                        || relock_lock_updates < 0 || relock_lock_updates * 4 > RELOCK_CYCLES
                        || lock_low != 0 || !at_period()) begin
                        failed++;
                        note($sformatf("%s latency %0d %s from coarse %0d: crossed %0d, restart %0d, settled in %0d cycles, LOCK after %0d, CARRY %0d against %.2f",
                             corner_name[corner], decision_latency, upward ? "up" : "down", code, crossed,
                             search_restarts != restarted, relock_updates * 4, relock_lock_updates * 4,
                             carry_read, carry_true()));
                    end
                end
        report("carry_relock_codes", failed == 0, $sformatf("12 relocks, %0d failed, worst settling %0d and LOCK %0d reference cycles",
               failed, worst_settle * 4, worst_lock * 4));
    endtask

    // First calibration point at fine 0, 1, 62 and 63, so that tracking
    // starts at an end of the fine range, at every corner: no restart.
    task automatic case_calibration_ends();
        int runs = 0, failed = 0;
        int points[4] = '{0, 1, 62, 63};
        real worst = 0.0;
        bit passed;
        string why;
        for (int corner = 0; corner < 3; corner++)
            for (int point = 0; point < 4; point++) begin
                set_corner(corner, 3.7, 1);
                base_ps = base_for(corner_lock_coarse[corner], points[point] + 0.3);
                lock_from_reset(passed, why);
                runs++;
                if (run_lock_ns > worst) worst = run_lock_ns;
                if (passed && run_restarts != 0) begin
                    passed = 1'b0;
                    why = $sformatf("%0d search restarts", run_restarts);
                end
                if (!passed) begin
                    failed++;
                    note($sformatf("%s fine %0d: %s", corner_name[corner], points[point], why));
                end
            end
        report("calibration_ends", failed == 0, $sformatf("%0d runs, %0d failed, worst lock %.2f us", runs, failed, worst / 1000.0));
    endtask

    // ------------------------------------------------------------------
    // Lock points
    // ------------------------------------------------------------------

    // Line figures and lock codes at 150, 200 and 250 MHz of each corner,
    // from tests/cases/lock_points.txt, which scripts/lock_points.tcl
    // writes from the line bench's code tables. The bench gets its path
    // as +lock_points=PATH and stops on a missing or garbled file.
    real   point_base [3], point_step [3], point_range [3];
    int    point_coarse[3][3], point_fine[3][3];
    real   point_mhz[3] = '{150.0, 200.0, 250.0};
    string point_corner[3] = '{"tt_027C_1v80", "ss_125C_1v71", "ff_n40C_1v89"};

    task automatic read_lock_points();
        string path, line, name, rest;
        int handle, fields, row = 0;
        real base, step, range;
        int codes[6];
        if (!$value$plusargs("lock_points=%s", path))
            $fatal(1, "logic_tb: give the lock point file as +lock_points=PATH");
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "logic_tb: cannot read lock point file %s", path);
        while (!$feof(handle)) begin
            line = "";
            if ($fgets(line, handle) == 0) break;
            if (line.len() == 0 || line[0] == "#" || line == "\n") continue;
            rest = "";
            fields = $sscanf(line, "%s %f %f %f %d %d %d %d %d %d %s", name, base, step, range,
                             codes[0], codes[1], codes[2], codes[3], codes[4], codes[5], rest);
            if (row > 2 || fields != 10 || name != point_corner[row] || base <= 0.0 || step <= 0.0
                || range < 1.2 || $isunknown({codes[0], codes[1], codes[2], codes[3], codes[4], codes[5]}))
                $fatal(1, "logic_tb: %s: garbled line: %s", path, line);
            foreach (codes[k])
                if (codes[k] < 0 || codes[k] > 63)
                    $fatal(1, "logic_tb: %s: code %0d out of range: %s", path, codes[k], line);
            point_base[row]  = base;
            point_step[row]  = step;
            point_range[row] = range;
            for (int frequency = 0; frequency < 3; frequency++) begin
                point_coarse[row][frequency] = codes[2 * frequency];
                point_fine[row][frequency]   = codes[2 * frequency + 1];
            end
            row++;
        end
        $fclose(handle);
        if (row != 3)
            $fatal(1, "logic_tb: %s holds %0d corners, 3 expected", path, row);
    endtask

    // The line of one corner at one frequency, with the crossing half a
    // fine step above the lock code that the line bench's table gives.
    task automatic set_point(input int corner, input int frequency, input int decision_latency);
        set_line(point_base[corner], point_step[corner], point_range[corner],
                 3.7 * point_step[corner], 6.0, decision_latency);
        period_ps = 1.0e6 / point_mhz[frequency];
        base_ps = base_for(point_coarse[corner][frequency], point_fine[corner][frequency] + 0.5);
    endtask

    function automatic string point_name(input int corner, input int frequency);
        return $sformatf("%s %0.0f MHz", corner_name[corner], point_mhz[frequency]);
    endfunction

    // release and walk guards' bound in coarse steps, from the anchor
    function automatic int guard_steps();
        return (controller.anchor_coarse < 8) ? 1 : controller.anchor_coarse / 8;
    endfunction

    // Longest lock from reset in reference time at a lock point, where an
    // update is four periods
    real   point_lock_us = 0.0;
    string point_lock_name = "none";

    task automatic note_point_lock(input int corner, input int frequency);
        real lock_us;
        lock_us = run_lock_ns / 20.0 * 4.0 * period_ps / 1.0e6;
        if (lock_us > point_lock_us) begin
            point_lock_us = lock_us;
            point_lock_name = point_name(corner, frequency);
        end
    endtask

    // Locks from reset at a lock point, noting a failure
    task automatic lock_at_point(input int corner, input int frequency, input int decision_latency,
                                 output bit passed);
        string why;
        set_point(corner, frequency, decision_latency);
        lock_within(2 * LOCK_UPDATES, passed, why);
        note_point_lock(corner, frequency);
        if (passed && run_restarts != 0) begin
            passed = 1'b0;
            why = $sformatf("%0d search restarts", run_restarts);
        end
        if (!passed) note($sformatf("%s: no lock to start from: %s", point_name(corner, frequency), why));
    endtask

    // Standby writes of exactly the bound and of the bound and one LSB,
    // up and down, at every lock point. Only the second kind restarts the
    // search, and every release locks again at 2T.
    task automatic case_release_guard_points();
        int runs = 0, failed = 0, restarted, restarts, period_off, steps, anchor_coarse, anchor_fine;
        int moves[4] = '{1, -1, 1, -1};
        real lock_ns;
        bit passed, past;
        string bounds = "";
        for (int corner = 0; corner < 3; corner++)
            for (int frequency = 0; frequency < 3; frequency++) begin
                lock_at_point(corner, frequency, 1, passed);
                if (!passed) begin
                    failed++;
                    continue;
                end
                for (int move = 0; move < 4; move++) begin
                    past = move >= 2;
                    period_off = period_off_updates;
                    restarts = search_restarts;
                    standby_pin = 1'b1;
                    updates(3);
                    anchor_coarse = controller.anchor_coarse;
                    anchor_fine = controller.anchor_fine;
                    steps = guard_steps();
                    write_reg(ADDR_COARSE, 8'(anchor_coarse + moves[move] * steps));
                    if (past) write_reg(ADDR_FINE, 8'(anchor_fine == 63 ? 62 : anchor_fine + 1));
                    updates(12);
                    release_standby(restarted, lock_ns);
                    runs++;
                    if (restarted != past || (!past && search_restarts != restarts) || lock_ns < 0.0
                        || lock_low != 0 || !at_period() || period_off_updates != period_off) begin
                        failed++;
                        note($sformatf("%s, %0d/%0d by %+0d steps%s: restart at release %0d, restarts %0d, lock %.0f ns, error %.1f ps, %0d updates with LOCK away from 2T",
                             point_name(corner, frequency), anchor_coarse, anchor_fine, moves[move] * steps,
                             past ? " and 1 LSB" : "", restarted, search_restarts - restarts, lock_ns, error_ps(),
                             period_off_updates - period_off));
                    end
                end
                bounds = {bounds, $sformatf(" %0d", steps)};
            end
        report("release_guard_points", failed == 0, $sformatf("%0d writes, %0d failed, bounds%s steps", runs, failed, bounds));
    endtask

    // The crossing moved in standby, so that the release walks to it with
    // LOCK low: four LSB inside the walk guard's bound, which tracks back,
    // and three past it, which restarts the search. Up and down at every
    // lock point.
    task automatic case_walk_guard_points();
        int runs = 0, failed = 0, restarts, period_off, limit, distance, anchor_coarse, anchor_fine;
        int worst_walk = 0;
        real lock_ns;
        bit passed, past, upward;
        for (int corner = 0; corner < 3; corner++)
            for (int frequency = 0; frequency < 3; frequency++)
                for (int run = 0; run < 4; run++) begin
                    past = run >= 2;
                    upward = run % 2 == 0;
                    lock_at_point(corner, frequency, 1, passed);
                    if (!passed) begin
                        failed++;
                        continue;
                    end
                    period_off = period_off_updates;
                    restarts = search_restarts;
                    write_reg(ADDR_CTRL, 8'h07);
                    updates(2);
                    anchor_coarse = controller.anchor_coarse;
                    anchor_fine = controller.anchor_fine;
                    limit = 16 * guard_steps();
                    distance = past ? limit + 3 : limit - 4;
                    base_ps = base_for(anchor_coarse, anchor_fine + 0.5 + (upward ? distance : -distance));
                    updates(4);
                    release_ctrl();
                    for (int k = 0; k < 3 * limit && !lock; k++) begin
                        @(negedge clk);
                        if (controller.walk > worst_walk && !past) worst_walk = controller.walk;
                        if (-controller.walk > worst_walk && !past) worst_walk = -controller.walk;
                    end
                    wait_lock(3 * LOCK_UPDATES, release_ns, lock_ns);
                    observe(24);
                    runs++;
                    if ((search_restarts != restarts) != past || lock_ns < 0.0 || lock_low != 0 || !at_period()
                        || period_off_updates != period_off) begin
                        failed++;
                        note($sformatf("%s, %s %0d LSB against %0d: restarts %0d, lock %.0f ns, error %.1f ps, %0d updates with LOCK away from 2T",
                             point_name(corner, frequency), upward ? "up" : "down", distance, limit,
                             search_restarts - restarts, lock_ns, error_ps(), period_off_updates - period_off));
                    end
                end
        report("walk_guard_points", failed == 0, $sformatf("%0d walks, %0d failed, largest walk inside %0d LSB",
               runs, failed, worst_walk));
    endtask

    // Tracking led to the carry by a slow drift with LOCK high, the codes
    // held while the crossing moves 4 LSB across it, and a release: the
    // relock crosses the carry with no restart and settles within 40
    // reference cycles. Down and up at every lock point, at decision
    // latencies of 0 and 1.
    task automatic case_carry_relock_points();
        int runs = 0, failed = 0, worst_settle = 0, worst_lock = 0, restarts, period_off, lock_coarse, held_coarse;
        real position, start, target;
        bit passed, crossed, upward;
        for (int corner = 0; corner < 3; corner++)
            for (int frequency = 0; frequency < 3; frequency++)
                for (int decision_latency = 0; decision_latency < 2; decision_latency++)
                    for (int direction = 0; direction < 2; direction++) begin
                        upward = direction == 1;
                        lock_at_point(corner, frequency, decision_latency, passed);
                        if (!passed) begin
                            failed++;
                            continue;
                        end
                        period_off = period_off_updates;
                        restarts = search_restarts;

                        // 2.5 LSB inside the fine range of the lock code, at the end that the relock leaves
                        lock_coarse = coarse_now();
                        start = fine + 0.5;
                        target = upward ? 61.5 : 2.5;
                        for (position = start; position < target - 0.125 || position > target + 0.125;
                             position += (target > start) ? 0.25 : -0.25) begin
                            base_ps = base_for(lock_coarse, position);
                            @(negedge clk);
                        end
                        base_ps = base_for(lock_coarse, target);
                        updates(40);

                        write_reg(ADDR_CTRL, 8'h07);
                        updates(2);
                        held_coarse = coarse_now();
                        base_ps = base_for(lock_coarse, target + (upward ? 4.0 : -4.0));
                        updates(4);
                        release_ctrl();
                        relock_run(48);
                        crossed = coarse_now() == held_coarse + (upward ? 1 : -1);
                        observe(16);
                        runs++;
                        if (relock_updates > worst_settle) worst_settle = relock_updates;
                        if (relock_lock_updates > worst_lock) worst_lock = relock_lock_updates;
                        if (!crossed || search_restarts != restarts || relock_updates * 4 > RELOCK_CYCLES
                            || lock_low != 0 || !at_period() || period_off_updates != period_off) begin
                            failed++;
                            note($sformatf("%s latency %0d %s from %0d: crossed %0d, restarts %0d, settled in %0d cycles, LOCK after %0d, error %.1f ps",
                                 point_name(corner, frequency), decision_latency, upward ? "up" : "down", held_coarse,
                                 crossed, search_restarts - restarts, relock_updates * 4, relock_lock_updates * 4,
                                 error_ps()));
                        end
                    end
        report("carry_relock_points", failed == 0,
               $sformatf("%0d relocks, %0d failed, worst settling %0d and LOCK %0d reference cycles",
               runs, failed, worst_settle * 4, worst_lock * 4));
    endtask

    // First calibration point at fine 0, 1, 62 and 63 at every lock point.
    // Every lock from reset at a lock point has 300 updates, which is more
    // than 3 us at 150 MHz, and the longest is printed in reference time.
    task automatic case_calibration_ends_points();
        int runs = 0, failed = 0;
        int points[4] = '{0, 1, 62, 63};
        bit passed;
        string why;
        for (int corner = 0; corner < 3; corner++)
            for (int frequency = 0; frequency < 3; frequency++)
                for (int point = 0; point < 4; point++) begin
                    set_point(corner, frequency, 1);
                    base_ps = base_for(point_coarse[corner][frequency], points[point] + 0.3);
                    lock_within(2 * LOCK_UPDATES, passed, why);
                    note_point_lock(corner, frequency);
                    runs++;
                    if (passed && run_restarts != 0) begin
                        passed = 1'b0;
                        why = $sformatf("%0d search restarts", run_restarts);
                    end
                    if (!passed) begin
                        failed++;
                        note($sformatf("%s fine %0d: %s", point_name(corner, frequency), points[point], why));
                    end
                end
        report("calibration_ends_points", failed == 0,
               $sformatf("%0d runs, %0d failed, longest lock from reset at a lock point %.2f us at %s",
               runs, failed, point_lock_us, point_lock_name));
    endtask

    // A drift of 0.5 ps of round trip an update across two carries, up and
    // down from every lock point, with CARRY as calibrated or, when
    // written is set, written to its reset value of 25 (unmeasured). No
    // restart, no LOCK away from 2T, and LOCK high at 2T at the end.
    task automatic drift_points(input bit written, input string name);
        int runs = 0, failed = 0, carries, last_coarse, restarts, period_off;
        bit passed, upward;
        logic [7:0] carry_read, status;
        for (int corner = 0; corner < 3; corner++)
            for (int frequency = 0; frequency < 3; frequency++)
                for (int direction = 0; direction < 2; direction++) begin
                    upward = direction == 1;
                    lock_at_point(corner, frequency, 1, passed);
                    if (!passed) begin
                        failed++;
                        continue;
                    end
                    if (written) write_reg(ADDR_CARRY, 8'd25);
                    read_reg(ADDR_CARRY, carry_read);
                    read_reg(ADDR_STATUS, status);
                    period_off = period_off_updates;
                    restarts = search_restarts;
                    carries = 0;
                    last_coarse = coarse_now();
                    for (int k = 0; k < 6000 && carries < 2; k++) begin
                        phase_ps += upward ? -0.5 : 0.5;
                        @(negedge clk);
                        if (coarse_now() != last_coarse) carries++;
                        last_coarse = coarse_now();
                    end
                    wait_lock(LOCK_UPDATES, $realtime, run_lock_ns);
                    observe(24);
                    runs++;
                    if (carries < 2 || search_restarts != restarts || lock_low != 0 || !at_period()
                        || period_off_updates != period_off) begin
                        failed++;
                        note($sformatf("%s %s, CARRY %0d (measured %0d) against %.2f: %0d carries, restarts %0d, LOCK low %0d, error %.1f ps, %0d updates with LOCK away from 2T",
                             point_name(corner, frequency), upward ? "up" : "down", carry_read[5:0], status[7],
                             carry_true(), carries,
                             search_restarts - restarts, lock_low, error_ps(), period_off_updates - period_off));
                    end
                end
        report(name, failed == 0, $sformatf("%0d drifts, %0d failed", runs, failed));
    endtask

    // ------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------

    task automatic expect_reg(input logic [2:0] address, input logic [7:0] value, input string what,
                              inout int failed);
        logic [7:0] data;
        read_reg(address, data);
        if (data !== value) begin
            failed++;
            note($sformatf("%s: read %02h, expected %02h", what, data, value));
        end
    endtask

    task automatic case_registers();
        int failed = 0, lock_coarse, lock_fine;
        logic [7:0] carry_read, data;
        bit passed;
        string why;
        real lock_ns;
        lock_tt(27, 20.5, 0, passed, why);
        if (!passed) begin
            report("registers", 1'b0, $sformatf("no lock to start from: %s", why));
            return;
        end

        // reset values and status while locked
        expect_reg(ADDR_CTRL, 8'h05, "CTRL after reset", failed);
        expect_reg(ADDR_STATUS, {1'b1, 3'(STATE_TRACK), 4'b0001}, "STATUS locked", failed);
        expect_reg(ADDR_COARSE, 8'(coarse_now()), "COARSE", failed);
        expect_reg(ADDR_FINE, 8'(fine), "FINE", failed);
        read_reg(ADDR_CARRY, carry_read);
        if (carry_read - carry_true() > 1.0 || carry_true() - carry_read > 1.0) begin
            failed++;
            note($sformatf("CARRY %0d against %.2f", carry_read, carry_true()));
        end
        for (int address = 5; address < 8; address++)
            expect_reg(3'(address), 8'h00, $sformatf("address %0d", address), failed);

        // CARRY written and read back, marked as not measured
        write_reg(ADDR_CARRY, 8'd30);
        expect_reg(ADDR_CARRY, 8'd30, "CARRY written", failed);
        expect_reg(ADDR_STATUS, {1'b0, 3'(STATE_TRACK), 4'b0001}, "STATUS after a CARRY write", failed);
        write_reg(ADDR_CARRY, carry_read);
        expect_reg(ADDR_CARRY, carry_read, "CARRY restored", failed);

        // code and status writes outside standby are ignored
        lock_coarse = coarse_now();
        write_reg(ADDR_COARSE, 8'(lock_coarse + 10));
        write_reg(ADDR_STATUS, 8'h00);
        write_reg(ADDR_FINE, 8'd0);
        updates(3);
        if (coarse_now() > lock_coarse + 1 || coarse_now() < lock_coarse - 1 || !lock) begin
            failed++;
            note("a code write outside standby moved the codes");
        end

        // CTRL standby bit, writes walked to in standby, read back
        write_reg(ADDR_CTRL, 8'h07);
        expect_reg(ADDR_CTRL, 8'h07, "CTRL standby", failed);
        lock_coarse = coarse_now();
        lock_fine = fine;
        write_reg(ADDR_COARSE, 8'(lock_coarse + 1));
        write_reg(ADDR_FINE, 8'(lock_fine - 5));
        updates(8);
        expect_reg(ADDR_COARSE, 8'(lock_coarse + 1), "COARSE walked", failed);
        expect_reg(ADDR_FINE, 8'(lock_fine - 5), "FINE walked", failed);
        expect_reg(ADDR_STATUS, {1'b0, 3'(STATE_TRACK), 4'b1000}, "STATUS in standby", failed);
        release_ctrl();
        expect_reg(ADDR_CTRL, 8'h05, "CTRL released", failed);
        wait_lock(LOCK_UPDATES, release_ns, lock_ns);
        observe(16);
        if (lock_ns < 0.0 || !at_period()) begin
            failed++;
            note("no relock after the walked write");
        end

        // gear off: an enable restart acquires in 1-LSB steps
        write_reg(ADDR_CTRL, 8'h01);
        expect_reg(ADDR_CTRL, 8'h01, "CTRL gear off", failed);
        write_reg(ADDR_CTRL, 8'h00);
        expect_reg(ADDR_CTRL, 8'h00, "CTRL disabled", failed);
        updates(1);
        read_reg(ADDR_STATUS, data);
        if (data[6:4] != 3'd0 || lock) begin
            failed++;
            note($sformatf("disabled: state %0d, LOCK %0d", data[6:4], lock));
        end
        write_reg(ADDR_CTRL, 8'h01);
        wait_lock(3 * LOCK_UPDATES, $realtime, lock_ns);
        observe(16);
        read_reg(ADDR_CARRY, data);
        if (lock_ns < 0.0 || !at_period() || data - carry_true() > 1.0 || carry_true() - data > 1.0) begin
            failed++;
            note($sformatf("gear off: lock %.0f ns, CARRY %0d", lock_ns, data));
        end
        write_reg(ADDR_CTRL, 8'h05);
        report("registers", failed == 0, $sformatf("%0d checks failed, gear-off lock %.2f us", failed, lock_ns / 1000.0));
    endtask

    // every update of every case with LOCK high, held to 2T
    task automatic case_lock_at_period();
        report("lock_at_period", period_off_updates == 0,
               $sformatf("%0d updates with LOCK high more than T/4 from a round trip of 2T", period_off_updates));
    endtask

    // ------------------------------------------------------------------
    // Switching activity at lock
    // ------------------------------------------------------------------

    // +activity=FILE runs no case. It locks at tt with the crossing half a
    // fine step above the code given by +activity_coarse and
    // +activity_fine, then writes a VCD of the controller over
    // ACTIVITY_UPDATES updates of tracking, from one falling clock edge to
    // another, so the dump spans exactly that many clock periods.
    localparam int ACTIVITY_UPDATES = 200;

    task automatic dump_activity(input string file);
        int  coarse_code, fine_code;
        real start_ns;
        bit  passed;
        string why;
        if (!$value$plusargs("activity_coarse=%d", coarse_code) || !$value$plusargs("activity_fine=%d", fine_code))
            $fatal(1, "logic_tb: +activity needs +activity_coarse and +activity_fine");
        lock_tt(coarse_code, fine_code + 0.5, 0, passed, why);
        if (!passed)
            $fatal(1, "logic_tb: no lock for the activity dump: %s", why);
        @(negedge clk);
        start_ns = $realtime;
        $dumpfile(file);
        $dumpvars(0, controller);
        observe(ACTIVITY_UPDATES);
        if (lock_low != 0 || lol_high != 0 || fail_high != 0 || search_high != 0)
            $fatal(1, "logic_tb: the activity dump left lock (lock low %0d, lol %0d, cal_fail %0d, search %0d)",
                   lock_low, lol_high, fail_high, search_high);
        $dumpflush;
        $display("activity_updates = %0d", ACTIVITY_UPDATES);
        $display("activity_start_ns = %.1f", start_ns);
        $display("activity_end_ns = %.1f", $realtime);
        $display("activity_coarse = %0d", coarse_now());
        $display("activity_dither_lsb = %.1f", dither_lsb());
    endtask

    // ------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------

    initial begin
        string activity_file;
        if ($value$plusargs("activity=%s", activity_file)) begin
            dump_activity(activity_file);
            $finish;
        end
        read_lock_points();
        case_reset();
        case_reset_sweep();
        case_lock_positions();
        case_search_wrong_decision();
        case_burst(STATE_COARSE, "burst_coarse");
        case_burst(STATE_FINE, "burst_fine");
        case_calibration_step();
        case_calibration_burst();
        case_crossing_63();
        case_latency(0);
        case_latency(1);
        case_latency(2);
        case_release_before_search();
        case_cal_fail();
        case_carry_sweep(0);
        case_carry_sweep(2);
        case_relock_carry();
        case_forced_carry();
        case_carry_kept();
        case_carry_bounds();
        case_code_saturation();
        case_narrow_range_carry();
        case_enable_in_standby();
        case_far_writes();
        case_release_fine_move();
        case_lol();
        case_registers();
        case_search_burst();
        case_standby_walk();
        case_walk_after_lol();
        case_stuck_decision();
        case_drift_carry();
        case_lol_quiet();
        case_carry_relock_codes();
        case_calibration_ends();
        case_release_guard_points();
        case_walk_guard_points();
        case_carry_relock_points();
        case_calibration_ends_points();
        drift_points(1'b0, "drift_carry_points");
        drift_points(1'b1, "drift_written_carry_points");
        case_lock_at_period();
        $display("cases = %0d", cases);
        $display("lock_time_worst_us = %.3f", worst_lock_ns / 1000.0);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
