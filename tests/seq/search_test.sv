// ---------------------------------------------------------------------------
// search_test.sv    bit rule of the baseline search
// ---------------------------------------------------------------------------

`timescale 1ns / 1ns

module test;

    `include "harness.svh"

    // -----------------------------------------------------------------------
    // Comparator model
    // -----------------------------------------------------------------------
    // comp is 1 when the sensor draws more than the DAC gives, with the
    // half cell worth half an LSB whenever it is on.
    real sensor_lsb = 0.0;

    always @(posedge clk) begin
        #(PERIOD / 20);
        comp = sensor_lsb > dac_units() + 0.5 * half;
    end

    // -----------------------------------------------------------------------
    // Sensors
    // -----------------------------------------------------------------------
    localparam int SENSORS = 5;

    function automatic real sensor(int index);
        case (index)
            0:       return 0.3;
            1:       return 100.5;
            2:       return 204.4;
            3:       return 204.6;
            default: return 254.9;
        endcase
    endfunction

    bit    found;
    int    kept;
    int    trial;
    int    floor_code;
    string tag;

    initial begin
        for (int index = 0; index < SENSORS; index++) begin
            sensor_lsb = sensor(index);
            floor_code = int'($floor(sensor_lsb));
            tag        = $sformatf("at %.1f LSB", sensor_lsb);

            apply_reset();
            wait_search_start(8, found);
            expect_true(found, {"search starts ", tag});

            // Trial codes step by step
            kept = 0;
            for (int step = 0; step < SEARCH_STEPS; step++) begin
                trial = kept | (128 >> step);
                for (int phase = 0; phase < STEP_PERIODS; phase++) begin
                    if (step > 0 || phase > 0)
                        next_fall();
                    expect_int(dac_units(), trial, {"trial code ", tag});
                    expect_int(half, 0, {"half cell off in the search ", tag});
                    expect_true(therm_valid(), {"therm is a thermometer ", tag});
                end
                if (sensor_lsb > trial)
                    kept = trial;
            end

            // Result at the reset period that follows
            next_fall();
            expect_int(kept, floor_code, {"reference floor ", tag});
            expect_int(dac_code, floor_code, {"dac_code is the floor ", tag});
            expect_int(dac_units(), floor_code, {"DAC carries the result ", tag});
            expect_int(half, 1, {"half cell on after the search ", tag});
            expect_int(int_rst, 1, {"conversion reset follows ", tag});
        end

        report("search");
    end

endmodule
