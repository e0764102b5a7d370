// Conversion counter testbench

`timescale 1ns/1ps

// Reference ratio with trims
// Written in 64-bit integers with a plain division, apart from the RTL's
// shift-and-subtract, from mu = 65536*n_high / ((1 + x_offset)*n_high +
// (1 + x_gain)*n_low) with the trims' LSB of 2^-16.
package ratio_reference;

    localparam longint SCALE = 64'd4294967296;

    function automatic longint expected_ratio(input longint high, input longint total,
                                              input longint gain, input longint offset);
        longint denominator;
        longint quotient;
        denominator = (65536 + offset) * high + (65536 + gain) * (total - high);
        quotient    = high * SCALE / denominator;
        return quotient > 65535 ? 65535 : quotient;
    endfunction

    // The same quotient before saturation
    function automatic longint unsaturated_ratio(input longint high, input longint total,
                                                 input longint gain, input longint offset);
        return high * SCALE / ((65536 + offset) * high + (65536 + gain) * (total - high));
    endfunction

    // Plain ratio without trims
    function automatic longint expected_mu(input longint high, input longint total);
        longint value;
        value = (high * 65536) / total;
        return value > 65535 ? 65535 : value;
    endfunction

endpackage


// Reference counts from the raw dout samples
// The monitor samples dout at every rising clock edge, as the first
// synchroniser flop does, and keeps the index and the running count of high
// samples at each sampled rising edge. A valid mu must equal the one computed
// from the PERIODS whole periods that end at the last rising edge the counter
// can have seen, sampled at least LATENCY clock edges before valid is seen.
// LATENCY is three edges from that sample to the end of boundary, 35 cycles
// of arithmetic and one edge to valid. With conversions shorter than the
// arithmetic, LOOKBACK > 1 also accepts the windows that end at earlier
// rising edges.
//
// The trims used are those seen in the cycle after boundary. A change of the
// trims on any later edge up to the cycle of valid breaks the contract of
// wt_convert. The monitor counts it in violations and leaves that reading
// unchecked, because the contract makes no promise for it. Every reading with
// both trims at zero is also compared with floor(65536*n_high/n_total).
module convert_monitor
    import ratio_reference::*;
#(
    parameter int PERIODS  = 4,
    parameter int LOOKBACK = 1,
    parameter int DEPTH    = 256,
    parameter int LATENCY  = 39
) (
    input logic               clk,
    input logic               rst_n,
    input logic               dout,
    input logic signed [15:0] x_gain,
    input logic signed [15:0] x_offset,
    input logic               boundary,
    input logic [15:0]        mu,
    input logic               valid,
    input logic               error
);

    longint rise_index [DEPTH];
    longint rise_ones  [DEPTH];
    longint rises;
    longint index;
    longint ones;
    logic   previous;
    logic   reset_seen;

    int     valid_count;
    int     mismatches;
    int     unknowns;
    longint last_high;
    longint last_total;
    longint last_expected;
    int     violations;
    int     unchecked;
    int     plain_checked;
    int     plain_mismatches;
    longint used_gain;
    longint used_offset;
    logic signed [15:0] gain_last;
    logic signed [15:0] offset_last;
    bit     after_boundary;
    bit     running;
    bit     broken;

    initial begin
        rises       = 0;
        index       = 0;
        ones        = 0;
        previous    = 1'b1;
        reset_seen  = 1'b0;
        valid_count = 0;
        mismatches  = 0;
        unknowns    = 0;
        last_high   = 0;
        last_total  = 0;
        last_expected = -1;
        violations       = 0;
        unchecked        = 0;
        plain_checked    = 0;
        plain_mismatches = 0;
        used_gain        = 0;
        used_offset      = 0;
        gain_last        = 0;
        offset_last      = 0;
        after_boundary   = 1'b0;
        running          = 1'b0;
        broken           = 1'b0;
    end

    always @(posedge clk) begin : sample
        longint k;
        longint first;
        longint last;
        longint high;
        longint total;
        bit     matched;
        bit     plain_matched;

        // Check outputs for unknown values once reset has been seen
        // Each output is tested alone, because Icarus 13 reports a
        // concatenation of these nets as unknown even when every bit is known.
        if (!rst_n)
            reset_seen = 1'b1;
        if (reset_seen && ($isunknown(mu) || $isunknown(valid) || $isunknown(error))) begin
            unknowns = unknowns + 1;
            if (unknowns <= 5)
                $display("  %m: unknown output at %0t", $time);
        end

        // Check the trims' contract and take the pair of this conversion
        if (reset_seen && running && !after_boundary && (x_gain !== gain_last || x_offset !== offset_last)) begin
            violations = violations + 1;
            broken     = 1'b1;
            $display("  %m: trims changed at %0t, inside the arithmetic and not on the edge after boundary",
                     $time);
        end
        if (after_boundary) begin
            used_gain   = x_gain;
            used_offset = x_offset;
        end

        // Check every valid mu against the reference window
        if (reset_seen && valid === 1'b1) begin
            valid_count = valid_count + 1;
            k = rises - 1;
            while (k >= 0 && rise_index[k % DEPTH] > index - LATENCY)
                k = k - 1;
            if (k < PERIODS) begin
                mismatches = mismatches + 1;
                $display("  %m: valid at %0t without %0d whole periods", $time, PERIODS);
            end else begin
                matched       = 1'b0;
                plain_matched = 1'b0;
                for (longint back = LOOKBACK - 1; back >= 0; back--) begin
                    if (k - back >= PERIODS) begin
                        last  = k - back;
                        first = last - PERIODS;
                        total = rise_index[last % DEPTH] - rise_index[first % DEPTH];
                        high  = rise_ones[last % DEPTH] - rise_ones[first % DEPTH];
                        if (mu === expected_ratio(high, total, used_gain, used_offset))
                            matched = 1'b1;
                        if (mu === expected_mu(high, total))
                            plain_matched = 1'b1;
                    end
                end
                last_total    = total;
                last_high     = high;
                last_expected = expected_ratio(high, total, used_gain, used_offset);
                if (broken) begin
                    unchecked = unchecked + 1;
                    $display("  %m: mu %0d at %0t not checked, trims changed inside the arithmetic", mu, $time);
                end else if (!matched) begin
                    mismatches = mismatches + 1;
                    $display("  %m: mu %0d at %0t, expected %0d (n_high %0d, n_total %0d, x_gain %0d, x_offset %0d)",
                             mu, $time, last_expected, last_high, last_total, used_gain, used_offset);
                end
                if (!broken && used_gain == 0 && used_offset == 0) begin
                    plain_checked = plain_checked + 1;
                    if (!plain_matched) begin
                        plain_mismatches = plain_mismatches + 1;
                        mismatches       = mismatches + 1;
                        $display("  %m: mu %0d at %0t with zero trims, floor(65536*n_high/n_total) is %0d",
                                 mu, $time, expected_mu(high, total));
                    end
                end
            end
        end

        // Follow the arithmetic from boundary to valid
        if (rst_n !== 1'b1) begin
            running = 1'b0;
        end else if (boundary === 1'b1) begin
            running = 1'b1;
            broken  = 1'b0;
        end else if (valid === 1'b1) begin
            running = 1'b0;
        end
        after_boundary = boundary === 1'b1;
        gain_last      = x_gain;
        offset_last    = x_offset;

        // Record the sample
        if (dout === 1'b1 && previous === 1'b0) begin
            rise_index[rises % DEPTH] = index;
            rise_ones[rises % DEPTH]  = ones;
            rises = rises + 1;
        end
        if (dout === 1'b1)
            ones = ones + 1;
        previous = dout;
        index    = index + 1;
    end

endmodule


// wt_ratio on a clock of its own
// The harness toggles its clock in 1 ps steps, so that thousands of
// conversions take little simulated time while the counters on clk idle.
module ratio_harness #(
    parameter int WIDTH = 19
);

    logic               clk = 1'b0;
    logic               reset_n = 1'b1;
    logic               start = 1'b0;
    logic [WIDTH-1:0]   n_high = '0;
    logic [WIDTH-1:0]   n_total = '0;
    logic signed [15:0] x_gain = '0;
    logic signed [15:0] x_offset = '0;
    logic               busy;
    logic               done;
    logic [15:0]        ratio;

    wt_ratio #(.WIDTH(WIDTH)) arithmetic (
        .clk     (clk),
        .reset_n (reset_n),
        .start   (start),
        .n_high  (n_high),
        .n_total (n_total),
        .x_gain  (x_gain),
        .x_offset(x_offset),
        .busy    (busy),
        .done    (done),
        .ratio   (ratio)
    );

    initial begin
        #0.001 reset_n = 1'b0;
        #0.001 reset_n = 1'b1;
    end

    task automatic tick;
        #0.001 clk = 1'b1;
        #0.001 clk = 1'b0;
    endtask

    // Run one conversion
    // The trims are inverted in the start cycle and the counts after it, so
    // a read of either outside its window gives a wrong ratio. result is -1
    // without done and -2 for an unknown ratio, and cycles counts from the
    // start cycle to done.
    task automatic convert(input longint high, input longint total, input longint gain,
                           input longint offset, output longint result, output int cycles);
        n_high   = WIDTH'(high);
        n_total  = WIDTH'(total);
        x_gain   = ~16'(gain);
        x_offset = ~16'(offset);
        start    = 1'b1;
        tick();
        start    = 1'b0;
        n_high   = ~n_high;
        n_total  = ~n_total;
        x_gain   = 16'(gain);
        x_offset = 16'(offset);
        result   = -1;
        cycles   = 0;
        while (result == -1 && cycles < 100) begin
            cycles = cycles + 1;
            if (done === 1'b1)
                result = $isunknown(ratio) ? -2 : longint'(ratio);
            tick();
        end
        if (busy !== 1'b0)
            result = -1;
    endtask

endmodule


module wt_convert_tb;

    import ratio_reference::*;

    localparam realtime CLOCK_PERIOD = 5.0;

    // Parameter sets in clock cycles
    // The small and fast sets declare slow clocks to shrink their bounds,
    // which the counter sets at 6.5 to 22 us per period and 15 us per phase.
    localparam int SMALL_PERIODS   = 4;
    localparam int SMALL_CLOCK_MHZ = 5;
    localparam int SMALL_MIN       = SMALL_CLOCK_MHZ * 6500 / 1000;
    localparam int SMALL_MAX       = SMALL_CLOCK_MHZ * 22;
    localparam int SMALL_TIMEOUT   = SMALL_CLOCK_MHZ * 15;

    localparam int FAST_CLOCK_MHZ  = 1;

    localparam int FULL_PERIODS    = 64;

    // Bounds of the default 200 MHz clock
    localparam int BOUNDS_PERIODS  = 2;
    localparam int BOUNDS_MIN      = 1300;
    localparam int BOUNDS_MAX      = 4400;
    localparam int BOUNDS_TIMEOUT  = 3000;

    // Two whole conversions, since the first after reset or an error is discarded
    localparam int SMALL_LIMIT  = (2 * SMALL_PERIODS + 3) * SMALL_MAX + 100;
    localparam int BOUNDS_LIMIT = (2 * BOUNDS_PERIODS + 3) * BOUNDS_MAX + 100;

    // Largest counts the counter can publish, PERIODS periods of 22 us
    // The default counter runs 64 periods at 200 MHz, the convert bench's
    // two at 500 MHz.
    localparam int DEFAULT_MAX_TOTAL = 64 * 200 * 22;
    localparam int COSIM_MAX_TOTAL   = 2 * 500 * 22;
    localparam int DEFAULT_WIDTH     = $clog2(DEFAULT_MAX_TOTAL + 1);
    localparam int COSIM_WIDTH       = $clog2(COSIM_MAX_TOTAL + 1);

    // Cycles from the start of the arithmetic to its done, 18 of multiply
    // and 17 of division
    localparam int RATIO_CYCLES = 35;

    logic clk = 1'b0;
    logic dout = 1'b0;
    logic ready = 1'b1;
    logic rst_small = 1'b1;
    logic rst_full = 1'b1;
    logic rst_fast = 1'b1;
    logic rst_bounds = 1'b1;
    logic rst_trim = 1'b1;

    logic [15:0] mu_small, mu_full, mu_fast, mu_bounds;
    logic        valid_small, valid_full, valid_fast, valid_bounds;
    logic        error_small, error_full, error_fast, error_bounds;

    always #(CLOCK_PERIOD / 2) clk = ~clk;

    // Assert every reset with a real edge
    initial begin
        #1.0;
        rst_small = 1'b0;
        rst_full  = 1'b0;
        rst_fast  = 1'b0;
        rst_bounds = 1'b0;
        rst_trim  = 1'b0;
    end

    wt_convert #(
        .PERIODS  (SMALL_PERIODS),
        .CLOCK_MHZ(SMALL_CLOCK_MHZ)
    ) dut (
        .clk     (clk),
        .rst_n   (rst_small),
        .dout    (dout),
        .ready   (ready),
        .x_gain  (16'sd0),
        .x_offset(16'sd0),
        .mu      (mu_small),
        .valid   (valid_small),
        .error   (error_small),
        .boundary()
    );

    convert_monitor #(.PERIODS(SMALL_PERIODS)) check_small (
        .clk     (clk),
        .rst_n   (rst_small),
        .dout    (dout),
        .x_gain  (16'sd0),
        .x_offset(16'sd0),
        .boundary(1'b0),
        .mu      (mu_small),
        .valid   (valid_small),
        .error   (error_small)
    );

    wt_convert dut_full (
        .clk     (clk),
        .rst_n   (rst_full),
        .dout    (dout),
        .ready   (ready),
        .x_gain  (16'sd0),
        .x_offset(16'sd0),
        .mu      (mu_full),
        .valid   (valid_full),
        .error   (error_full),
        .boundary()
    );

    convert_monitor #(.PERIODS(FULL_PERIODS)) check_full (
        .clk     (clk),
        .rst_n   (rst_full),
        .dout    (dout),
        .x_gain  (16'sd0),
        .x_offset(16'sd0),
        .boundary(1'b0),
        .mu      (mu_full),
        .valid   (valid_full),
        .error   (error_full)
    );

    // Conversions shorter than the arithmetic
    wt_convert #(
        .PERIODS  (2),
        .CLOCK_MHZ(FAST_CLOCK_MHZ)
    ) dut_fast (
        .clk     (clk),
        .rst_n   (rst_fast),
        .dout    (dout),
        .ready   (ready),
        .x_gain  (16'sd0),
        .x_offset(16'sd0),
        .mu      (mu_fast),
        .valid   (valid_fast),
        .error   (error_fast),
        .boundary()
    );

    convert_monitor #(.PERIODS(2), .LOOKBACK(8)) check_fast (
        .clk     (clk),
        .rst_n   (rst_fast),
        .dout    (dout),
        .x_gain  (16'sd0),
        .x_offset(16'sd0),
        .boundary(1'b0),
        .mu      (mu_fast),
        .valid   (valid_fast),
        .error   (error_fast)
    );

    // Default clock with short conversions, for the exact bounds
    wt_convert #(.PERIODS(BOUNDS_PERIODS)) dut_bounds (
        .clk     (clk),
        .rst_n   (rst_bounds),
        .dout    (dout),
        .ready   (ready),
        .x_gain  (16'sd0),
        .x_offset(16'sd0),
        .mu      (mu_bounds),
        .valid   (valid_bounds),
        .error   (error_bounds),
        .boundary()
    );

    convert_monitor #(.PERIODS(BOUNDS_PERIODS)) check_bounds (
        .clk     (clk),
        .rst_n   (rst_bounds),
        .dout    (dout),
        .x_gain  (16'sd0),
        .x_offset(16'sd0),
        .boundary(1'b0),
        .mu      (mu_bounds),
        .valid   (valid_bounds),
        .error   (error_bounds)
    );

    // Small counter with trims and its source
    // The source loads the next pair on the clock edge that ends a boundary
    // cycle, which keeps the contract. A trim_delay of n cycles moves the
    // load n edges later, into the arithmetic, for the case that breaks it.
    logic signed [15:0] trim_gain = '0;
    logic signed [15:0] trim_offset = '0;
    logic signed [15:0] next_gain = '0;
    logic signed [15:0] next_offset = '0;
    bit                 trim_armed = 1'b0;
    int                 trim_delay = 0;
    int                 trim_loads = 0;
    logic [15:0]        mu_trim;
    logic               valid_trim, error_trim, boundary_trim;

    wt_convert #(
        .PERIODS  (SMALL_PERIODS),
        .CLOCK_MHZ(SMALL_CLOCK_MHZ)
    ) dut_trim (
        .clk     (clk),
        .rst_n   (rst_trim),
        .dout    (dout),
        .ready   (ready),
        .x_gain  (trim_gain),
        .x_offset(trim_offset),
        .mu      (mu_trim),
        .valid   (valid_trim),
        .error   (error_trim),
        .boundary(boundary_trim)
    );

    convert_monitor #(.PERIODS(SMALL_PERIODS)) check_trim (
        .clk     (clk),
        .rst_n   (rst_trim),
        .dout    (dout),
        .x_gain  (trim_gain),
        .x_offset(trim_offset),
        .boundary(boundary_trim),
        .mu      (mu_trim),
        .valid   (valid_trim),
        .error   (error_trim)
    );

    always @(posedge clk)
        if (trim_armed && boundary_trim === 1'b1) begin
            trim_armed = 1'b0;
            repeat (trim_delay) @(posedge clk);
            #1.0;
            trim_gain   = next_gain;
            trim_offset = next_offset;
            trim_loads  = trim_loads + 1;
        end

    // Arithmetic alone at the default and the convert bench's widths
    ratio_harness #(.WIDTH(DEFAULT_WIDTH)) ratio_default ();
    ratio_harness #(.WIDTH(COSIM_WIDTH)) ratio_cosim ();

    // Bank of default counters at several phases
    // Every counter sees the same wave, each started at its own delay after a
    // clock edge, so one pass covers every phase. The delays are 3 ps off a
    // grid of tenths of a cycle and the wave's times are whole multiples of
    // 50 ps, so no edge of a locked or drifting wave meets a clock edge.
    localparam int LOCK_PHASES = 10;

    logic [LOCK_PHASES-1:0] lock_dout = '0;
    logic                   rst_lock = 1'b1;
    realtime                lock_high = 100.0;
    realtime                lock_low  = 100.0;
    bit                     lock_run  = 1'b0;
    event                   lock_start;

    int          lock_valids     [LOCK_PHASES];
    logic [15:0] lock_mu         [LOCK_PHASES];
    int          lock_unknowns   [LOCK_PHASES];

    function automatic realtime lock_delay(input int phase);
        return CLOCK_PERIOD * (phase + 0.5) / LOCK_PHASES + 0.003;
    endfunction

    initial #1.0 rst_lock = 1'b0;

    for (genvar phase = 0; phase < LOCK_PHASES; phase++) begin : lock
        logic [15:0] mu;
        logic        valid;
        logic        error;

        wt_convert counter (
            .clk     (clk),
            .rst_n   (rst_lock),
            .dout    (lock_dout[phase]),
            .ready   (ready),
            .x_gain  (16'sd0),
            .x_offset(16'sd0),
            .mu      (mu),
            .valid   (valid),
            .error   (error),
            .boundary()
        );

        bit reset_seen = 1'b0;

        initial begin
            lock_valids[phase]   = 0;
            lock_unknowns[phase] = 0;
        end

        // Keep the latest mu and count unknown outputs
        always @(posedge clk) begin
            if (rst_lock === 1'b0)
                reset_seen = 1'b1;
            if (reset_seen && ($isunknown(mu) || $isunknown(valid) || $isunknown(error)))
                lock_unknowns[phase] = lock_unknowns[phase] + 1;
            if (valid === 1'b1) begin
                lock_valids[phase] = lock_valids[phase] + 1;
                lock_mu[phase]     = mu;
            end
        end

        always begin
            @(lock_start);
            #(lock_delay(phase));
            while (lock_run) begin
                lock_dout[phase] = 1'b1;
                #(lock_high);
                lock_dout[phase] = 1'b0;
                #(lock_low);
            end
        end
    end

    // Square wave source for dout
    // Clock edges fall on whole 2.5 ns steps and every dout edge falls on an
    // odd picosecond, so no dout edge meets a clock edge. A change of wave
    // takes effect at the end of the current period.
    realtime wave_high = 100.0;
    realtime wave_low  = 100.0;
    bit      wave_run  = 1'b0;
    bit      wave_idle = 1'b1;
    logic    wave_level = 1'b0;
    event    wave_change;

    always begin
        if (wave_run) begin
            wave_idle = 1'b0;
            dout = 1'b1;
            #(wave_high);
            dout = 1'b0;
            #(wave_low);
        end else begin
            wave_idle = 1'b1;
            dout = wave_level;
            @(wave_change);
        end
    end

    function automatic realtime even_ps(realtime value);
        return $rtoi(value * 500.0 + 0.5) / 500.0;
    endfunction

    // Set the phases and start the wave if it is idle
    task automatic set_wave(input realtime high, input realtime low);
        wave_high = high;
        wave_low  = low;
        if (!wave_run) begin
            @(posedge clk);
            #1.001;
            wave_run = 1'b1;
            -> wave_change;
        end
    endtask

    task automatic start_wave(input real period_cycles, input real duty);
        realtime period;
        period = period_cycles * CLOCK_PERIOD;
        set_wave(even_ps(period * duty), even_ps(period) - even_ps(period * duty));
        $display("  dout period %0.3f cycles, high %0.3f ns, low %0.3f ns",
                 period_cycles, wave_high, wave_low);
    endtask

    task automatic start_phases(input real high_cycles, input real low_cycles);
        set_wave(even_ps(high_cycles * CLOCK_PERIOD), even_ps(low_cycles * CLOCK_PERIOD));
        $display("  dout high %0.1f cycles, low %0.1f cycles", high_cycles, low_cycles);
    endtask

    task automatic stop_wave(input logic level);
        wave_level = level;
        wave_run   = 1'b0;
    endtask

    task automatic settle_low;
        stop_wave(1'b0);
        wait (wave_idle);
        cycles(20);
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic rises(input int count);
        repeat (count) @(posedge dout);
    endtask

    // Case bookkeeping
    int     passed = 0;
    int     failed = 0;
    int     case_failures;
    int     mismatch_start;
    int     unknown_start;
    string  case_name;

    int     violation_start;
    int     expected_violations;

    function automatic int all_mismatches;
        return check_small.mismatches + check_full.mismatches + check_fast.mismatches
               + check_bounds.mismatches + check_trim.mismatches;
    endfunction

    function automatic int all_unknowns;
        int total;
        total = check_small.unknowns + check_full.unknowns + check_fast.unknowns + check_bounds.unknowns
                + check_trim.unknowns;
        for (int phase = 0; phase < LOCK_PHASES; phase++)
            total = total + lock_unknowns[phase];
        return total;
    endfunction

    task automatic begin_case(input string name);
        case_name      = name;
        case_failures  = 0;
        mismatch_start = all_mismatches();
        unknown_start  = all_unknowns();
        violation_start     = check_trim.violations;
        expected_violations = 0;
        $display("case: %s", name);
    endtask

    task automatic expect_true(input bit condition, input string what);
        if (condition) begin
            $display("  ok    %s", what);
        end else begin
            $display("  FAIL  %s", what);
            case_failures = case_failures + 1;
        end
    endtask

    task automatic end_case;
        int mismatches;
        int unknowns;
        mismatches = all_mismatches() - mismatch_start;
        unknowns   = all_unknowns() - unknown_start;
        expect_true(mismatches == 0, $sformatf("every valid mu matches the reference (%0d wrong)", mismatches));
        expect_true(unknowns == 0, $sformatf("outputs never unknown (%0d cycles)", unknowns));
        expect_true(check_trim.violations - violation_start == expected_violations,
                    $sformatf("%0d trim changes inside the arithmetic, %0d expected",
                              check_trim.violations - violation_start, expected_violations));
        if (case_failures == 0) begin
            passed = passed + 1;
            $display("  passed: %s", case_name);
        end else begin
            failed = failed + 1;
            $display("  failed: %s", case_name);
        end
    endtask

    // Count whole conversions and error rises of the small counter
    int small_ends = 0;
    int small_error_rises = 0;

    always @(negedge clk)
        if (dut.good_end === 1'b1)
            small_ends = small_ends + 1;

    always @(posedge error_small)
        small_error_rises = small_error_rises + 1;

    // Reset helpers
    task automatic reset_small;
        rst_small = 1'b0;
        cycles(4);
        #1.0;
        rst_small = 1'b1;
    endtask

    task automatic reset_trim;
        rst_trim = 1'b0;
        cycles(4);
        #1.0;
        rst_trim = 1'b1;
    endtask

    task automatic reset_bounds;
        rst_bounds = 1'b0;
        cycles(4);
        #1.0;
        rst_bounds = 1'b1;
    endtask

    // Change ready between clock edges
    task automatic set_ready(input logic level);
        @(posedge clk);
        #1.3;
        ready = level;
    endtask

    // Run the bank once and keep the first mu of each counter
    task automatic run_lock_bank(input realtime high, input realtime low, input int limit,
                                 output bit seen);
        int valids_before [LOCK_PHASES];
        rst_lock = 1'b0;
        cycles(4);
        #1.0;
        rst_lock = 1'b1;
        cycles(5);
        for (int phase = 0; phase < LOCK_PHASES; phase++)
            valids_before[phase] = lock_valids[phase];
        lock_high = high;
        lock_low  = low;
        lock_run  = 1'b1;
        @(posedge clk);
        -> lock_start;
        seen = 1'b0;
        for (int i = 0; i < limit && !seen; i++) begin
            @(posedge clk);
            seen = 1'b1;
            for (int phase = 0; phase < LOCK_PHASES; phase++)
                if (lock_valids[phase] == valids_before[phase])
                    seen = 1'b0;
        end

        // Stop the wave, then let every source finish its period
        lock_run = 1'b0;
        #(high + low + 2 * CLOCK_PERIOD);
    endtask

    // Wait for a valid from one monitored counter
    localparam int SMALL_SET  = 0;
    localparam int FULL_SET   = 1;
    localparam int BOUNDS_SET = 2;
    localparam int TRIM_SET   = 3;

    function automatic int valid_count(input int set);
        case (set)
            SMALL_SET: return check_small.valid_count;
            FULL_SET:  return check_full.valid_count;
            TRIM_SET:  return check_trim.valid_count;
            default:   return check_bounds.valid_count;
        endcase
    endfunction

    task automatic wait_valid(input int set, input int limit, output bit seen);
        int start;
        start = valid_count(set);
        seen  = 1'b0;
        for (int i = 0; i < limit && !seen; i++) begin
            @(posedge clk);
            seen = valid_count(set) > start;
        end
    endtask

    // First valid after a discard: the second whole conversion, which clears error
    task automatic expect_recovery(input string label, input int ends_before, input real period_cycles,
                                   input real duty);
        bit seen;
        wait_valid(SMALL_SET, SMALL_LIMIT, seen);
        expect_true(seen, $sformatf("%s: valid", label));
        expect_true(small_ends - ends_before == 2, $sformatf("%s: first valid from the second whole conversion", label));
        expect_duty(mu_small, SMALL_PERIODS, period_cycles, duty, label);
        cycles(1);
        expect_true(error_small === 1'b0, $sformatf("%s: error cleared", label));
    endtask

    // Compare with the ideal duty cycle
    // Each high phase can gain or lose one count at its two edges, and the
    // window length one count, so n_high is within PERIODS counts and n_total
    // within one count of the ideal. That bounds mu to (PERIODS + 1) counts of
    // n_total, plus one LSB for the floor.
    task automatic expect_duty(input logic [15:0] mu, input int periods, input real period_cycles,
                               input real duty, input string what);
        real ideal;
        real limit;
        ideal = 65536.0 * duty;
        limit = 65536.0 * (periods + 1) / (periods * period_cycles) + 1.0;
        expect_true(mu >= ideal - limit && mu <= ideal + limit,
                    $sformatf("%s: mu %0d within %0.0f LSB of ideal %0.1f", what, mu, limit, ideal));
    endtask

    // Arithmetic against the reference
    // Every mismatch is printed with its inputs. The counts of saturated and
    // zero results show that both ends were reached.
    int ratio_vectors;
    int ratio_mismatches;
    int ratio_saturated;
    int ratio_zero;

    task automatic clear_ratio_counts;
        ratio_vectors    = 0;
        ratio_mismatches = 0;
        ratio_saturated  = 0;
        ratio_zero       = 0;
    endtask

    task automatic check_ratio(input int width, input longint high, input longint total,
                               input longint gain, input longint offset);
        longint result;
        longint expected;
        int     latency;
        if (width == DEFAULT_WIDTH)
            ratio_default.convert(high, total, gain, offset, result, latency);
        else
            ratio_cosim.convert(high, total, gain, offset, result, latency);
        expected      = expected_ratio(high, total, gain, offset);
        ratio_vectors = ratio_vectors + 1;
        if (unsaturated_ratio(high, total, gain, offset) > 65535)
            ratio_saturated = ratio_saturated + 1;
        if (expected == 0)
            ratio_zero = ratio_zero + 1;
        if (result != expected || latency != RATIO_CYCLES
            || (gain == 0 && offset == 0 && expected != expected_mu(high, total))) begin
            ratio_mismatches = ratio_mismatches + 1;
            $display("  mismatch: width %0d, n_high %0d, n_total %0d, x_gain %0d, x_offset %0d: ratio %0d after %0d cycles, expected %0d after %0d",
                     width, high, total, gain, offset, result, latency, expected, RATIO_CYCLES);
        end
    endtask

    // Corner vectors at one width
    // Duty runs from 0 to 1 in eighths with its ends and their neighbours.
    // Each trim runs alone over its range, both run together over the
    // extremes, and four pairs are spread inside.
    task automatic ratio_corners(input int width, input longint max_total);
        longint totals [7];
        longint singles [7];
        longint extremes [4];
        longint spread [4][2];
        longint gains [35];
        longint offsets [35];
        int     count;
        longint highs [11];

        totals   = '{1, 2, 3, 4401, max_total / 2 + 1, max_total, (64'd1 << width) - 1};
        singles  = '{-32768, -32767, -20000, -1, 1, 12345, 32767};
        extremes = '{-32768, -1, 1, 32767};
        spread   = '{'{-20000, 12345}, '{12345, -20000}, '{-7, 30001}, '{29999, -31111}};

        gains[0]   = 0;
        offsets[0] = 0;
        count      = 1;
        foreach (singles[i]) begin
            gains[count]       = singles[i];
            offsets[count]     = 0;
            gains[count + 1]   = 0;
            offsets[count + 1] = singles[i];
            count              = count + 2;
        end
        foreach (extremes[i])
            foreach (extremes[j]) begin
                gains[count]   = extremes[i];
                offsets[count] = extremes[j];
                count          = count + 1;
            end
        foreach (spread[i]) begin
            gains[count]   = spread[i][0];
            offsets[count] = spread[i][1];
            count          = count + 1;
        end

        foreach (totals[t]) begin
            longint total;
            total = totals[t];
            for (int step = 0; step <= 8; step++)
                highs[step] = total * step / 8;
            highs[9]  = total > 0 ? total - 1 : 0;
            highs[10] = total > 1 ? 1 : 0;
            foreach (highs[h])
                for (int pair = 0; pair < count; pair++)
                    check_ratio(width, highs[h], total, gains[pair], offsets[pair]);
        end
    endtask

    // Random vectors at one width from a fixed seed
    // A quarter each of the totals is spread over the published range, over
    // the whole count width, near the largest published count and small.
    // One eighth of the trims sit at an end of their range, and one in four
    // duties at or next to 0 or 1.
    task automatic ratio_random(input int width, input longint max_total, input int count, inout int seed);
        for (int vector = 0; vector < count; vector++) begin
            longint total;
            longint high;
            longint trims [2];
            case ({$random(seed)} % 4)
                0:       total = 1 + {$random(seed)} % max_total;
                1:       total = 1 + {$random(seed)} % ((64'd1 << width) - 1);
                2:       total = max_total - {$random(seed)} % 100;
                default: total = 1 + {$random(seed)} % 100;
            endcase
            case ({$random(seed)} % 8)
                0:       high = {$random(seed)} % 3;
                1:       high = total - {$random(seed)} % 3;
                default: high = {$random(seed)} % (total + 1);
            endcase
            if (high > total)
                high = total;
            if (high < 0)
                high = 0;
            foreach (trims[i])
                case ({$random(seed)} % 16)
                    0:       trims[i] = -32768;
                    1:       trims[i] = 32767;
                    default: trims[i] = longint'($signed(16'($random(seed))));
                endcase
            check_ratio(width, high, total, trims[0], trims[1]);
        end
    endtask

    // Readout slope for errors in C
    real readout_slope;
    bit  slope_given;

    initial slope_given = $value$plusargs("readout_slope=%f", readout_slope);

    // Cases

    initial begin : cases
        bit      seen;
        int      valid_before;
        int      ends_before;
        int      error_rises_before;
        real     phase_trials [4][2];
        bit      phase_inside [4];
        real     bound_periods [4];
        bit      bound_inside [4];
        logic [15:0] mu_before;
        logic [15:0] mu_low_duty;
        real     period;
        real     duty;
        realtime rise_time;
        realtime offsets [4];
        string   points [4];
        real     trial_periods [4];
        realtime release_offsets [7];
        int      lock_sizes [2];
        real     lock_fractions [2];
        int      seed;
        int      unchecked_before;
        longint  previous_gain;
        longint  previous_offset;
        int      plain_checked;
        int      plain_mismatches;

        $display("wt_convert testbench, small set PERIODS=%0d, period %0d to %0d cycles, phase time-out %0d",
                 SMALL_PERIODS, SMALL_MIN, SMALL_MAX, SMALL_TIMEOUT);

        // Case 1
        begin_case("reset released with dout low, duty 0.4");
        settle_low();
        reset_small();
        ends_before = small_ends;
        cycles(5);
        period = 61.73;
        duty   = 0.4;
        start_wave(period, duty);
        wait_valid(SMALL_SET, SMALL_LIMIT, seen);
        expect_true(seen, "first valid");
        expect_true(small_ends - ends_before == 2,
                    $sformatf("first valid from the second whole conversion (%0d ended)", small_ends - ends_before));
        expect_true(check_small.last_total > 0,
                    $sformatf("reference n_high %0d, n_total %0d, mu %0d", check_small.last_high,
                              check_small.last_total, check_small.last_expected));
        expect_duty(mu_small, SMALL_PERIODS, period, duty, "first valid");
        expect_true(error_small === 1'b0, "error low");
        wait_valid(SMALL_SET, SMALL_LIMIT, seen);
        expect_true(seen, "second valid");
        expect_duty(mu_small, SMALL_PERIODS, period, duty, "second valid");
        end_case();

        // Case 2
        begin_case("reset released in the high phase");
        period = 60.37;
        duty   = 0.4;
        start_wave(period, duty);
        offsets[0] = 0.0;
        offsets[1] = wave_high / 2;
        offsets[2] = wave_high - 4 * CLOCK_PERIOD;
        offsets[3] = wave_high - 2 * CLOCK_PERIOD;
        points[0]  = "early";
        points[1]  = "middle";
        points[2]  = "late";
        points[3]  = "one cycle before the fall";
        for (int point = 0; point < 4; point++) begin
            @(negedge dout);
            #3.0;
            rst_small = 1'b0;
            @(posedge dout);
            rise_time = $realtime;
            #(offsets[point]);
            @(posedge clk);
            #1.0;
            rst_small = 1'b1;
            ends_before = small_ends;
            $display("  reset released %0.1f ns after the rise (%s), high phase %0.1f ns",
                     $realtime - rise_time, points[point], wave_high);
            expect_true(dout === 1'b1, $sformatf("%s: dout high at release", points[point]));
            wait_valid(SMALL_SET, SMALL_LIMIT, seen);
            expect_true(seen, $sformatf("%s: first valid", points[point]));
            expect_true(small_ends - ends_before == 2,
                        $sformatf("%s: first valid from the second whole conversion", points[point]));
            expect_duty(mu_small, SMALL_PERIODS, period, duty, points[point]);
            expect_true(error_small === 1'b0, $sformatf("%s: error low", points[point]));
        end
        end_case();

        // Case 3
        begin_case("time-out in mid-conversion");
        period = 55.55;
        duty   = 0.45;
        settle_low();
        reset_small();
        cycles(5);
        start_wave(period, duty);
        wait_valid(SMALL_SET, SMALL_LIMIT, seen);
        expect_true(seen, "valid before the stall");

        rises(2);
        valid_before = check_small.valid_count;
        mu_before    = mu_small;
        stop_wave(1'b1);
        @(negedge dout);
        @(posedge dout);
        cycles(3 * SMALL_TIMEOUT);
        expect_true(dout === 1'b1, "dout held high");
        expect_true(error_small === 1'b1, "stuck high: error set");
        expect_true(check_small.valid_count == valid_before, "stuck high: no valid");
        expect_true(mu_small == mu_before, "stuck high: mu unchanged");
        ends_before = small_ends;
        start_wave(period, duty);
        expect_recovery("stuck high recovery", ends_before, period, duty);

        rises(1);
        valid_before = check_small.valid_count;
        mu_before    = mu_small;
        stop_wave(1'b0);
        @(negedge dout);
        cycles(3 * SMALL_TIMEOUT);
        expect_true(dout === 1'b0, "dout held low");
        expect_true(error_small === 1'b1, "stuck low: error set");
        expect_true(check_small.valid_count == valid_before, "stuck low: no valid");
        expect_true(mu_small == mu_before, "stuck low: mu unchanged");
        ends_before = small_ends;
        start_wave(period, duty);
        expect_recovery("stuck low recovery", ends_before, period, duty);
        end_case();

        // Case 4
        begin_case("dout far too fast (missing VTH)");
        settle_low();
        reset_small();
        cycles(5);
        valid_before = check_small.valid_count;
        start_wave(8.3, 0.5);
        rises(60);
        expect_true(error_small === 1'b1, "from reset: error set");
        expect_true(check_small.valid_count == valid_before, "from reset: never valid");

        start_wave(58.1, 0.4);
        wait_valid(SMALL_SET, SMALL_LIMIT, seen);
        expect_true(seen, "valid with a good wave");
        start_wave(8.3, 0.5);
        rises(SMALL_PERIODS + 4);
        cycles(40);
        valid_before = check_small.valid_count;
        mu_before    = mu_small;
        rises(60);
        expect_true(error_small === 1'b1, "after a good reading: error set");
        expect_true(check_small.valid_count == valid_before, "after a good reading: never valid");
        expect_true(mu_small == mu_before, $sformatf("after a good reading: mu held at %0d", mu_before));
        end_case();

        // Case 5
        begin_case("period at the edges of the window");
        trial_periods = '{110.6, 31.4, 109.4, 32.6};
        for (int trial = 0; trial < 4; trial++) begin
            real trial_period;
            bit  in_window;
            trial_period = trial_periods[trial];
            in_window    = trial > 1;
            settle_low();
            reset_small();
            cycles(5);
            valid_before = check_small.valid_count;
            start_wave(trial_period, 0.4);
            rises(3 * SMALL_PERIODS);
            cycles(40);
            if (in_window) begin
                expect_true(check_small.valid_count > valid_before,
                            $sformatf("period %0.1f cycles: valid", trial_period));
                expect_true(error_small === 1'b0,
                            $sformatf("period %0.1f cycles: error low", trial_period));
                expect_duty(mu_small, SMALL_PERIODS, trial_period, 0.4,
                            $sformatf("period %0.1f cycles", trial_period));
            end else begin
                expect_true(check_small.valid_count == valid_before,
                            $sformatf("period %0.1f cycles: never valid", trial_period));
                expect_true(error_small === 1'b1,
                            $sformatf("period %0.1f cycles: error set", trial_period));
            end
        end
        end_case();

        // Case 6
        begin_case("duty 0.3 and 0.6");
        settle_low();
        reset_small();
        cycles(5);
        start_wave(70.3, 0.3);
        wait_valid(SMALL_SET, SMALL_LIMIT, seen);
        wait_valid(SMALL_SET, SMALL_LIMIT, seen);
        expect_true(seen, "duty 0.3: valid");
        expect_duty(mu_small, SMALL_PERIODS, 70.3, 0.3, "duty 0.3");
        mu_low_duty = mu_small;
        start_wave(45.9, 0.6);
        wait_valid(SMALL_SET, SMALL_LIMIT, seen);
        wait_valid(SMALL_SET, SMALL_LIMIT, seen);
        expect_true(seen, "duty 0.6: valid");
        expect_duty(mu_small, SMALL_PERIODS, 45.9, 0.6, "duty 0.6");
        expect_true(mu_low_duty < 16'd32768 && mu_small > 16'd32768,
                    $sformatf("order: mu %0d for 0.3 and %0d for 0.6", mu_low_duty, mu_small));
        end_case();

        // Case 7
        begin_case("default parameters at 200 MHz, reset in the high phase");
        rst_small = 1'b0;
        period = 2540.55;
        duty   = 0.4;
        start_wave(period, duty);
        @(posedge dout);
        #(wave_high / 2);
        @(posedge clk);
        #1.0;
        rst_full = 1'b1;
        wait_valid(FULL_SET, (2 * FULL_PERIODS + 2) * 2600, seen);
        expect_true(seen, "first valid");
        expect_true(check_full.last_total > 0,
                    $sformatf("reference n_high %0d, n_total %0d, mu %0d", check_full.last_high,
                              check_full.last_total, check_full.last_expected));
        expect_duty(mu_full, FULL_PERIODS, period, duty, "first valid");
        wait_valid(FULL_SET, (FULL_PERIODS + 2) * 2600, seen);
        expect_true(seen, "second valid");
        expect_duty(mu_full, FULL_PERIODS, period, duty, "second valid");
        expect_true(error_full === 1'b0, "error low");
        end_case();

        // Case 8
        begin_case("conversions shorter than the arithmetic");
        rst_full = 1'b0;
        settle_low();
        rst_fast = 1'b1;
        cycles(5);
        valid_before = check_fast.valid_count;
        start_wave(6.3, 0.45);
        rises(200);

        // Expect a reading about every RATIO_CYCLES + 1 cycles, less the two
        // conversions before the first
        expect_true(check_fast.valid_count - valid_before >= 200 * 6.3 / (RATIO_CYCLES + 1) - 4,
                    $sformatf("%0d valid readings in 200 periods of 6.3 cycles",
                              check_fast.valid_count - valid_before));
        expect_true(error_fast === 1'b0, "error low");
        end_case();

        // Case 9
        begin_case("reset released near a clock edge");
        rst_fast = 1'b0;
        period = 61.73;
        duty   = 0.4;
        start_wave(period, duty);
        release_offsets = '{-2.0, -0.003, -0.001, 0.0, 0.001, 0.003, 1.0};
        for (int point = 0; point < 7; point++) begin
            realtime offset;
            int      edges;
            string   label;
            offset = release_offsets[point];
            label  = $sformatf("release %0.3f ns from the edge", offset);

            // Assert between clock edges
            @(posedge clk);
            #1.3;
            rst_small = 1'b0;
            #0.01;
            expect_true(dut.reset_n === 1'b0 && mu_small === 16'd0 && valid_small === 1'b0
                        && error_small === 1'b0,
                        $sformatf("%s: outputs cleared before the next clock edge", label));

            // Release, then count edges until the counter leaves reset
            // A release in the same time step as the edge is a race in this
            // model, as it is a recovery violation in silicon, so either of
            // the two outcomes is accepted there.
            cycles(3);
            if (offset < 0.0)
                #(CLOCK_PERIOD + offset);
            else if (offset > 0.0)
                #(offset);
            rst_small = 1'b1;
            edges = 0;
            while (dut.reset_n !== 1'b1 && edges < 5) begin
                @(posedge clk);
                edges = edges + 1;
                #0.001;
            end
            if (offset == 0.0)
                expect_true(edges == 1 || edges == 2,
                            $sformatf("%s: counter leaves reset on clock edge %0d", label, edges));
            else
                expect_true(edges == 2,
                            $sformatf("%s: counter leaves reset on clock edge %0d", label, edges));

            wait_valid(SMALL_SET, SMALL_LIMIT, seen);
            expect_true(seen, $sformatf("%s: first valid", label));
            expect_duty(mu_small, SMALL_PERIODS, period, duty, label);
            expect_true(error_small === 1'b0, $sformatf("%s: error low", label));
        end
        end_case();

        // Case 10
        begin_case("period locked to the clock, default parameters");
        rst_small = 1'b0;
        settle_low();
        expect_true(slope_given, "readout slope given (+readout_slope)");
        lock_sizes = '{1600, 2540};

        // End the high times 0.15 cycle from a whole number of cycles
        // The phases in a band of 0.15 cycle are then 0.85 count off in every
        // period, near the bound.
        lock_fractions = '{0.15, 0.85};
        for (int size = 0; size < 2; size++) begin
            int  cycles_per_period;
            real locked_limit;
            real averaged_limit;
            cycles_per_period = lock_sizes[size];

            // Bound the error in LSB
            // A locked period keeps one phase, so every period can carry one
            // count of n_high. Off lock, the phase steps 0.37 cycle a period,
            // which keeps 64 high counts within 2.6 counts of their mean at
            // any phase and duty, and n_total is within one count, so the
            // averaged bound allows 4 counts in N*PERIODS.
            locked_limit   = 65536.0 / cycles_per_period + 1.0;
            averaged_limit = 4.0 * 65536.0 / (cycles_per_period * FULL_PERIODS) + 1.0;
            $display("  N = %0d: locked bound %0.2f LSB (%0.3f C), averaged bound %0.2f LSB (%0.3f C)",
                     cycles_per_period, locked_limit, locked_limit * readout_slope / 65536.0,
                     averaged_limit, averaged_limit * readout_slope / 65536.0);

            // Run the unlocked period at the shorter period only, to keep the
            // testbench short
            for (int spread = 0; spread < (size == 0 ? 2 : 1); spread++) begin
                realtime wave_period;
                real     limit;
                string   kind;
                if (spread == 0) begin
                    wave_period = cycles_per_period * CLOCK_PERIOD;
                    limit       = locked_limit;
                    kind        = $sformatf("period %0d cycles, locked", cycles_per_period);
                end else begin
                    wave_period = (cycles_per_period + 0.37) * CLOCK_PERIOD;
                    limit       = averaged_limit;
                    kind        = $sformatf("period %0d.37 cycles", cycles_per_period);
                end

                for (int fraction = 0; fraction < 2; fraction++) begin
                    realtime high;
                    real     worst;
                    int      whole;
                    whole = fraction == 0 ? cycles_per_period * 2 / 5 : cycles_per_period * 3 / 10;
                    high  = (whole + lock_fractions[fraction]) * CLOCK_PERIOD;
                    worst = 0.0;
                    $display("  %s, high %0.2f cycles", kind, high / CLOCK_PERIOD);
                    run_lock_bank(high, wave_period - high, (2 * FULL_PERIODS + 3) * (cycles_per_period + 1),
                                  seen);
                    expect_true(seen, "every phase gave a valid");

                    for (int phase = 0; phase < LOCK_PHASES; phase++) begin
                        real mu_true;
                        real difference;
                        mu_true    = 65536.0 * high / wave_period;
                        difference = lock_mu[phase] - mu_true;
                        expect_true(difference <= limit && difference >= -limit,
                                    $sformatf("rise %0.3f ns after the clock: mu %0d, true %0.2f, error %0.2f LSB within %0.2f",
                                              lock_delay(phase), lock_mu[phase], mu_true, difference, limit));
                        if (difference > worst || -difference > worst)
                            worst = difference > 0.0 ? difference : -difference;
                    end
                    $display("  worst error %0.2f LSB (%0.3f C) over %0d phases",
                             worst, worst * readout_slope / 65536.0, LOCK_PHASES);

                    // Show that the locked bound is reached
                    // Three quarters of the bound fails a bound twice too
                    // loose, and a counter one count off each period breaks
                    // the bound itself.
                    if (spread == 0)
                        expect_true(worst >= 0.75 * locked_limit,
                                    $sformatf("worst %0.2f LSB reaches 3/4 of the locked bound", worst));
                end
            end
        end
        end_case();

        // Case 11
        begin_case("ready falls in mid-conversion");
        rst_lock = 1'b0;
        settle_low();
        reset_small();
        cycles(5);
        period = 61.73;
        duty   = 0.4;
        start_wave(period, duty);
        wait_valid(SMALL_SET, SMALL_LIMIT, seen);
        expect_true(seen && error_small === 1'b0, "valid with ready high");
        rises(2);
        valid_before = check_small.valid_count;
        ends_before  = small_ends;
        set_ready(1'b0);
        cycles(2);
        #1.0;
        expect_true(error_small === 1'b0, "error still low two clock edges after the fall");
        cycles(1);
        #1.0;
        expect_true(error_small === 1'b1, "error set on the third clock edge after the fall");
        expect_true(dut.n_high == 0 && dut.n_total == 0, "counts cleared");

        // Keep dout toggling for longer than a conversion and a time-out
        rises(2 * SMALL_PERIODS);
        expect_true(check_small.valid_count == valid_before, "no valid while ready is low");
        expect_true(small_ends == ends_before, "no conversion ends while ready is low");
        expect_true(dut.n_total == 0 && dut.quiet_cycles == 0, "nothing counted and no time-out while ready is low");
        expect_true(error_small === 1'b1, "error held while ready is low");

        set_ready(1'b1);
        expect_recovery("after ready rises", small_ends, period, duty);
        expect_true(check_small.valid_count == valid_before + 1, "the aborted conversion gave no valid");
        end_case();

        // Case 12
        begin_case("ready low from reset holds the counter");
        settle_low();
        ready = 1'b0;
        reset_small();
        error_rises_before = small_error_rises;
        valid_before       = check_small.valid_count;
        ends_before        = small_ends;
        cycles(5);
        start_wave(period, duty);
        rises(3 * SMALL_PERIODS);
        expect_true(check_small.valid_count == valid_before && small_ends == ends_before,
                    "dout toggling: no conversion and no valid");
        expect_true(dut.n_total == 0 && dut.quiet_cycles == 0, "dout toggling: nothing counted, no time-out running");

        // Hold dout high and low, each for three time-outs
        stop_wave(1'b1);
        wait (wave_idle);
        cycles(3 * SMALL_TIMEOUT);
        expect_true(dout === 1'b1 && dut.quiet_cycles == 0, "dout held high: no time-out running");
        stop_wave(1'b0);
        -> wave_change;
        cycles(3 * SMALL_TIMEOUT);
        expect_true(dout === 1'b0 && dut.quiet_cycles == 0, "dout held low: no time-out running");
        expect_true(small_error_rises == error_rises_before && error_small === 1'b0, "error never set");

        start_wave(period, duty);
        rises(1);
        set_ready(1'b1);
        ends_before = small_ends;
        wait_valid(SMALL_SET, SMALL_LIMIT, seen);
        expect_true(seen, "valid after ready rises");
        expect_true(small_ends - ends_before == 2, "first valid from the second whole conversion after ready rises");
        expect_duty(mu_small, SMALL_PERIODS, period, duty, "after ready rises");
        expect_true(small_error_rises == error_rises_before, "error never set by ready rising");
        end_case();

        // Case 13
        begin_case("discard after reset, after an error and after ready rising");
        settle_low();
        reset_small();
        ends_before  = small_ends;
        valid_before = check_small.valid_count;
        start_wave(period, duty);
        wait (small_ends - ends_before == 1);
        cycles(40);
        expect_true(check_small.valid_count == valid_before, "after reset: first whole conversion gave no valid");
        wait_valid(SMALL_SET, SMALL_LIMIT, seen);
        expect_true(seen && small_ends - ends_before == 2, "after reset: second whole conversion published");

        // Error from periods far too short
        start_wave(8.3, 0.5);
        rises(6);
        expect_true(error_small === 1'b1, "short periods: error set");
        start_wave(period, duty);
        rises(1);
        ends_before  = small_ends;
        valid_before = check_small.valid_count;
        wait (small_ends - ends_before == 1);
        cycles(40);
        expect_true(check_small.valid_count == valid_before && error_small === 1'b1,
                    "after an error: first whole conversion gave no valid and kept error");
        wait_valid(SMALL_SET, SMALL_LIMIT, seen);
        expect_true(seen && small_ends - ends_before == 2, "after an error: second whole conversion published");
        cycles(1);
        expect_true(error_small === 1'b0, "after an error: error cleared by the published conversion");

        // READY low from reset, so that its rise comes with no error
        ready = 1'b0;
        reset_small();
        rises(2);
        set_ready(1'b1);
        ends_before  = small_ends;
        valid_before = check_small.valid_count;
        wait (small_ends - ends_before == 1);
        cycles(40);
        expect_true(check_small.valid_count == valid_before, "after ready rising: first whole conversion gave no valid");
        wait_valid(SMALL_SET, SMALL_LIMIT, seen);
        expect_true(seen && small_ends - ends_before == 2, "after ready rising: second whole conversion published");
        expect_true(error_small === 1'b0, "after ready rising: error low");
        end_case();

        // Case 14
        begin_case("phase just under and just over the time-out, 200 MHz");
        rst_small = 1'b0;
        phase_trials = '{'{BOUNDS_TIMEOUT - 0.4, 1000.4}, '{BOUNDS_TIMEOUT + 1.4, 1000.4},
                         '{1000.4, BOUNDS_TIMEOUT - 0.4}, '{1000.4, BOUNDS_TIMEOUT + 1.4}};
        phase_inside = '{1'b1, 1'b0, 1'b1, 1'b0};
        for (int trial = 0; trial < 4; trial++) begin
            string label;
            label = $sformatf("high %0.1f, low %0.1f cycles", phase_trials[trial][0], phase_trials[trial][1]);
            settle_low();
            reset_bounds();
            cycles(5);
            valid_before = check_bounds.valid_count;
            start_phases(phase_trials[trial][0], phase_trials[trial][1]);
            if (phase_inside[trial]) begin
                wait_valid(BOUNDS_SET, BOUNDS_LIMIT, seen);
                expect_true(seen, $sformatf("%s: valid", label));
                expect_true(error_bounds === 1'b0, $sformatf("%s: error low", label));
                expect_duty(mu_bounds, BOUNDS_PERIODS, phase_trials[trial][0] + phase_trials[trial][1],
                            phase_trials[trial][0] / (phase_trials[trial][0] + phase_trials[trial][1]), label);
            end else begin
                rises(2 * BOUNDS_PERIODS + 3);
                cycles(40);
                expect_true(check_bounds.valid_count == valid_before, $sformatf("%s: never valid", label));
                expect_true(error_bounds === 1'b1, $sformatf("%s: error set", label));
            end
        end
        end_case();

        // Case 15
        begin_case("period just inside and just outside both bounds, 200 MHz");
        bound_periods = '{BOUNDS_MIN - 1.4, BOUNDS_MIN + 0.4, BOUNDS_MAX - 0.4, BOUNDS_MAX + 1.4};
        bound_inside  = '{1'b0, 1'b1, 1'b1, 1'b0};
        for (int trial = 0; trial < 4; trial++) begin
            string label;
            label = $sformatf("period %0.1f cycles", bound_periods[trial]);
            settle_low();
            reset_bounds();
            cycles(5);
            valid_before = check_bounds.valid_count;
            start_wave(bound_periods[trial], 0.5);
            if (bound_inside[trial]) begin
                wait_valid(BOUNDS_SET, BOUNDS_LIMIT, seen);
                expect_true(seen, $sformatf("%s: valid", label));
                expect_true(error_bounds === 1'b0, $sformatf("%s: error low", label));
                expect_duty(mu_bounds, BOUNDS_PERIODS, bound_periods[trial], 0.5, label);
            end else begin
                rises(2 * BOUNDS_PERIODS + 3);
                cycles(40);
                expect_true(check_bounds.valid_count == valid_before, $sformatf("%s: never valid", label));
                expect_true(error_bounds === 1'b1, $sformatf("%s: error set", label));
                expect_true(dut_bounds.quiet_cycles < BOUNDS_TIMEOUT, $sformatf("%s: no time-out", label));
            end
        end
        rst_bounds = 1'b0;
        end_case();

        // Case 16
        begin_case("arithmetic against the reference at the corners");
        expect_true(DEFAULT_WIDTH == dut_full.COUNT_WIDTH,
                    $sformatf("default counter holds %0d-bit counts", DEFAULT_WIDTH));
        clear_ratio_counts();
        ratio_corners(DEFAULT_WIDTH, DEFAULT_MAX_TOTAL);
        ratio_corners(COSIM_WIDTH, COSIM_MAX_TOTAL);
        $display("  %0d vectors at %0d and %0d bits, %0d saturated, %0d zero",
                 ratio_vectors, DEFAULT_WIDTH, COSIM_WIDTH, ratio_saturated, ratio_zero);
        expect_true(ratio_mismatches == 0, $sformatf("every ratio matches the reference (%0d wrong)", ratio_mismatches));
        expect_true(ratio_saturated > 0 && ratio_zero > 0, "both ends of the ratio reached");
        end_case();

        // Case 17
        begin_case("arithmetic against the reference, random vectors");
        clear_ratio_counts();
        seed = 1;
        ratio_random(DEFAULT_WIDTH, DEFAULT_MAX_TOTAL, 3000, seed);
        ratio_random(COSIM_WIDTH, COSIM_MAX_TOTAL, 3000, seed);
        $display("  %0d vectors, %0d saturated, %0d zero", ratio_vectors, ratio_saturated, ratio_zero);
        expect_true(ratio_mismatches == 0, $sformatf("every ratio matches the reference (%0d wrong)", ratio_mismatches));
        expect_true(ratio_saturated > 0 && ratio_zero > 0, "both ends of the ratio reached");
        end_case();

        // Case 18
        begin_case("trims through dout");
        settle_low();
        trim_gain   = 12345;
        trim_offset = -23456;
        reset_trim();
        cycles(5);
        period = 61.73;
        duty   = 0.4;
        start_wave(period, duty);
        wait_valid(TRIM_SET, SMALL_LIMIT, seen);
        expect_true(seen && error_trim === 1'b0, "valid with error low");
        expect_true(mu_trim == check_trim.last_expected,
                    $sformatf("mu %0d, reference %0d for n_high %0d, n_total %0d", mu_trim, check_trim.last_expected,
                              check_trim.last_high, check_trim.last_total));
        expect_true(mu_trim != expected_mu(check_trim.last_high, check_trim.last_total),
                    $sformatf("trims move mu from %0d", expected_mu(check_trim.last_high, check_trim.last_total)));

        // Saturate with duty near 1 and the high half's weight halved
        settle_low();
        trim_gain   = 0;
        trim_offset = -32768;
        reset_trim();
        cycles(5);
        start_wave(period, 0.97);
        wait_valid(TRIM_SET, SMALL_LIMIT, seen);
        expect_true(seen && error_trim === 1'b0, "duty 0.97: valid with error low");
        expect_true(mu_trim == 16'hFFFF
                    && unsaturated_ratio(check_trim.last_high, check_trim.last_total, 0, -32768) > 65535,
                    $sformatf("duty 0.97: mu %0d, unsaturated %0d", mu_trim,
                              unsaturated_ratio(check_trim.last_high, check_trim.last_total, 0, -32768)));
        end_case();

        // Case 19
        begin_case("trims loaded on the edge after boundary");
        settle_low();
        trim_gain   = 12345;
        trim_offset = -23456;
        reset_trim();
        cycles(5);
        start_wave(period, duty);
        wait_valid(TRIM_SET, SMALL_LIMIT, seen);
        for (int load = 0; load < 3; load++) begin
            longint old_gain;
            longint old_offset;
            int     loads_before;
            old_gain     = trim_gain;
            old_offset   = trim_offset;
            next_gain    = load % 2 == 0 ? -30000 : 12345;
            next_offset  = load % 2 == 0 ? 20000 : -23456;
            loads_before = trim_loads;
            trim_armed   = 1'b1;
            wait (trim_loads != loads_before);
            wait_valid(TRIM_SET, SMALL_LIMIT, seen);
            expect_true(seen, $sformatf("load %0d: valid", load));
            expect_true(mu_trim == expected_ratio(check_trim.last_high, check_trim.last_total, next_gain, next_offset)
                        && mu_trim != expected_ratio(check_trim.last_high, check_trim.last_total, old_gain, old_offset),
                        $sformatf("load %0d: mu %0d from the new pair (%0d, %0d), %0d from the old", load, mu_trim,
                                  next_gain, next_offset,
                                  expected_ratio(check_trim.last_high, check_trim.last_total, old_gain, old_offset)));
        end
        end_case();

        // Case 20
        // A change of the trims on any edge after the one that ends boundary,
        // up to the cycle of valid, is outside the contract. The case loads a
        // pair eight edges late and checks that the monitor flags that one
        // change and leaves its reading unchecked, and that the next load
        // on time gives a right reading again. The late reading is printed.
        begin_case("trims changed inside the arithmetic");
        expected_violations = 1;
        unchecked_before    = check_trim.unchecked;
        previous_gain       = trim_gain;
        previous_offset     = trim_offset;
        next_gain           = -2047;
        next_offset         = 30001;
        trim_delay          = 8;
        trim_armed          = 1'b1;
        wait (trim_armed == 1'b0);
        wait_valid(TRIM_SET, SMALL_LIMIT, seen);
        trim_delay = 0;
        $display("  late pair: mu %0d, reference %0d for the old pair and %0d for the new",
                 mu_trim, expected_ratio(check_trim.last_high, check_trim.last_total, previous_gain, previous_offset),
                 expected_ratio(check_trim.last_high, check_trim.last_total, next_gain, next_offset));
        expect_true(check_trim.violations - violation_start == 1, "one change flagged");
        expect_true(check_trim.unchecked - unchecked_before == 1, "its reading left unchecked");
        next_gain   = 12345;
        next_offset = -23456;
        trim_armed  = 1'b1;
        wait (trim_armed == 1'b0);
        wait_valid(TRIM_SET, SMALL_LIMIT, seen);
        expect_true(seen && mu_trim == check_trim.last_expected && check_trim.unchecked - unchecked_before == 1,
                    $sformatf("next load on time: mu %0d, reference %0d", mu_trim, check_trim.last_expected));
        stop_wave(1'b0);
        rst_trim = 1'b0;
        end_case();

        // Case 21
        begin_case("zero trims give floor(65536*n_high/n_total)");
        plain_checked    = check_small.plain_checked + check_full.plain_checked + check_fast.plain_checked
                           + check_bounds.plain_checked;
        plain_mismatches = check_small.plain_mismatches + check_full.plain_mismatches
                           + check_fast.plain_mismatches + check_bounds.plain_mismatches;
        expect_true(plain_checked >= 50 && plain_mismatches == 0,
                    $sformatf("%0d readings of cases 1 to 15 compared, %0d differ", plain_checked, plain_mismatches));
        end_case();

        // Stop silently on a failure
        // Under vvp -N, $stop exits with status 1, where $fatal would print
        // after the summary line.
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $stop(0);
        $finish(0);
    end

endmodule
