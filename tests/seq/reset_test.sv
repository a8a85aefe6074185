// ---------------------------------------------------------------------------
// reset_test.sv    no unknown output bit during and after reset
// ---------------------------------------------------------------------------

`timescale 1ns / 1ns

module test;

    `include "harness.svh"

    localparam int OUTPUT_BITS = 46;

    // int_rst high, everything else low
    localparam logic [OUTPUT_BITS-1:0] IN_RESET =
        {15'd0, 4'd0, 1'b0, 1'b1, 1'b0, 1'b0, 13'd0, 1'b0, 1'b0, 8'd0};

    // Output bits that were x or z at any sample
    logic [OUTPUT_BITS-1:0] ever_unknown = '0;

    function automatic logic [OUTPUT_BITS-1:0] outputs();
        return {therm, bin, half, int_rst, fb_en, fb_up, code, valid, over, dac_code};
    endfunction

    function automatic void sample(string name);
        logic [OUTPUT_BITS-1:0] now;
        int                     unknown;
        now     = outputs();
        unknown = 0;
        for (int i = 0; i < OUTPUT_BITS; i++)
            if (now[i] === 1'bx || now[i] === 1'bz) begin
                ever_unknown[i] = 1'b1;
                unknown++;
            end
        expect_int(unknown, 0, name);
    endfunction

    int unknowns;

    initial begin
        // Asynchronous assertion, before any clock edge
        #(PERIOD / 10);
        rst_n = 1'b0;
        #(PERIOD / 10);
        sample("known before the first clock edge");
        expect_true(int_rst === 1'b1, "int_rst asserted in reset");
        expect_true(outputs() === IN_RESET, "every other output 0 in reset",
                    $sformatf("outputs %b", outputs()));

        // Held in reset with the clock running
        repeat (4) begin
            next_fall();
            sample("known in reset with the clock running");
            expect_true(outputs() === IN_RESET, "every other output 0 in reset",
                        $sformatf("outputs %b", outputs()));
        end

        // Released between edges
        @(posedge clk);
        #(PERIOD / 5);
        rst_n = 1'b1;
        repeat (60) begin
            next_fall();
            sample("known after release");
        end

        unknowns = $countones(ever_unknown);
        $display("reset_unknowns = %0d", unknowns);
        report("reset");
    end

endmodule
