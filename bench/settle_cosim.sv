// ============================================================================
// settle_cosim.sv    Control logic for the settling run under d_cosim
// ============================================================================

`timescale 1ns / 1ps

// inputs, from bit 2 down:   clk early div
// outputs, from bit 27 down: msb14..msb0 lsb5..lsb0 pump_enable locked
//                            gear3..gear0 done
module settle_cosim #(
    parameter int PRESET_RANGE = 2,
    parameter int PRESET_BAND  = 16,
    parameter int PRESET_CODE  = 512,
    parameter int LOCKED_GEAR  = 8,
    parameter int RATIO        = 8,
    parameter int AFTER_LOCK   = 64
) (
    input  logic [2:0]  inputs,
    output logic [27:0] outputs
);

    localparam logic [1:0] RANGE_VALUE  = 2'(PRESET_RANGE);
    localparam logic [4:0] BAND_VALUE   = 5'(PRESET_BAND);
    localparam logic [9:0] CODE_VALUE   = 10'(PRESET_CODE);
    localparam logic [3:0] LOCKED_VALUE = 4'(LOCKED_GEAR);
    localparam logic [1:0] RATIO_VALUE  = 2'(RATIO - 6);

    logic        rst_n = 1'b1;
    logic [9:0]  dac;
    logic [14:0] msb;
    logic        pump_enable;
    logic        locked;
    logic [7:0]  after_lock = 8'd0;
    logic        done;

    pll_control core (
        .clk         (inputs[2]),
        .rst_n       (rst_n),
        .psel        (1'b0),
        .penable     (1'b0),
        .pwrite      (1'b0),
        .paddr       (8'd0),
        .pwdata      (16'd0),
        .prdata      (),
        .pready      (),
        .pslverr     (),
        .early       (inputs[1]),
        .div         (inputs[0]),
        .range       (),
        .band        (),
        .dac         (dac),
        .dac_msb     (msb),
        .ratio       (),
        .enable      (),
        .pump_enable (pump_enable),
        .locked      (locked)
    );

    // ------------------------------------------------------------------------
    // Output lines
    // ------------------------------------------------------------------------

    assign done    = after_lock == 8'(AFTER_LOCK);
    assign outputs = {msb, dac[5:0], pump_enable, locked, core.gear_k, done};

    // ------------------------------------------------------------------------
    // End of the run
    // ------------------------------------------------------------------------

    // Counts reference cycles once locked is asserted in the locked gear.
    always_ff @(posedge inputs[2])
        if (locked && core.gear_k == LOCKED_VALUE && !done)
            after_lock <= after_lock + 8'd1;

    // ------------------------------------------------------------------------
    // Tracking-state entry at time 0
    // ------------------------------------------------------------------------

    // As in pll_control_cosim, the fields that a bring-up writes and the
    // state after closing are forced after a reset at 1 ps and released, but
    // the gear schedule runs from its first gear. The pull-in timer holds the
    // accumulator for the first two edges, so that its first step comes from
    // the sampler's decision at the first reference edge and not from the
    // retiming flop's reset value.
    initial begin
        if (PRESET_RANGE < 0 || PRESET_RANGE > 3 || PRESET_BAND < 0 || PRESET_BAND > 31
            || PRESET_CODE < 0 || PRESET_CODE > 1023 || LOCKED_GEAR < 2 || LOCKED_GEAR > 8
            || RATIO < 6 || RATIO > 8 || AFTER_LOCK < 1 || AFTER_LOCK > 255)
            $fatal(1, "settle_cosim: preset out of range (range %0d band %0d code %0d gear %0d ratio %0d)",
                   PRESET_RANGE, PRESET_BAND, PRESET_CODE, LOCKED_GEAR, RATIO);

        #0.001 rst_n = 1'b0;
        #0.001;

        // Register fields
        force core.control_enable         = 1'b1;
        force core.control_ratio          = RATIO_VALUE;
        force core.control_manual         = 1'b1;
        force core.gear_hold              = 1'b0;
        force core.locked_gear            = LOCKED_VALUE;
        force core.preset_code            = CODE_VALUE;
        force core.preset_band            = BAND_VALUE;
        force core.preset_range           = RANGE_VALUE;

        // Sequencer after closing the loop
        force core.state                  = core.S_TRACK;
        force core.phase                  = core.P_MANUAL;
        force core.ratio                  = RATIO_VALUE;
        force core.range                  = RANGE_VALUE;
        force core.band                   = BAND_VALUE;
        force core.chosen_range           = RANGE_VALUE;
        force core.chosen_band            = BAND_VALUE;
        force core.calibration_code       = CODE_VALUE;
        force core.calibration_done       = 1'b1;
        force core.pump_enable            = 1'b1;
        force core.pull_in_timer          = 8'd2;

        // Integral path at the preset with a zero fraction
        force core.integral.early_retimed = 1'b0;
        force core.integral.accumulator   = {CODE_VALUE, 8'd0};
        force core.integral.error         = 8'd0;
        force core.integral.code          = CODE_VALUE;
        force core.integral.msb           = 15'((16'd1 << CODE_VALUE[9:6]) - 16'd1);

        rst_n = 1'b1;
        #0;

        release core.control_enable;
        release core.control_ratio;
        release core.control_manual;
        release core.gear_hold;
        release core.locked_gear;
        release core.preset_code;
        release core.preset_band;
        release core.preset_range;
        release core.state;
        release core.phase;
        release core.ratio;
        release core.range;
        release core.band;
        release core.chosen_range;
        release core.chosen_band;
        release core.calibration_code;
        release core.calibration_done;
        release core.pump_enable;
        release core.pull_in_timer;
        release core.integral.early_retimed;
        release core.integral.accumulator;
        release core.integral.error;
        release core.integral.code;
        release core.integral.msb;

        // The lock window starts from the running count two edges in, as it
        // does when the sequencer enters tracking. Started at time 0 it would
        // count the synchroniser's empty stages and read short.
        force core.lock_start = core.divided;
        force core.lock_cycle = 7'd0;
        repeat (2) @(posedge inputs[2]);
        #0.1;
        release core.lock_start;
        release core.lock_cycle;
    end

endmodule
