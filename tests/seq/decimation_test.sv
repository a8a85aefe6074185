// ---------------------------------------------------------------------------
// decimation_test.sv    weighted sum and code of fixed decision streams
// ---------------------------------------------------------------------------

`timescale 1ns / 1ns

module test;

    `include "harness.svh"

    // -----------------------------------------------------------------------
    // Streams
    // -----------------------------------------------------------------------
    // Stream 0 to 2 are all -1 with a single +1 at k = 1, 128 and 255,
    // stream 3 is all +1. Known sums: -64007, -64515, -65023, +65025.
    localparam int STREAMS = 4;

    function automatic decisions_t stream(int index);
        decisions_t y;
        y = '0;
        case (index)
            0:       y[1]   = 1'b1;
            1:       y[128] = 1'b1;
            2:       y[255] = 1'b1;
            default: y      = '1;
        endcase
        return y;
    endfunction

    function automatic int known_sum(int index);
        case (index)
            0:       return -64007;
            1:       return -64515;
            2:       return -65023;
            default: return 65025;
        endcase
    endfunction

    function automatic int known_code(int index);
        case (index)
            0:       return 96;
            1:       return 64;
            2:       return 32;
            default: return 8160;
        endcase
    endfunction

    // -----------------------------------------------------------------------
    // Comparator
    // -----------------------------------------------------------------------
    // The decision sampled at the edge opening period k is placed just after
    // the rising edge in period k - 1. The search sees alternating answers,
    // which keeps its result away from 0 and 255.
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
    bit found;

    initial begin
        apply_reset();

        for (int index = 0; index < STREAMS; index++) begin
            current = stream(index);
            expect_int(expected_sum(current), known_sum(index),
                       $sformatf("reference sum of stream %0d", index));
            expect_int(expected_code(current), known_code(index),
                       $sformatf("reference code of stream %0d", index));

            // Wait for a conversion and feed it the stream
            wait_conversion_start(400, found);
            expect_true(found, $sformatf("conversion %0d starts", index));
            reset_fall = falls;
            active = index;

            next_fall(CONV_PERIODS);
            expect_int(dut.decimated, expected_sum(current),
                       $sformatf("D of stream %0d", index));
            next_fall();
            expect_int(valid, 1, $sformatf("valid after stream %0d", index));
            expect_int(code, expected_code(current), $sformatf("code of stream %0d", index));
            expect_int(over, 1, $sformatf("over after the long runs of stream %0d", index));
            active = -1;
        end

        report("decimation");
    end

endmodule
