// ============================================================================
// settle_cosim.sv    Control logic for the settling run under d_cosim
// ============================================================================

`timescale 1ns / 1ps

// inputs, from bit 2 down:   clk early div
// outputs, from bit 73 down: therm62..therm0 bin3..bin0 pump_enable locked
//                            gear3..gear0 done
// They leave in ports of 32 bits or fewer, as in pll_control_cosim.
module settle_cosim #(
    parameter int PRESET_RANGE = 2,
    parameter int PRESET_BAND  = 16,
    parameter int PRESET_CODE  = 512,
    parameter int LOCKED_GEAR  = 8,
    parameter int RATIO        = 8,
    parameter int AFTER_LOCK   = 64
) (
    input  logic [2:0]  inputs,
    output logic [31:0] outputs_high,
    output logic [31:0] outputs_middle,
    output logic [9:0]  outputs_low
);

    localparam logic [3:0] LOCKED_VALUE = 4'(LOCKED_GEAR);

    logic [75:0] lines;
    logic [7:0]  after_lock = 8'd0;
    logic        done;

    // The pull-in timer holds the accumulator for the first two edges, so
    // that its first step comes from the sampler's decision at the first
    // reference edge and not from the retiming flop's reset value.
    pll_control_cosim #(
        .PRESET_RANGE (PRESET_RANGE),
        .PRESET_BAND  (PRESET_BAND),
        .PRESET_CODE  (PRESET_CODE),
        .RATIO        (RATIO),
        .GEAR_HOLD    (1'b0),
        .LOCKED_GEAR  (LOCKED_GEAR),
        .PULL_IN      (2)
    ) control (
        .inputs         (inputs),
        .outputs_high   (lines[75:44]),
        .outputs_middle (lines[43:12]),
        .outputs_low    (lines[11:0])
    );

    // ------------------------------------------------------------------------
    // Output lines
    // ------------------------------------------------------------------------

    assign done    = after_lock == 8'(AFTER_LOCK);
    assign {outputs_high, outputs_middle, outputs_low} = {lines[75:8], lines[0], control.core.gear_k, done};

    // ------------------------------------------------------------------------
    // End of the run
    // ------------------------------------------------------------------------

    // Counts reference cycles once locked is asserted in the locked gear.
    always_ff @(posedge inputs[2])
        if (control.locked && control.core.gear_k == LOCKED_VALUE && !done)
            after_lock <= after_lock + 8'd1;

    // ------------------------------------------------------------------------
    // Lock window
    // ------------------------------------------------------------------------

    // The lock window starts from the running count two edges in, as it does
    // when the sequencer enters tracking. Started at time 0 it would count the
    // synchroniser's empty stages and read short.
    initial begin
        if (AFTER_LOCK < 1 || AFTER_LOCK > 255)
            $fatal(1, "settle_cosim: AFTER_LOCK of %0d is outside 1 to 255", AFTER_LOCK);

        wait (control.entered);
        force control.core.lock_start = control.core.divided;
        force control.core.lock_cycle = 7'd0;
        repeat (2) @(posedge inputs[2]);
        #0.1;
        release control.core.lock_start;
        release control.core.lock_cycle;
    end

endmodule
