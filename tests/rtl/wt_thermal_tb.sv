// Temperature code testbench

`timescale 1ns/1ps

module wt_thermal_tb;

    localparam realtime CLOCK_PERIOD = 5.0;

    // Readout constants in 2^-FRACTION of 1/64 C
    localparam int     FRACTION  = wt_readout_pkg::READOUT_FRACTION;
    localparam longint SLOPE     = wt_readout_pkg::READOUT_A;
    localparam longint INTERCEPT = wt_readout_pkg::READOUT_B;

    // Clock edges from the edge that takes valid to the one that raises temp_update
    localparam int UPDATE_EDGES = 19;

    // Watchdog limits: 4 conversions of PERIODS periods of 22 us
    // The short instance declares a 5 MHz clock with 2 periods, 880 cycles.
    localparam int WATCH_PERIODS   = 2;
    localparam int WATCH_CLOCK_MHZ = 5;
    localparam int WATCH_CYCLES    = 880;
    localparam int DEFAULT_CYCLES  = 1126400;

    // Thresholds of the flag cases, 1/64 C
    localparam int WARN_SET   = 100 * 64;
    localparam int WARN_CLEAR = 90 * 64;
    localparam int SHUT_SET   = 140 * 64;
    localparam int SHUT_CLEAR = 120 * 64;

    logic clk = 1'b0;
    logic rst_main = 1'b1;
    logic rst_watch = 1'b1;

    logic [15:0]        mu = '0;
    logic               valid = 1'b0;
    logic               error = 1'b0;
    logic               boundary = 1'b0;
    logic               load = 1'b0;
    logic signed [15:0] x_gain = '0;
    logic signed [15:0] x_offset = '0;
    logic signed [15:0] offset = '0;
    logic signed [15:0] warn_set = '0;
    logic signed [15:0] warn_clear = '0;
    logic signed [15:0] shut_set = '0;
    logic signed [15:0] shut_clear = '0;

    logic signed [15:0] gain_out, offset_out, temperature;
    logic               temp_update, temp_valid, warn, shut, fault;

    logic signed [15:0] watch_gain_out, watch_offset_out, watch_temperature;
    logic               watch_update, watch_valid, watch_warn, watch_shut, watch_fault;

    always #(CLOCK_PERIOD / 2) clk = ~clk;

    // Assert both resets with a real edge
    initial begin
        #1.0;
        rst_main  = 1'b0;
        rst_watch = 1'b0;
    end

    wt_thermal dut (
        .clk             (clk),
        .rst_n           (rst_main),
        .mu              (mu),
        .valid           (valid),
        .error           (error),
        .boundary        (boundary),
        .x_gain          (x_gain),
        .x_offset        (x_offset),
        .offset          (offset),
        .warn_set        (warn_set),
        .warn_clear      (warn_clear),
        .shut_set        (shut_set),
        .shut_clear      (shut_clear),
        .load            (load),
        .counter_x_gain  (gain_out),
        .counter_x_offset(offset_out),
        .temperature     (temperature),
        .temp_update     (temp_update),
        .temp_valid      (temp_valid),
        .warn            (warn),
        .shut            (shut),
        .fault           (fault)
    );

    wt_thermal #(
        .PERIODS  (WATCH_PERIODS),
        .CLOCK_MHZ(WATCH_CLOCK_MHZ)
    ) dut_watch (
        .clk             (clk),
        .rst_n           (rst_watch),
        .mu              (mu),
        .valid           (valid),
        .error           (error),
        .boundary        (boundary),
        .x_gain          (x_gain),
        .x_offset        (x_offset),
        .offset          (offset),
        .warn_set        (warn_set),
        .warn_clear      (warn_clear),
        .shut_set        (shut_set),
        .shut_clear      (shut_clear),
        .load            (load),
        .counter_x_gain  (watch_gain_out),
        .counter_x_offset(watch_offset_out),
        .temperature     (watch_temperature),
        .temp_update     (watch_update),
        .temp_valid      (watch_valid),
        .warn            (watch_warn),
        .shut            (watch_shut),
        .fault           (watch_fault)
    );

    // Logic top with short conversions
    localparam int      TOP_PERIODS = 2;
    localparam realtime TOP_HIGH    = 4001.3;
    localparam realtime TOP_LOW     = 6001.7;
    localparam int      TOP_MU      = 26214;

    logic               rst_top = 1'b1;
    logic               dout = 1'b0;
    logic               ready = 1'b0;
    bit                 dout_run = 1'b0;
    logic [15:0]        top_mu;
    logic               top_valid, top_error;
    logic signed [15:0] top_temperature;
    logic               top_update, top_temp_valid, top_warn, top_shut, top_fault;

    initial #1.0 rst_top = 1'b0;

    wt_digital #(.PERIODS(TOP_PERIODS)) top (
        .clk        (clk),
        .rst_n      (rst_top),
        .dout       (dout),
        .ready      (ready),
        .x_gain     (x_gain),
        .x_offset   (x_offset),
        .offset     (offset),
        .warn_set   (warn_set),
        .warn_clear (warn_clear),
        .shut_set   (shut_set),
        .shut_clear (shut_clear),
        .load       (load),
        .mu         (top_mu),
        .valid      (top_valid),
        .error      (top_error),
        .temperature(top_temperature),
        .temp_update(top_update),
        .temp_valid (top_temp_valid),
        .warn       (top_warn),
        .shut       (top_shut),
        .fault      (top_fault)
    );

    // Square wave with edges off the clock grid
    always begin
        wait (dout_run);
        dout = 1'b1;
        #(TOP_HIGH);
        dout = 1'b0;
        #(TOP_LOW);
    end

    // Bit-true reference of the code
    // Full product, one floor division, then the offset and saturation.
    function automatic longint floor_divide(input longint numerator, input longint denominator);
        longint quotient;
        quotient = numerator / denominator;
        if (numerator % denominator != 0 && numerator < 0)
            quotient = quotient - 1;
        return quotient;
    endfunction

    function automatic int reference_code(input int mu_value, input int offset_value);
        longint whole;
        longint value;
        whole = floor_divide(SLOPE * mu_value + INTERCEPT * 65536 + (longint'(1) << (FRACTION + 15)),
                             longint'(1) << (FRACTION + 16));
        value = whole - offset_value;
        if (value > 32767)
            return 32767;
        if (value < -32768)
            return -32768;
        return int'(value);
    endfunction

    // Readout line in real numbers, from benches/readout.txt
    real readout_slope = 0.0;
    real readout_intercept = 0.0;
    bit  readout_given;

    initial
        readout_given = $value$plusargs("readout_slope=%f", readout_slope)
                        && $value$plusargs("readout_intercept=%f", readout_intercept);

    function automatic real real_code(input int mu_value, input int offset_value);
        return readout_slope * 64.0 * mu_value / 65536.0 + readout_intercept * 64.0 - offset_value;
    endfunction

    // Smallest mu whose code at this offset reaches the target
    function automatic int mu_for(input int target, input int offset_value);
        int low;
        int high;
        int middle;
        low  = 0;
        high = 65535;
        while (low < high) begin
            middle = (low + high) / 2;
            if (reference_code(middle, offset_value) >= target)
                high = middle;
            else
                low = middle + 1;
        end
        return low;
    endfunction

    // Monitors
    // Count unknown outputs of both instances once reset has been seen, and
    // flag changes that come without an update, a fault rising or a reset.
    bit   reset_seen = 1'b0;
    int   unknowns = 0;
    int   stray_changes = 0;
    logic warn_last = 1'bx;
    logic shut_last = 1'bx;
    logic fault_last = 1'bx;
    logic held_last = 1'b1;

    always @(posedge clk) begin
        #1.0;
        if (!rst_main || !rst_watch)
            reset_seen = 1'b1;
        if (reset_seen && ($isunknown(temperature) || $isunknown(temp_update) || $isunknown(temp_valid)
                           || $isunknown(warn) || $isunknown(shut) || $isunknown(fault)
                           || $isunknown(gain_out) || $isunknown(offset_out)
                           || $isunknown(watch_temperature) || $isunknown(watch_update)
                           || $isunknown(watch_warn) || $isunknown(watch_shut) || $isunknown(watch_fault)
                           || $isunknown(top_mu) || $isunknown(top_valid) || $isunknown(top_error)
                           || $isunknown(top_temperature) || $isunknown(top_update) || $isunknown(top_temp_valid)
                           || $isunknown(top_warn) || $isunknown(top_shut) || $isunknown(top_fault))) begin
            unknowns = unknowns + 1;
            if (unknowns <= 5)
                $display("  unknown output at %0t", $time);
        end
        if (reset_seen && dut.reset_n === 1'b1 && !held_last) begin
            if (warn !== warn_last && temp_update !== 1'b1) begin
                stray_changes = stray_changes + 1;
                $display("  warn changed without an update at %0t", $time);
            end
            if (shut !== shut_last && temp_update !== 1'b1 && !(fault === 1'b1 && fault_last === 1'b0)) begin
                stray_changes = stray_changes + 1;
                $display("  shut changed without an update or a fault at %0t", $time);
            end
        end
        held_last  = dut.reset_n !== 1'b1;
        warn_last  = warn;
        shut_last  = shut;
        fault_last = fault;
    end

    // Case bookkeeping
    int    passed = 0;
    int    failed = 0;
    int    case_failures;
    int    unknown_start;
    int    stray_start;
    string case_name;

    task automatic begin_case(input string name);
        case_name     = name;
        case_failures = 0;
        unknown_start = unknowns;
        stray_start   = stray_changes;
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
        expect_true(unknowns == unknown_start,
                    $sformatf("outputs never unknown (%0d cycles)", unknowns - unknown_start));
        expect_true(stray_changes == stray_start,
                    $sformatf("flags change only at an update or a fault (%0d stray)", stray_changes - stray_start));
        if (case_failures == 0) begin
            passed = passed + 1;
            $display("  passed: %s", case_name);
        end else begin
            failed = failed + 1;
            $display("  failed: %s", case_name);
        end
    endtask

    // Drive inputs 1 ns after a clock edge
    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic next_edge;
        @(posedge clk);
        #1.0;
    endtask

    task automatic reset_main;
        next_edge();
        rst_main = 1'b0;
        cycles(3);
        #1.0;
        rst_main = 1'b1;
        cycles(3);
        #1.0;
    endtask

    task automatic set_inputs(input int gain_value, input int trim_offset, input int offset_value,
                              input int warn_set_value, input int warn_clear_value,
                              input int shut_set_value, input int shut_clear_value);
        x_gain     = gain_value;
        x_offset   = trim_offset;
        offset     = offset_value;
        warn_set   = warn_set_value;
        warn_clear = warn_clear_value;
        shut_set   = shut_set_value;
        shut_clear = shut_clear_value;
    endtask

    task automatic pulse_load;
        next_edge();
        load = 1'b1;
        next_edge();
        load = 1'b0;
    endtask

    task automatic pulse_boundary;
        next_edge();
        boundary = 1'b1;
        next_edge();
        boundary = 1'b0;
    endtask

    // Load and apply one set of registers
    task automatic apply_settings(input int gain_value, input int trim_offset, input int offset_value,
                           input int warn_set_value, input int warn_clear_value,
                           input int shut_set_value, input int shut_clear_value);
        set_inputs(gain_value, trim_offset, offset_value, warn_set_value, warn_clear_value,
                   shut_set_value, shut_clear_value);
        pulse_load();
        pulse_boundary();
    endtask

    task automatic apply_thresholds(input int warn_set_value, input int warn_clear_value,
                                      input int shut_set_value, input int shut_clear_value);
        apply_settings(0, 0, 0, warn_set_value, warn_clear_value, shut_set_value, shut_clear_value);
    endtask

    // One reading: pulse valid and wait for temp_update
    // edges counts clock edges from the one that takes valid to the one after
    // which temp_update is high, and pulse_ok that it falls on the next edge.
    int reading_edges;
    bit reading_pulse_ok;

    task automatic reading(input int mu_value);
        next_edge();
        mu    = mu_value;
        valid = 1'b1;
        next_edge();
        valid = 1'b0;
        reading_edges = 0;
        while (temp_update !== 1'b1 && reading_edges < 100) begin
            next_edge();
            reading_edges = reading_edges + 1;
        end
        @(posedge clk);
        #0.5;
        reading_pulse_ok = temp_update === 1'b0;
        #0.5;
    endtask

    task automatic read_code(input int code);
        reading(mu_for(code, 0));
    endtask

    // Reading with the expected flags
    task automatic expect_flags(input int code, input logic warn_expected, input logic shut_expected);
        read_code(code);
        expect_true(temperature == code && warn === warn_expected && shut === shut_expected,
                    $sformatf("T %0d: warn %b shut %b (expected %b %b)", temperature, warn, shut,
                              warn_expected, shut_expected));
    endtask

    // Wait for the top's next valid and its update
    // top_edges counts from the edge that raises valid.
    int top_edges;

    task automatic top_reading(input int limit, output bit seen);
        seen = 1'b0;
        for (int i = 0; i < limit && !seen; i++) begin
            next_edge();
            seen = top_valid === 1'b1;
        end
        top_edges = 0;
        while (seen && top_update !== 1'b1 && top_edges < 100) begin
            next_edge();
            top_edges = top_edges + 1;
        end
    endtask

    // Every mu at one offset
    task automatic sweep(input int offset_value, input bit check_real);
        int  wrong;
        int  late;
        int  high_count;
        int  low_count;
        real worst;
        apply_settings(0, 0, offset_value, -32768, -32768, -32768, -32768);
        wrong      = 0;
        late       = 0;
        high_count = 0;
        low_count  = 0;
        worst      = 0.0;
        for (int value = 0; value < 65536; value++) begin
            int  expected;
            real difference;
            reading(value);
            expected = reference_code(value, offset_value);
            if (temperature != expected) begin
                wrong = wrong + 1;
                if (wrong <= 5)
                    $display("  mu %0d: code %0d, expected %0d", value, temperature, expected);
            end
            if (reading_edges != UPDATE_EDGES || !reading_pulse_ok)
                late = late + 1;
            if (expected == 32767)
                high_count = high_count + 1;
            if (expected == -32768)
                low_count = low_count + 1;
            difference = temperature - real_code(value, offset_value);
            if (check_real && (difference > worst || -difference > worst))
                worst = difference > 0.0 ? difference : -difference;
        end
        expect_true(wrong == 0, $sformatf("offset %0d: every mu from 0 to 65535 matches the reference (%0d wrong)",
                                          offset_value, wrong));
        expect_true(late == 0, $sformatf("offset %0d: every update a one-cycle pulse %0d edges after valid (%0d not)",
                                         offset_value, UPDATE_EDGES, late));
        $display("  offset %0d: %0d codes saturated high, %0d low", offset_value, high_count, low_count);
        if (check_real)
            expect_true(readout_given && worst < 1.0,
                        $sformatf("offset %0d: largest difference from the readout line %0.4f LSB, under 1",
                                  offset_value, worst));
    endtask

    // Fixed-seed mu values
    int unsigned draw_state = 32'd12345;

    function automatic int draw_mu;
        draw_state = draw_state * 32'd1664525 + 32'd1013904223;
        return int'(draw_state >> 16);
    endfunction

    int offsets [10] = '{-32768, -32767, -20000, -4096, -1, 1, 4096, 20000, 32766, 32767};
    int corner_mu [7] = '{0, 1, 2, 32767, 32768, 65534, 65535};

    initial begin
        int  wrong;
        int  worst_count;
        int  edges;
        bit  seen;
        real worst;
        logic signed [15:0] gain_before;
        logic signed [15:0] offset_before;
        int  mu_untrimmed;
        int  mu_trimmed;
        bit  early;

        @(negedge rst_main);
        cycles(3);
        #1.0;
        rst_main = 1'b1;
        cycles(4);
        #1.0;

        // Case 1
        begin_case("reset values and the first update");
        expect_true(temp_valid === 1'b0 && temp_update === 1'b0 && temperature === 16'sd0,
                    "temp_valid, temp_update and temperature low from reset");
        expect_true(warn === 1'b1 && shut === 1'b1 && fault === 1'b0, "warn and shut high, fault low from reset");
        expect_true(gain_out === 16'sd0 && offset_out === 16'sd0, "trims to the counter zero from reset");
        expect_true(dut.active.warn_set === -16'sd32768 && dut.active.warn_clear === -16'sd32768
                    && dut.active.shut_set === -16'sd32768 && dut.active.shut_clear === -16'sd32768
                    && dut.active.offset === 16'sd0,
                    "active thresholds -32768 and offset 0 from reset");
        reading(0);
        expect_true(reading_edges == UPDATE_EDGES && reading_pulse_ok,
                    $sformatf("temp_update a one-cycle pulse %0d edges after valid (%0d)", UPDATE_EDGES,
                              reading_edges));
        expect_true(temp_valid === 1'b1, "temp_valid high at the first update");
        expect_true(temperature == reference_code(0, 0), $sformatf("code %0d at mu 0 with offset 0", temperature));
        expect_true(warn === 1'b1 && shut === 1'b1, "warn and shut still high at the lowest reading, no thresholds loaded");
        reading(65535);
        expect_true(warn === 1'b1 && shut === 1'b1 && fault === 1'b0, "warn and shut high at the highest reading");
        cycles(30);
        expect_true(temp_valid === 1'b1 && temp_update === 1'b0, "temp_valid held, temp_update low between readings");
        end_case();

        // Case 2
        begin_case("code for every mu at offset 0");
        expect_true(readout_given, "readout line given (+readout_slope, +readout_intercept)");
        $display("  A = %0d, B = %0d in 2^-%0d of 1/64 C", SLOPE, INTERCEPT, FRACTION);
        sweep(0, 1'b1);
        end_case();

        // Case 3
        begin_case("code for every mu at offset -32768, saturating high");
        sweep(-32768, 1'b0);
        expect_true(reference_code(65535, -32768) == 32767 && reference_code(0, -32768) < 32767,
                    "the sweep reaches saturation from inside the range");
        end_case();

        // Case 4
        begin_case("code for every mu at offset 32767, saturating low");
        sweep(32767, 1'b0);
        expect_true(reference_code(0, 32767) == -32768 && reference_code(65535, 32767) > -32768,
                    "the sweep reaches saturation from inside the range");
        end_case();

        // Case 5
        begin_case("offsets over the full range in both signs");
        wrong       = 0;
        worst_count = 0;
        worst       = 0.0;
        for (int index = 0; index < 10; index++) begin
            apply_settings(0, 0, offsets[index], -32768, -32768, -32768, -32768);
            for (int sample = 0; sample < 7 + 40; sample++) begin
                int  value;
                int  expected;
                real exact;
                value    = sample < 7 ? corner_mu[sample] : draw_mu();
                reading(value);
                expected = reference_code(value, offsets[index]);
                exact    = real_code(value, offsets[index]);
                if (temperature != expected) begin
                    wrong = wrong + 1;
                    $display("  offset %0d, mu %0d: code %0d, expected %0d", offsets[index], value, temperature,
                             expected);
                end
                if (exact < 32766.0 && exact > -32767.0) begin
                    worst_count = worst_count + 1;
                    if (temperature - exact > worst || exact - temperature > worst)
                        worst = temperature > exact ? temperature - exact : exact - temperature;
                end
            end
        end
        expect_true(wrong == 0, $sformatf("470 readings at 10 offsets match the reference (%0d wrong)", wrong));
        expect_true(readout_given && worst < 1.0,
                    $sformatf("largest difference from the readout line %0.4f LSB over %0d unsaturated readings",
                              worst, worst_count));
        end_case();

        // Case 6
        begin_case("flags with clear below set, equality at set and at clear");
        reset_main();
        apply_thresholds(WARN_SET, WARN_CLEAR, SHUT_SET, SHUT_CLEAR);
        expect_flags(SHUT_CLEAR + 1, 1'b1, 1'b1);
        expect_flags(SHUT_CLEAR, 1'b1, 1'b0);
        expect_flags(WARN_CLEAR + 1, 1'b1, 1'b0);
        expect_flags(WARN_CLEAR, 1'b0, 1'b0);
        expect_flags(WARN_SET - 1, 1'b0, 1'b0);
        expect_flags(WARN_SET, 1'b1, 1'b0);
        expect_flags(SHUT_SET - 1, 1'b1, 1'b0);
        expect_flags(SHUT_SET, 1'b1, 1'b1);
        expect_flags(SHUT_CLEAR + 1, 1'b1, 1'b1);
        expect_flags(WARN_CLEAR + 1, 1'b1, 1'b0);
        expect_flags(WARN_CLEAR - 1, 1'b0, 1'b0);
        expect_flags(reference_code(65535, 0), 1'b1, 1'b1);
        expect_flags(reference_code(0, 0), 1'b0, 1'b0);
        end_case();

        // Case 7
        begin_case("flags with clear above set: no hysteresis");
        apply_thresholds(WARN_SET, WARN_SET + 600, SHUT_SET, SHUT_SET + 40);
        expect_flags(WARN_SET, 1'b1, 1'b0);
        expect_flags(WARN_SET - 1, 1'b0, 1'b0);
        expect_flags(WARN_SET + 600, 1'b1, 1'b0);
        expect_flags(WARN_SET + 599, 1'b1, 1'b0);
        expect_flags(WARN_SET - 1, 1'b0, 1'b0);
        expect_flags(SHUT_SET, 1'b1, 1'b1);
        expect_flags(SHUT_SET + 40, 1'b1, 1'b1);
        expect_flags(SHUT_SET - 1, 1'b1, 1'b0);
        expect_flags(SHUT_SET + 41, 1'b1, 1'b1);
        expect_flags(SHUT_SET + 39, 1'b1, 1'b1);
        expect_flags(SHUT_SET - 1, 1'b1, 1'b0);
        end_case();

        // Case 8
        begin_case("flags with clear equal to set");
        apply_thresholds(WARN_SET, WARN_SET, SHUT_SET, SHUT_SET);
        expect_flags(WARN_SET, 1'b1, 1'b0);
        expect_flags(WARN_SET - 1, 1'b0, 1'b0);
        expect_flags(SHUT_SET, 1'b1, 1'b1);
        expect_flags(SHUT_SET - 1, 1'b1, 1'b0);
        expect_flags(SHUT_SET + 1, 1'b1, 1'b1);
        expect_flags(WARN_SET + 1, 1'b1, 1'b0);
        end_case();

        // Case 9
        begin_case("warn thresholds above shut thresholds");
        apply_thresholds(SHUT_SET, SHUT_CLEAR, WARN_SET, WARN_CLEAR);
        expect_flags(0, 1'b0, 1'b0);
        expect_flags(WARN_SET, 1'b0, 1'b1);
        expect_flags(SHUT_SET, 1'b1, 1'b1);
        expect_flags(SHUT_CLEAR, 1'b0, 1'b1);
        expect_flags(WARN_CLEAR, 1'b0, 1'b0);
        end_case();

        // Case 10
        begin_case("load takes effect only at the boundary, all values together");
        apply_settings(100, -200, 0, WARN_SET, WARN_CLEAR, SHUT_SET, SHUT_CLEAR);
        expect_flags(WARN_CLEAR, 1'b0, 1'b0);

        // New inputs without a load
        set_inputs(-32768, 32767, 640, 0, -64, 64, 0);
        pulse_boundary();
        expect_true(gain_out == 100 && offset_out == -200, "boundary without a load keeps the trims");
        read_code(WARN_CLEAR);
        expect_true(temperature == WARN_CLEAR && warn === 1'b0 && shut === 1'b0,
                    "boundary without a load keeps offset and thresholds");

        // Load, then change the inputs before the boundary
        pulse_load();
        set_inputs(1, 2, 3, 4, 5, 6, 7);
        cycles(20);
        expect_true(gain_out == 100 && offset_out == -200, "load alone keeps the trims");
        read_code(WARN_CLEAR);
        expect_true(temperature == WARN_CLEAR && warn === 1'b0 && shut === 1'b0,
                    "load alone keeps offset and thresholds");

        // Both trims change on the boundary edge
        next_edge();
        boundary = 1'b1;
        gain_before   = gain_out;
        offset_before = offset_out;
        @(posedge clk);
        #0.1;
        boundary = 1'b0;
        expect_true(gain_before == 100 && offset_before == -200 && gain_out == -32768 && offset_out == 32767,
                    "both trims change on the edge that takes the boundary");
        read_code(WARN_CLEAR + 640);
        expect_true(temperature == WARN_CLEAR && warn === 1'b1 && shut === 1'b1,
                    $sformatf("next reading uses the loaded offset and thresholds (T %0d)", temperature));

        // A second boundary with nothing pending
        set_inputs(5, 5, 5, 5, 5, 5, 5);
        pulse_boundary();
        expect_true(gain_out == -32768 && offset_out == 32767 && dut.active.offset == 640,
                    "second boundary without a load changes nothing");

        // Two loads before a boundary: the last one counts
        set_inputs(11, 12, 0, WARN_SET, WARN_CLEAR, SHUT_SET, SHUT_CLEAR);
        pulse_load();
        set_inputs(21, 22, 0, WARN_SET, WARN_CLEAR, SHUT_SET, SHUT_CLEAR);
        pulse_load();
        pulse_boundary();
        expect_true(gain_out == 21 && offset_out == 22, "of two loads, the later one is applied");
        end_case();

        // Case 11
        begin_case("load in the same cycle as the boundary");
        set_inputs(31, 32, 0, WARN_SET, WARN_CLEAR, SHUT_SET, SHUT_CLEAR);
        pulse_load();
        set_inputs(41, 42, 64, WARN_SET, WARN_CLEAR, SHUT_SET, SHUT_CLEAR);
        next_edge();
        load     = 1'b1;
        boundary = 1'b1;
        next_edge();
        load     = 1'b0;
        boundary = 1'b0;
        expect_true(gain_out == 31 && offset_out == 32 && dut.active.offset == 0,
                    "the boundary takes the shadows loaded before it");
        pulse_boundary();
        expect_true(gain_out == 41 && offset_out == 42 && dut.active.offset == 64,
                    "the load of the same cycle stays pending for the next boundary");

        // Same, with nothing pending before
        set_inputs(51, 52, 0, WARN_SET, WARN_CLEAR, SHUT_SET, SHUT_CLEAR);
        next_edge();
        load     = 1'b1;
        boundary = 1'b1;
        next_edge();
        load     = 1'b0;
        boundary = 1'b0;
        expect_true(gain_out == 41 && offset_out == 42, "with nothing pending the boundary changes nothing");
        pulse_boundary();
        expect_true(gain_out == 51 && offset_out == 52 && dut.active.offset == 0,
                    "and the load is applied at the next boundary");
        end_case();

        // Case 12
        begin_case("reset while shut is high, first reading inside the band");
        apply_thresholds(WARN_SET, WARN_CLEAR, SHUT_SET, SHUT_CLEAR);
        expect_flags(SHUT_SET, 1'b1, 1'b1);
        reset_main();
        expect_true(gain_out == 0 && offset_out == 0 && temp_valid === 1'b0 && warn === 1'b1 && shut === 1'b1,
                    "reset clears trims and temp_valid and raises both flags");
        pulse_boundary();
        expect_true(gain_out == 0 && offset_out == 0, "reset drops a pending load");
        apply_thresholds(WARN_SET, WARN_CLEAR, SHUT_SET, SHUT_CLEAR);
        expect_flags(SHUT_CLEAR + 1, 1'b1, 1'b1);
        expect_true(temp_valid === 1'b1, "temp_valid high after the first reading");
        expect_flags(SHUT_CLEAR, 1'b1, 1'b0);

        // Reset during an update drops it
        next_edge();
        mu    = mu_for(SHUT_SET, 0);
        valid = 1'b1;
        next_edge();
        valid = 1'b0;
        cycles(8);
        #1.0;
        rst_main = 1'b0;
        next_edge();
        rst_main = 1'b1;
        seen = 1'b0;
        for (int i = 0; i < 40; i++) begin
            next_edge();
            if (temp_update === 1'b1)
                seen = 1'b1;
        end
        expect_true(!seen && temp_valid === 1'b0 && shut === 1'b1, "reset during an update: no update follows");
        end_case();

        // Case 13
        begin_case("counter error raises fault only after the first reading");
        reset_main();
        apply_thresholds(WARN_SET, WARN_CLEAR, SHUT_SET, SHUT_CLEAR);
        for (int rise = 0; rise < 2; rise++) begin
            next_edge();
            error = 1'b1;
            cycles(10);
            #1.0;
            error = 1'b0;
            cycles(10);
        end
        expect_true(fault === 1'b0, "two error rises before the first reading: no fault");
        expect_flags(0, 1'b0, 1'b0);

        // Error after the reading
        next_edge();
        error = 1'b1;
        next_edge();
        expect_true(fault === 1'b1 && shut === 1'b1 && warn === 1'b0,
                    "fault and shut high on the edge that takes the error, warn unchanged");
        error = 1'b0;
        cycles(50);
        #1.0;
        expect_true(fault === 1'b1 && shut === 1'b1, "fault and shut held until the next update");
        expect_flags(SHUT_CLEAR + 1, 1'b1, 1'b1);
        expect_true(fault === 1'b0, "fault cleared by the update, shut held by the band");
        expect_flags(0, 1'b0, 1'b0);

        // Error high through the update that clears fault
        next_edge();
        error = 1'b1;
        next_edge();
        expect_true(fault === 1'b1 && shut === 1'b1, "second error: fault and shut high");
        expect_flags(0, 1'b0, 1'b0);
        expect_true(fault === 1'b0, "update clears fault while error stays high, shut falls below clear");
        cycles(20);
        #1.0;
        expect_true(fault === 1'b0, "error held high raises no second fault");
        error = 1'b0;
        next_edge();
        error = 1'b1;
        next_edge();
        expect_true(fault === 1'b1, "a new rise raises fault");
        error = 1'b0;
        expect_flags(0, 1'b0, 1'b0);
        expect_true(fault === 1'b0, "and the next update clears it");

        // Error in the same cycle as the first valid
        reset_main();
        apply_thresholds(WARN_SET, WARN_CLEAR, SHUT_SET, SHUT_CLEAR);
        next_edge();
        mu    = 16'd0;
        valid = 1'b1;
        error = 1'b1;
        next_edge();
        valid = 1'b0;
        error = 1'b0;
        expect_true(fault === 1'b1, "error with the first valid raises fault");
        cycles(UPDATE_EDGES + 2);
        #1.0;
        expect_true(fault === 1'b1 && shut === 1'b1 && temp_valid === 1'b1,
                    "the update of that valid predates the error and leaves fault and shut high");
        expect_flags(0, 1'b0, 1'b0);
        expect_true(fault === 1'b0, "the next reading clears fault");

        // Error while an update is under way
        next_edge();
        mu    = 16'd0;
        valid = 1'b1;
        next_edge();
        valid = 1'b0;
        cycles(5);
        #1.0;
        error = 1'b1;
        next_edge();
        error = 1'b0;
        expect_true(fault === 1'b1 && shut === 1'b1, "error during an update raises fault and shut");
        cycles(UPDATE_EDGES);
        #1.0;
        expect_true(fault === 1'b1 && shut === 1'b1 && temperature == reference_code(0, 0),
                    "the update under way takes the code and leaves fault and shut high");
        expect_flags(0, 1'b0, 1'b0);
        expect_true(fault === 1'b0, "the next reading clears fault");

        // Reset clears fault
        next_edge();
        error = 1'b1;
        next_edge();
        error = 1'b0;
        reset_main();
        expect_true(fault === 1'b0, "reset clears fault");
        end_case();

        // Case 14
        begin_case("watchdog before and after the first reading, short limit");
        expect_true(dut_watch.WATCHDOG_CYCLES == WATCH_CYCLES,
                    $sformatf("limit %0d cycles (4 x %0d periods x 22 us at %0d MHz)", dut_watch.WATCHDOG_CYCLES,
                              WATCH_PERIODS, WATCH_CLOCK_MHZ));
        next_edge();
        rst_watch = 1'b0;
        next_edge();
        rst_watch = 1'b1;
        while (dut_watch.reset_n !== 1'b1)
            next_edge();
        edges = 0;
        while (watch_fault !== 1'b1 && edges < 2 * WATCH_CYCLES) begin
            next_edge();
            edges = edges + 1;
        end
        expect_true(edges == WATCH_CYCLES && watch_shut === 1'b1 && watch_valid === 1'b0,
                    $sformatf("no reading: fault %0d edges after the reset release, shut high", edges));

        // A reading clears fault, then shut follows its rule
        apply_thresholds(WARN_SET, WARN_CLEAR, SHUT_SET, SHUT_CLEAR);
        read_code(0);
        expect_true(watch_update === 1'b0 && watch_fault === 1'b0 && watch_shut === 1'b0 && watch_warn === 1'b0,
                    "first reading clears fault, shut falls below clear");

        // Updates one cycle inside the limit
        seen = 1'b0;
        for (int i = 0; i < 5; i++) begin
            for (int j = 0; j < WATCH_CYCLES - 23; j++) begin
                next_edge();
                if (watch_fault === 1'b1)
                    seen = 1'b1;
            end
            read_code(0);
            if (watch_fault === 1'b1)
                seen = 1'b1;
        end
        expect_true(!seen, $sformatf("five updates %0d cycles apart: no fault", WATCH_CYCLES - 1));

        // Readings stop
        edges = 0;
        while (watch_fault !== 1'b1 && edges < 2 * WATCH_CYCLES) begin
            next_edge();
            edges = edges + 1;
        end
        expect_true(edges + 1 == WATCH_CYCLES && watch_shut === 1'b1,
                    $sformatf("readings stop: fault and shut %0d edges after the last update", edges + 1));
        cycles(3 * WATCH_CYCLES);
        #1.0;
        expect_true(watch_fault === 1'b1 && watch_shut === 1'b1, "fault and shut held without readings");
        read_code(SHUT_CLEAR + 1);
        expect_true(watch_fault === 1'b0 && watch_shut === 1'b1, "next reading clears fault, shut held in the band");
        read_code(0);
        expect_true(watch_fault === 1'b0 && watch_shut === 1'b0, "and falls at a reading below clear");
        rst_watch = 1'b0;
        end_case();

        // Case 15
        begin_case("watchdog at the default parameters");
        reset_main();
        apply_thresholds(WARN_SET, WARN_CLEAR, SHUT_SET, SHUT_CLEAR);
        read_code(0);
        expect_true(fault === 1'b0 && shut === 1'b0, "reading below clear: fault and shut low");
        edges = 0;
        while (fault !== 1'b1 && edges < DEFAULT_CYCLES + 10) begin
            next_edge();
            edges = edges + 1;
        end
        expect_true(edges + 1 == DEFAULT_CYCLES && shut === 1'b1,
                    $sformatf("fault and shut %0d cycles (%0.3f ms) after the last update", edges + 1,
                              (edges + 1) * CLOCK_PERIOD / 1.0e6));
        read_code(0);
        expect_true(fault === 1'b0 && shut === 1'b0, "next reading clears fault and shut");
        end_case();

        // Case 16
        // The counter takes about 2000 cycles a period, so a valid follows
        // within three conversions of 4000 cycles.
        begin_case("logic top: counter and thermal block joined");
        rst_top = 1'b1;
        cycles(4);
        #1.0;
        expect_true(top_mu === 16'd0 && top_valid === 1'b0 && top_error === 1'b0 && top_temperature === 16'sd0
                    && top_update === 1'b0 && top_temp_valid === 1'b0 && top_warn === 1'b1 && top_shut === 1'b1
                    && top_fault === 1'b0, "reset values of every output");
        ready    = 1'b1;
        dout_run = 1'b1;
        top_reading(4 * 4100, seen);
        mu_untrimmed = top_mu;
        expect_true(seen && top_error === 1'b0, $sformatf("first valid, mu %0d", top_mu));
        expect_true(top_mu > TOP_MU - 60 && top_mu < TOP_MU + 60,
                    $sformatf("mu %0d within 60 LSB of the duty cycle's %0d", top_mu, TOP_MU));
        expect_true(top_edges == UPDATE_EDGES + 1 && top_temperature == reference_code(top_mu, 0)
                    && top_temp_valid === 1'b1,
                    $sformatf("update %0d edges after the edge that takes valid, code %0d of that mu", top_edges - 1,
                              top_temperature));
        expect_true(top_warn === 1'b1 && top_shut === 1'b1 && top_fault === 1'b0,
                    "flags high with no thresholds loaded, fault low");

        // Trims, offset and thresholds through a load
        // x_gain and x_offset of 6554 scale the ratio by 1.1.
        set_inputs(6554, 6554, 64, -2000, -2064, SHUT_SET, SHUT_CLEAR);
        next_edge();
        load = 1'b1;
        next_edge();
        load = 1'b0;
        seen  = 1'b0;
        early = 1'b0;
        for (int i = 0; i < 4 * 4100 && !seen; i++) begin
            next_edge();
            seen = top.boundary === 1'b1;
            if (top.thermal.counter_x_gain !== 16'sd0 || top.thermal.counter_x_offset !== 16'sd0)
                early = 1'b1;
        end
        expect_true(seen && !early, "trims held at zero up to and in the boundary cycle");
        next_edge();
        expect_true(top.thermal.counter_x_gain === 16'sd6554 && top.thermal.counter_x_offset === 16'sd6554,
                    "trims reach the counter on the edge after the boundary");
        top_reading(2 * 4100, seen);
        mu_trimmed = top_mu;
        expect_true(seen && mu_trimmed * 1.1 > mu_untrimmed - 70 && mu_trimmed * 1.1 < mu_untrimmed + 70,
                    $sformatf("trimmed mu %0d is the untrimmed %0d over 1.1", mu_trimmed, mu_untrimmed));
        expect_true(top_temperature == reference_code(top_mu, 64) && top_warn === 1'b1 && top_shut === 1'b0,
                    $sformatf("code %0d with offset 64, warn high, shut low", top_temperature));

        // Counter error from a dout stuck low
        dout_run = 1'b0;
        seen = 1'b0;
        for (int i = 0; i < 8000 && !seen; i++) begin
            next_edge();
            seen = top_error === 1'b1;
        end
        expect_true(seen && top_fault === 1'b0, "dout stuck low: counter error");
        next_edge();
        expect_true(top_fault === 1'b1 && top_shut === 1'b1, "fault and shut on the next edge");
        dout_run = 1'b1;
        top_reading(4 * 4100, seen);
        expect_true(seen && top_fault === 1'b0 && top_shut === 1'b0 && top_error === 1'b0,
                    "first reading after recovery clears fault and error, shut falls");
        dout_run = 1'b0;
        ready    = 1'b0;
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
