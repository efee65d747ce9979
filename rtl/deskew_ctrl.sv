// ------------------------------------------------------------------
// deskew_ctrl.sv: search, acquire and track controller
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

    localparam logic [2:0] ADDR_CTRL       = 3'd0;
    localparam logic [2:0] ADDR_STATUS     = 3'd1;
    localparam logic [2:0] ADDR_COARSE     = 3'd2;
    localparam logic [2:0] ADDR_FINE       = 3'd3;
    localparam logic [2:0] ADDR_CARRY      = 3'd4;

    localparam logic [5:0] CODE_MAX        = 6'd63;
    localparam logic [1:0] FLUSH_DECISIONS = 2'd2;
    localparam logic [2:0] WINDOW_SPAN_MAX = 3'd3;
    localparam logic [3:0] LOCK_UPDATES    = 4'd8;
    localparam logic [1:0] LOCK_CHANGES    = 2'd2;
    localparam logic [4:0] LOL_RUN         = 5'd16;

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
    logic       ctrl_enable,     ctrl_enable_next;
    logic       ctrl_standby,    ctrl_standby_next;
    logic       ctrl_gear,       ctrl_gear_next;
    logic [5:0] carry,           carry_next;

    // sequencer
    logic [2:0] state,           state_next;
    logic       held,            hold_next;
    logic       search_done,     search_done_next;
    logic [1:0] flush,           flush_next;
    logic       direction,       direction_next;
    logic       direction_valid, direction_valid_next;

    // codes
    logic [5:0] coarse,          coarse_next;
    logic [5:0]                  fine_next;
    logic [5:0] coarse_target,   coarse_target_next;
    logic [5:0] fine_target,     fine_target_next;

    // codes written during the search, newest first
    logic [SEARCH_LATENCY-1:0][5:0] written, written_next;

    // lock detector
    logic [1:0] window_position, window_position_next;
    logic [1:0] window_span,     window_span_next;
    logic [3:0] window_count,    window_count_next;
    logic [1:0] sign_changes,    sign_changes_next;
    logic       last_up,         last_up_next;
    logic       last_valid,      last_valid_next;
    logic [4:0] run_length,      run_length_next;

    // flags
    logic                        lock_next;
    logic                        lol_next;
    logic                        cal_fail_next;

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

    // The decision is used as sampled, with no synchroniser. The detector
    // retimes it at least 1 ns away from every clk edge.

    // tracking, one LSB with carries
    logic [5:0] track_coarse, track_fine;
    logic       track_end;

    always_comb begin
        track_coarse = coarse;
        track_fine   = fine;
        track_end    = 1'b0;
        if (up) begin
            if (fine != CODE_MAX) begin
                track_fine = fine + 6'd1;
            end else if (coarse != CODE_MAX) begin
                track_coarse = coarse + 6'd1;
                track_fine   = clamp(7'd64 - {1'b0, carry});
            end else begin
                track_end = 1'b1;
            end
        end else begin
            if (fine != 6'd0) begin
                track_fine = fine - 6'd1;
            end else if (coarse != 6'd0) begin
                track_coarse = coarse - 6'd1;
                track_fine   = (carry == 6'd0) ? 6'd0 : carry - 6'd1;
            end else begin
                track_end = 1'b1;
            end
        end
    end

    // fine acquire, one gear step with carries
    logic [6:0] acquire_sum, acquire_borrow;
    logic [5:0] acquire_coarse, acquire_fine;
    logic       acquire_end;

    always_comb begin
        acquire_sum    = {1'b0, fine} + (ctrl_gear ? 7'd4 : 7'd1);
        acquire_borrow = (acquire_sum > {1'b0, carry}) ? acquire_sum - {1'b0, carry} : 7'd0;
        acquire_coarse = coarse;
        acquire_fine   = 6'(acquire_sum);
        acquire_end    = 1'b0;
        if (acquire_sum > 7'd63) begin
            if (coarse != CODE_MAX) begin
                acquire_coarse = coarse + 6'd1;
                acquire_fine   = clamp(acquire_borrow);
            end else begin
                acquire_fine   = CODE_MAX;
                acquire_end    = 1'b1;
            end
        end
    end

    // ------------------------------------------------------------------
    // Lock window
    // ------------------------------------------------------------------

    // A tracking step, carry or not, moves coarse * CARRY + fine by one LSB.
    // The window is therefore held as a position above its lowest code and a
    // span, with no multiplier.
    logic [2:0] position_moved, span_moved;
    logic       window_broken;
    logic       decision_changed;
    logic [4:0] run_moved;

    always_comb begin
        position_moved = {1'b0, window_position};
        span_moved     = {1'b0, window_span};
        if (!track_end && up) begin
            position_moved = window_position + 3'd1;
            if (position_moved > span_moved) span_moved = position_moved;
        end else if (!track_end) begin
            if (window_position == 2'd0) span_moved     = window_span + 3'd1;
            else                         position_moved = window_position - 3'd1;
        end
        window_broken = span_moved > WINDOW_SPAN_MAX;

        decision_changed = last_valid && (up != last_up);
        if (last_valid && !decision_changed)
            run_moved = (run_length == 5'd31) ? run_length : run_length + 5'd1;
        else
            run_moved = 5'd1;
    end

    // ------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------

    logic [5:0] tested, write_code;
    logic       write_ctrl, write_coarse, write_fine, write_carry;
    logic       restart_search, restart_window, restart_decisions, fail;

    assign tested       = written[SEARCH_LATENCY-1];
    assign write_code   = reg_wdata[5:0];
    assign write_ctrl   = reg_we && reg_addr == ADDR_CTRL;
    assign write_coarse = reg_we && reg_addr == ADDR_COARSE;
    assign write_fine   = reg_we && reg_addr == ADDR_FINE;
    assign write_carry  = reg_we && reg_addr == ADDR_CARRY;

    always_comb begin
        // register port
        ctrl_enable_next  = ctrl_enable;
        ctrl_standby_next = ctrl_standby;
        ctrl_gear_next    = ctrl_gear;
        carry_next        = carry;
        if (write_ctrl)  {ctrl_gear_next, ctrl_standby_next, ctrl_enable_next} = 3'(reg_wdata);
        if (write_carry) carry_next = write_code;

        // Standby is taken from the CTRL bit being written. A release then acts
        // on the edge that registers the write, which a bench can repeat cycle
        // for cycle.
        hold_next = standby_synced | ctrl_standby_next;

        state_next           = state;
        search_done_next     = search_done;
        flush_next           = flush;
        direction_next       = direction;
        direction_valid_next = direction_valid;
        coarse_next          = coarse;
        fine_next            = fine;
        coarse_target_next   = coarse_target;
        fine_target_next     = fine_target;
        written_next         = written;
        window_position_next = window_position;
        window_span_next     = window_span;
        window_count_next    = window_count;
        sign_changes_next    = sign_changes;
        last_up_next         = last_up;
        last_valid_next      = last_valid;
        run_length_next      = run_length;
        lock_next            = lock;
        lol_next             = lol;
        cal_fail_next        = cal_fail;
        restart_search       = 1'b0;
        restart_window       = 1'b0;
        restart_decisions    = 1'b0;
        fail                 = 1'b0;

        if (!ctrl_enable) begin
            state_next = STATE_IDLE;
            lock_next  = 1'b0;

        end else if (state == STATE_IDLE) begin
            restart_search = 1'b1;
            lock_next      = 1'b0;
            lol_next       = 1'b0;
            cal_fail_next  = 1'b0;

        // standby, codes walk to their targets
        end else if (held && hold_next) begin
            coarse_next = toward(coarse, coarse_target);
            fine_next   = toward(fine, fine_target);
            lock_next   = 1'b0;
            if (write_coarse) coarse_target_next = write_code;
            if (write_fine)   fine_target_next   = write_code;

        // standby entry
        end else if (hold_next) begin
            lock_next = 1'b0;

        // Release into the search unless a search has passed since reset.
        // Resuming an unfinished search at another code could lock the loop
        // one reference period off.
        end else if (held) begin
            lol_next = 1'b0;
            if (state == STATE_FAIL) begin
                coarse_next = 6'd0;
                fine_next   = 6'd0;
            end else if (!search_done) begin
                restart_search = 1'b1;
            end else if (state == STATE_TRACK) begin
                restart_window    = 1'b1;
                restart_decisions = 1'b1;
            end else begin
                flush_next           = FLUSH_DECISIONS;
                direction_valid_next = 1'b0;
            end

        end else begin
            case (state)

                // coarse search on the marker
                STATE_SEARCH: begin
                    fine_next = 6'd0;
                    if (flush != 2'd0) begin
                        flush_next = flush - 2'd1;
                    end else if (!up) begin
                        if (tested == 6'd0) begin
                            fail = 1'b1;
                        end else begin
                            coarse_next          = tested - 6'd1;
                            state_next           = STATE_COARSE;
                            search_done_next     = 1'b1;
                            flush_next           = FLUSH_DECISIONS;
                            direction_valid_next = 1'b0;
                        end
                    end else if (tested == CODE_MAX) begin
                        fail = 1'b1;
                    end else begin
                        if (coarse != CODE_MAX) coarse_next = coarse + 6'd1;
                        for (int k = SEARCH_LATENCY - 1; k > 0; k--)
                            written_next[k] = written[k-1];
                        written_next[0] = coarse_next;
                    end
                end

                // coarse acquire on REF
                STATE_COARSE: begin
                    if (flush != 2'd0) begin
                        flush_next = flush - 2'd1;
                    end else if (!direction_valid || up == direction) begin
                        direction_next       = direction_valid ? direction : up;
                        direction_valid_next = 1'b1;
                        if (direction_next && coarse != CODE_MAX)
                            coarse_next = coarse + 6'd1;
                        else if (!direction_next && coarse != 6'd0)
                            coarse_next = coarse - 6'd1;
                        else
                            state_next = STATE_FINE;
                    end else begin
                        if (direction && coarse != 6'd0) coarse_next = coarse - 6'd1;
                        state_next = STATE_FINE;
                    end
                    if (state_next == STATE_FINE) fine_next = 6'd0;
                end

                // fine acquire
                STATE_FINE: begin
                    if (flush != 2'd0) begin
                        flush_next = flush - 2'd1;
                    end else if (up) begin
                        coarse_next = acquire_coarse;
                        fine_next   = acquire_fine;
                        if (acquire_end) lol_next = 1'b1;
                    end
                    if (flush == 2'd0 && (!up || acquire_end)) begin
                        state_next        = STATE_TRACK;
                        restart_window    = 1'b1;
                        restart_decisions = 1'b1;
                    end
                end

                // tracking and lock detection
                STATE_TRACK: begin
                    coarse_next     = track_coarse;
                    fine_next       = track_fine;
                    last_up_next    = up;
                    last_valid_next = 1'b1;
                    run_length_next = run_moved;
                    if (track_end || (lock && run_moved >= LOL_RUN)) begin
                        lol_next       = 1'b1;
                        lock_next      = 1'b0;
                        restart_window = 1'b1;
                    end else if (window_broken) begin
                        restart_window = 1'b1;
                    end else begin
                        window_position_next = 2'(position_moved);
                        window_span_next     = 2'(span_moved);
                        if (window_count != LOCK_UPDATES) window_count_next = window_count + 4'd1;
                        if (decision_changed && sign_changes != LOCK_CHANGES)
                            sign_changes_next = sign_changes + 2'd1;
                        if (window_count_next == LOCK_UPDATES && sign_changes_next == LOCK_CHANGES)
                            lock_next = 1'b1;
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
            state_next       = STATE_SEARCH;
            search_done_next = 1'b0;
            flush_next       = FLUSH_DECISIONS;
            coarse_next      = 6'd0;
            fine_next        = 6'd0;
            written_next     = '0;
        end
        if (restart_window) begin
            window_position_next = 2'd0;
            window_span_next     = 2'd0;
            window_count_next    = 4'd0;
            sign_changes_next    = 2'd0;
        end
        if (restart_decisions) begin
            last_valid_next = 1'b0;
            run_length_next = 5'd0;
        end

        // targets follow the codes outside standby
        if (!(held && hold_next && ctrl_enable && state != STATE_IDLE)) begin
            coarse_target_next = coarse_next;
            fine_target_next   = fine_next;
        end
    end

    // ------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            ctrl_enable     <= 1'b1;
            ctrl_standby    <= 1'b0;
            ctrl_gear       <= 1'b1;
            carry           <= 6'(CARRY_NOMINAL);
            state           <= STATE_SEARCH;
            held            <= 1'b0;
            search_done     <= 1'b0;
            flush           <= FLUSH_DECISIONS;
            direction       <= 1'b0;
            direction_valid <= 1'b0;
            coarse          <= 6'd0;
            fine            <= 6'd0;
            coarse_sel      <= 6'd0;
            coarse_target   <= 6'd0;
            fine_target     <= 6'd0;
            written         <= '0;
            window_position <= 2'd0;
            window_span     <= 2'd0;
            window_count    <= 4'd0;
            sign_changes    <= 2'd0;
            last_up         <= 1'b0;
            last_valid      <= 1'b0;
            run_length      <= 5'd0;
            search          <= 1'b1;
            lock            <= 1'b0;
            lol             <= 1'b0;
            cal_fail        <= 1'b0;
        end else begin
            ctrl_enable     <= ctrl_enable_next;
            ctrl_standby    <= ctrl_standby_next;
            ctrl_gear       <= ctrl_gear_next;
            carry           <= carry_next;
            state           <= state_next;
            held            <= hold_next;
            search_done     <= search_done_next;
            flush           <= flush_next;
            direction       <= direction_next;
            direction_valid <= direction_valid_next;
            coarse          <= coarse_next;
            fine            <= fine_next;
            // Gray select from its own flops, to keep the tap bus free of glitches
            coarse_sel      <= coarse_next ^ (coarse_next >> 1);
            coarse_target   <= coarse_target_next;
            fine_target     <= fine_target_next;
            written         <= written_next;
            window_position <= window_position_next;
            window_span     <= window_span_next;
            window_count    <= window_count_next;
            sign_changes    <= sign_changes_next;
            last_up         <= last_up_next;
            last_valid      <= last_valid_next;
            run_length      <= run_length_next;
            search          <= state_next == STATE_SEARCH;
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
            ADDR_STATUS: reg_rdata = {1'b0, state, held, cal_fail, lol, lock};
            ADDR_COARSE: reg_rdata = {2'd0, coarse};
            ADDR_FINE:   reg_rdata = {2'd0, fine};
            ADDR_CARRY:  reg_rdata = {2'd0, carry};
            default:     reg_rdata = 8'd0;
        endcase
    end

endmodule
