// ------------------------------------------------------------------
// deskew_ctrl_cosim.sv: controller on one bus pair for d_cosim
// ------------------------------------------------------------------

`timescale 1ns/1ps

// d_cosim maps ports by position. The controller therefore sits behind one
// input vector and one output vector, and an instance lists the nodes of each
// vector from its most significant bit down.
module deskew_ctrl_cosim (
    input  logic [15:0] in_bus,
    output logic [23:0] out_bus
);

    // ------------------------------------------------------------------
    // Controller
    // ------------------------------------------------------------------

    logic       rst_n, standby, up, clk, reg_we;
    logic [2:0] reg_addr;
    logic [7:0] reg_wdata, reg_rdata;
    logic [5:0] coarse_sel, fine;
    logic       search, lock, lol, cal_fail;

    assign {rst_n, standby, up, clk, reg_we, reg_addr, reg_wdata} = in_bus;

    deskew_ctrl controller (
        .clk        (clk),
        .rst_n      (rst_n),
        .standby    (standby),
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

    assign out_bus = {coarse_sel, fine, search, lock, lol, cal_fail, reg_rdata};

    // ------------------------------------------------------------------
    // Relock preset
    // ------------------------------------------------------------------

    // +preset_coarse, +preset_fine and +preset_carry start the controller
    // in standby as if a search and its marker check had passed and the
    // loop were tracking, with the codes given. The state is forced as soon
    // as the bench lifts rst_n, ahead of the reset synchroniser, so the legs
    // see the preset codes from the first reference edge. The force is
    // lifted after the first clk edge, and the registers keep their values.
    // CARRY is marked as measured, as a passed calibration leaves it. With
    // STATUS bit 7 clear, a carry would count 16 LSB in the walk, which
    // fills a walk guard bound of one step on its own.

    int         preset_coarse, preset_fine, preset_carry;
    logic [5:0] coarse_value, fine_value, carry_value, gray_value;

    function automatic logic [5:0] code_of(input int value, input string name);
        if (value < 0 || value > 63)
            $display("deskew_ctrl_cosim: %s=%0d is out of range, clamped", name, value);
        return (value < 0) ? 6'd0 : (value > 63) ? 6'd63 : value[5:0];
    endfunction

    initial begin
        int given;

        given = $value$plusargs("preset_coarse=%d", preset_coarse)
              + $value$plusargs("preset_fine=%d",   preset_fine)
              + $value$plusargs("preset_carry=%d",  preset_carry);

        if (given != 0 && given != 3)
            $fatal(1, "deskew_ctrl_cosim: a preset needs coarse, fine and carry");

        if (given == 3) begin
            coarse_value = code_of(preset_coarse, "preset_coarse");
            fine_value   = code_of(preset_fine,   "preset_fine");
            carry_value  = code_of(preset_carry,  "preset_carry");
            gray_value   = coarse_value ^ (coarse_value >> 1);

            wait (rst_n === 1'b1);
            #0.1;
            force controller.reset_sync     = 2'b11;
            force controller.coarse         = coarse_value;
            force controller.fine           = fine_value;
            force controller.coarse_sel     = gray_value;
            force controller.coarse_target  = coarse_value;
            force controller.fine_target    = fine_value;
            force controller.anchor_coarse  = coarse_value;
            force controller.anchor_fine    = fine_value;
            force controller.carry          = carry_value;
            force controller.carry_measured = 1'b1;
            force controller.search_done    = 1'b1;
            force controller.marker_checked = 1'b1;
            force controller.state          = controller.STATE_TRACK;
            force controller.ctrl_standby   = 1'b1;
            force controller.held           = 1'b1;
            force controller.search         = 1'b0;

            @(posedge clk);
            @(negedge clk);
            release controller.reset_sync;
            release controller.coarse;
            release controller.fine;
            release controller.coarse_sel;
            release controller.coarse_target;
            release controller.fine_target;
            release controller.anchor_coarse;
            release controller.anchor_fine;
            release controller.carry;
            release controller.carry_measured;
            release controller.search_done;
            release controller.marker_checked;
            release controller.state;
            release controller.ctrl_standby;
            release controller.held;
            release controller.search;
            $display("deskew_ctrl_cosim: preset at %0d ns, coarse %0d fine %0d carry %0d, standby",
                     $time, controller.coarse, controller.fine, controller.carry);
        end
    end

endmodule
