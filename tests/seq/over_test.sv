// ---------------------------------------------------------------------------
// over_test.sv    out-of-range flag and recovery
// ---------------------------------------------------------------------------

`timescale 1ns / 1ns

module test;

    `include "harness.svh"

    // One search and one conversion take 305 periods
    localparam int CYCLE = 1 + SEARCH_STEPS * STEP_PERIODS + CONV_PERIODS;

    // -----------------------------------------------------------------------
    // Comparator model
    // -----------------------------------------------------------------------
    // During a search comp compares the sensor with the trial code. During a
    // conversion it plays a fixed stream: all 0, all 1, alternating, or
    // alternating with a run of ones of run_length from k = 100.
    typedef enum int {ALL_LOW, ALL_HIGH, ALTERNATE, RUN} pattern_t;

    real      sensor_lsb = 0.0;
    pattern_t pattern    = ALL_LOW;
    int       run_length = 0;
    int       reset_fall = -1000;

    always @(negedge clk) begin
        #1;
        if (int_rst && half)
            reset_fall = falls;
    end

    function automatic bit decision(int k);
        case (pattern)
            ALL_LOW:   return 1'b0;
            ALL_HIGH:  return 1'b1;
            ALTERNATE: return k % 2;
            default:
                if (k == 99 || k == 100 + run_length)
                    return 1'b0;
                else if (k >= 100 && k < 100 + run_length)
                    return 1'b1;
                else
                    return k % 2;
        endcase
    endfunction

    always @(posedge clk) begin
        #(PERIOD / 20);
        if (pattern == ALL_LOW || pattern == ALL_HIGH)
            comp = pattern == ALL_HIGH;
        else if (half)
            comp = decision(falls - reset_fall);
        else
            comp = sensor_lsb > dac_units();
    end

    // -----------------------------------------------------------------------
    // Cases
    // -----------------------------------------------------------------------
    bit    found;
    int    last_fall;
    string tag;

    // An open or shorted sensor must flag every conversion and keep going
    task automatic rail_case(pattern_t rail, int rail_code);
        tag     = (rail == ALL_LOW) ? "open sensor" : "shorted sensor";
        pattern = rail;
        apply_reset();
        last_fall = falls;
        for (int cycle = 0; cycle < 3; cycle++) begin
            wait_valid(CYCLE + 8, found);
            expect_true(found, {"valid within one cycle, ", tag});
            if (!found)
                return;
            expect_int(over, 1, {"over with valid, ", tag});
            expect_int(dac_code, rail_code, {"search ends at the rail, ", tag});
            expect_true(int_rst && !half && therm == 15'h00ff && bin == 0,
                        {"search follows the flag, ", tag});
            expect_true(falls - last_fall <= CYCLE + 3, {"bounded cycle, ", tag},
                        $sformatf("%0d periods", falls - last_fall));
            last_fall = falls;
        end
    endtask

    // A sensor in range with a given conversion stream
    task automatic stream_case(real sensor, pattern_t stream, int length, bit wanted,
                               string name);
        sensor_lsb = sensor;
        pattern    = stream;
        run_length = length;
        apply_reset();
        wait_valid(CYCLE + 8, found);
        expect_true(found, {"valid, ", name});
        expect_int(over, wanted, {"over, ", name});
        expect_int(dac_code, int'($floor(sensor)), {"search result, ", name});
        if (wanted)
            expect_true(int_rst && !half && therm == 15'h00ff, {"search follows the flag, ", name});
        else
            expect_true(int_rst && half && dac_units() == int'($floor(sensor)),
                        {"next conversion holds the code, ", name});
    endtask

    initial begin
        rail_case(ALL_LOW, 0);
        rail_case(ALL_HIGH, 255);

        stream_case(100.5, ALTERNATE, 0, 1'b0, "alternating in range");
        stream_case(100.5, RUN, 31, 1'b0, "run of 31");
        stream_case(100.5, RUN, 32, 1'b1, "run of 32");
        stream_case(255.5, ALTERNATE, 0, 1'b1, "search at 255");
        stream_case(0.5, ALTERNATE, 0, 1'b1, "search at 0");
        stream_case(1.5, ALTERNATE, 0, 1'b0, "search at 1");

        // The flag clears on the next good conversion
        stream_case(100.5, RUN, 40, 1'b1, "run of 40");
        pattern = ALTERNATE;
        wait_valid(CYCLE + 8, found);
        expect_true(found && over === 1'b0, "over clears on a good conversion");

        report("over");
    end

endmodule
