// ---------------------------------------------------------------------------
// timing_test.sv    loop timing of a search and two conversions
// ---------------------------------------------------------------------------

`timescale 1ns / 1ns

module test;

    `include "harness.svh"

    // Edges counted from period 0 of the first search step
    localparam int CONV1_RESET = SEARCH_STEPS * STEP_PERIODS;
    localparam int CONV1_END   = CONV1_RESET + 1 + CONV_PERIODS;
    localparam int CONV2_END   = CONV1_END + 1 + CONV_PERIODS;
    localparam int LAST_EDGE   = CONV2_END + 2;

    // -----------------------------------------------------------------------
    // Comparator
    // -----------------------------------------------------------------------
    // A fixed 16-bit LFSR decides just after every rising edge, so a
    // sequencer that sampled on the rising edge would lag by one period.
    logic [15:0] lfsr = 16'hace1;

    always @(posedge clk) begin
        #(PERIOD / 20);
        comp = lfsr[0];
        lfsr = {lfsr[0] ^ lfsr[2] ^ lfsr[3] ^ lfsr[5], lfsr[15:1]};
    end

    // -----------------------------------------------------------------------
    // Outputs move on falling edges alone
    // -----------------------------------------------------------------------
    always @(therm or bin or half or int_rst or fb_en or fb_up or code or valid or over
             or dac_code)
        if (rst_n === 1'b1 && $time > 0)
            expect_true($time % PERIOD == 0 && clk === 1'b0, "outputs change on the falling edge",
                        "output moved between edges");

    // -----------------------------------------------------------------------
    // Edge by edge against the schedule
    // -----------------------------------------------------------------------
    logic        sampled [0:LAST_EDGE];
    decisions_t  y1;
    decisions_t  y2;
    int          search_code;
    int          held_code;
    bit          found;
    int          release_fall;

    initial begin
        apply_reset();
        release_fall = falls;
        wait_search_start(8, found);
        expect_true(found, "search starts after reset");
        expect_int(falls - release_fall, 3, "search starts at the third edge after release");

        search_code = 0;
        for (int j = 0; j <= LAST_EDGE; j++) begin
            if (j > 0)
                next_fall();
            sampled[j] = comp;

            if (j == CONV1_END + 100)
                search = 1'b1;

            if (j < CONV1_RESET) begin
                // Search steps
                expect_int(int_rst, j % STEP_PERIODS == 0, "search int_rst in period 0 only");
                expect_int(fb_en, 0, "search fb_en off");
                expect_int(fb_up, 0, "search fb_up low");
                expect_int(half, 0, "search half cell off");
                expect_int(valid, 0, "valid low outside the strobe");
                expect_true(therm_valid(), "therm is a thermometer", $sformatf("%b", therm));
                if (j > 0 && j % STEP_PERIODS == 0)
                    search_code |= sampled[j] << (SEARCH_STEPS - j / STEP_PERIODS);
            end else if (j == CONV1_RESET || j == CONV1_END) begin
                // Reset period ahead of a conversion
                if (j == CONV1_RESET) begin
                    search_code |= sampled[j];
                    held_code = search_code;
                    expect_int(dac_code, search_code, "dac_code after the search");
                end else begin
                    expect_int(valid, 1, "valid at the end of period 255");
                    expect_int(code, expected_code(y1), "code of the first conversion");
                    expect_int(over, expected_over(y1, search_code), "over of the first conversion");
                end
                expect_int(int_rst, 1, "conversion reset period");
                expect_int(fb_en, 0, "reset period fb_en off");
                expect_int(half, 1, "half cell on after the search");
                expect_int(dac_units(), held_code, "DAC held through conversions");
            end else if (j == CONV1_RESET + 1 || j == CONV1_END + 1) begin
                // Period 0
                expect_int(int_rst, 0, "period 0 released");
                expect_int(fb_en, 0, "period 0 pulse off");
                expect_int(valid, 0, "valid one period wide");
                expect_int(half, 1, "half cell on after the search");
            end else if (j < CONV2_END) begin
                // Periods 1 to 255
                int k;
                k = (j < CONV1_END) ? j - CONV1_RESET - 1 : j - CONV1_END - 1;
                if (j < CONV1_END)
                    y1[k] = sampled[j];
                else
                    y2[k] = sampled[j];
                expect_int(int_rst, 0, "conversion int_rst low");
                expect_int(fb_en, 1, "conversion fb_en on in periods 1 to 255");
                expect_int(fb_up, sampled[j], "fb_up follows the decision");
                expect_int(half, 1, "half cell on after the search");
                expect_int(valid, 0, "valid low outside the strobe");
                expect_int(dac_code, held_code, "dac_code holds");
                expect_int(dac_units(), held_code, "DAC held through conversions");
            end else if (j == CONV2_END) begin
                // Second result, with search requested
                expect_int(valid, 1, "valid at the end of period 255");
                expect_int(code, expected_code(y2), "code of the second conversion");
                expect_int(over, expected_over(y2, search_code), "over of the second conversion");
                expect_true(int_rst && !half && therm == 15'h00ff && bin == 0,
                            "search follows when requested");
                expect_int(fb_en, 0, "search fb_en off");
                expect_int(dac_code, held_code, "dac_code holds into the next search");
            end else begin
                expect_int(valid, 0, "valid one period wide");
                expect_int(int_rst, 0, "search period 1 released");
            end
        end

        // The stream must exercise both signs without tripping over
        expect_true(search_code != 0 && search_code != 255, "stimulus keeps the search in range");
        expect_true(longest_run(y1) < 32 && longest_run(y2) < 32, "stimulus has no long runs");
        expect_true(code != 4096, "stimulus gives a code off centre");
        report("timing");
    end

endmodule
