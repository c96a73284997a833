// ============================================================================
// integral_path_tb.sv    Self-checking testbench of the integral path
// ============================================================================

`timescale 1ns / 1ps

module integral_path_tb;

    localparam real         PERIOD     = 8.0;
    localparam logic [17:0] FULL_SCALE = {10'd1023, 8'd0};

    logic        clk       = 1'b0;
    logic        rst_n     = 1'b0;
    logic        early     = 1'b0;
    logic [3:0]  gain_k    = 4'd5;
    logic        load      = 1'b0;
    logic [9:0]  load_code = 10'd0;
    logic [9:0]  code;
    logic [62:0] therm;
    logic [3:0]  bin;
    logic        saturated;

    int          failures    = 0;
    int          line_errors = 0;
    int          skew_errors = 0;
    int          group_edges [8];
    realtime     last_edge   = 0.0;

    integral_path dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Checks and stimulus helpers
    // ------------------------------------------------------------------------

    task automatic check(input bit ok, input string name);
        if (ok) begin
            $display("PASS  %s", name);
        end else begin
            $display("FAIL  %s", name);
            failures++;
        end
    endtask

    function automatic logic [62:0] thermometer(input logic [5:0] value);
        return 63'((64'd1 << value) - 64'd1);
    endfunction

    // Inputs change 1 ns after the edge, as the sampler's output would.
    task automatic tick(input int count = 1);
        repeat (count) @(posedge clk);
        #1;
    endtask

    task automatic reset_core();
        @(negedge clk);
        rst_n = 1'b0;
        #1;
        rst_n = 1'b1;
        tick();
    endtask

    task automatic preset(input logic [9:0] value);
        load      = 1'b1;
        load_code = value;
        tick();
        load      = 1'b0;
    endtask

    // ------------------------------------------------------------------------
    // Line monitors
    // ------------------------------------------------------------------------

    always @(posedge clk) last_edge = $realtime;

    for (genvar g = 0; g < 8; g++) begin : group_monitor
        always @(posedge dut.segment_group[g].clock) group_edges[g]++;
    end

    always @(negedge clk) begin
        if (rst_n && (therm !== thermometer(code[9:4]) || bin !== code[3:0])) begin
            if (line_errors < 5)
                $display("      lines %h %h for code %0d at %0t", therm, bin, code, $realtime);
            line_errors++;
        end
    end

    always @(code or therm or bin) begin
        if (rst_n && $realtime != last_edge)
            skew_errors++;
    end

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    task automatic case_reset();
        gain_k = 4'd2;
        early  = 1'b0;
        rst_n  = 1'b1;
        preset(10'd77);
        tick(5);

        #2 rst_n = 1'b0;
        #1;
        check(code == 10'd512 && therm == 63'h0000_0000_ffff_ffff && bin == 4'd0,
              "reset: lines at mid-scale without a clock edge");
        check(dut.accumulator == {10'd512, 8'd0} && dut.error == 8'd0,
              "reset: accumulator 512 with zero fraction, error zero");
        @(negedge clk);
        rst_n = 1'b1;
        tick();
    endtask

    task automatic case_lines();
        int mismatches = 0;
        logic [9:0] value;

        gain_k = 4'd8;
        for (int j = 0; j < 64; j++) begin
            value = {6'(j), 4'((j * 7 + 5) % 16)};
            preset(value);
            if (code !== value || therm !== thermometer(6'(j)) || bin !== value[3:0]) begin
                $display("      code %0d therm %h bin %h after loading %0d", code, therm, bin, value);
                mismatches++;
            end
        end
        check(mismatches == 0, "lines: thermometer and binary lines for all 64 values of code[9:4]");
    endtask

    // A code that dithers inside one segment must leave every group clock
    // stopped, and one that dithers across a boundary must clock the group
    // of the line that changes and no other.
    task automatic case_gate(input logic [9:0] start, input int group);
        int moves = 0;
        int total = 0;
        int first [8];
        int edges [8];
        logic [9:0] previous;

        gain_k = 4'd2;
        early  = 1'b0;
        tick();
        preset(start);
        previous = code;
        foreach (first[g])
            first[g] = group_edges[g];
        for (int n = 0; n < 200; n++) begin
            early = n[0];
            tick();
            if (code != previous)
                moves++;
            previous = code;
        end
        foreach (edges[g]) begin
            edges[g] = group_edges[g] - first[g];
            total   += edges[g];
        end
        $display("      from %0d: %0d code moves, group clock edges %0d %0d %0d %0d %0d %0d %0d %0d",
                 start, moves, edges[0], edges[1], edges[2], edges[3], edges[4], edges[5], edges[6],
                 edges[7]);
        if (group < 0)
            check(moves > 0 && total == 0,
                  $sformatf("gate: dither inside a segment from %0d leaves every group clock stopped", start));
        else
            check(moves > 0 && edges[group] > 0 && total == edges[group],
                  $sformatf("gate: dither across a segment boundary from %0d clocks group %0d alone",
                            start, group));
    endtask

    task automatic case_load();
        gain_k = 4'd8;
        early  = 1'b1;
        tick(3);
        preset(10'h2a5);
        check(code == 10'h2a5 && dut.accumulator == {10'h2a5, 8'd0},
              "load: code and accumulator take load_code with zero fraction on the next edge");

        early = 1'b0;
        preset(10'd1023);
        check(code == 10'd1023 && dut.accumulator == FULL_SCALE, "load: full scale");
        early = 1'b1;
        preset(10'd0);
        check(code == 10'd0 && dut.accumulator == 18'd0, "load: zero");
    endtask

    task automatic case_latency();
        int count = 0;

        reset_core();
        gain_k = 4'd2;
        early  = 1'b0;
        preset(10'd1023);
        tick(8);
        check(code == 10'd1023, "latency: code settled at full scale before the decision");

        // The decision of edge k appears here, just after edge k.
        early = 1'b1;
        while (code == 10'd1023 && count < 8) begin
            tick();
            count++;
        end
        $display("      code moved %0d edges after the decision, to %0d", count, code);
        check(count == 2 && code == 10'd1022, "latency: a decision at edge k moves the code at edge k+2");
    endtask

    // The two window means of the code give the step, and the mean code
    // against the mean accumulator, fraction included, checks the
    // delta-sigma. Both hold to 1/256 LSB over 256 cycles.
    task automatic case_step(input logic [3:0] k, input logic [9:0] start, input bit down,
                             input real expected);
        longint code_sum[2]        = '{0, 0};
        longint accumulator_sum[2] = '{0, 0};
        real    shift;
        real    residue;

        gain_k = k;
        early  = down;
        tick(2);
        preset(start);
        for (int window = 0; window < 2; window++) begin
            for (int n = 0; n < 256; n++) begin
                tick();
                code_sum[window]        += code;
                accumulator_sum[window] += dut.accumulator;
            end
        end
        shift   = real'(code_sum[1] - code_sum[0]) / 256.0;
        residue = real'(code_sum[1]) / 256.0 - real'(accumulator_sum[1]) / 65536.0;
        $display("      k = %0d: mean code moved %0.4f LSB in 256 cycles, %0.4f LSB from the accumulator",
                 k, shift, residue);
        check(shift > expected - 1.0 / 64 && shift < expected + 1.0 / 64,
              $sformatf("step: k = %0d, %s, mean code moves %0.0f LSB in 256 cycles",
                        k, down ? "down" : "up", expected));
        check(residue > -1.0 / 64 && residue < 1.0 / 64,
              $sformatf("delta-sigma: k = %0d, %s, mean code equals the mean accumulator",
                        k, down ? "down" : "up"));
    endtask

    task automatic case_gain_clamp();
        logic [17:0] previous;

        early  = 1'b0;
        gain_k = 4'd0;
        tick(2);
        preset(10'd300);
        tick(2);
        previous = dut.accumulator;
        tick();
        check(dut.accumulator - previous == 18'd64, "gain: k below 2 acts as k = 2");

        gain_k = 4'd15;
        tick(2);
        previous = dut.accumulator;
        tick();
        check(dut.accumulator - previous == 18'd1, "gain: k above 8 acts as k = 8");
    endtask

    // Only the last 256 cycles must sit at the rail, because the delta-sigma
    // can touch it before the accumulator gets there.
    task automatic case_top(input logic [3:0] k, input logic [9:0] start, input int cycles);
        int zeros    = 0;
        int drops    = 0;
        int overflow = 0;
        int off_rail = 0;

        gain_k = k;
        early  = 1'b0;
        preset(start);
        for (int n = 0; n < cycles; n++) begin
            tick();
            if (code == 10'd0)
                zeros++;
            if (code < start)
                drops++;
            if (dut.accumulator > FULL_SCALE)
                overflow++;
            if (n >= cycles - 256 && code != 10'd1023)
                off_rail++;
        end
        $display("      k = %0d from %0d: zeros %0d, drops %0d, overflows %0d, off rail %0d, error %0d",
                 k, start, zeros, drops, overflow, off_rail, dut.error);
        check(off_rail == 0, $sformatf("top: k = %0d reaches 1023 and stays", k));
        check(zeros == 0 && drops == 0, $sformatf("top: k = %0d never wraps to 0", k));
        check(overflow == 0 && dut.accumulator == FULL_SCALE,
              $sformatf("top: k = %0d accumulator holds 1023 with a zero fraction", k));
    endtask

    task automatic case_bottom(input logic [3:0] k, input logic [9:0] start, input int cycles);
        int rises    = 0;
        int wraps    = 0;
        int off_rail = 0;

        gain_k = k;
        early  = 1'b1;
        preset(start);
        for (int n = 0; n < cycles; n++) begin
            tick();
            if (code > start)
                rises++;
            if (dut.accumulator > {start, 8'd0})
                wraps++;
            if (n >= cycles - 256 && code != 10'd0)
                off_rail++;
        end
        $display("      k = %0d from %0d: rises %0d, wraps %0d, off rail %0d", k, start, rises, wraps, off_rail);
        check(off_rail == 0, $sformatf("bottom: k = %0d reaches 0 and stays", k));
        check(rises == 0 && wraps == 0, $sformatf("bottom: k = %0d never wraps to 1023", k));
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        foreach (group_edges[g])
            group_edges[g] = 0;
        #3 rst_n = 1'b1;
        tick();

        case_reset();
        case_lines();
        case_gate(10'd600, -1);
        case_gate(10'd607, 4);
        case_gate(10'd1007, 7);
        case_load();
        case_latency();

        case_step(4'd2, 10'd300, 1'b0, 64.0);
        case_step(4'd2, 10'd700, 1'b1, -64.0);
        case_step(4'd8, 10'd300, 1'b0, 1.0);
        case_step(4'd8, 10'd700, 1'b1, -1.0);
        case_gain_clamp();

        reset_core();
        case_top(4'd2, 10'd1000, 1000);
        case_top(4'd8, 10'd1019, 1500);
        case_bottom(4'd2, 10'd20, 400);
        case_bottom(4'd8, 10'd3, 1200);

        check(line_errors == 0, "lines: therm and bin follow code on every edge");
        check(skew_errors == 0, "lines: code, therm and bin change only on a clock edge");

        $display("failures = %0d", failures);
        if (failures != 0)
            $fatal(1, "integral_path_tb failed");
        $finish;
    end

endmodule
