// ============================================================================
// divided_count.sv    Gray-coded count of the divided clock
// ============================================================================

`timescale 1ns / 1ps

module divided_count (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        div,
    output logic [11:0] count
);

    logic [11:0] div_binary;
    logic [11:0] div_binary_next;
    logic [11:0] gray;
    logic [11:0] gray_meta;
    logic [11:0] gray_sync;

    // ------------------------------------------------------------------------
    // Divided clock domain
    // ------------------------------------------------------------------------

    assign div_binary_next = div_binary + 12'd1;

    // The Gray code is registered, never decoded from the binary count, so
    // only one bit toggles per divided edge as the reference domain sees it.
    always_ff @(posedge div or negedge rst_n) begin
        if (!rst_n) begin
            div_binary <= 12'd0;
            gray       <= 12'd0;
        end else begin
            div_binary <= div_binary_next;
            gray       <= div_binary_next ^ (div_binary_next >> 1);
        end
    end

    // ------------------------------------------------------------------------
    // Synchroniser and decode
    // ------------------------------------------------------------------------

    // The decode feeds the window subtractors directly. A register after it
    // would only delay both ends of every window by the same cycle.
    for (genvar j = 0; j < 12; j++) begin : decode
        assign count[j] = ^gray_sync[11:j];
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= 12'd0;
            gray_sync <= 12'd0;
        end else begin
            gray_meta <= gray;
            gray_sync <= gray_meta;
        end
    end

endmodule
