// ============================================================================
// pll_control_cosim.sv    Control logic wrapper for ngspice d_cosim
// ============================================================================

`timescale 1ns / 1ps

// inputs, from bit 2 down:   clk early div
// outputs, from bit 75 down: therm62..therm0 bin3..bin0 pump_enable
//                            band4..band0 range1 range0 locked
// therm and bin are the DAC lines of integral_cosim, in the same order. The
// deck ties div low if it has no divided clock, which only keeps locked low.
//
// ngspice's Icarus shim passes at most 32 bits a port: a wider port hangs
// the run or repeats its low bits. The outputs therefore leave in three
// ports, which d_cosim joins in the order they are declared.
module pll_control_cosim #(
    parameter int PRESET_RANGE    = 2,
    parameter int PRESET_BAND     = 16,
    parameter int PRESET_CODE     = 512,
    parameter int PRESET_FRACTION = 0,
    parameter int GEAR_K          = 5,
    parameter int RATIO           = 8,
    parameter bit GEAR_HOLD       = 1'b1,
    parameter int LOCKED_GEAR     = 8,
    parameter int PULL_IN         = 0
) (
    input  logic [2:0]  inputs,
    output logic [31:0] outputs_high,
    output logic [31:0] outputs_middle,
    output logic [11:0] outputs_low
);

    localparam logic [1:0]  RANGE_VALUE    = 2'(PRESET_RANGE);
    localparam logic [4:0]  BAND_VALUE     = 5'(PRESET_BAND);
    localparam logic [9:0]  CODE_VALUE     = 10'(PRESET_CODE);
    localparam logic [7:0]  FRACTION_VALUE = 8'(PRESET_FRACTION);
    localparam logic [3:0]  GEAR_VALUE     = 4'(GEAR_K);
    localparam logic [3:0]  LOCKED_VALUE   = 4'(LOCKED_GEAR);
    localparam logic [1:0]  RATIO_VALUE    = 2'(RATIO - 6);
    localparam logic [7:0]  PULL_VALUE     = 8'(PULL_IN);
    localparam logic [62:0] THERM_VALUE    = 63'((64'd1 << CODE_VALUE[9:4]) - 64'd1);

    logic        rst_n   = 1'b1;
    logic        entered = 1'b0;
    logic [1:0]  range;
    logic [4:0]  band;
    logic        pump_enable;
    logic        locked;
    logic [62:0] therm;
    logic [3:0]  bin;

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
        .range       (range),
        .band        (band),
        .dac         (),
        .therm       (therm),
        .bin         (bin),
        .ratio       (),
        .enable      (),
        .pump_enable (pump_enable),
        .locked      (locked)
    );

    // ------------------------------------------------------------------------
    // Output lines
    // ------------------------------------------------------------------------

    assign {outputs_high, outputs_middle, outputs_low} = {therm, bin, pump_enable, band, range, locked};

    // ------------------------------------------------------------------------
    // Tracking-state entry at time 0
    // ------------------------------------------------------------------------

    // A reset at 1 ps clears every register, then the register fields that a
    // bring-up would write and the state that closing the loop leaves are
    // forced at 2 ps and released. With GEAR_HOLD the gear is held at GEAR_K
    // through the gear register's hold field, and without it the schedule
    // runs from its first gear to LOCKED_GEAR. A pull-in of PULL_IN edges
    // holds the accumulator at the preset first. Nothing here is reachable
    // from the product's own ports.
    initial begin
        if (PRESET_RANGE < 0 || PRESET_RANGE > 3 || PRESET_BAND < 0 || PRESET_BAND > 31
            || PRESET_CODE < 0 || PRESET_CODE > 1023 || GEAR_K < 2 || GEAR_K > 8
            || PRESET_FRACTION < 0 || PRESET_FRACTION > 255
            || (PRESET_CODE == 1023 && PRESET_FRACTION != 0)
            || LOCKED_GEAR < 2 || LOCKED_GEAR > 8 || RATIO < 6 || RATIO > 8
            || PULL_IN < 0 || PULL_IN > 255)
            $fatal(1, "pll_control_cosim: setting out of range (range %0d band %0d code %0d fraction %0d gear %0d locked %0d ratio %0d pull-in %0d)",
                   PRESET_RANGE, PRESET_BAND, PRESET_CODE, PRESET_FRACTION, GEAR_K, LOCKED_GEAR, RATIO, PULL_IN);

        #0.001 rst_n = 1'b0;
        #0.001;

        // Register fields
        force core.control_enable                  = 1'b1;
        force core.control_ratio                   = RATIO_VALUE;
        force core.control_manual                  = 1'b1;
        force core.gear_hold                       = GEAR_HOLD;
        force core.hold_gear                       = GEAR_VALUE;
        force core.locked_gear                     = LOCKED_VALUE;
        force core.preset_code                     = CODE_VALUE;
        force core.preset_band                     = BAND_VALUE;
        force core.preset_range                    = RANGE_VALUE;

        // Sequencer after closing the loop
        force core.state                           = core.S_TRACK;
        force core.phase                           = core.P_MANUAL;
        force core.ratio                           = RATIO_VALUE;
        force core.range                           = RANGE_VALUE;
        force core.band                            = BAND_VALUE;
        force core.chosen_range                    = RANGE_VALUE;
        force core.chosen_band                     = BAND_VALUE;
        force core.calibration_code                = CODE_VALUE;
        force core.calibration_done                = 1'b1;
        force core.bias_settled                    = 1'b1;
        force core.pump_enable                     = 1'b1;
        force core.pull_in_timer                   = PULL_VALUE;

        // Integral path at the preset code and fraction (1/256 LSB)
        force core.integral.early_retimed          = 1'b0;
        force core.integral.accumulator            = {CODE_VALUE, FRACTION_VALUE};
        force core.integral.error                  = 8'd0;
        force core.integral.code                   = CODE_VALUE;
        force core.integral.segment_group[0].lines = THERM_VALUE[7:0];
        force core.integral.segment_group[1].lines = THERM_VALUE[15:8];
        force core.integral.segment_group[2].lines = THERM_VALUE[23:16];
        force core.integral.segment_group[3].lines = THERM_VALUE[31:24];
        force core.integral.segment_group[4].lines = THERM_VALUE[39:32];
        force core.integral.segment_group[5].lines = THERM_VALUE[47:40];
        force core.integral.segment_group[6].lines = THERM_VALUE[55:48];
        force core.integral.segment_group[7].lines = THERM_VALUE[62:56];

        rst_n = 1'b1;
        #0;

        release core.control_enable;
        release core.control_ratio;
        release core.control_manual;
        release core.gear_hold;
        release core.hold_gear;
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
        release core.bias_settled;
        release core.pump_enable;
        release core.pull_in_timer;
        release core.integral.early_retimed;
        release core.integral.accumulator;
        release core.integral.error;
        release core.integral.code;
        release core.integral.segment_group[0].lines;
        release core.integral.segment_group[1].lines;
        release core.integral.segment_group[2].lines;
        release core.integral.segment_group[3].lines;
        release core.integral.segment_group[4].lines;
        release core.integral.segment_group[5].lines;
        release core.integral.segment_group[6].lines;
        release core.integral.segment_group[7].lines;
        entered = 1'b1;
    end

endmodule
