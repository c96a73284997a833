// ============================================================================
// integral_path.sv    Integral accumulator, delta-sigma, DAC lines and clock gate
// ============================================================================

`timescale 1ns / 1ps

module integral_path (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        early,
    input  logic [3:0]  gain_k,
    input  logic        load,
    input  logic [9:0]  load_code,
    output logic [9:0]  code,
    output logic [62:0] therm,
    output logic [3:0]  bin,
    output logic        saturated
);

    localparam logic [17:0] FULL_SCALE  = {10'd1023, 8'd0};
    localparam logic [17:0] RESET_VALUE = {10'd512, 8'd0};
    localparam logic [9:0]  RESET_CODE  = 10'd512;
    localparam logic [62:0] RESET_THERM = 63'((64'd1 << RESET_CODE[9:4]) - 64'd1);

    logic        early_retimed;
    logic [17:0] accumulator;
    logic [7:0]  error;

    logic [3:0]  gain;
    logic [6:0]  step;
    logic [18:0] raised;
    logic [18:0] lowered;
    logic [17:0] up_next;
    logic [17:0] down_next;
    logic [17:0] accumulator_next;
    logic [8:0]  error_sum;
    logic [10:0] code_sum;
    logic [9:0]  code_next;
    logic [62:0] therm_next;

    // ------------------------------------------------------------------------
    // Step size
    // ------------------------------------------------------------------------

    // Gains outside 2 to 8 are clamped to the nearest legal one.
    always_comb begin
        if (gain_k < 4'd2)
            gain = 4'd2;
        else if (gain_k > 4'd8)
            gain = 4'd8;
        else
            gain = gain_k;
        step = 7'd1 << (4'd8 - gain);
    end

    // ------------------------------------------------------------------------
    // Saturating accumulator
    // ------------------------------------------------------------------------

    // The top is 1023 with a zero fraction, never 1023 + 255/256, so that the
    // delta-sigma can never carry out of full scale.
    assign raised    = {1'b0, accumulator} + 19'(step);
    assign lowered   = {1'b0, accumulator} - 19'(step);
    assign up_next   = (raised > 19'(FULL_SCALE)) ? FULL_SCALE : raised[17:0];
    assign down_next = lowered[18] ? 18'd0 : lowered[17:0];

    assign accumulator_next = load          ? {load_code, 8'd0} :
                              early_retimed ? down_next         : up_next;

    // ------------------------------------------------------------------------
    // First-order delta-sigma and output clamp
    // ------------------------------------------------------------------------

    assign error_sum = {1'b0, error} + {1'b0, accumulator_next[7:0]};
    assign code_sum  = {1'b0, accumulator_next[17:8]} + 11'(error_sum[8]);
    assign code_next = (code_sum > 11'd1023) ? 10'd1023 : code_sum[9:0];

    assign saturated = (accumulator == FULL_SCALE) || (accumulator == 18'd0);

    // ------------------------------------------------------------------------
    // DAC lines
    // ------------------------------------------------------------------------

    for (genvar j = 0; j < 63; j++) begin : thermometer
        assign therm_next[j] = code_next[9:4] > 6'(j);
    end

    assign bin = code[3:0];

    // Each group of eight segment lines is clocked only on an edge where one
    // of its lines changes. In lock the delta-sigma moves the binary bits on
    // most edges and the segment count rarely, and at a lock code on a
    // segment boundary the one line that toggles keeps only its own group
    // clocked. Ungated, the 63 flops would draw more than the whole integral
    // path.
    for (genvar g = 0; g < 8; g++) begin : segment_group
        localparam int LOW  = 8 * g;
        localparam int HIGH = (g == 7) ? 62 : 8 * g + 7;

        logic                clock;
        logic [HIGH - LOW:0] lines;

        clock_gate therm_gate (
            .clk    (clk),
            .enable (therm_next[HIGH:LOW] != lines),
            .gated  (clock)
        );

        always_ff @(posedge clock or negedge rst_n) begin
            if (!rst_n)
                lines <= RESET_THERM[HIGH:LOW];
            else
                lines <= therm_next[HIGH:LOW];
        end

        assign therm[HIGH:LOW] = lines;
    end

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------

    // The decision is retimed once, then the accumulator, the delta-sigma and
    // the DAC lines update on the following edge, two edges after the sampler.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            early_retimed <= 1'b0;
            accumulator   <= RESET_VALUE;
            error         <= 8'd0;
            code          <= RESET_CODE;
        end else begin
            early_retimed <= early;
            accumulator   <= accumulator_next;
            error         <= load ? 8'd0 : error_sum[7:0];
            code          <= code_next;
        end
    end

endmodule

// ----------------------------------------------------------------------------
// Clock gate
// ----------------------------------------------------------------------------

module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS

    // The platform's map names the kit's integrated gate, sg13g2_lgcp_1, but
    // only when OPENROAD_CLKGATE is defined (flow/config.mk).
    OPENROAD_CLKGATE gate_cell (
        .CK  (clk),
        .E   (enable),
        .GCK (gated)
    );

`else

    logic enable_latched;

    always_latch begin
        if (!clk)
            enable_latched = enable;
    end

    assign gated = clk && enable_latched;

`endif

endmodule
