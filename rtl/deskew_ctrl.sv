// ------------------------------------------------------------------
// deskew_ctrl.sv: search, acquire, calibrate and track controller
// ------------------------------------------------------------------

`timescale 1ns/1ps

module deskew_ctrl #(
    parameter int SEARCH_LATENCY = 1,
    parameter int CARRY_NOMINAL  = 25
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       standby,
    input  logic       up,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    output logic [5:0] coarse_sel,
    output logic [5:0] fine,
    output logic       search,
    output logic       lock,
    output logic       lol,
    output logic       cal_fail
);

    // ------------------------------------------------------------------
    // Encodings and limits
    // ------------------------------------------------------------------

    localparam logic [2:0] STATE_IDLE      = 3'd0;
    localparam logic [2:0] STATE_SEARCH    = 3'd1;
    localparam logic [2:0] STATE_COARSE    = 3'd2;
    localparam logic [2:0] STATE_FINE      = 3'd3;
    localparam logic [2:0] STATE_TRACK     = 3'd4;
    localparam logic [2:0] STATE_FAIL      = 3'd5;
    localparam logic [2:0] STATE_CALIBRATE = 3'd6;
    localparam logic [2:0] STATE_VERIFY    = 3'd7;

    localparam logic [2:0] ADDR_CTRL       = 3'd0;
    localparam logic [2:0] ADDR_STATUS     = 3'd1;
    localparam logic [2:0] ADDR_COARSE     = 3'd2;
    localparam logic [2:0] ADDR_FINE       = 3'd3;
    localparam logic [2:0] ADDR_CARRY      = 3'd4;

    localparam logic [5:0] CODE_MAX        = 6'd63;
    localparam logic [5:0] FINE_MID        = 6'd32;
    localparam logic [1:0] FLUSH_DECISIONS = 2'd2;
    localparam logic [2:0] WINDOW_SPAN_MAX = 3'd5;
    localparam logic [3:0] LOCK_UPDATES    = 4'd8;
    localparam logic [1:0] LOCK_CHANGES    = 2'd2;
    localparam logic [4:0] LOL_RUN         = 5'd8;
    localparam logic [1:0] END_PUSHES      = 2'd3;
    localparam logic [7:0] CARRY_MIN       = 8'd16;
    localparam logic [7:0] CARRY_MAX       = 8'd53;
    localparam logic [5:0] CHECK_BELOW     = 6'd4;

    // A carry with CARRY unmeasured or estimated counts as a whole coarse
    // step in the walk.
    localparam logic signed [7:0] WALK_CARRY  = 8'sd16;

    // A walk after a carry that meets no turn within this many LSB ends the
    // correction, 16 while locked and 48 otherwise.
    localparam logic signed [7:0] CORRECT_LOCKED = 8'sd16;
    localparam logic signed [7:0] CORRECT_LIMIT  = 8'sd48;

    // Band of the coarse acquisition around the last code that read 1 in
    // the search. At fine 32 the acquisition settles 0 to 2 codes above it
    // for a marker delay of 3.7 single-leg steps (model bench at all three
    // corners, working tree of 2026-12-21) up to 5, and fine ranges of 1.2
    // to 3.15 steps. Two codes below still hold a marker delay of 0. The
    // alias one period off lies 14 or more codes away.
    localparam logic [6:0] BAND_BELOW      = 7'd2;
    localparam logic [6:0] BAND_ABOVE      = 7'd2;

    // The acquisitions run on codes that may pass the ends of the range by
    // the decisions still in flight. The legs see the clamped code, which
    // reads the same as every virtual code beyond it.
    localparam logic signed [7:0] COARSE_FLOOR   = -8'sd4;
    localparam logic signed [7:0] COARSE_CEILING = 8'sd67;
    localparam logic        [6:0] REACH_SLOW_MAX = 7'd66;

    // ------------------------------------------------------------------
    // Reset and standby synchronisers
    // ------------------------------------------------------------------

    logic [1:0] reset_sync;
    logic       reset_n;
    logic       standby_meta, standby_synced;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {standby_synced, standby_meta} <= 2'b00;
        else        {standby_synced, standby_meta} <= {standby_meta, standby};

    // ------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------

    // control and calibration registers
    logic              ctrl_enable,     ctrl_enable_next;
    logic              ctrl_standby,    ctrl_standby_next;
    logic              ctrl_gear,       ctrl_gear_next;
    logic [5:0]        carry,           carry_next;
    logic              carry_measured,  carry_measured_next;
    logic              carry_estimated, carry_estimated_next;

    // sequencer
    logic [2:0]        state,           state_next;
    logic              held,            hold_next;
    logic              search_done,     search_done_next;
    logic [1:0]        flush,           flush_next;
    logic [1:0]        settle,          settle_next;

    // crossing read again before the search ends
    logic              confirming,      confirming_next;
    logic              confirm_high,    confirm_high_next;
    logic              zero_above,      zero_above_next;
    logic [5:0]        crossing,        crossing_next;

    // codes
    logic [5:0]        coarse,          coarse_next;
    logic [5:0]                         fine_next;
    logic [5:0]                         coarse_sel_next;
    logic [5:0]        coarse_target,   coarse_target_next;
    logic [5:0]        fine_target,     fine_target_next;
    logic [5:0]        anchor_coarse,   anchor_coarse_next;
    logic [5:0]        anchor_fine,     anchor_fine_next;

    // codes written during the search, newest first
    logic [SEARCH_LATENCY-1:0][5:0] written, written_next;

    // coarse acquisition
    logic signed [7:0] coarse_virtual,  coarse_virtual_next;
    logic signed [7:0] turn_code,       turn_code_next;
    logic              direction,       direction_next;
    logic              direction_valid, direction_valid_next;
    logic              turned,          turned_next;
    logic [1:0]        latency,         latency_next;

    // fine approaches of acquisition and calibration
    logic [6:0]        reach,           reach_next;
    logic [6:0]        reach_first,     reach_first_next;
    logic              approach_slow,   approach_slow_next;
    logic              approach_first,  approach_first_next;
    logic              calibrate_up,    calibrate_up_next;
    logic              fine_carried,    fine_carried_next;
    logic              carried_up,      carried_up_next;
    logic              retried,         retried_next;
    logic [1:0]        verify_read,     verify_read_next;

    // lock detector
    logic [2:0]        window_position, window_position_next;
    logic [2:0]        window_span,     window_span_next;
    logic [3:0]        window_count,    window_count_next;
    logic [1:0]        sign_changes,    sign_changes_next;
    logic              last_up,         last_up_next;
    logic              last_valid,      last_valid_next;
    logic [4:0]        run_length,      run_length_next;
    logic [1:0]        end_pushes,      end_pushes_next;

    // marker check, walk guard and carry correction
    logic              marker_checked,  marker_checked_next;
    logic              checking,        checking_next;
    logic              correcting,      correcting_next;
    logic signed [7:0] walk,            walk_next;

    // flags
    logic              lock_next;
    logic              lol_next;
    logic              cal_fail_next;

    // The search flag is held inverted so that its flop resets to 0. In the
    // ss_n40C_1v60 Liberty the kit's set flops rise about 0.6 ns later than
    // its reset flops, which the code bus cannot afford.
    logic              not_search,      not_search_next;

    assign search = !not_search;

    // every next value, as one vector for the decision select
    `define DESKEW_CTRL_NEXT { \
        ctrl_enable_next, ctrl_standby_next, ctrl_gear_next, carry_next, carry_measured_next, \
        carry_estimated_next, state_next, hold_next, search_done_next, flush_next, settle_next, \
        not_search_next, confirming_next, confirm_high_next, zero_above_next, crossing_next, \
        coarse_next, coarse_sel_next, fine_next, coarse_target_next, fine_target_next, \
        anchor_coarse_next, anchor_fine_next, written_next, coarse_virtual_next, \
        turn_code_next, direction_next, direction_valid_next, turned_next, latency_next, \
        reach_next, reach_first_next, approach_slow_next, approach_first_next, \
        calibrate_up_next, fine_carried_next, carried_up_next, retried_next, verify_read_next, \
        window_position_next, window_span_next, window_count_next, \
        sign_changes_next, last_up_next, last_valid_next, run_length_next, end_pushes_next, \
        marker_checked_next, checking_next, correcting_next, walk_next, \
        lock_next, lol_next, cal_fail_next}

    localparam int NEXT_WIDTH = $bits(`DESKEW_CTRL_NEXT);

    // ------------------------------------------------------------------
    // Code steps
    // ------------------------------------------------------------------

    function automatic logic [5:0] toward(input logic [5:0] code, input logic [5:0] target);
        if (code < target)      return code + 6'd1;
        else if (code > target) return code - 6'd1;
        else                    return code;
    endfunction

    function automatic logic [5:0] clamp(input logic [6:0] value);
        return (value > 7'd63) ? CODE_MAX : 6'(value);
    endfunction

    function automatic logic [5:0] clamp_signed(input logic signed [7:0] value);
        if (value < 8'sd0)       return 6'd0;
        else if (value > 8'sd63) return CODE_MAX;
        else                     return 6'(value);
    endfunction

    function automatic logic [5:0] carry_bounded(input logic signed [7:0] value);
        if (value < $signed(CARRY_MIN))      return 6'(CARRY_MIN);
        else if (value > $signed(CARRY_MAX)) return 6'(CARRY_MAX);
        else                                 return 6'(value);
    endfunction

    // ------------------------------------------------------------------
    // Release and walk guards
    // ------------------------------------------------------------------

    // The bound is one eighth of the anchor's coarse code, and at least one
    // step. Each leg is about one period at the anchor, so the bound stays
    // under a quarter period of round trip at any reference frequency,
    // which tracking pulls back to the same crossing. The fine move counts
    // 16 LSB to a step whatever CARRY holds, because a written CARRY can be
    // anything the bound allows. The walk guard takes 16 LSB for each step.
    logic [2:0]        guard_steps;
    logic signed [7:0] walk_limit;
    logic [5:0]        coarse_moved, fine_moved;
    logic [6:0]        release_distance;
    logic              release_far;
    logic signed [7:0] release_walk;

    always_comb begin
        guard_steps      = (anchor_coarse < 6'd8) ? 3'd1 : 3'(anchor_coarse >> 3);
        walk_limit       = $signed({1'b0, guard_steps, 4'd0});
        coarse_moved     = (coarse > anchor_coarse) ? coarse - anchor_coarse : anchor_coarse - coarse;
        fine_moved       = (fine > anchor_fine) ? fine - anchor_fine : anchor_fine - fine;
        release_distance = {1'b0, coarse_moved} + 7'((7'(fine_moved) + 7'd15) >> 4);
        release_far      = release_distance > {4'd0, guard_steps};

        // Tracking after a release starts its walk from the codes' move,
        // counted as the guard counts it, so that a write within the bound
        // walks back within the walk guard's bound for CARRY up to 31.
        release_walk     = 8'(($signed({2'b00, coarse}) - $signed({2'b00, anchor_coarse})) * 16)
                         + ($signed({2'b00, fine}) - $signed({2'b00, anchor_fine}));
    end

    // ------------------------------------------------------------------
    // Register port
    // ------------------------------------------------------------------

    logic [5:0]        tested, write_code, write_carry_code;
    logic              verify_above;
    logic signed [7:0] carry_walk;
    logic              write_ctrl, write_coarse, write_fine, write_carry;

    // writes saturate
    assign tested           = written[SEARCH_LATENCY-1];
    assign verify_above     = verify_read[0];
    assign carry_walk       = {reach[6], reach};
    assign write_code       = (reg_wdata > 8'd63) ? CODE_MAX : reg_wdata[5:0];
    assign write_carry_code = (reg_wdata < CARRY_MIN) ? 6'(CARRY_MIN)
                            : (reg_wdata > CARRY_MAX) ? 6'(CARRY_MAX) : reg_wdata[5:0];
    assign write_ctrl       = reg_we && reg_addr == ADDR_CTRL;
    assign write_coarse     = reg_we && reg_addr == ADDR_COARSE;
    assign write_fine       = reg_we && reg_addr == ADDR_FINE;
    assign write_carry      = reg_we && reg_addr == ADDR_CARRY;

    // ------------------------------------------------------------------
    // Next state for each decision
    // ------------------------------------------------------------------

    // The decision is used as sampled, with no synchroniser. It is latched
    // once an update outside the controller and reaches the port 2.1 to
    // 2.4 ns before the clk edge that reads it, which leaves too little
    // time for the sequencer behind it. The whole next state is therefore
    // evaluated for both decisions, and the decision selects one of the two
    // just ahead of the registers. Each branch holds its own copy of every
    // next value under the module's name for it.
    for (genvar value = 0; value < 2; value++) begin : branch

        localparam logic decision = 1'(value);

        // control and calibration registers
        logic              ctrl_enable_next;
        logic              ctrl_standby_next;
        logic              ctrl_gear_next;
        logic [5:0]        carry_next;
        logic              carry_measured_next;
        logic              carry_estimated_next;

        // sequencer
        logic [2:0]        state_next;
        logic              hold_next;
        logic              search_done_next;
        logic [1:0]        flush_next;
        logic [1:0]        settle_next;
        logic              not_search_next;

        // crossing read again before the search ends
        logic              confirming_next;
        logic              confirm_high_next;
        logic              zero_above_next;
        logic [5:0]        crossing_next;

        // codes
        logic [5:0]        coarse_next;
        logic [5:0]        coarse_sel_next;
        logic [5:0]        fine_next;
        logic [5:0]        coarse_target_next;
        logic [5:0]        fine_target_next;
        logic [5:0]        anchor_coarse_next;
        logic [5:0]        anchor_fine_next;

        // codes written during the search, newest first
        logic [SEARCH_LATENCY-1:0][5:0] written_next;

        // coarse acquisition
        logic signed [7:0] coarse_virtual_next;
        logic signed [7:0] turn_code_next;
        logic              direction_next;
        logic              direction_valid_next;
        logic              turned_next;
        logic [1:0]        latency_next;

        // fine approaches of acquisition and calibration
        logic [6:0]        reach_next;
        logic [6:0]        reach_first_next;
        logic              approach_slow_next;
        logic              approach_first_next;
        logic              calibrate_up_next;
        logic              fine_carried_next;
        logic              carried_up_next;
        logic              retried_next;
        logic [1:0]        verify_read_next;

        // lock detector
        logic [2:0]        window_position_next;
        logic [2:0]        window_span_next;
        logic [3:0]        window_count_next;
        logic [1:0]        sign_changes_next;
        logic              last_up_next;
        logic              last_valid_next;
        logic [4:0]        run_length_next;
        logic [1:0]        end_pushes_next;

        // marker check, walk guard and carry correction
        logic              marker_checked_next;
        logic              checking_next;
        logic              correcting_next;
        logic signed [7:0] walk_next;

        // flags
        logic              lock_next;
        logic              lol_next;
        logic              cal_fail_next;

        // tracking, one LSB with carries
        logic [5:0] track_coarse, track_fine;
        logic       track_end, track_carry;

        always_comb begin
            track_coarse = coarse;
            track_fine   = fine;
            track_end    = 1'b0;
            track_carry  = 1'b0;
            if (decision) begin
                if (fine != CODE_MAX) begin
                    track_fine = fine + 6'd1;
                end else if (coarse != CODE_MAX) begin
                    track_coarse = coarse + 6'd1;
                    track_fine   = clamp(7'd64 - {1'b0, carry});
                    track_carry  = 1'b1;
                end else begin
                    track_end = 1'b1;
                end
            end else begin
                if (fine != 6'd0) begin
                    track_fine = fine - 6'd1;
                end else if (coarse != 6'd0) begin
                    track_coarse = coarse - 6'd1;
                    track_fine   = (carry == 6'd0) ? 6'd0 : carry - 6'd1;
                    track_carry  = 1'b1;
                end else begin
                    track_end = 1'b1;
                end
            end
        end

        // fine approach without carries
        //
        // Steps of the gear size run until a 0, back off by the steps that the
        // decisions in flight can hide, then 1-LSB steps run until the next 0.
        // The approach ends on the code where that 0 was read, which lies the
        // same distance past the transition whatever the decision latency.
        // The back-off follows the latency seen in the coarse acquisition. If
        // that was too short, the first 1-LSB decision reads 0 and the approach
        // backs off again.
        logic [6:0] stride, backoff, backed_off, approach_reach;
        logic       approach_slow_step, approach_first_step, approach_flush;
        logic       approach_done, approach_above, approach_below;

        always_comb begin
            stride     = ctrl_gear ? 7'd4 : 7'd1;
            backoff    = stride * (7'(latency) + 7'd1);
            backed_off = (reach > backoff) ? reach - backoff : 7'd0;

            approach_reach      = reach;
            approach_slow_step  = approach_slow;
            approach_first_step = approach_first;
            approach_flush      = 1'b0;
            approach_done       = 1'b0;
            approach_above      = 1'b0;
            approach_below      = 1'b0;

            if (!approach_slow) begin
                if (decision && reach >= 7'd63 + stride * 7'd3) begin
                    approach_above = 1'b1;
                end else if (decision) begin
                    approach_reach = reach + stride;
                end else begin
                    approach_reach      = backed_off;
                    approach_slow_step  = 1'b1;
                    approach_first_step = 1'b1;
                    approach_flush      = 1'b1;
                end
            end else begin
                if (decision && reach >= REACH_SLOW_MAX) begin
                    approach_above = 1'b1;
                end else if (decision) begin
                    approach_reach      = reach + 7'd1;
                    approach_first_step = 1'b0;
                end else if (approach_first && reach == 7'd0) begin
                    approach_below = 1'b1;
                end else if (approach_first) begin
                    approach_reach = backed_off;
                    approach_flush = 1'b1;
                end else begin
                    approach_done = 1'b1;
                end
            end
        end

        // ------------------------------------------------------------------
        // Lock window
        // ------------------------------------------------------------------

        // A tracking step, carry or not, moves coarse * CARRY + fine by one LSB.
        // The window is therefore held as a position above its lowest code and a
        // span, with no multiplier.
        logic [3:0] position_moved, span_moved;
        logic       window_broken;
        logic       decision_changed;
        logic [4:0] run_moved;

        always_comb begin
            position_moved = {1'b0, window_position};
            span_moved     = {1'b0, window_span};
            if (!track_end && decision) begin
                position_moved = window_position + 4'd1;
                if (position_moved > span_moved) span_moved = position_moved;
            end else if (!track_end) begin
                if (window_position == 3'd0) span_moved     = window_span + 4'd1;
                else                         position_moved = window_position - 4'd1;
            end
            window_broken = span_moved > {1'b0, WINDOW_SPAN_MAX};

            decision_changed = last_valid && (decision != last_up);
            if (last_valid && !decision_changed)
                run_moved = (run_length == 5'd31) ? run_length : run_length + 5'd1;
            else
                run_moved = 5'd1;
        end

        // ------------------------------------------------------------------
        // Walk guard, LOL run and carry correction
        // ------------------------------------------------------------------

        logic signed [7:0] walk_step, walk_moved, carry_walk_moved, correct_limit, carry_fixed;
        logic signed [8:0] walk_wide;
        logic              walk_far;
        logic [4:0]        lol_run, dither_run;
        logic              correct_turn, correct_end;

        always_comb begin
            walk_step  = track_end ? 8'sd0 : (track_carry && !carry_measured) ? WALK_CARRY : 8'sd1;
            walk_wide  = decision ? 9'(walk) + 9'(walk_step) : 9'(walk) - 9'(walk_step);
            walk_moved = 8'(walk_wide);
            walk_far   = walk_wide > 9'(walk_limit) || walk_wide < -9'(walk_limit);
            lol_run    = LOL_RUN + {2'b00, latency, 1'b0};
            dither_run = 5'd2 + {2'b00, latency, 1'b0};

            // In tracking, reach holds the walk since the last carry, counted
            // positive in the carry's direction, and carried_up that direction.
            carry_walk_moved = (decision == carried_up) ? carry_walk + 8'sd1 : carry_walk - 8'sd1;
            correct_limit    = lock ? CORRECT_LOCKED : CORRECT_LIMIT;
            correct_turn     = flush == 2'd0 && decision_changed;
            correct_end      = carry_walk_moved >= correct_limit || carry_walk_moved <= -correct_limit;

            // The crossing lies L + 1/2 codes back from the turn, and the code
            // carried from lay 1/2 code short of it on average.
            if (decision == carried_up)
                carry_fixed = $signed({2'b00, carry}) - carry_walk - $signed({6'd0, latency}) - 8'sd1;
            else
                carry_fixed = $signed({2'b00, carry}) - carry_walk + $signed({6'd0, latency});
        end

        // ------------------------------------------------------------------
        // Sequencer
        // ------------------------------------------------------------------

        logic              restart_search, restart_coarse, restart_window, restart_decisions;
        logic              enter_track, retry_calibration, end_search, fail;
        logic signed [7:0] stepped;
        logic signed [8:0] turn_sum;
        logic signed [7:0] turn_span;
        logic [6:0]        carry_found;
        logic              carry_valid;

        // Calibration points as the codes of their first 0, and the codes
        // read again either side of each. The approaches end as many codes
        // past the first 0 as the decisions in flight.
        logic signed [7:0] first_edge, second_edge;
        logic [5:0]        first_below, first_above, second_below, second_above;

        always_comb begin
            first_edge   = $signed({1'b0, reach_first}) - $signed({6'd0, latency});
            second_edge  = $signed({1'b0, reach}) - $signed({6'd0, latency});
            first_below  = clamp_signed(first_edge - 8'sd2);
            first_above  = clamp_signed(first_edge + 8'sd1);
            second_below = clamp_signed(second_edge - 8'sd2);
            second_above = clamp_signed(second_edge + 8'sd1);
            carry_found  = calibrate_up ? reach_first - reach : reach - reach_first;
            carry_valid  = (calibrate_up ? reach_first > reach : reach > reach_first)
                        && carry_found >= 7'(CARRY_MIN) && carry_found <= 7'(CARRY_MAX);
        end

        always_comb begin
            // register port
            ctrl_enable_next    = ctrl_enable;
            ctrl_standby_next   = ctrl_standby;
            ctrl_gear_next      = ctrl_gear;
            carry_next          = carry;
            carry_measured_next  = carry_measured;
            carry_estimated_next = carry_estimated;
            if (write_ctrl) {ctrl_gear_next, ctrl_standby_next, ctrl_enable_next} = 3'(reg_wdata);
            if (write_carry) begin
                carry_next           = write_carry_code;
                carry_measured_next  = 1'b0;
                carry_estimated_next = 1'b0;
            end

            // Standby is taken from the CTRL bit being written. A release then acts
            // on the edge that registers the write, which a bench can repeat cycle
            // for cycle.
            hold_next = standby_synced | ctrl_standby_next;

            state_next           = state;
            search_done_next     = search_done;
            flush_next           = flush;
            settle_next          = settle;
            confirming_next      = confirming;
            confirm_high_next    = confirm_high;
            zero_above_next      = zero_above;
            crossing_next        = crossing;
            coarse_next          = coarse;
            fine_next            = fine;
            coarse_target_next   = coarse_target;
            fine_target_next     = fine_target;
            anchor_coarse_next   = anchor_coarse;
            anchor_fine_next     = anchor_fine;
            written_next         = written;
            coarse_virtual_next  = coarse_virtual;
            turn_code_next       = turn_code;
            direction_next       = direction;
            direction_valid_next = direction_valid;
            turned_next          = turned;
            latency_next         = latency;
            reach_next           = reach;
            reach_first_next     = reach_first;
            approach_slow_next   = approach_slow;
            approach_first_next  = approach_first;
            calibrate_up_next    = calibrate_up;
            fine_carried_next    = fine_carried;
            carried_up_next      = carried_up;
            retried_next         = retried;
            verify_read_next     = verify_read;
            window_position_next = window_position;
            window_span_next     = window_span;
            window_count_next    = window_count;
            sign_changes_next    = sign_changes;
            last_up_next         = last_up;
            last_valid_next      = last_valid;
            run_length_next      = run_length;
            end_pushes_next      = end_pushes;
            marker_checked_next  = marker_checked;
            checking_next        = checking;
            correcting_next      = correcting;
            walk_next            = walk;
            lock_next            = lock;
            lol_next             = lol;
            cal_fail_next        = cal_fail;
            restart_search       = 1'b0;
            restart_coarse       = 1'b0;
            restart_window       = 1'b0;
            restart_decisions    = 1'b0;
            enter_track          = 1'b0;
            retry_calibration    = 1'b0;
            end_search           = 1'b0;
            fail                 = 1'b0;
            stepped              = coarse_virtual;
            turn_sum             = '0;
            turn_span            = '0;

            // Standby comes first, so that nothing written to CTRL moves the held
            // codes until the release.
            if (held && hold_next) begin
                coarse_next = toward(coarse, coarse_target);
                fine_next   = toward(fine, fine_target);
                lock_next   = 1'b0;
                if (write_coarse && state != STATE_FAIL) coarse_target_next = write_code;
                if (write_fine && state != STATE_FAIL)   fine_target_next   = write_code;

            // standby entry, where a marker check cut short leaves the search to run again
            end else if (hold_next) begin
                lock_next = 1'b0;
                if (checking) search_done_next = 1'b0;

            // Release. Resuming an unfinished search, or tracking from codes that
            // were moved far from the last lock, could lock the loop one
            // reference period off, so both restart the search.
            end else if (held) begin
                if (!ctrl_enable) begin
                    state_next = STATE_IDLE;
                end else if (state == STATE_FAIL) begin
                    coarse_next = 6'd0;
                    fine_next   = 6'd0;
                end else if (state == STATE_IDLE) begin
                    restart_search = 1'b1;
                    lol_next       = 1'b0;
                    cal_fail_next  = 1'b0;
                end else if (!search_done || release_far) begin
                    restart_search = 1'b1;
                end else if (state == STATE_TRACK) begin
                    restart_window    = 1'b1;
                    restart_decisions = 1'b1;
                    walk_next         = release_walk;
                end else begin
                    restart_coarse = 1'b1;
                end

            end else if (!ctrl_enable) begin
                state_next = STATE_IDLE;
                lock_next  = 1'b0;

            end else if (state == STATE_IDLE) begin
                restart_search = 1'b1;
                lol_next       = 1'b0;
                cal_fail_next  = 1'b0;

            end else begin
                case (state)

                    // coarse search on the marker
                    STATE_SEARCH: begin
                        fine_next = 6'd0;
                        if (flush != 2'd0) begin
                            flush_next = flush - 2'd1;
                        end else if (confirming) begin
                            flush_next = FLUSH_DECISIONS;
                            if (confirm_high && !decision) begin
                                // a 0 at code 0 is a line too long
                                if (coarse == 6'd0) begin
                                    fail = 1'b1;
                                end else begin
                                    coarse_next = coarse - 6'd1;
                                    end_search  = 1'b1;
                                end
                            end else if (confirm_high) begin
                                // the 0 was wrong, the search goes on above
                                if (coarse == CODE_MAX) begin
                                    fail = 1'b1;
                                end else begin
                                    coarse_next     = coarse + 6'd1;
                                    confirming_next = 1'b0;
                                    settle_next     = 2'd0;
                                    for (int k = 0; k < SEARCH_LATENCY; k++)
                                        written_next[k] = coarse_next;
                                end
                            end else if (decision && zero_above) begin
                                end_search = 1'b1;
                            end else if (decision) begin
                                coarse_next       = coarse + 6'd1;
                                confirm_high_next = 1'b1;
                            end else if (coarse == 6'd0) begin
                                fail = 1'b1;
                            end else begin
                                coarse_next     = coarse - 6'd1;
                                zero_above_next = 1'b1;
                            end
                        end else if (!decision) begin
                            // Read the last 1 and the first 0 again, each on a
                            // held code. A 0 read again walks down, so that
                            // decisions in flight longer than the search
                            // expects still end on the crossing.
                            confirming_next   = 1'b1;
                            confirm_high_next = tested == 6'd0;
                            zero_above_next   = 1'b0;
                            coarse_next       = (tested == 6'd0) ? 6'd0 : tested - 6'd1;
                            flush_next        = FLUSH_DECISIONS;
                        end else if (tested == CODE_MAX) begin
                            // decisions still in flight may yet read 0
                            if (settle == FLUSH_DECISIONS) fail = 1'b1;
                            else                           settle_next = settle + 2'd1;
                        end else begin
                            if (coarse != CODE_MAX) coarse_next = coarse + 6'd1;
                            for (int k = SEARCH_LATENCY - 1; k > 0; k--)
                                written_next[k] = written[k-1];
                            written_next[0] = coarse_next;
                        end
                        if (end_search) begin
                            confirming_next    = 1'b0;
                            crossing_next      = coarse_next;
                            anchor_coarse_next = coarse_next;
                            anchor_fine_next   = FINE_MID;
                            search_done_next   = 1'b1;
                            restart_coarse     = 1'b1;
                        end
                    end

                    // Coarse acquire on REF at the middle fine code. The code runs
                    // to the first turn of the decision and back to the second. The
                    // turning codes lie the same distance either side of the
                    // transition, so their mean is the last code that reads 1.
                    STATE_COARSE: begin
                        if (flush != 2'd0) begin
                            flush_next = flush - 2'd1;
                        end else if (!direction_valid || decision == direction) begin
                            direction_next       = direction_valid ? direction : decision;
                            direction_valid_next = 1'b1;
                            stepped = direction_next ? coarse_virtual + 8'sd1 : coarse_virtual - 8'sd1;
                            if (stepped > COARSE_CEILING || stepped < COARSE_FLOOR) begin
                                coarse_next = clamp_signed(coarse_virtual);
                                state_next  = STATE_FINE;
                            end else begin
                                coarse_virtual_next = stepped;
                                coarse_next         = clamp_signed(stepped);
                            end
                        end else if (!turned) begin
                            turned_next         = 1'b1;
                            turn_code_next      = coarse_virtual;
                            direction_next      = !direction;
                            coarse_virtual_next = direction ? coarse_virtual - 8'sd1 : coarse_virtual + 8'sd1;
                            coarse_next         = clamp_signed(coarse_virtual_next);
                        end else begin
                            // the turning codes lie 2 * latency + 1 apart
                            turn_sum     = 9'(turn_code) + 9'(coarse_virtual);
                            turn_span    = direction ? coarse_virtual - turn_code : turn_code - coarse_virtual;
                            coarse_next  = clamp_signed(8'(turn_sum >>> 1));
                            latency_next = (turn_span > 8'sd5) ? FLUSH_DECISIONS : 2'(turn_span >>> 1);
                            state_next   = STATE_FINE;
                        end
                        if (state_next == STATE_FINE) begin
                            reach_next          = {1'b0, FINE_MID};
                            fine_next           = FINE_MID;
                            approach_slow_next  = 1'b0;
                            approach_first_next = 1'b0;
                            flush_next          = FLUSH_DECISIONS;
                            anchor_coarse_next  = coarse_next;
                            anchor_fine_next    = FINE_MID;
                            // settled away from the confirmed crossing, as a
                            // burst of equal decisions can leave it
                            if ({1'b0, coarse_next} + BAND_BELOW < {1'b0, crossing}
                                || {1'b0, coarse_next} > {1'b0, crossing} + BAND_ABOVE)
                                restart_search = 1'b1;
                        end
                    end

                    // fine acquire, the first point of the carry calibration
                    STATE_FINE: begin
                        if (flush != 2'd0) begin
                            flush_next = flush - 2'd1;
                        end else begin
                            reach_next          = approach_reach;
                            approach_slow_next  = approach_slow_step;
                            approach_first_next = approach_first_step;
                            if (approach_flush) flush_next = FLUSH_DECISIONS;
                            if (approach_done) begin
                                // after a carry, back to the code carried from
                                reach_first_next  = reach;
                                calibrate_up_next = fine_carried ? !carried_up : reach >= {1'b0, FINE_MID};
                                if (calibrate_up_next ? coarse == CODE_MAX : coarse == 6'd0) begin
                                    carry_measured_next = 1'b0;
                                    enter_track         = 1'b1;
                                end else begin
                                    coarse_next         = calibrate_up_next ? coarse + 6'd1 : coarse - 6'd1;
                                    reach_next          = 7'd0;
                                    approach_slow_next  = 1'b0;
                                    approach_first_next = 1'b0;
                                    flush_next          = FLUSH_DECISIONS;
                                    state_next          = STATE_CALIBRATE;
                                end
                            end else if ((approach_above && coarse != CODE_MAX || approach_below && coarse != 6'd0)
                                         && !fine_carried) begin
                                // no transition in the fine range, one carry to the next coarse code
                                fine_carried_next   = 1'b1;
                                carried_up_next     = approach_above;
                                coarse_next         = approach_above ? coarse + 6'd1 : coarse - 6'd1;
                                reach_next          = 7'd0;
                                approach_slow_next  = 1'b0;
                                approach_first_next = 1'b0;
                                flush_next          = FLUSH_DECISIONS;
                            end else if (approach_above || approach_below) begin
                                carry_measured_next = 1'b0;
                                enter_track         = 1'b1;
                            end
                        end
                        fine_next = clamp(reach_next);
                    end

                    // second point of the carry calibration, one coarse step away
                    STATE_CALIBRATE: begin
                        if (flush != 2'd0) begin
                            flush_next = flush - 2'd1;
                        end else begin
                            reach_next          = approach_reach;
                            approach_slow_next  = approach_slow_step;
                            approach_first_next = approach_first_step;
                            if (approach_flush) flush_next = FLUSH_DECISIONS;
                            if (approach_done && carry_valid) begin
                                reach_next       = reach;
                                verify_read_next = 2'd0;
                                flush_next       = latency;
                                state_next       = STATE_VERIFY;
                            end else if (approach_done) begin
                                retry_calibration = 1'b1;
                            end else if (approach_above || approach_below) begin
                                // No transition at this coarse code, back to the
                                // first point. On the code that the fine
                                // acquisition carried from, the first point
                                // bounds CARRY from below, which is taken as an
                                // estimate.
                                coarse_next         = calibrate_up ? coarse - 6'd1 : coarse + 6'd1;
                                reach_next          = reach_first;
                                carry_measured_next = 1'b0;
                                if (fine_carried) begin
                                    carry_next           = carried_up ? carry_bounded(8'sd64 - first_edge)
                                                                      : carry_bounded(first_edge);
                                    carry_estimated_next = 1'b1;
                                end
                                enter_track = 1'b1;
                            end
                        end
                        if (state_next != STATE_VERIFY) fine_next = clamp(reach_next);
                        else                            fine_next = second_below;
                    end

                    // Both transitions read again, below and above each, before
                    // CARRY is taken. A step or a burst of equal decisions during
                    // the calibration shows here as a read on the wrong side. Each
                    // read waits out the decisions in flight that the coarse
                    // acquisition measured. Tracking starts at the first point.
                    STATE_VERIFY: begin
                        if (flush != 2'd0) begin
                            flush_next = flush - 2'd1;
                        end else if (decision == verify_above) begin
                            retry_calibration = 1'b1;
                        end else if (verify_read == 2'd3) begin
                            carry_next           = 6'(carry_found);
                            carry_measured_next  = 1'b1;
                            carry_estimated_next = 1'b0;
                            reach_next           = reach_first;
                            enter_track          = 1'b1;
                        end else begin
                            verify_read_next = verify_read + 2'd1;
                            flush_next       = latency;
                            case (verify_read)
                                2'd0: fine_next = second_above;
                                2'd1: begin
                                    coarse_next = calibrate_up ? coarse - 6'd1 : coarse + 6'd1;
                                    fine_next   = first_below;
                                end
                                default: fine_next = first_above;
                            endcase
                        end
                    end

                    // Marker check before the first LOCK after a search. The
                    // codes hold the tracked code with the marker on the line,
                    // which must read past 2T, then four coarse codes lower,
                    // which must read short of it. Each read waits out the
                    // decisions in flight, as the search's confirmation does.
                    // LOCK rises with the second read, and tracking resumes
                    // once the marker's decisions have passed.
                    STATE_TRACK: if (checking) begin
                        if (flush != 2'd0) begin
                            flush_next = flush - 2'd1;
                        end else if (verify_read == 2'd2) begin
                            checking_next     = 1'b0;
                            restart_decisions = 1'b1;
                        end else if (decision != verify_above) begin
                            restart_search = 1'b1;
                        end else if (!verify_above) begin
                            verify_read_next = 2'd1;
                            flush_next       = FLUSH_DECISIONS;
                            coarse_next      = (anchor_coarse < CHECK_BELOW) ? 6'd0 : anchor_coarse - CHECK_BELOW;
                        end else begin
                            verify_read_next    = 2'd2;
                            flush_next          = FLUSH_DECISIONS;
                            coarse_next         = anchor_coarse;
                            marker_checked_next = 1'b1;
                            lock_next           = 1'b1;
                            lol_next            = 1'b0;
                        end

                    // tracking and lock detection
                    end else begin
                        coarse_next     = track_coarse;
                        fine_next       = track_fine;
                        last_up_next    = decision;
                        last_valid_next = 1'b1;
                        run_length_next = run_moved;
                        walk_next       = walk_moved;
                        end_pushes_next = !track_end ? 2'd0 :
                                          (end_pushes == END_PUSHES) ? end_pushes : end_pushes + 2'd1;

                        // The walk from a carry taken in lock, within a run no
                        // longer than the dither's, to its first turn corrects
                        // CARRY. The decisions in flight at the carry are waited
                        // out first, and LOL waits for the turn.
                        if (track_carry) begin
                            correcting_next = lock && run_moved <= dither_run;
                            carried_up_next = decision;
                            reach_next      = 7'd0;
                            flush_next      = latency + 2'd1;
                        end else if (correcting) begin
                            reach_next = 7'(carry_walk_moved);
                            if (flush != 2'd0) flush_next = flush - 2'd1;
                            if (correct_turn) begin
                                carry_next      = carry_bounded(carry_fixed);
                                correcting_next = 1'b0;
                            end else if (correct_end) begin
                                correcting_next = 1'b0;
                            end
                        end

                        if (end_pushes_next == END_PUSHES) begin
                            // the crossing has left the code range
                            lol_next       = 1'b1;
                            lock_next      = 1'b0;
                            restart_search = 1'b1;
                        end else if (lock && !correcting && run_moved >= lol_run) begin
                            lol_next       = 1'b1;
                            lock_next      = 1'b0;
                            restart_window = 1'b1;
                        end else if (!lock && walk_far) begin
                            restart_search = 1'b1;
                        end else if (track_carry && !carry_measured) begin
                            // the carry's size is not known
                            lock_next      = 1'b0;
                            restart_window = 1'b1;
                        end else if (window_broken) begin
                            restart_window = 1'b1;
                        end else begin
                            window_position_next = 3'(position_moved);
                            window_span_next     = 3'(span_moved);
                            if (window_count != LOCK_UPDATES) window_count_next = window_count + 4'd1;
                            if (decision_changed && sign_changes != LOCK_CHANGES)
                                sign_changes_next = sign_changes + 2'd1;
                            if (window_count_next == LOCK_UPDATES && sign_changes_next == LOCK_CHANGES) begin
                                if (marker_checked) begin
                                    lock_next = 1'b1;
                                    lol_next  = 1'b0;
                                end else begin
                                    checking_next      = 1'b1;
                                    correcting_next    = 1'b0;
                                    verify_read_next   = 2'd0;
                                    flush_next         = FLUSH_DECISIONS;
                                    anchor_coarse_next = coarse_next;
                                    anchor_fine_next   = fine_next;
                                    walk_next          = 8'sd0;
                                end
                            end
                        end
                        if (lock_next) begin
                            anchor_coarse_next = coarse_next;
                            anchor_fine_next   = fine_next;
                            walk_next          = 8'sd0;
                        end
                    end

                    // failed, codes parked
                    default: begin
                        coarse_next = 6'd0;
                        fine_next   = 6'd0;
                    end

                endcase
            end

            // shared restarts
            if (fail) begin
                state_next    = STATE_FAIL;
                cal_fail_next = 1'b1;
                coarse_next   = 6'd0;
                fine_next     = 6'd0;
            end
            if (restart_search) begin
                state_next          = STATE_SEARCH;
                search_done_next    = 1'b0;
                flush_next          = FLUSH_DECISIONS;
                settle_next         = 2'd0;
                coarse_next         = 6'd0;
                fine_next           = 6'd0;
                written_next        = '0;
                confirming_next     = 1'b0;
                lock_next           = 1'b0;
                marker_checked_next = 1'b0;
                walk_next           = 8'sd0;
            end
            if (restart_coarse) begin
                state_next           = STATE_COARSE;
                flush_next           = FLUSH_DECISIONS;
                coarse_virtual_next  = $signed({2'b00, coarse_next});
                direction_valid_next = 1'b0;
                turned_next          = 1'b0;
                latency_next         = FLUSH_DECISIONS;
                fine_next            = FINE_MID;
                fine_carried_next    = 1'b0;
                retried_next         = 1'b0;
            end

            // One more calibration from the fine acquisition at the present
            // coarse code, then tracking with CARRY as it was.
            if (retry_calibration && !retried) begin
                state_next          = STATE_FINE;
                retried_next        = 1'b1;
                fine_carried_next   = 1'b0;
                reach_next          = {1'b0, FINE_MID};
                fine_next           = FINE_MID;
                approach_slow_next  = 1'b0;
                approach_first_next = 1'b0;
                flush_next          = FLUSH_DECISIONS;
            end else if (retry_calibration) begin
                reach_next          = {1'b0, fine};
                carry_measured_next = 1'b0;
                enter_track         = 1'b1;
            end
            if (enter_track) begin
                state_next         = STATE_TRACK;
                fine_next          = clamp(reach_next);
                anchor_coarse_next = coarse_next;
                anchor_fine_next   = fine_next;
                walk_next          = 8'sd0;
                restart_window     = 1'b1;
                restart_decisions  = 1'b1;
            end
            if (restart_window) begin
                window_position_next = 3'd0;
                window_span_next     = 3'd0;
                window_count_next    = 4'd0;
                sign_changes_next    = 2'd0;
            end
            if (restart_decisions) begin
                last_valid_next = 1'b0;
                run_length_next = 5'd0;
                end_pushes_next = 2'd0;
            end

            // targets follow the codes outside standby
            if (!(held && hold_next)) begin
                coarse_target_next = coarse_next;
                fine_target_next   = fine_next;
            end

            // check and correction end with tracking or at standby
            if (hold_next || state_next != STATE_TRACK) begin
                checking_next   = 1'b0;
                correcting_next = 1'b0;
            end

            // Gray select from its own flops, to keep the tap bus free of glitches
            coarse_sel_next = coarse_next ^ (coarse_next >> 1);
            not_search_next = state_next != STATE_SEARCH && !(checking_next && verify_read_next != 2'd2);
        end

        logic [NEXT_WIDTH-1:0] next;

        assign next = `DESKEW_CTRL_NEXT;

    end

    // ------------------------------------------------------------------
    // Decision select
    // ------------------------------------------------------------------

    logic [NEXT_WIDTH-1:0] next_selected;

    deskew_ctrl_select #(NEXT_WIDTH) select (
        .up     (up),
        .one    (branch[1].next),
        .zero   (branch[0].next),
        .chosen (next_selected)
    );

    assign `DESKEW_CTRL_NEXT = next_selected;

    // ------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            ctrl_enable     <= 1'b1;
            ctrl_standby    <= 1'b0;
            ctrl_gear       <= 1'b1;
            carry           <= 6'(CARRY_NOMINAL);
            carry_measured  <= 1'b0;
            carry_estimated <= 1'b0;
            state           <= STATE_SEARCH;
            held            <= 1'b0;
            search_done     <= 1'b0;
            flush           <= FLUSH_DECISIONS;
            settle          <= 2'd0;
            confirming      <= 1'b0;
            confirm_high    <= 1'b0;
            zero_above      <= 1'b0;
            crossing        <= 6'd0;
            coarse          <= 6'd0;
            fine            <= 6'd0;
            coarse_sel      <= 6'd0;
            coarse_target   <= 6'd0;
            fine_target     <= 6'd0;
            anchor_coarse   <= 6'd0;
            anchor_fine     <= 6'd0;
            written         <= '0;
            coarse_virtual  <= 8'sd0;
            turn_code       <= 8'sd0;
            direction       <= 1'b0;
            direction_valid <= 1'b0;
            turned          <= 1'b0;
            latency         <= FLUSH_DECISIONS;
            reach           <= 7'd0;
            reach_first     <= 7'd0;
            approach_slow   <= 1'b0;
            approach_first  <= 1'b0;
            calibrate_up    <= 1'b0;
            fine_carried    <= 1'b0;
            carried_up      <= 1'b0;
            retried         <= 1'b0;
            verify_read     <= 2'd0;
            window_position <= 3'd0;
            window_span     <= 3'd0;
            window_count    <= 4'd0;
            sign_changes    <= 2'd0;
            last_up         <= 1'b0;
            last_valid      <= 1'b0;
            run_length      <= 5'd0;
            end_pushes      <= 2'd0;
            marker_checked  <= 1'b0;
            checking        <= 1'b0;
            correcting      <= 1'b0;
            walk            <= 8'sd0;
            not_search      <= 1'b0;
            lock            <= 1'b0;
            lol             <= 1'b0;
            cal_fail        <= 1'b0;
        end else begin
            ctrl_enable     <= ctrl_enable_next;
            ctrl_standby    <= ctrl_standby_next;
            ctrl_gear       <= ctrl_gear_next;
            carry           <= carry_next;
            carry_measured  <= carry_measured_next;
            carry_estimated <= carry_estimated_next;
            state           <= state_next;
            held            <= hold_next;
            search_done     <= search_done_next;
            flush           <= flush_next;
            settle          <= settle_next;
            confirming      <= confirming_next;
            confirm_high    <= confirm_high_next;
            zero_above      <= zero_above_next;
            crossing        <= crossing_next;
            coarse          <= coarse_next;
            fine            <= fine_next;
            coarse_sel      <= coarse_sel_next;
            coarse_target   <= coarse_target_next;
            fine_target     <= fine_target_next;
            anchor_coarse   <= anchor_coarse_next;
            anchor_fine     <= anchor_fine_next;
            written         <= written_next;
            coarse_virtual  <= coarse_virtual_next;
            turn_code       <= turn_code_next;
            direction       <= direction_next;
            direction_valid <= direction_valid_next;
            turned          <= turned_next;
            latency         <= latency_next;
            reach           <= reach_next;
            reach_first     <= reach_first_next;
            approach_slow   <= approach_slow_next;
            approach_first  <= approach_first_next;
            calibrate_up    <= calibrate_up_next;
            fine_carried    <= fine_carried_next;
            carried_up      <= carried_up_next;
            retried         <= retried_next;
            verify_read     <= verify_read_next;
            window_position <= window_position_next;
            window_span     <= window_span_next;
            window_count    <= window_count_next;
            sign_changes    <= sign_changes_next;
            last_up         <= last_up_next;
            last_valid      <= last_valid_next;
            run_length      <= run_length_next;
            end_pushes      <= end_pushes_next;
            marker_checked  <= marker_checked_next;
            checking        <= checking_next;
            correcting      <= correcting_next;
            walk            <= walk_next;
            not_search      <= not_search_next;
            lock            <= lock_next;
            lol             <= lol_next;
            cal_fail        <= cal_fail_next;
        end
    end

    // ------------------------------------------------------------------
    // Register read
    // ------------------------------------------------------------------

    always_comb begin
        case (reg_addr)
            ADDR_CTRL:   reg_rdata = {5'd0, ctrl_gear, ctrl_standby, ctrl_enable};
            ADDR_STATUS: reg_rdata = {carry_measured, state, held, cal_fail, lol, lock};
            ADDR_COARSE: reg_rdata = {2'd0, coarse};
            ADDR_FINE:   reg_rdata = {2'd0, fine};
            ADDR_CARRY:  reg_rdata = {carry_estimated, 1'b0, carry};
            default:     reg_rdata = 8'd0;
        endcase
    end

endmodule

`undef DESKEW_CTRL_NEXT

// ------------------------------------------------------------------
// Select cell
// ------------------------------------------------------------------

// Two levels of NAND gates, each level kept as a module of its own through
// synthesis. Left to itself, synthesis maps the selection to the kit's
// mux2, which takes 0.7 to 0.9 ns to fall in the ss_n40C_1v60 Liberty. The
// gates for the 0 side take the decision on an inverted input, so that no
// inverted copy of it needs a fanout tree of its own.
module deskew_ctrl_select #(
    parameter int WIDTH = 1
) (
    input  logic             up,
    input  logic [WIDTH-1:0] one,
    input  logic [WIDTH-1:0] zero,
    output logic [WIDTH-1:0] chosen
);

    logic [WIDTH-1:0] one_n, zero_n;

    deskew_ctrl_nand       #(WIDTH) gate_one  ({WIDTH{up}}, one,    one_n);
    deskew_ctrl_nand_first #(WIDTH) gate_zero ({WIDTH{up}}, zero,   zero_n);
    deskew_ctrl_nand       #(WIDTH) gate_out  (one_n,       zero_n, chosen);

endmodule

(* keep_hierarchy *)
module deskew_ctrl_nand #(
    parameter int WIDTH = 1
) (
    input  logic [WIDTH-1:0] a,
    input  logic [WIDTH-1:0] b,
    output logic [WIDTH-1:0] y
);

    assign y = ~(a & b);

endmodule

// NAND with its first input inverted
(* keep_hierarchy *)
module deskew_ctrl_nand_first #(
    parameter int WIDTH = 1
) (
    input  logic [WIDTH-1:0] a_n,
    input  logic [WIDTH-1:0] b,
    output logic [WIDTH-1:0] y
);

    assign y = ~(~a_n & b);

endmodule
