// ---------------------------------------------------------------------------
// harness.svh    shared clock, sequencer instance and check tally
// ---------------------------------------------------------------------------
// Included inside each test module. Falling edges of clk fall on multiples
// of PERIOD, rising edges half a period earlier.

// ---------------------------------------------------------------------------
// Stimulus and instance
// ---------------------------------------------------------------------------
localparam int PERIOD       = 10000;
localparam int STEP_PERIODS = 6;
localparam int SEARCH_STEPS = 8;
localparam int CONV_PERIODS = 256;

logic        clk    = 1'b0;
logic        rst_n  = 1'b1;
logic        search = 1'b0;
logic [1:0]  range  = 2'b01;
logic [6:0]  gain   = 7'd0;
logic        comp   = 1'b0;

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

sequencer dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .search   (search),
    .range    (range),
    .gain     (gain),
    .comp     (comp),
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

always #(PERIOD / 2) clk = ~clk;

// Falling edges seen so far
int falls = 0;
always @(negedge clk) falls++;

// ---------------------------------------------------------------------------
// Check tally
// ---------------------------------------------------------------------------
// Each named check may be sampled many times. It passes when every sample
// passed, and only its first failing sample is printed.
string check_names[$];
int    check_samples[$];
int    check_fails[$];

function automatic int check_index(string name);
    foreach (check_names[i])
        if (check_names[i] == name)
            return i;
    check_names.push_back(name);
    check_samples.push_back(0);
    check_fails.push_back(0);
    return check_names.size() - 1;
endfunction

function automatic void expect_true(bit ok, string name, string detail = "");
    int index;
    index = check_index(name);
    check_samples[index]++;
    if (!ok) begin
        if (check_fails[index] == 0)
            $display("  first failure of %s at %0t: %s", name, $time, detail);
        check_fails[index]++;
    end
endfunction

// Four-state compare, so an x or z never passes
function automatic void expect_int(logic signed [63:0] seen, logic signed [63:0] wanted,
                                   string name);
    expect_true(seen === wanted, name, $sformatf("got %0d, expected %0d", seen, wanted));
endfunction

task automatic report(string test_name);
    int passed;
    int failed;
    passed = 0;
    failed = 0;
    foreach (check_names[i]) begin
        if (check_fails[i] == 0) begin
            passed++;
            $display("PASS %s (%0d samples)", check_names[i], check_samples[i]);
        end else begin
            failed++;
            $display("FAIL %s (%0d of %0d samples)", check_names[i], check_fails[i],
                     check_samples[i]);
        end
    end
    $display("%s: %0d passed, %0d failed", test_name, passed, failed);
    $finish;
endtask

// ---------------------------------------------------------------------------
// Helpers
// ---------------------------------------------------------------------------
// Just after a falling edge, when the outputs of the new period have settled
task automatic next_fall(int count = 1);
    repeat (count) @(negedge clk);
    #1;
endtask

// Releases rst_n between edges, as a bench pin would
task automatic apply_reset();
    rst_n = 1'b0;
    next_fall(3);
    @(posedge clk);
    #(PERIOD / 5);
    rst_n = 1'b1;
endtask

function automatic int dac_units();
    return 16 * $countones(therm) + bin;
endfunction

function automatic bit therm_valid();
    return therm == 15'((16'd1 << $countones(therm)) - 16'd1);
endfunction

// Waits for period 0 of the first search step (trial code 128)
task automatic wait_search_start(int limit, output bit found);
    found = 1'b0;
    repeat (limit) begin
        next_fall();
        if (int_rst && !half && therm == 15'h00ff && bin == 4'd0) begin
            found = 1'b1;
            return;
        end
    end
endtask

// Waits for the reset period that opens a conversion
task automatic wait_conversion_start(int limit, output bit found);
    found = 1'b0;
    repeat (limit) begin
        next_fall();
        if (int_rst && half) begin
            found = 1'b1;
            return;
        end
    end
endtask

// Waits for valid
task automatic wait_valid(int limit, output bit found);
    found = 1'b0;
    repeat (limit) begin
        next_fall();
        if (valid) begin
            found = 1'b1;
            return;
        end
    end
endtask

// ---------------------------------------------------------------------------
// Reference results
// ---------------------------------------------------------------------------
// Decisions y[1..255] as bits (1 for +1), weighted directly as in the
// definition D = sum (511 - 2k) y_k, independent of the accumulators.
typedef bit [CONV_PERIODS-1:1] decisions_t;

function automatic int expected_sum(decisions_t y);
    int total;
    total = 0;
    for (int k = 1; k < CONV_PERIODS; k++)
        total += (511 - 2 * k) * (y[k] ? 1 : -1);
    return total;
endfunction

// Trimmed code before the clip, rounded to nearest in real arithmetic
function automatic int expected_wide(decisions_t y, int trim = 0);
    return 4096 + int'($floor(expected_sum(y) * (512.0 + trim) / 8192.0 + 0.5));
endfunction

function automatic int expected_code(decisions_t y, int trim = 0);
    int value;
    value = expected_wide(y, trim);
    if (value < 0)
        value = 0;
    if (value > 8191)
        value = 8191;
    return value;
endfunction

function automatic int longest_run(decisions_t y);
    int run;
    int longest;
    run     = 0;
    longest = 0;
    for (int k = 1; k < CONV_PERIODS; k++) begin
        run     = (k > 1 && y[k] == y[k-1]) ? run + 1 : 1;
        longest = (run > longest) ? run : longest;
    end
    return longest;
endfunction

function automatic bit expected_over(decisions_t y, int search_code, int trim = 0);
    int value;
    value = expected_wide(y, trim);
    return search_code == 0 || search_code == 255 || value < 0 || value > 8191
           || longest_run(y) >= 32;
endfunction
