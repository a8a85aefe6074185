// ---------------------------------------------------------------------------
// range_test.sv    range changes and search requests restart the search
// ---------------------------------------------------------------------------

`timescale 1ns / 1ns

module test;

    `include "harness.svh"

    localparam int CYCLE = 1 + SEARCH_STEPS * STEP_PERIODS + CONV_PERIODS;

    // -----------------------------------------------------------------------
    // Comparator model
    // -----------------------------------------------------------------------
    // Sensor at 100.5 LSB in the search, alternating decisions in a
    // conversion, so that no conversion raises over.
    always @(posedge clk) begin
        #(PERIOD / 20);
        comp = half ? falls % 2 : 100.5 > dac_units();
    end

    function automatic bit search_period0();
        return int_rst && !half && therm == 15'h00ff && bin == 0;
    endfunction

    // Changes range between edges and waits for the restart
    task automatic change_range(logic [1:0] value, string name);
        bit seen_valid;
        bit restarted;
        @(posedge clk);
        #(PERIOD / 5);
        range      = value;
        seen_valid = 1'b0;
        restarted  = 1'b0;
        for (int edge_index = 1; edge_index <= 3; edge_index++) begin
            next_fall();
            seen_valid |= valid;
            if (search_period0()) begin
                restarted = 1'b1;
                expect_int(edge_index, 3, {"restart at the third edge, ", name});
                break;
            end
        end
        expect_true(restarted, {"search restarts, ", name});
        expect_int(seen_valid, 0, {"no valid from the aborted run, ", name});
    endtask

    bit found;
    int start;

    initial begin
        apply_reset();

        // Change during a conversion
        wait_conversion_start(CYCLE, found);
        expect_true(found, "first conversion starts");
        next_fall(100);
        change_range(2'b10, "in a conversion");
        wait_valid(CYCLE + 8, found);
        expect_true(found, "conversion completes after the restart");
        expect_int(dac_code, 100, "search result after the restart");
        expect_int(over, 0, "over stays low after the restart");

        // Change during a search, to the reserved code
        wait_search_start(CYCLE, found);
        next_fall(20);
        expect_true(!search_period0(), "search under way");
        change_range(2'b11, "in a search");
        wait_valid(CYCLE + 8, found);
        expect_true(found, "conversion completes after the second restart");

        // Change in the reset period of a conversion
        wait_conversion_start(CYCLE, found);
        expect_true(found, "conversion reset period reached");
        change_range(2'b00, "from the reset period");

        // No change, no search request: conversions follow back to back
        wait_valid(CYCLE + 8, found);
        expect_true(found && int_rst && half, "conversion follows without a request");
        wait_valid(CONV_PERIODS + 2, found);
        expect_true(found && int_rst && half, "conversions run back to back");

        // Search held high: a search before every conversion
        search = 1'b1;
        for (int cycle = 0; cycle < 2; cycle++) begin
            wait_valid(CYCLE + 8, found);
            expect_true(found && search_period0(), "search follows each conversion on request");
        end
        search = 1'b0;

        report("range");
    end

endmodule
