// ---------------------------------------------------------------------------
// sequencer.sv    baseline search, loop timing and decimation
// ---------------------------------------------------------------------------

`timescale 1ns / 1ns

module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        search,
    input  logic [1:0]  range,
    input  logic [6:0]  gain,
    input  logic        comp,
    output logic [14:0] therm,
    output logic [3:0]  bin,
    output logic        half,
    output logic        int_rst,
    output logic        fb_en,
    output logic        fb_up,
    output logic [12:0] code,
    output logic        valid,
    output logic        over,
    output logic [7:0]  dac_code
);

    // -----------------------------------------------------------------------
    // Constants
    // -----------------------------------------------------------------------
    localparam int STEP_PERIODS = 6;
    localparam int RUN_LIMIT    = 32;
    localparam int CODE_MID     = 4096;
    localparam int CODE_MAX     = 8191;

    typedef enum logic [1:0] {
        IDLE,
        SEARCH,
        CLEAR,
        CONVERT
    } state_t;

    // -----------------------------------------------------------------------
    // Reset and input synchronisers
    // -----------------------------------------------------------------------
    // Every flop runs on the falling edge, the edge on which comp is stable.
    logic [1:0] reset_sync;
    logic [1:0] search_sync;
    logic [1:0] range_meta;
    logic [1:0] range_sync;
    logic [6:0] gain_meta;
    logic [6:0] gain_sync;
    logic       core_rst_n;
    logic       search_level;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_sync  <= '0;
            search_sync <= '0;
            range_meta  <= '0;
            range_sync  <= '0;
            gain_meta   <= '0;
            gain_sync   <= '0;
        end else begin
            reset_sync  <= {reset_sync[0], 1'b1};
            search_sync <= {search_sync[0], search};
            range_meta  <= range;
            range_sync  <= range_meta;
            gain_meta   <= gain;
            gain_sync   <= gain_meta;
        end
    end

    assign core_rst_n   = reset_sync[1];
    assign search_level = search_sync[1];

    // -----------------------------------------------------------------------
    // State
    // -----------------------------------------------------------------------
    state_t             state,        state_next;
    logic [2:0]         bit_index,    bit_index_next;
    logic [2:0]         phase,        phase_next;
    logic [7:0]         period,       period_next;
    logic [7:0]         trial,        trial_next;
    logic [1:0]         range_active, range_active_next;
    logic               search_rail,  search_rail_next;
    logic signed [8:0]  sum1,         sum1_next;
    logic signed [16:0] sum2,         sum2_next;
    logic               last_y,       last_y_next;
    logic [5:0]         run,          run_next;
    logic               run_over,     run_over_next;

    logic               half_next;
    logic               int_rst_next;
    logic               fb_en_next;
    logic               fb_up_next;
    logic [12:0]        code_next;
    logic               valid_next;
    logic               over_next;
    logic [7:0]         dac_code_next;

    // -----------------------------------------------------------------------
    // Result of a finished conversion
    // -----------------------------------------------------------------------
    // The gain trim scales D by (512 + g) / 512 with g in two's complement.
    // D = 2 S2 - S1 is odd and 512 + g has no factor 4096, so the product
    // never lies halfway between codes, and adding half a code before the
    // shift rounds to nearest. At g = 0 this is exactly (D + 8) >>> 4.
    logic signed [17:0] decimated;
    logic signed [10:0] gain_factor;
    logic signed [28:0] trimmed;
    logic signed [28:0] code_wide;
    logic               code_clipped;
    logic [12:0]        code_final;

    assign decimated    = 18'(sum2) * 2 - 18'(sum1);
    assign gain_factor  = 11'sd512 + $signed({{4{gain_sync[6]}}, gain_sync});
    assign trimmed      = decimated * gain_factor;
    assign code_wide    = ((trimmed + 29'sd4096) >>> 13) + 29'(CODE_MID);
    assign code_clipped = (code_wide < 0) || (code_wide > CODE_MAX);
    assign code_final   = (code_wide < 0)        ? '0 :
                          (code_wide > CODE_MAX) ? 13'(CODE_MAX) : code_wide[12:0];

    // -----------------------------------------------------------------------
    // Next state
    // -----------------------------------------------------------------------
    logic [7:0] decided;
    logic       convert_over;

    always_comb begin
        state_next        = state;
        bit_index_next    = bit_index;
        phase_next        = phase;
        period_next       = period;
        trial_next        = trial;
        range_active_next = range_active;
        search_rail_next  = search_rail;
        sum1_next         = sum1;
        sum2_next         = sum2;
        last_y_next       = last_y;
        run_next          = run;
        run_over_next     = run_over;

        half_next         = half;
        int_rst_next      = 1'b0;
        fb_en_next        = 1'b0;
        fb_up_next        = 1'b0;
        code_next         = code;
        valid_next        = 1'b0;
        over_next         = over;
        dac_code_next     = dac_code;

        decided           = trial;
        decided[bit_index] = comp;
        convert_over      = search_rail || code_clipped || run_over;

        if (state == IDLE || range_sync != range_active) begin
            // New search, also on any change of range
            state_next        = SEARCH;
            bit_index_next    = 3'd7;
            phase_next        = '0;
            trial_next        = 8'h80;
            range_active_next = range_sync;
            half_next         = 1'b0;
            int_rst_next      = 1'b1;
        end else begin
            case (state)
                SEARCH: begin
                    if (phase != 3'(STEP_PERIODS - 1)) begin
                        phase_next = phase + 3'd1;
                    end else if (bit_index != 3'd0) begin
                        // Keep the bit when the sensor draws more, try the next
                        trial_next              = decided;
                        trial_next[bit_index-1] = 1'b1;
                        bit_index_next          = bit_index - 3'd1;
                        phase_next              = '0;
                        int_rst_next            = 1'b1;
                    end else begin
                        trial_next       = decided;
                        dac_code_next    = decided;
                        search_rail_next = (decided == 8'h00) || (decided == 8'hff);
                        half_next        = 1'b1;
                        state_next       = CLEAR;
                        int_rst_next     = 1'b1;
                    end
                end

                CLEAR: begin
                    state_next    = CONVERT;
                    period_next   = '0;
                    sum1_next     = '0;
                    sum2_next     = '0;
                    last_y_next   = 1'b0;
                    run_next      = '0;
                    run_over_next = 1'b0;
                end

                CONVERT: begin
                    if (period != 8'd255) begin
                        // Decision y for the period that starts here
                        period_next = period + 8'd1;
                        fb_en_next  = 1'b1;
                        fb_up_next  = comp;
                        sum1_next   = comp ? sum1 + 9'sd1 : sum1 - 9'sd1;
                        sum2_next   = sum2 + 17'(sum1_next);
                        last_y_next = comp;
                        if (period == 8'd0 || comp != last_y)
                            run_next = 6'd1;
                        else if (run != 6'(RUN_LIMIT))
                            run_next = run + 6'd1;
                        if (run_next == 6'(RUN_LIMIT))
                            run_over_next = 1'b1;
                    end else begin
                        // The decision sampled here is unused
                        code_next  = code_final;
                        valid_next = 1'b1;
                        over_next  = convert_over;
                        if (search_level || convert_over) begin
                            state_next     = SEARCH;
                            bit_index_next = 3'd7;
                            phase_next     = '0;
                            trial_next     = 8'h80;
                            half_next      = 1'b0;
                        end else begin
                            state_next = CLEAR;
                        end
                        int_rst_next = 1'b1;
                    end
                end

                default: begin
                    state_next   = IDLE;
                    int_rst_next = 1'b1;
                end
            endcase
        end
    end

    // -----------------------------------------------------------------------
    // Registers
    // -----------------------------------------------------------------------
    always_ff @(negedge clk or negedge core_rst_n) begin
        if (!core_rst_n) begin
            state        <= IDLE;
            bit_index    <= '0;
            phase        <= '0;
            period       <= '0;
            trial        <= '0;
            range_active <= '0;
            search_rail  <= 1'b0;
            sum1         <= '0;
            sum2         <= '0;
            last_y       <= 1'b0;
            run          <= '0;
            run_over     <= 1'b0;

            therm        <= '0;
            bin          <= '0;
            half         <= 1'b0;
            int_rst      <= 1'b1;
            fb_en        <= 1'b0;
            fb_up        <= 1'b0;
            code         <= '0;
            valid        <= 1'b0;
            over         <= 1'b0;
            dac_code     <= '0;
        end else begin
            state        <= state_next;
            bit_index    <= bit_index_next;
            phase        <= phase_next;
            period       <= period_next;
            trial        <= trial_next;
            range_active <= range_active_next;
            search_rail  <= search_rail_next;
            sum1         <= sum1_next;
            sum2         <= sum2_next;
            last_y       <= last_y_next;
            run          <= run_next;
            run_over     <= run_over_next;

            // Segmented DAC controls straight from flops
            therm        <= 15'((16'd1 << trial_next[7:4]) - 16'd1);
            bin          <= trial_next[3:0];
            half         <= half_next;
            int_rst      <= int_rst_next;
            fb_en        <= fb_en_next;
            fb_up        <= fb_up_next;
            code         <= code_next;
            valid        <= valid_next;
            over         <= over_next;
            dac_code     <= dac_code_next;
        end
    end

endmodule
