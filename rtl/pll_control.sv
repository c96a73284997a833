// ============================================================================
// pll_control.sv    Sequencer, calibration, integral path and registers
// ============================================================================

`timescale 1ns / 1ps

module pll_control (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    output logic        pready,
    output logic        pslverr,

    input  logic        early,
    input  logic        div,
    output logic [1:0]  range,
    output logic [4:0]  band,
    output logic [9:0]  dac,
    output logic [62:0] therm,
    output logic [3:0]  bin,
    output logic [1:0]  ratio,
    output logic        enable,
    output logic        pump_enable,
    output logic        locked
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    localparam logic [7:0]  ADDR_CONTROL     = 8'h00;
    localparam logic [7:0]  ADDR_SETTLE      = 8'h04;
    localparam logic [7:0]  ADDR_GEAR        = 8'h08;
    localparam logic [7:0]  ADDR_PRESET_CODE = 8'h0c;
    localparam logic [7:0]  ADDR_PRESET_BAND = 8'h10;
    localparam logic [7:0]  ADDR_WINDOW      = 8'h14;
    localparam logic [7:0]  ADDR_STATUS      = 8'h20;
    localparam logic [7:0]  ADDR_CODE        = 8'h24;
    localparam logic [7:0]  ADDR_BAND        = 8'h28;
    localparam logic [7:0]  ADDR_COUNT       = 8'h2c;
    localparam logic [7:0]  ADDR_COUNT_LOW   = 8'h30;
    localparam logic [7:0]  ADDR_COUNT_HIGH  = 8'h34;
    localparam logic [7:0]  ADDR_PULL_IN     = 8'h40;

    // 5000 cycles is 40 us, over the 35.3 us that the bias takes to settle
    // within one DAC LSB of frequency at ss, -40 C, 1.14 V.
    localparam logic [15:0] SETTLE_RESET     = 16'd5000;

    // 32 cycles at beta 0.15 shrink a closing error of half a reference
    // period to 46 ps before the integral path starts.
    localparam logic [7:0]  PULL_IN_RESET    = 8'd32;

    localparam logic [11:0] TARGET           = 12'd128;
    localparam logic [1:0]  WINDOW_RESET     = 2'd3;
    localparam logic [9:0]  MID_CODE         = 10'd512;
    localparam logic [4:0]  MID_BAND         = 5'd16;
    localparam logic [1:0]  MID_RANGE        = 2'd2;
    localparam logic [15:0] GUARD_CYCLES     = 16'd8;
    localparam logic [7:0]  REVERSAL_WINDOW  = 8'd128;

    typedef enum logic [3:0] {
        S_OFF     = 4'd0,
        S_WAIT    = 4'd1,
        S_GUARD   = 4'd2,
        S_COUNT   = 4'd3,
        S_DECIDE  = 4'd4,
        S_CLOSE   = 4'd5,
        S_TRACK   = 4'd6,
        S_FAILED  = 4'd7,
        S_RESTART = 4'd8
    } state_t;

    typedef enum logic [2:0] {
        P_RANGE_SEARCH = 3'd0,
        P_RANGE_PICK   = 3'd1,
        P_BAND_SEARCH  = 3'd2,
        P_BAND_PICK    = 3'd3,
        P_BRACKET      = 3'd4,
        P_CODE_SEARCH  = 3'd5,
        P_MANUAL       = 3'd6
    } phase_t;

    typedef enum logic [1:0] {
        A_MEASURE = 2'd0,
        A_CLOSE   = 2'd1,
        A_FAIL    = 2'd2
    } action_t;

    // ------------------------------------------------------------------------
    // Declarations
    // ------------------------------------------------------------------------

    logic        control_enable;
    logic [1:0]  control_ratio;
    logic        control_manual;
    logic [15:0] settle_cycles;
    logic [3:0]  locked_gear;
    logic        gear_hold;
    logic [3:0]  hold_gear;
    logic [9:0]  preset_code;
    logic [4:0]  preset_band;
    logic [1:0]  preset_range;
    logic [1:0]  code_window;
    logic [7:0]  pull_in_cycles;

    state_t      state;
    phase_t      phase;
    logic [5:0]  search_value;
    logic [2:0]  search_bit;
    logic        pick_step;
    logic [1:0]  window_shift;
    logic [11:0] first_count;
    logic [1:0]  chosen_range;
    logic [4:0]  chosen_band;
    logic [9:0]  calibration_code;
    logic [15:0] timer;
    logic [11:0] window_start;
    logic [11:0] window_count;
    logic [11:0] count_low;
    logic [11:0] count_high;
    logic        calibration_done;
    logic        calibration_failed;
    logic        bias_settled;
    logic        restart_settled;

    logic [11:0] divided;

    logic        early_seen;
    logic        early_last;
    logic        reversal;
    logic [2:0]  gear_index;
    logic [1:0]  gear_reversals;
    logic [3:0]  gear_k;
    logic        saturated;
    logic [7:0]  pull_in_timer;
    logic        pulling_in;
    logic        integrating;

    logic [6:0]  lock_cycle;
    logic [11:0] lock_start;
    logic [11:0] lock_partial;
    logic [11:0] lock_count;
    logic        count_ok;
    logic [7:0]  reversal_age [4];
    logic        lock_set;
    logic        lock_lost;

    // ------------------------------------------------------------------------
    // Divided clock crossing
    // ------------------------------------------------------------------------

    divided_count counter (
        .clk   (clk),
        .rst_n (rst_n),
        .div   (div),
        .count (divided)
    );

    // ------------------------------------------------------------------------
    // Calibration decisions
    // ------------------------------------------------------------------------

    logic [5:0]  trial_value;
    logic [5:0]  bit_mask;
    logic        long_window;
    logic [11:0] window_target;
    logic [11:0] distance_first;
    logic [11:0] distance_now;
    logic        count_slow;
    logic        count_fast;

    phase_t      next_phase;
    logic [5:0]  next_value;
    logic [2:0]  next_bit;
    logic        next_step;
    logic [1:0]  next_chosen_range;
    logic [4:0]  next_chosen_band;
    logic [11:0] next_first_count;
    action_t     action;
    logic [9:0]  close_code;

    logic [1:0]  point_range;
    logic [4:0]  point_band;
    logic [9:0]  point_code;

    assign bit_mask       = 6'd1 << search_bit;
    assign trial_value    = search_value | bit_mask;
    assign long_window    = phase == P_BRACKET || phase == P_CODE_SEARCH;
    assign window_target  = long_window ? TARGET << window_shift : TARGET;
    assign count_slow     = window_count < window_target;
    assign count_fast     = window_count > window_target;
    assign distance_first = (first_count > TARGET) ? first_count - TARGET : TARGET - first_count;
    assign distance_now   = (window_count > TARGET) ? window_count - TARGET : TARGET - window_count;

    // A higher range or code runs faster and a higher band slower, so a
    // trial bit is kept while the count stays on the far side of its target.
    always_comb begin
        next_phase        = phase;
        next_value        = search_value;
        next_bit          = search_bit;
        next_step         = pick_step;
        next_chosen_range = chosen_range;
        next_chosen_band  = chosen_band;
        next_first_count  = first_count;
        action            = A_MEASURE;
        close_code        = calibration_code;

        case (phase)
            P_RANGE_SEARCH, P_BAND_SEARCH, P_CODE_SEARCH: begin
                if ((phase == P_BAND_SEARCH) ? count_fast : count_slow)
                    next_value = trial_value;
                if (search_bit != 3'd0) begin
                    next_bit = search_bit - 3'd1;
                end else if (phase == P_RANGE_SEARCH) begin
                    next_phase = P_RANGE_PICK;
                    next_step  = 1'b0;
                end else if (phase == P_BAND_SEARCH) begin
                    next_phase = P_BAND_PICK;
                    next_step  = 1'b0;
                end else begin
                    action     = A_CLOSE;
                    close_code = {next_value, 4'd8};
                end
            end

            P_RANGE_PICK, P_BAND_PICK: begin
                if (!pick_step) begin
                    next_first_count = window_count;
                    next_step        = 1'b1;
                end
                if (!pick_step && search_value != ((phase == P_RANGE_PICK) ? 6'd3 : 6'd31)) begin
                    action = A_MEASURE;
                end else begin
                    if (phase == P_RANGE_PICK) begin
                        next_chosen_range = (pick_step && distance_now < distance_first)
                                          ? 2'(search_value + 6'd1) : 2'(search_value);
                        next_phase        = P_BAND_SEARCH;
                        next_bit          = 3'd4;
                    end else begin
                        next_chosen_band  = (pick_step && distance_now < distance_first)
                                          ? 5'(search_value + 6'd1) : 5'(search_value);
                        next_phase        = P_BRACKET;
                    end
                    next_value = 6'd0;
                    next_step  = 1'b0;
                end
            end

            P_BRACKET: begin
                next_step = 1'b1;
                if (pick_step) begin
                    if (count_low >= window_target || window_count <= window_target) begin
                        action = A_FAIL;
                    end else begin
                        next_phase = P_CODE_SEARCH;
                        next_value = 6'd0;
                        next_bit   = 3'd5;
                    end
                end
            end

            default: ;
        endcase
    end

    // Settings of the next measurement
    always_comb begin
        point_range = chosen_range;
        point_band  = chosen_band;
        point_code  = MID_CODE;
        case (next_phase)
            P_RANGE_SEARCH: begin
                point_range = 2'(next_value | (6'd1 << next_bit));
                point_band  = MID_BAND;
            end
            P_RANGE_PICK: begin
                point_range = 2'(next_value + 6'(next_step));
                point_band  = MID_BAND;
            end
            P_BAND_SEARCH: begin
                point_range = next_chosen_range;
                point_band  = 5'(next_value | (6'd1 << next_bit));
            end
            P_BAND_PICK: begin
                point_range = next_chosen_range;
                point_band  = 5'(next_value + 6'(next_step));
            end
            P_BRACKET: begin
                point_range = next_chosen_range;
                point_band  = next_chosen_band;
                point_code  = next_step ? 10'd1023 : 10'd0;
            end
            P_CODE_SEARCH: begin
                point_code  = {next_value | (6'd1 << next_bit), 4'd0};
            end
            default: ;
        endcase
    end

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

    logic ratio_request;
    logic sequencer_busy;
    logic sequencer_clock;

    assign ratio_request = control_enable && control_ratio != ratio
                        && state != S_OFF && state != S_RESTART;

    // A restart skips the bias wait only when the last wait ran to its end
    // and the range stays where it was. A restart during the wait itself
    // must wait in full, because the timer's remaining count is lost.
    assign restart_settled = bias_settled && state == S_RESTART
                          && range == (control_manual ? preset_range : MID_RANGE);

    // The sequencer and the pull-in timer are clocked only while one of them
    // can change, so tracking and a failed calibration leave them unclocked.
    // A disabled sequencer still needs edges until it rests in S_OFF with the
    // requested ratio.
    assign sequencer_busy = control_enable
                          ? ratio_request || (state != S_TRACK && state != S_FAILED)
                          : state != S_OFF || pump_enable || ratio != control_ratio;

    clock_gate sequencer_gate (
        .clk    (clk),
        .enable (sequencer_busy || pull_in_timer != 8'd0),
        .gated  (sequencer_clock)
    );

    always_ff @(posedge sequencer_clock or negedge rst_n) begin
        if (!rst_n) begin
            state              <= S_OFF;
            phase              <= P_RANGE_SEARCH;
            search_value       <= 6'd0;
            search_bit         <= 3'd1;
            pick_step          <= 1'b0;
            window_shift       <= WINDOW_RESET;
            first_count        <= 12'd0;
            chosen_range       <= MID_RANGE;
            chosen_band        <= MID_BAND;
            calibration_code   <= MID_CODE;
            range              <= MID_RANGE;
            band               <= MID_BAND;
            ratio              <= 2'd2;
            pump_enable        <= 1'b0;
            timer              <= 16'd0;
            window_start       <= 12'd0;
            window_count       <= 12'd0;
            count_low          <= 12'd0;
            count_high         <= 12'd0;
            calibration_done   <= 1'b0;
            calibration_failed <= 1'b0;
            bias_settled       <= 1'b0;
        end else if (!control_enable) begin
            state              <= S_OFF;
            pump_enable        <= 1'b0;
            ratio              <= control_ratio;
            calibration_done   <= 1'b0;
            calibration_failed <= 1'b0;
            bias_settled       <= 1'b0;
        end else if (ratio_request) begin
            // The loop is opened one cycle before the divider ratio changes,
            // and the flags go with it so that no read sees a stale result.
            state              <= S_RESTART;
            pump_enable        <= 1'b0;
            calibration_done   <= 1'b0;
            calibration_failed <= 1'b0;
        end else begin
            case (state)
                S_OFF, S_RESTART: begin
                    ratio              <= control_ratio;
                    calibration_done   <= 1'b0;
                    calibration_failed <= 1'b0;
                    pick_step          <= 1'b0;
                    window_shift       <= code_window;
                    chosen_range       <= MID_RANGE;
                    chosen_band        <= MID_BAND;
                    search_value       <= 6'd0;
                    if (control_manual) begin
                        phase            <= P_MANUAL;
                        range            <= preset_range;
                        band             <= preset_band;
                        calibration_code <= preset_code;
                    end else begin
                        phase            <= P_RANGE_SEARCH;
                        search_bit       <= 3'd1;
                        range            <= 2'd2;
                        band             <= MID_BAND;
                        calibration_code <= MID_CODE;
                    end
                    state        <= S_WAIT;
                    timer        <= restart_settled ? 16'd0 : settle_cycles;
                    bias_settled <= restart_settled;
                end

                S_WAIT: begin
                    if (timer == 16'd0) begin
                        state        <= S_GUARD;
                        timer        <= GUARD_CYCLES;
                        bias_settled <= 1'b1;
                    end else begin
                        timer <= timer - 16'd1;
                    end
                end

                S_GUARD: begin
                    if (timer == 16'd0) begin
                        if (phase == P_MANUAL) begin
                            state <= S_CLOSE;
                        end else begin
                            state        <= S_COUNT;
                            timer        <= long_window ? (16'd128 << window_shift) - 16'd1 : 16'd127;
                            window_start <= divided;
                        end
                    end else begin
                        timer <= timer - 16'd1;
                    end
                end

                S_COUNT: begin
                    if (timer == 16'd0) begin
                        state        <= S_DECIDE;
                        window_count <= divided - window_start;
                    end else begin
                        timer <= timer - 16'd1;
                    end
                end

                S_DECIDE: begin
                    phase        <= next_phase;
                    search_value <= next_value;
                    search_bit   <= next_bit;
                    pick_step    <= next_step;
                    first_count  <= next_first_count;
                    chosen_range <= next_chosen_range;
                    chosen_band  <= next_chosen_band;
                    if (phase == P_BRACKET && !pick_step)
                        count_low <= window_count;
                    if (phase == P_BRACKET && pick_step)
                        count_high <= window_count;

                    case (action)
                        A_CLOSE: begin
                            calibration_code <= close_code;
                            state            <= S_CLOSE;
                        end
                        A_FAIL: begin
                            calibration_code   <= MID_CODE;
                            calibration_failed <= 1'b1;
                            state              <= S_FAILED;
                        end
                        default: begin
                            range            <= point_range;
                            band             <= point_band;
                            calibration_code <= point_code;
                            if (point_range != range) begin
                                state        <= S_WAIT;
                                timer        <= settle_cycles;
                                bias_settled <= 1'b0;
                            end else begin
                                state <= S_GUARD;
                                timer <= GUARD_CYCLES;
                            end
                        end
                    endcase
                end

                S_CLOSE: begin
                    pump_enable      <= 1'b1;
                    calibration_done <= 1'b1;
                    state            <= S_TRACK;
                end

                default: ;
            endcase
        end
    end

    assign enable = control_enable;

    // ------------------------------------------------------------------------
    // Pull-in after closing
    // ------------------------------------------------------------------------

    // The divided clock runs free while the loop is open, so the first
    // decisions after closing can point away from the lock code. The
    // accumulator is held until the pump alone has pulled the phase error to
    // its static value.
    always_ff @(posedge sequencer_clock or negedge rst_n) begin
        if (!rst_n)
            pull_in_timer <= 8'd0;
        else if (state == S_CLOSE)
            pull_in_timer <= pull_in_cycles;
        else if (state != S_TRACK)
            pull_in_timer <= 8'd0;
        else if (pull_in_timer != 8'd0)
            pull_in_timer <= pull_in_timer - 8'd1;
    end

    assign pulling_in  = state == S_TRACK && pull_in_timer != 8'd0;
    assign integrating = state == S_TRACK && !pulling_in;

    // ------------------------------------------------------------------------
    // Gear schedule
    // ------------------------------------------------------------------------

    assign reversal = early_seen != early_last;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            early_seen     <= 1'b0;
            early_last     <= 1'b0;
            gear_index     <= 3'd0;
            gear_reversals <= 2'd0;
        end else begin
            early_seen <= early;
            early_last <= early_seen;
            if (!integrating) begin
                gear_index     <= 3'd0;
                gear_reversals <= 2'd0;
            end else if (reversal) begin
                gear_reversals <= gear_reversals + 2'd1;
                if (gear_reversals == 2'd3 && gear_index != 3'd4)
                    gear_index <= gear_index + 3'd1;
            end
        end
    end

    always_comb begin
        case (gear_index)
            3'd0:    gear_k = 4'd2;
            3'd1:    gear_k = 4'd4;
            3'd2:    gear_k = 4'd5;
            3'd3:    gear_k = 4'd6;
            default: gear_k = locked_gear;
        endcase
        if (gear_hold)
            gear_k = hold_gear;
    end

    // ------------------------------------------------------------------------
    // Integral path
    // ------------------------------------------------------------------------

    // Outside tracking and during the pull-in the accumulator is loaded with
    // the calibration code on every cycle, so the DAC register is the one path
    // to the DAC lines.
    integral_path integral (
        .clk       (clk),
        .rst_n     (rst_n),
        .early     (early),
        .gain_k    (gear_k),
        .load      (!integrating),
        .load_code (calibration_code),
        .code      (dac),
        .therm     (therm),
        .bin       (bin),
        .saturated (saturated)
    );

    // ------------------------------------------------------------------------
    // Lock detection
    // ------------------------------------------------------------------------

    logic window_clock;

    assign lock_partial = divided - lock_start;

    // The window's start and result change once in 128 cycles of tracking.
    clock_gate window_gate (
        .clk    (clk),
        .enable (state != S_TRACK || lock_cycle == 7'd127),
        .gated  (window_clock)
    );

    always_ff @(posedge window_clock or negedge rst_n) begin
        if (!rst_n) begin
            lock_start <= 12'd0;
            lock_count <= 12'd0;
        end else begin
            lock_start <= divided;
            if (state == S_TRACK)
                lock_count <= lock_partial;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lock_cycle <= 7'd0;
            count_ok   <= 1'b0;
            for (int j = 0; j < 4; j++)
                reversal_age[j] <= 8'hff;
        end else if (state != S_TRACK) begin
            lock_cycle <= 7'd0;
            count_ok   <= 1'b0;
            for (int j = 0; j < 4; j++)
                reversal_age[j] <= 8'hff;
        end else begin
            lock_cycle <= lock_cycle + 7'd1;
            if (lock_cycle == 7'd127) begin
                count_ok   <= lock_partial >= TARGET - 12'd1 && lock_partial <= TARGET + 12'd1;
            end else if (lock_partial > TARGET + 12'd1) begin
                count_ok <= 1'b0;
            end

            // Shifted ages go up by one as well, or each reversal would take
            // a cycle off the older ones and stretch the window.
            if (reversal) begin
                reversal_age[0] <= 8'd0;
                for (int j = 1; j < 4; j++)
                    if (reversal_age[j - 1] != 8'hff)
                        reversal_age[j] <= reversal_age[j - 1] + 8'd1;
                    else
                        reversal_age[j] <= 8'hff;
            end else begin
                for (int j = 0; j < 4; j++)
                    if (reversal_age[j] != 8'hff)
                        reversal_age[j] <= reversal_age[j] + 8'd1;
            end
        end
    end

    // Lock needs four reversals in the last 128 cycles, but once asserted it
    // is held until no reversal at all is seen for 128 cycles, because a
    // noiseless locked loop can hold early for 13 to 18 cycles.
    assign lock_set  = state == S_TRACK && count_ok && !saturated
                    && reversal_age[3] < REVERSAL_WINDOW;
    assign lock_lost = state != S_TRACK || !control_enable || ratio_request
                    || !count_ok || saturated || reversal_age[0] >= REVERSAL_WINDOW;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            locked <= 1'b0;
        else
            locked <= locked ? !lock_lost : lock_set;
    end

    // ------------------------------------------------------------------------
    // APB registers
    // ------------------------------------------------------------------------

    logic       access;
    logic       mapped;
    logic       writable;
    logic       legal_value;
    logic [1:0] ratio_field;
    logic [3:0] locked_field;
    logic [3:0] hold_field;
    logic       bus_error;

    always_comb begin
        mapped   = 1'b1;
        writable = 1'b1;
        case (paddr)
            ADDR_CONTROL, ADDR_SETTLE, ADDR_GEAR, ADDR_PRESET_CODE, ADDR_PRESET_BAND, ADDR_WINDOW,
            ADDR_PULL_IN: ;
            ADDR_STATUS, ADDR_CODE, ADDR_BAND, ADDR_COUNT, ADDR_COUNT_LOW, ADDR_COUNT_HIGH:
                writable = 1'b0;
            default: begin
                mapped   = 1'b0;
                writable = 1'b0;
            end
        endcase
    end

    // Ratio code 3 and gears outside 2 to 8 have no meaning.
    assign ratio_field  = pwdata[2:1];
    assign locked_field = pwdata[3:0];
    assign hold_field   = pwdata[11:8];
    assign legal_value  = (paddr == ADDR_CONTROL) ? ratio_field != 2'd3 :
                          (paddr == ADDR_GEAR)    ? locked_field >= 4'd2 && locked_field <= 4'd8
                                                 && hold_field >= 4'd2 && hold_field <= 4'd8 :
                          1'b1;

    logic       register_write;
    logic       register_clock;

    assign access         = psel && penable;
    assign bus_error      = !mapped || (pwrite && (!writable || !legal_value));
    assign pready         = 1'b1;
    assign pslverr        = access && bus_error;
    assign register_write = access && pwrite && !bus_error;

    clock_gate register_gate (
        .clk    (clk),
        .enable (register_write),
        .gated  (register_clock)
    );

    always_ff @(posedge register_clock or negedge rst_n) begin
        if (!rst_n) begin
            control_enable <= 1'b0;
            control_ratio  <= 2'd2;
            control_manual <= 1'b0;
            settle_cycles  <= SETTLE_RESET;
            locked_gear    <= 4'd8;
            gear_hold      <= 1'b0;
            hold_gear      <= 4'd5;
            preset_code    <= MID_CODE;
            preset_band    <= MID_BAND;
            preset_range   <= MID_RANGE;
            code_window    <= WINDOW_RESET;
            pull_in_cycles <= PULL_IN_RESET;
        end else begin
            case (paddr)
                ADDR_CONTROL: begin
                    control_enable <= pwdata[0];
                    control_ratio  <= pwdata[2:1];
                    control_manual <= pwdata[3];
                end
                ADDR_SETTLE:
                    settle_cycles <= pwdata;
                ADDR_GEAR: begin
                    locked_gear <= pwdata[3:0];
                    gear_hold   <= pwdata[4];
                    hold_gear   <= pwdata[11:8];
                end
                ADDR_PRESET_CODE:
                    preset_code <= pwdata[9:0];
                ADDR_PRESET_BAND: begin
                    preset_band  <= pwdata[4:0];
                    preset_range <= pwdata[9:8];
                end
                ADDR_WINDOW:
                    code_window <= pwdata[1:0];
                ADDR_PULL_IN:
                    pull_in_cycles <= pwdata[7:0];
                default: ;
            endcase
        end
    end

    always_comb begin
        prdata = 16'd0;
        if (psel && !pwrite) begin
            case (paddr)
                ADDR_CONTROL:     prdata = {12'd0, control_manual, control_ratio, control_enable};
                ADDR_SETTLE:      prdata = settle_cycles;
                ADDR_GEAR:        prdata = {4'd0, hold_gear, 3'd0, gear_hold, locked_gear};
                ADDR_PRESET_CODE: prdata = {6'd0, preset_code};
                ADDR_PRESET_BAND: prdata = {6'd0, preset_range, 3'd0, preset_band};
                ADDR_WINDOW:      prdata = {14'd0, code_window};
                ADDR_STATUS:      prdata = {state, gear_k, 3'd0, saturated, pump_enable,
                                            calibration_done, calibration_failed, locked};
                ADDR_CODE:        prdata = {6'd0, dac};
                ADDR_BAND:        prdata = {6'd0, range, 3'd0, band};
                ADDR_COUNT:       prdata = {4'd0, (state == S_TRACK) ? lock_count : window_count};
                ADDR_COUNT_LOW:   prdata = {4'd0, count_low};
                ADDR_COUNT_HIGH:  prdata = {4'd0, count_high};
                ADDR_PULL_IN:     prdata = {8'd0, pull_in_cycles};
                default:          prdata = 16'd0;
            endcase
        end
    end

endmodule
