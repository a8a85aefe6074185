// ---------------------------------------------------------------------------
// sequencer_cosim.sv    sequencer wrapper for ngspice d_cosim
// ---------------------------------------------------------------------------
// The Icarus shim (ivlng) hands the bits of the a-device's [in ...] and
// [out ...] lists to the top module's ports in declaration order, and the
// first list entry of a port is its most significant bit. The lists
// therefore read exactly as the concatenations below.
//
// The shim moves a port through one 32-bit word and drops what is above it,
// so the 46 output bits are split into two ports of 23. The a-device still
// carries one output list, control bits first, then results. The gain trim
// has its own input port after the pins and comp, and takes the end of the
// input list.

`timescale 1ns / 1ns

module sequencer_cosim (
    input  logic [5:0]  inputs,
    input  logic [6:0]  gain,
    output logic [22:0] control,
    output logic [22:0] result
);

    logic [14:0] therm;
    logic [3:0]  bin;
    logic        half;
    logic        int_rst;
    logic        fb_en;
    logic        fb_up;
    logic [12:0] code;
    logic        valid;
    logic        over;
    logic [7:0]  dac_code;

    // [in clk rst_n search rng1 rng0 comp gain6 .. gain0]
    sequencer core (
        .clk      (inputs[5]),
        .rst_n    (inputs[4]),
        .search   (inputs[3]),
        .range    (inputs[2:1]),
        .gain     (gain),
        .comp     (inputs[0]),
        .therm    (therm),
        .bin      (bin),
        .half     (half),
        .int_rst  (int_rst),
        .fb_en    (fb_en),
        .fb_up    (fb_up),
        .code     (code),
        .valid    (valid),
        .over     (over),
        .dac_code (dac_code)
    );

    // [out t14 .. t0 b3 .. b0 half int_rst fb_en fb_up
    //      code12 .. code0 valid over dac7 .. dac0]
    assign control = {therm, bin, half, int_rst, fb_en, fb_up};
    assign result  = {code, valid, over, dac_code};

endmodule
