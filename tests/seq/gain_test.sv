// ---------------------------------------------------------------------------
// gain_test.sv    gain trim of the result code
// ---------------------------------------------------------------------------

`timescale 1ns / 1ns

module test;

    `include "harness.svh"

    // -----------------------------------------------------------------------
    // Streams
    // -----------------------------------------------------------------------
    // 0 is all -1 with +1 at k = 1, 1 is all +1. 2 is all +1 with -1 at every
    // 32nd period, so its runs stop at 31 and it converts in range at g = 0,
    // and 3 is its mirror. 4 and 5 come from a first-order modulator at
    // +0.3 and -0.777 of full scale.
    function automatic decisions_t stream(int index);
        decisions_t y;
        int         level;
        int         accumulator;
        y = '0;
        case (index)
            0: y[1] = 1'b1;
            1: y    = '1;
            2, 3:
                for (int k = 1; k < CONV_PERIODS; k++)
                    y[k] = (k % 32 != 0) ^ (index == 3);
            default: begin
                level       = (index == 4) ? 300 : -777;
                accumulator = 0;
                for (int k = 1; k < CONV_PERIODS; k++) begin
                    y[k]        = accumulator >= 0;
                    accumulator += level - (y[k] ? 1000 : -1000);
                end
            end
        endcase
        return y;
    endfunction

    // -----------------------------------------------------------------------
    // Cases
    // -----------------------------------------------------------------------
    // Stream, g, and the code and over flag worked out by hand from
    // 4096 + round(D (512 + g) / 8192). D is -64007, +65025, +61455, -61455,
    // +19379 and -50119 for streams 0 to 5.
    localparam int CASES = 20;
    localparam int STREAM = 0, TRIM = 1, CODE = 2, OVER = 3;

    int cases [CASES][4] = '{
        '{2,   0, 7937, 0},
        '{3,   0,  255, 0},
        '{4,   0, 5307, 0},
        '{5,   0,  964, 0},
        '{2,  63, 8191, 1},
        '{2, -64, 7457, 0},
        '{2, -37, 7659, 0},
        '{3,  63,    0, 1},
        '{3, -64,  735, 0},
        '{3,  17,  128, 0},
        '{4,  63, 5456, 0},
        '{4, -64, 5156, 0},
        '{4, -37, 5220, 0},
        '{5,  63,  578, 0},
        '{5, -64, 1355, 0},
        '{5, -37, 1190, 0},
        '{5,  17,  860, 0},
        '{1, -64, 7652, 1},
        '{1,  17, 8191, 1},
        '{0, -37,  385, 1}
    };

    // -----------------------------------------------------------------------
    // Comparator
    // -----------------------------------------------------------------------
    // As in the decimation test: the stream during a conversion, alternating
    // answers during the search.
    int         active = -1;
    int         reset_fall = -1000;
    decisions_t current;

    always @(posedge clk) begin
        int k;
        #(PERIOD / 20);
        k = falls - reset_fall;
        if (active >= 0 && k >= 1 && k < CONV_PERIODS)
            comp = current[k];
        else
            comp = (falls / STEP_PERIODS) % 2;
    end

    // -----------------------------------------------------------------------
    // Conversions
    // -----------------------------------------------------------------------
    bit    found;
    int    rounded_up;
    int    rounded_down;
    real   exact;
    string tag;

    initial begin
        rounded_up   = 0;
        rounded_down = 0;
        apply_reset();

        for (int index = 0; index < CASES; index++) begin
            current = stream(cases[index][STREAM]);
            tag     = $sformatf("stream %0d at g = %0d", cases[index][STREAM], cases[index][TRIM]);

            // Reference against the worked answers
            expect_int(expected_code(current, cases[index][TRIM]), cases[index][CODE],
                       {"reference code of ", tag});
            expect_int(expected_over(current, 1, cases[index][TRIM]), cases[index][OVER],
                       {"reference over of ", tag});
            exact = expected_sum(current) * (512.0 + cases[index][TRIM]) / 8192.0;
            if ($floor(exact + 0.5) > $floor(exact))
                rounded_up++;
            else
                rounded_down++;

            // New gain from the start of the conversion, well before its result
            wait_conversion_start(400, found);
            expect_true(found, {"conversion starts, ", tag});
            gain       = 7'(cases[index][TRIM]);
            reset_fall = falls;
            active     = index;

            next_fall(CONV_PERIODS);
            expect_int(dut.decimated, expected_sum(current), {"D of ", tag});
            next_fall();
            expect_int(valid, 1, {"valid after ", tag});
            expect_int(code, cases[index][CODE], {"code of ", tag});
            expect_int(over, cases[index][OVER], {"over of ", tag});
            active = -1;
        end

        // Truncation in place of rounding must fail some of the cases
        expect_true(rounded_up >= 5 && rounded_down >= 5, "cases round both ways",
                    $sformatf("%0d up, %0d down", rounded_up, rounded_down));

        report("gain");
    end

endmodule
