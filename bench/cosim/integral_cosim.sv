// ============================================================================
// integral_cosim.sv    Integral path wrapper for ngspice d_cosim
// ============================================================================

`timescale 1ns / 1ps

// ngspice's Icarus shim passes at most 32 bits a port, so the segment lines
// leave in two ports. d_cosim joins them in the order they are declared.
module integral_cosim #(
    parameter int PRESET_CODE = 512,
    parameter int GAIN_K      = 5
) (
    input  logic        clk,
    input  logic        early,
    output logic [62:31] therm_high,
    output logic [30:0]  therm_low,
    output logic [3:0]   bin
);

    localparam logic [9:0]  PRESET = 10'(PRESET_CODE);
    localparam logic [62:0] THERM  = 63'((64'd1 << PRESET[9:4]) - 64'd1);

    integral_path core (
        .clk       (clk),
        .rst_n     (1'b1),
        .early     (early),
        .gain_k    (4'(GAIN_K)),
        .load      (1'b0),
        .load_code (10'd0),
        .code      (),
        .therm     ({therm_high, therm_low}),
        .bin       (bin)
    );

    // ------------------------------------------------------------------------
    // Preset at time 0
    // ------------------------------------------------------------------------

    // The core's registers are forced and released at time 0, which is legal
    // for always_ff variables, so the lines carry the preset before the first
    // clock edge without a reset pulse. The segment lines are forced in their
    // gated groups, because a group keeps its value until its own clock runs.
    initial begin
        if (PRESET_CODE < 0 || PRESET_CODE > 1023 || GAIN_K < 2 || GAIN_K > 8)
            $fatal(1, "integral_cosim: PRESET_CODE %0d or GAIN_K %0d out of range",
                   PRESET_CODE, GAIN_K);

        force core.early_retimed          = 1'b0;
        force core.accumulator            = {PRESET, 8'd0};
        force core.error                  = 8'd0;
        force core.code                   = PRESET;
        force core.segment_group[0].lines = THERM[7:0];
        force core.segment_group[1].lines = THERM[15:8];
        force core.segment_group[2].lines = THERM[23:16];
        force core.segment_group[3].lines = THERM[31:24];
        force core.segment_group[4].lines = THERM[39:32];
        force core.segment_group[5].lines = THERM[47:40];
        force core.segment_group[6].lines = THERM[55:48];
        force core.segment_group[7].lines = THERM[62:56];
        #0;
        release core.early_retimed;
        release core.accumulator;
        release core.error;
        release core.code;
        release core.segment_group[0].lines;
        release core.segment_group[1].lines;
        release core.segment_group[2].lines;
        release core.segment_group[3].lines;
        release core.segment_group[4].lines;
        release core.segment_group[5].lines;
        release core.segment_group[6].lines;
        release core.segment_group[7].lines;
    end

endmodule
