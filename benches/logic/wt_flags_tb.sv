// Temperature code and over-temperature flags on the oscillator model

`timescale 1ns/1fs

module wt_flags_tb;

    localparam int  PERIODS         = 64;
    localparam int  CLOCK_MHZ       = 200;
    localparam real CYCLE_NS        = 1000.0 / CLOCK_MHZ;
    localparam real TIMEOUT_NS      = 15000.0;
    localparam real MAX_PERIOD_NS   = 22000.0;
    localparam real LONGEST_NS      = PERIODS * MAX_PERIOD_NS;
    localparam real WATCHDOG_NS     = 4.0 * LONGEST_NS;
    localparam real CONVERSION_NS   = 3.0 * LONGEST_NS;
    localparam real RUN_LIMIT_NS    = 400.0e6;
    localparam real LSB_C           = 1.0 / 64.0;
    localparam int  CODE_MIN        = -32768;

    // Reading against the model's temperature
    // The readout line's largest fit residual is 0.081 C and the model agrees with the
    // transistors within 0.02 C at tt. Three sigma of one conversion's noise is 0.06 C. The
    // counter adds up to one clock cycle per period, A / N.
    localparam real FIT_RESIDUAL_C  = 0.1;
    localparam real MODEL_C         = 0.02;
    localparam real NOISE_C         = 0.06;

    // Two-point trim
    localparam int  TRIM_CONVERSIONS = 8;
    localparam real TWO_POINT_C      = 0.5;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic enable = 1'b0;
    real  half_cycle_ns = CYCLE_NS / 2.0;
    wire  model_dout, model_ready;
    wire  dout, ready;

    logic signed [15:0] x_gain_in = '0, x_offset_in = '0, offset_in = '0;
    logic signed [15:0] warn_set_in = '0, warn_clear_in = '0, shut_set_in = '0, shut_clear_in = '0;
    logic               load = 1'b0;

    logic [15:0]        mu;
    logic               valid, error;
    logic signed [15:0] temperature;
    logic               temp_update, temp_valid, warn, shut, fault;

    wt_oscillator oscillator (.enable(enable), .dout(model_dout), .ready(model_ready));

    // Feed the logic through its own nets, which the stuck cases force
    assign dout  = model_dout;
    assign ready = model_ready;

    wt_digital #(.PERIODS(PERIODS), .CLOCK_MHZ(CLOCK_MHZ)) logic_top (
        .clk(clk), .rst_n(rst_n), .dout(dout), .ready(ready),
        .x_gain(x_gain_in), .x_offset(x_offset_in), .offset(offset_in),
        .warn_set(warn_set_in), .warn_clear(warn_clear_in), .shut_set(shut_set_in), .shut_clear(shut_clear_in),
        .load(load),
        .mu(mu), .valid(valid), .error(error),
        .temperature(temperature), .temp_update(temp_update), .temp_valid(temp_valid),
        .warn(warn), .shut(shut), .fault(fault)
    );

    always #(half_cycle_ns) clk = ~clk;

    // Case bookkeeping and shards, shared by both logic testbenches
    `include "wt_cases.svh"
    real   nominal_threshold, slope_c, intercept_c;

    real fault_rose_at = -1.0;
    real error_rose_at = -1.0;

    always @(posedge fault) fault_rose_at = $realtime;
    always @(posedge error) error_rose_at = $realtime;

    function automatic int code(input real celsius);
        return $rtoi(celsius * 64.0 + (celsius < 0.0 ? -0.5 : 0.5));
    endfunction

    // Count unknown outputs from the first reset on
    bit reset_seen = 1'b0;
    int reset_unknowns = 0;
    int edges_checked = 0;

    always @(negedge rst_n) reset_seen = 1'b1;

    always @(clk) begin
        if (reset_seen) begin
            edges_checked++;
            if ($isunknown(temperature) || $isunknown(temp_update) || $isunknown(temp_valid) || $isunknown(warn)
                    || $isunknown(shut) || $isunknown(fault) || $isunknown(mu) || $isunknown(valid)
                    || $isunknown(error)) begin
                reset_unknowns++;
                if (reset_unknowns <= 10)
                    $display("  unknown output at %.6f ms: temperature %b, flags %b%b%b", $realtime * 1e-6,
                             temperature, warn, shut, fault);
            end
        end
    end

    // Registers as the logic must hold them
    // A load copies the inputs to the shadows; the counter's boundary moves pending shadows to the
    // active set. When both come in one cycle, the boundary takes the shadows from before the load.
    typedef struct packed {
        logic signed [15:0] x_gain, x_offset, offset, warn_set, warn_clear, shut_set, shut_clear;
    } registers_t;

    registers_t shadow, active;
    bit         pending;

    function automatic registers_t reset_registers;
        registers_t value;
        value.x_gain     = '0;
        value.x_offset   = '0;
        value.offset     = '0;
        value.warn_set   = 16'sh8000;
        value.warn_clear = 16'sh8000;
        value.shut_set   = 16'sh8000;
        value.shut_clear = 16'sh8000;
        return value;
    endfunction

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            shadow  <= reset_registers();
            active  <= reset_registers();
            pending <= 1'b0;
        end else begin
            if (logic_top.boundary && pending) begin
                active  <= shadow;
                pending <= 1'b0;
            end
            if (load) begin
                shadow.x_gain     <= x_gain_in;
                shadow.x_offset   <= x_offset_in;
                shadow.offset     <= offset_in;
                shadow.warn_set   <= warn_set_in;
                shadow.warn_clear <= warn_clear_in;
                shadow.shut_set   <= shut_set_in;
                shadow.shut_clear <= shut_clear_in;
                pending           <= 1'b1;
            end
        end
    end

    // Flag rule of one channel at a reading
    function automatic bit next_flag(input bit flag, input int reading, input int set, input int clear);
        if (reading >= set)
            return 1'b1;
        if (clear < set ? reading <= clear : reading < set)
            return 1'b0;
        return flag;
    endfunction

    // Judge every reading and every flag change
    // Sampled between clock edges. The flags may change only at a reading, in reset, or, for shut,
    // as fault rises. At a reading each flag must follow the rule from its value before it, with
    // the active thresholds, and the code must follow mu with the active offset.
    bit  last_warn = 1'b1, last_shut = 1'b1, last_fault = 1'b0;
    bit  judging = 1'b0;
    int  warn_rises, warn_falls, shut_rises, shut_falls, readings;
    int  last_reading;
    real last_reading_at = -1.0;
    int  last_mu;

    always @(posedge valid) last_mu = mu;

    always @(negedge clk) begin
        if (judging && rst_n === 1'b1 && logic_top.thermal.reset_n === 1'b1) begin
            if (temp_update === 1'b1) begin
                judge_reading();
            end else begin
                if (warn !== last_warn)
                    fail($sformatf("warn moved to %b at %.6f ms without a reading", warn, $realtime * 1e-6));
                if (shut !== last_shut && !(shut === 1'b1 && fault === 1'b1))
                    fail($sformatf("shut moved to %b at %.6f ms without a reading or a fault", shut,
                                   $realtime * 1e-6));
            end
        end
        if (warn === 1'b1 && !last_warn)
            warn_rises++;
        if (warn === 1'b0 && last_warn)
            warn_falls++;
        if (shut === 1'b1 && !last_shut)
            shut_rises++;
        if (shut === 1'b0 && last_shut)
            shut_falls++;
        last_warn  = warn === 1'b1;
        last_shut  = shut === 1'b1;
        last_fault = fault === 1'b1;
    end

    function automatic void judge_reading;
        real expected;
        int  reading, lower, upper;
        bit  warn_expected, shut_expected;

        reading = temperature;
        readings++;
        last_reading    = reading;
        last_reading_at = $realtime;

        // Code against mu within one LSB, or at its saturation
        expected = (slope_c * last_mu / 65536.0 + intercept_c) * 64.0 - active.offset;
        lower    = expected - 1.0 < -32768.0 ? -32768 : $rtoi($floor(expected - 1.0));
        upper    = expected + 1.0 > 32767.0 ? 32767 : $rtoi($ceil(expected + 1.0));
        if (reading < lower || reading > upper)
            fail($sformatf("code %0d from mu %0d with offset %0d, expected %.2f", reading, last_mu, active.offset,
                           expected));

        warn_expected = next_flag(last_warn, reading, active.warn_set, active.warn_clear);
        shut_expected = next_flag(last_shut, reading, active.shut_set, active.shut_clear);
        if (warn !== warn_expected)
            fail($sformatf("warn %b at code %0d (%.3f C), set %0d, clear %0d, was %b", warn, reading,
                           reading * LSB_C, active.warn_set, active.warn_clear, last_warn));
        if (shut !== shut_expected)
            fail($sformatf("shut %b at code %0d (%.3f C), set %0d, clear %0d, was %b", shut, reading,
                           reading * LSB_C, active.shut_set, active.shut_clear, last_shut));
        if (temp_valid !== 1'b1)
            fail("temp_valid low at a reading");
        if (fault !== 1'b0)
            fail("fault still high at a reading");
    endfunction

    // Registers through the load strobe
    task automatic write_thresholds(input real warn_set_c, input real warn_clear_c, input real shut_set_c,
                                    input real shut_clear_c);
        @(negedge clk);
        warn_set_in   = code(warn_set_c);
        warn_clear_in = code(warn_clear_c);
        shut_set_in   = code(shut_set_c);
        shut_clear_in = code(shut_clear_c);
    endtask

    task automatic pulse_load;
        @(negedge clk);
        load = 1'b1;
        @(negedge clk);
        load = 1'b0;
    endtask

    // Wait for the next reading and sample it in mid-cycle
    task automatic await_reading(input string what, output bit seen);
        seen = 1'b0;
        fork
            begin
                @(posedge temp_update);
                @(negedge clk);
                seen = 1'b1;
            end
            #(CONVERSION_NS);
        join_any
        disable fork;
        if (!seen)
            fail($sformatf("%s: no reading within %.2f ms", what, CONVERSION_NS * 1e-6));
    endtask

    // Reading against the model's temperature, with the model's own error at this temperature
    function automatic void check_reading(input string what, input real celsius);
        real bound, difference;

        checked++;
        bound      = FIT_RESIDUAL_C + MODEL_C + NOISE_C + slope_c / (CLOCK_MHZ * 1.0e6 * oscillator.period_s) + LSB_C;
        difference = temperature * LSB_C + active.offset * LSB_C - celsius;
        $display("  %s: code %0d (%.3f C), model %.2f C, difference %+.3f C, bound %.3f C, flags %b%b", what,
                 temperature, temperature * LSB_C, celsius, difference, bound, warn, shut);
        if (difference > bound || difference < -bound)
            fail($sformatf("%s: reading %+.3f C off the model's temperature", what, difference));
    endfunction

    task automatic next_reading(input string what, input real celsius);
        bit seen;
        await_reading(what, seen);
        if (seen)
            check_reading(what, celsius);
    endtask

    task automatic skip_reading(input string why);
        bit seen;
        await_reading(why, seen);
        if (seen) begin
            dropped++;
            $display("  dropped code %0d, %s", temperature, why);
        end
    endtask

    // Move the model and drop the reading that straddles the move
    task automatic settle_at(input real celsius);
        oscillator.temperature_c = celsius;
        skip_reading($sformatf("straddles the move to %.2f C", celsius));
    endtask

    // Reset with thresholds loaded again before the first reading
    task automatic reset_and_load(input real warn_set_c, input real warn_clear_c, input real shut_set_c,
                                  input real shut_clear_c);
        @(negedge clk);
        #(CYCLE_NS * 0.13);
        rst_n = 1'b0;
        #2000.0;
        rst_n = 1'b1;
        repeat (4) @(negedge clk);
        write_thresholds(warn_set_c, warn_clear_c, shut_set_c, shut_clear_c);
        pulse_load();
    endtask

    // Flag edges while the die warms through warn and shut and cools again
    task automatic ramp_case;
        int  rises_warn, falls_warn, rises_shut, falls_shut;
        real celsius;

        start_case("flags_ramp_up_down");
        write_thresholds(100.0, 96.0, 110.0, 104.0);
        pulse_load();
        settle_at(92.0);
        next_reading("start", 92.0);
        if (warn !== 1'b0 || shut !== 1'b0)
            fail($sformatf("flags %b%b at 92 C, below both bands", warn, shut));

        rises_warn = warn_rises;
        falls_warn = warn_falls;
        rises_shut = shut_rises;
        falls_shut = shut_falls;
        for (int step = 1; step <= 44; step++) begin
            celsius = step <= 22 ? 92.0 + step : 136.0 - step;
            oscillator.temperature_c = celsius;
            next_reading($sformatf("%s to %.0f C", step <= 22 ? "up" : "down", celsius), celsius);
        end
        $display("  warn rose %0d and fell %0d times, shut rose %0d and fell %0d times", warn_rises - rises_warn,
                 warn_falls - falls_warn, shut_rises - rises_shut, shut_falls - falls_shut);
        if (warn_rises - rises_warn != 1 || warn_falls - falls_warn != 1)
            fail("warn did not rise once and fall once");
        if (shut_rises - rises_shut != 1 || shut_falls - falls_shut != 1)
            fail("shut did not rise once and fall once");
        if (warn !== 1'b0 || shut !== 1'b0)
            fail($sformatf("flags %b%b back at 92 C", warn, shut));
        end_case();
    endtask

    // Thresholds written one at a time in both orders take effect only with the load
    task automatic write_order_case;
        start_case("thresholds_write_order");
        write_thresholds(60.0, 50.0, 70.0, 65.0);
        pulse_load();
        settle_at(27.0);
        next_reading("both channels clear", 27.0);

        // set first, then clear, far apart, with no load: nothing moves
        @(negedge clk) shut_set_in = code(26.0);
        #100000.0;
        @(negedge clk) shut_clear_in = code(20.0);
        next_reading("shut thresholds written, not loaded", 27.0);
        if (shut !== 1'b0)
            fail("shut rose before the load");
        pulse_load();
        skip_reading("may be the conversion in the arithmetic at the load");
        next_reading("set written first, loaded", 27.0);
        if (shut !== 1'b1)
            fail("shut not raised by a set at 26 C with the die at 27 C");

        // clear first, then set
        @(negedge clk) shut_clear_in = code(28.5);
        #100000.0;
        @(negedge clk) shut_set_in = code(30.0);
        next_reading("shut thresholds written, not loaded", 27.0);
        if (shut !== 1'b1)
            fail("shut fell before the load");
        pulse_load();
        skip_reading("may be the conversion in the arithmetic at the load");
        next_reading("clear written first, loaded", 27.0);
        if (shut !== 1'b0)
            fail("shut not cleared by a clear at 28.5 C with the die at 27 C");
        end_case();
    endtask

    // Clear at or above set: no hysteresis, and never a change between readings
    task automatic inverted_case(input string name, input real clear_c);
        start_case(name);
        write_thresholds(60.0, 50.0, 27.0, clear_c);
        pulse_load();
        settle_at(30.0);
        next_reading("above set", 30.0);
        if (shut !== 1'b1)
            fail("shut low above set");
        settle_at(28.0);
        next_reading("between set and clear", 28.0);
        if (shut !== 1'b1)
            fail("shut fell above set");
        settle_at(24.0);
        next_reading("below set", 24.0);
        if (shut !== 1'b0)
            fail("shut still high below set");

        // Readings close to set, moved by the noise
        settle_at(27.0);
        for (int k = 0; k < 6; k++)
            next_reading("at set", 27.0);
        end_case();
    endtask

    // Trims and thresholds rewritten while shut is high, in mid-conversion and just after a boundary
    // An x_offset of 0.02 moves mu by about 230 codes at 27 C, against about 26 codes of the
    // counter's locked-phase error and 20 of one period's jitter in the model's duty.
    task automatic rewrite_case;
        real trimmed_duty, expected_mu;
        bit  seen;

        start_case("rewrite_while_shut_high");
        write_thresholds(60.0, 50.0, 25.0, 20.0);
        pulse_load();
        settle_at(27.0);
        next_reading("shut high at 27 C", 27.0);
        if (shut !== 1'b1)
            fail("shut low at 27 C with set at 25 C");

        // Mid-conversion: new offset trim and shut thresholds that clear it
        #300000.0;
        @(negedge clk);
        x_offset_in   = 16'sd1311;
        shut_set_in   = code(40.0);
        shut_clear_in = code(35.0);
        pulse_load();
        await_reading("first reading after a mid-conversion load", seen);
        trimmed_duty = 1.0 / (1.0 + 1311.0 / 65536.0 + (1.0 / oscillator.duty - 1.0));
        expected_mu  = trimmed_duty * 65536.0;
        checked++;
        $display("  mu %0d with x_offset 1311, %.0f expected from the model's duty", last_mu, expected_mu);
        if (last_mu > expected_mu + 60.0 || last_mu < expected_mu - 60.0)
            fail("the first reading after the load did not take the new trim");
        if (shut !== 1'b0)
            fail("shut not cleared by the new thresholds");

        // Just after a boundary: the conversion in the arithmetic keeps the old values
        @(posedge logic_top.boundary);
        @(negedge clk);
        x_offset_in   = '0;
        shut_set_in   = code(25.0);
        shut_clear_in = code(20.0);
        pulse_load();
        await_reading("conversion in the arithmetic at the load", seen);
        checked++;
        if (last_mu > expected_mu + 60.0 || last_mu < expected_mu - 60.0)
            fail("the conversion in the arithmetic took the new trim");
        if (shut !== 1'b0)
            fail("the conversion in the arithmetic took the new thresholds");
        next_reading("next conversion", 27.0);
        if (shut !== 1'b1)
            fail("the conversion after the load kept the old thresholds");
        end_case();
    endtask

    // A reset inside the band keeps shut high until a reading at or below clear
    task automatic reset_in_band_case;
        start_case("reset_in_band_keeps_shut");
        write_thresholds(60.0, 50.0, 40.0, 30.0);
        pulse_load();
        settle_at(42.0);
        next_reading("above set", 42.0);
        if (shut !== 1'b1)
            fail("shut low above set");
        settle_at(35.0);
        next_reading("inside the band", 35.0);
        if (shut !== 1'b1)
            fail("shut fell inside the band");

        reset_and_load(60.0, 50.0, 40.0, 30.0);
        if (shut !== 1'b1 || warn !== 1'b1 || temp_valid !== 1'b0)
            fail($sformatf("after reset warn %b, shut %b, temp_valid %b", warn, shut, temp_valid));
        next_reading("first reading after reset, inside the band", 35.0);
        if (shut !== 1'b1)
            fail("shut fell at a first reading inside the band");
        if (warn !== 1'b0)
            fail("warn stayed high at a first reading below its clear");
        settle_at(27.0);
        next_reading("below clear", 27.0);
        if (shut !== 1'b0)
            fail("shut still high below clear");
        end_case();
    endtask

    // The model starts some time after reset: no fault before the first reading
    task automatic late_start_case(input real delay_ns);
        real released_at;

        start_case($sformatf("dout_starts_%0dus_after_reset", $rtoi(delay_ns * 1e-3)));
        enable = 1'b0;
        oscillator.temperature_c = 27.0;
        reset_and_load(60.0, 50.0, 70.0, 65.0);
        released_at = $realtime;
        #(delay_ns);
        enable = 1'b1;
        next_reading("first reading", 27.0);
        $display("  first reading %.3f ms after the release", ($realtime - released_at) * 1e-6);
        next_reading("second reading", 27.0);
        if (fault_rose_at > released_at)
            fail($sformatf("fault at %.3f ms after the release", (fault_rose_at - released_at) * 1e-6));
        end_case();
    endtask

    // DOUT stuck before the first reading: a counter error, no fault until the watchdog
    task automatic stuck_before_reading_case;
        real released_at;

        start_case("stuck_before_first_reading");
        reset_and_load(60.0, 50.0, 70.0, 65.0);
        released_at = $realtime;
        @(negedge model_dout);
        #1000.0 force dout = 1'b0;
        #(3.0 * TIMEOUT_NS);
        if (error !== 1'b1)
            fail("no counter error with dout stuck");
        if (fault_rose_at > released_at)
            fail("fault from a counter error before the first reading");
        release dout;
        next_reading("first reading", 27.0);
        if (fault_rose_at > released_at)
            fail("fault before the first reading");
        end_case();
    endtask

    // DOUT stuck or VTH missing after a reading: fault and shut at once, cleared by a reading
    task automatic fault_after_reading_case(input string name, input bit stuck);
        real changed_at;

        start_case(name);
        write_thresholds(60.0, 50.0, 70.0, 65.0);
        pulse_load();
        next_reading("before the fault", 27.0);
        if (shut !== 1'b0 || fault !== 1'b0)
            fail($sformatf("shut %b and fault %b before the fault", shut, fault));

        @(negedge model_dout);
        #1000.0;
        changed_at = $realtime;
        if (stuck)
            force dout = 1'b0;
        else
            oscillator.threshold_v = nominal_threshold * 1.0e-6;
        #(2.0 * TIMEOUT_NS);
        if (fault_rose_at < changed_at) begin
            fail("no fault");
        end else begin
            $display("  fault %.3f us after the change", (fault_rose_at - changed_at) * 1e-3);
            if (fault_rose_at > error_rose_at + 4.0 * CYCLE_NS)
                fail("fault not at the counter's error");
        end
        if (shut !== 1'b1 || fault !== 1'b1)
            fail($sformatf("shut %b and fault %b after the fault", shut, fault));

        if (stuck)
            release dout;
        else
            oscillator.threshold_v = nominal_threshold;
        next_reading("first reading after the recovery", 27.0);
        if (fault !== 1'b0 || shut !== 1'b0)
            fail($sformatf("fault %b and shut %b after a reading below clear", fault, shut));
        end_case();
    endtask

    // A slow but accepted period with the discarded conversion after reset
    task automatic slow_period_case(input real period_us);
        real released_at, scale;

        start_case($sformatf("period_%0dns_no_fault", $rtoi(period_us * 1000.0)));
        scale = 1.0;
        for (int k = 0; k < 3; k++) begin
            oscillator.threshold_v = nominal_threshold * scale;
            @(posedge model_dout);
            @(posedge model_dout);
            scale = scale * period_us * 1.0e-6 / oscillator.period_s;
        end
        oscillator.threshold_v = nominal_threshold * scale;
        @(posedge model_dout);
        @(posedge model_dout);
        $display("  threshold scaled by %.4f: period %.3f us", scale, oscillator.period_s * 1e6);
        reset_and_load(60.0, 50.0, 70.0, 65.0);
        released_at = $realtime;
        next_reading("first reading", 27.0);
        $display("  first reading %.3f ms after the release", ($realtime - released_at) * 1e-6);
        next_reading("second reading", 27.0);
        if (fault_rose_at > released_at)
            fail("fault at a slow, accepted period");
        oscillator.threshold_v = nominal_threshold;
        skip_reading("straddles the restored threshold");
        end_case();
    endtask

    // A sensor that never starts: fault and shut from the watchdog
    task automatic watchdog_case;
        real released_at;

        start_case("watchdog_dead_sensor");
        enable = 1'b0;
        reset_and_load(60.0, 50.0, 70.0, 65.0);
        released_at = $realtime;
        #(WATCHDOG_NS - 10000.0);
        if (fault_rose_at > released_at)
            fail($sformatf("fault %.3f ms after the release, before the watchdog", (fault_rose_at - released_at) * 1e-6));
        #20000.0;
        if (fault_rose_at < released_at) begin
            fail("no fault from the watchdog");
        end else begin
            $display("  fault %.4f ms after the release", (fault_rose_at - released_at) * 1e-6);
            checked++;
        end
        if (shut !== 1'b1 || temp_valid !== 1'b0)
            fail($sformatf("shut %b and temp_valid %b with a dead sensor", shut, temp_valid));
        enable = 1'b1;
        next_reading("first reading after the start", 27.0);
        if (fault !== 1'b0 || shut !== 1'b0)
            fail($sformatf("fault %b and shut %b after a reading below clear", fault, shut));
        end_case();
    endtask

    // Lock the clock to a whole number of cycles in the model's period
    task automatic lock_clock(output int cycles);
        real jitter_ptat, jitter_vbe, period_ns;

        jitter_ptat = oscillator.ptat_jitter_s;
        jitter_vbe  = oscillator.vbe_jitter_s;
        oscillator.ptat_jitter_s = 0.0;
        oscillator.vbe_jitter_s  = 0.0;
        repeat (3) @(posedge model_dout);
        period_ns = oscillator.period_s * 1e9;
        cycles    = $rtoi(period_ns / CYCLE_NS + 0.5);
        half_cycle_ns = period_ns / cycles / 2.0;
        oscillator.ptat_jitter_s = jitter_ptat;
        oscillator.vbe_jitter_s  = jitter_vbe;
    endtask

    // Mean mu over a number of readings
    task automatic mean_mu(input int count, output real mean);
        bit seen;
        mean = 0.0;
        for (int k = 0; k < count; k++) begin
            await_reading("trim reading", seen);
            mean += last_mu;
        end
        mean = mean / count / 65536.0;
    endtask

    // Two-point trim at 27 and 125 C on a locked period, read back at -40 C
    // Run once without jitter, printed only, and once with it, judged.
    task automatic two_point_pass(input bit jittered, output real error_c);
        real jitter_ptat, jitter_vbe, mu_low, mu_high, ideal_low, ideal_high, ratio_low, ratio_high, gain, mean;
        int  cycles;

        jitter_ptat = oscillator.ptat_jitter_s;
        jitter_vbe  = oscillator.vbe_jitter_s;
        if (!jittered) begin
            oscillator.ptat_jitter_s = 0.0;
            oscillator.vbe_jitter_s  = 0.0;
        end
        @(negedge clk);
        x_gain_in   = '0;
        x_offset_in = '0;
        offset_in   = '0;
        pulse_load();

        oscillator.temperature_c = 27.0;
        lock_clock(cycles);
        skip_reading("straddles the move to 27 C");
        skip_reading("straddles the locked clock");
        mean_mu(TRIM_CONVERSIONS, mu_low);
        $display("  27 C: %0d cycles a period, mean mu %.6f over %0d readings", cycles, mu_low, TRIM_CONVERSIONS);

        oscillator.temperature_c = 125.0;
        lock_clock(cycles);
        skip_reading("straddles the move to 125 C");
        skip_reading("straddles the locked clock");
        mean_mu(TRIM_CONVERSIONS, mu_high);
        $display("  125 C: %0d cycles a period, mean mu %.6f over %0d readings", cycles, mu_high, TRIM_CONVERSIONS);

        // Trims as the datasheet computes them
        ideal_low  = slope_c / (27.0 - intercept_c) - 1.0;
        ideal_high = slope_c / (125.0 - intercept_c) - 1.0;
        ratio_low  = 1.0 / mu_low - 1.0;
        ratio_high = 1.0 / mu_high - 1.0;
        gain       = (ideal_high - ideal_low) / (ratio_high - ratio_low);
        @(negedge clk);
        x_gain_in   = $rtoi((gain - 1.0) * 65536.0 + (gain < 1.0 ? -0.5 : 0.5));
        x_offset_in = $rtoi((ideal_low - gain * ratio_low) * 65536.0 + (ideal_low - gain * ratio_low < 0.0 ? -0.5 : 0.5));
        pulse_load();
        $display("  x_gain %0d, x_offset %0d", x_gain_in, x_offset_in);

        half_cycle_ns = CYCLE_NS / 2.0;
        oscillator.temperature_c = -40.0;
        skip_reading("straddles the move to -40 C");
        skip_reading("straddles the trims' load");
        mean = 0.0;
        for (int k = 0; k < TRIM_CONVERSIONS; k++) begin
            next_reading("two-point reading at -40 C", -40.0);
            mean += temperature * LSB_C;
        end
        error_c = mean / TRIM_CONVERSIONS + 40.0;
        oscillator.ptat_jitter_s = jitter_ptat;
        oscillator.vbe_jitter_s  = jitter_vbe;
    endtask

    task automatic two_point_case;
        real locked_c, jittered_c;

        start_case("two_point_trim_locked_period");
        write_thresholds(140.0, 130.0, 150.0, 140.0);
        pulse_load();
        two_point_pass(1'b0, locked_c);
        $display("  two-point error at -40 C without jitter %+.3f C (printed only)", locked_c);
        two_point_pass(1'b1, jittered_c);
        $display("  two-point error at -40 C with the noise estimate's jitter %+.3f C, limit %.2f C", jittered_c,
                 TWO_POINT_C);
        if (jittered_c > TWO_POINT_C || jittered_c < -TWO_POINT_C)
            fail($sformatf("two-point error %+.3f C at -40 C", jittered_c));

        @(negedge clk);
        x_gain_in   = '0;
        x_offset_in = '0;
        pulse_load();
        oscillator.temperature_c = 27.0;
        skip_reading("straddles the move to 27 C");
        skip_reading("straddles the trims' load");
        end_case();
    endtask

    // Run the cases
    initial begin : run
        if (!$value$plusargs("readout_slope=%f", slope_c) || !$value$plusargs("readout_intercept=%f", intercept_c))
            $fatal(1, "wt_flags_tb: give +readout_slope and +readout_intercept");

        // Power-up: flags high and no reading until the first conversion
        read_shard();
        if (shard == 0)
            start_case("reset_state");
        else
            start_case($sformatf("reset_state_shard%0d", shard));
        #12.3;
        nominal_threshold = oscillator.threshold_v;
        rst_n = 1'b0;
        #40.0 enable = 1'b1;
        #1.0;
        if (warn !== 1'b1 || shut !== 1'b1 || temp_valid !== 1'b0 || fault !== 1'b0)
            fail($sformatf("in reset warn %b, shut %b, temp_valid %b, fault %b", warn, shut, temp_valid, fault));
        #1000.0 rst_n = 1'b1;
        judging = 1'b1;
        next_reading("first reading, thresholds at their reset values", 27.0);
        if (warn !== 1'b1 || shut !== 1'b1)
            fail("a flag fell with the thresholds at their reset values");
        end_case();

        if (in_shard(0)) ramp_case();
        if (in_shard(1)) write_order_case();
        if (in_shard(1)) inverted_case("clear_at_set", 27.0);
        if (in_shard(1)) inverted_case("clear_above_set", 29.0);
        if (in_shard(1)) rewrite_case();
        if (in_shard(1)) reset_in_band_case();
        if (in_shard(0)) late_start_case(60000.0);
        if (in_shard(0)) late_start_case(100000.0);
        if (in_shard(0)) stuck_before_reading_case();
        if (in_shard(0)) fault_after_reading_case("stuck_after_reading", 1'b1);
        if (in_shard(0)) fault_after_reading_case("threshold_missing_after_reading", 1'b0);
        if (in_shard(1)) slow_period_case(18.6);
        if (in_shard(1)) slow_period_case(21.8);
        if (in_shard(2)) watchdog_case();
        if (in_shard(2)) two_point_case();

        $display("summary: %0d cases, %0d failures, %0d reset unknowns in %0d clock edges", cases, failures,
                 reset_unknowns, edges_checked);
        $finish;
    end

    // Stop a run that hangs
    initial begin
        #(RUN_LIMIT_NS);
        $fatal(1, "wt_flags_tb: still running after %.0f ms, in %s", RUN_LIMIT_NS * 1e-6, case_name);
    end

endmodule
