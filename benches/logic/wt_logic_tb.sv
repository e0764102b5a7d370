// Conversion logic on the oscillator model

`timescale 1ns/1fs

module wt_logic_tb;

    localparam int  PERIODS          = 64;
    localparam int  CLOCK_MHZ        = 200;
    localparam real CYCLE_NS         = 1000.0 / CLOCK_MHZ;
    localparam real TIMEOUT_NS       = 15000.0;
    localparam real MIN_PERIOD_NS    = 6500.0;
    localparam real MAX_PERIOD_NS    = 22000.0;
    localparam real SHORTEST_NS      = PERIODS * MIN_PERIOD_NS;
    localparam real LONGEST_NS       = PERIODS * MAX_PERIOD_NS;
    localparam real LSB              = 1.0 / 65536.0;
    localparam real CONVERSION_NS    = 3.0 * LONGEST_NS;
    localparam real STUCK_NS         = 100000.0;
    localparam real RUN_LIMIT_NS     = 200.0e6;
    localparam real FULL_SUPPLY_V    = 3.3;
    localparam real RESET_SUPPLY_V   = 3.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'bx;
    logic        enable = 1'b0;
    wire         model_dout, model_ready;
    wire         dout, ready;
    logic [15:0] mu;
    logic        valid, error;

    wt_oscillator oscillator (.enable(enable), .dout(model_dout), .ready(model_ready));

    // Feed the counter through its own nets
    // The stuck and ready cases force these nets. Icarus merges an output port with the net it
    // drives, so forcing model_dout would also freeze the model's own dout.
    assign dout  = model_dout;
    assign ready = model_ready;

    wt_convert #(.PERIODS(PERIODS), .CLOCK_MHZ(CLOCK_MHZ)) counter (
        .clk(clk), .rst_n(rst_n), .dout(dout), .ready(ready), .x_gain(16'sd0), .x_offset(16'sd0), .mu(mu),
        .valid(valid), .error(error), .boundary()
    );

    always #(CYCLE_NS / 2.0) clk = ~clk;

    // Case bookkeeping and shards, shared by both logic testbenches
    `include "wt_cases.svh"
    real   nominal_threshold;

    // Count unknown outputs from the first reset on
    // Each output is tested on its own, because Icarus 13 can report a concatenation of
    // known nets as unknown.
    bit reset_seen = 1'b0;
    int reset_unknowns = 0;
    int edges_checked = 0;

    always @(negedge rst_n) reset_seen = 1'b1;

    always @(clk) begin
        if (reset_seen) begin
            edges_checked++;
            if ($isunknown(mu) || $isunknown(valid) || $isunknown(error)) begin
                reset_unknowns++;
                if (reset_unknowns <= 10)
                    $display("  unknown output at %.6f ms: mu %b, valid %b, error %b", $realtime * 1e-6, mu, valid,
                             error);
            end
        end
    end

    // Reject a valid during reset
    always @(posedge valid)
        if (rst_n === 1'b0)
            fail($sformatf("valid at %.6f ms while rst_n is asserted", $realtime * 1e-6));

    // Track dout edges and the error flag
    real last_edge_at = 0.0;
    real rise_at = -1.0;
    real fall_at = -1.0;
    real high_ns = 0.0;
    real low_ns = 0.0;
    real error_rose_at = -1.0;

    always @(dout)
        last_edge_at = $realtime;

    always @(posedge dout) begin
        if (fall_at >= 0.0)
            low_ns = $realtime - fall_at;
        rise_at = $realtime;
    end

    always @(negedge dout) begin
        if (rise_at >= 0.0)
            high_ns = $realtime - rise_at;
        fall_at = $realtime;
    end

    real error_edge_at = -1.0;
    bit  error_edge_rise;

    always @(posedge error) begin
        error_rose_at   = $realtime;
        error_edge_at   = last_edge_at;
        error_edge_rise = dout;
    end

    // Count dout rises since the counter last armed its discard
    // Reset, a fault and ready rising each make the counter discard its next whole conversion,
    // so the first valid after them must follow at least 2 x PERIODS + 1 rises.
    int rises_seen = 0;
    int rises_at_arm = 0;
    real ready_fell_at = -1.0;

    always @(posedge dout)
        rises_seen++;

    always @(negedge clk)
        if (counter.reset_n !== 1'b1 || counter.fault === 1'b1 || counter.ready_rise === 1'b1)
            rises_at_arm = rises_seen;

    always @(negedge ready)
        ready_fell_at = $realtime;

    // Compare mu with the model's duty cycle
    // The bound is one clock cycle per period, for a DOUT locked to the clock, plus one LSB of
    // the divider's truncation.
    function automatic void check_mu(input string what);
        real measured, bound, difference;

        checked++;
        if ($isunknown(mu)) begin
            fail($sformatf("%s: mu is unknown", what));
            return;
        end
        measured   = mu / 65536.0;
        bound      = 1.0 / (CLOCK_MHZ * 1.0e6 * oscillator.period_s) + LSB;
        difference = measured - oscillator.duty;
        $display("  %s: mu %0d (%.6f), duty %.6f, difference %+.6f, bound %.6f", what, mu, measured,
                 oscillator.duty, difference, bound);
        if (difference > bound || difference < -bound)
            fail($sformatf("%s: mu off the model's duty cycle by %+.6f", what, difference));
        if (error !== 1'b0)
            fail($sformatf("%s: error is %b at a good conversion", what, error));
    endfunction

    // Wait for the next valid and sample it in mid-cycle
    real valid_seen_at = -1.0;

    task automatic await_valid(input string what, output bit seen);
        seen = 1'b0;
        fork
            begin
                @(posedge valid);
                @(negedge clk);
                seen = 1'b1;
            end
            #(CONVERSION_NS);
        join_any
        disable fork;
        if (seen)
            valid_seen_at = $realtime;
        else
            fail($sformatf("%s: no valid within %.2f ms", what, CONVERSION_NS * 1e-6));
    endtask

    task automatic check_next(input string what);
        bit seen;
        await_valid(what, seen);
        if (seen)
            check_mu(what);
    endtask

    // First valid after reset, a fault or ready rising: the second whole conversion
    task automatic check_first(input string what);
        bit seen;
        int rises;
        await_valid(what, seen);
        if (seen) begin
            rises = rises_seen - rises_at_arm;
            if (rises < 2 * PERIODS + 1)
                fail($sformatf("%s: published after %0d rises, so the first whole conversion was not discarded",
                               what, rises));
            check_mu(what);
        end
    endtask

    // Check every valid until the calling case stops the watch
    task automatic check_every_valid(input string what);
        forever begin
            @(posedge valid);
            @(negedge clk);
            valid_seen_at = $realtime;
            check_mu(what);
        end
    endtask

    // Move the supply linearly in steps of step_ns
    task automatic ramp_supply(input real target_v, input real duration_ns, input real step_ns);
        real from_v;
        int  steps;
        from_v = oscillator.supply_v;
        steps  = $rtoi(duration_ns / step_ns + 0.5);
        for (int k = 1; k <= steps; k++) begin
            #(step_ns);
            oscillator.supply_v = from_v + (target_v - from_v) * k / steps;
        end
    endtask

    task automatic drop_next(input string why);
        bit seen;
        await_valid(why, seen);
        if (seen) begin
            dropped++;
            $display("  dropped mu %0d, %s", mu, why);
        end
    endtask

    // Start on a conversion boundary
    task automatic align;
        if (valid_seen_at != $realtime)
            drop_next("to start on a conversion boundary");
    endtask

    // Fail on any valid until the calling case stops the watch
    task automatic forbid_valid(input string why);
        forever begin
            @(posedge valid);
            @(negedge clk);
            fail($sformatf("valid with mu %0d at %.6f ms %s", mu, $realtime * 1e-6, why));
        end
    endtask

    // Fail on any valid for hold_ns
    task automatic forbid_valid_for(input string why, input real hold_ns);
        fork
            forbid_valid(why);
            #(hold_ns);
        join_any
        disable fork;
    endtask

    // Assert rst_n between clock edges
    task automatic assert_reset;
        @(negedge clk);
        #(CYCLE_NS * 0.13);
        rst_n = 1'b0;
    endtask

    function automatic string offset_name(input string prefix, input int offset);
        if (offset < 0)
            return $sformatf("%s_minus_%0d", prefix, -offset);
        if (offset > 0)
            return $sformatf("%s_plus_%0d", prefix, offset);
        return $sformatf("%s_at", prefix);
    endfunction

    function automatic string phase_name(input bit level);
        if (level)
            return "high";
        return "low";
    endfunction

    // Temperature step: drop the conversion that straddles it, check the next two
    task automatic temperature_case(input real temperature);
        if (temperature < 0.0)
            start_case($sformatf("temperature_m%0d", $rtoi(-temperature)));
        else
            start_case($sformatf("temperature_%0d", $rtoi(temperature)));
        align();
        oscillator.temperature_c = temperature;
        drop_next("straddles the temperature step");
        check_next($sformatf("%.0f C", temperature));
        check_next($sformatf("%.0f C", temperature));
        end_case();
    endtask

    // Reset released a given time after a rising edge of dout
    task automatic reset_point(input string name, input real high_share, input real low_share, input int cycles);
        real delay, released_at, edge_at;

        start_case(name);
        align();
        assert_reset();

        // Let a whole period pass in reset, so that the phase lengths are current
        @(posedge dout);
        @(posedge dout);
        delay = high_share * high_ns + low_share * low_ns + cycles * CYCLE_NS;
        #(delay);
        rst_n       = 1'b1;
        released_at = $realtime;
        $display("  released %.3f ns after a rising edge, high phase %.3f ns, low phase %.3f ns", delay, high_ns,
                 low_ns);

        // Confirm a release placed ahead of an edge from the last period
        if (cycles < 0) begin
            if (low_share > 0.0)
                @(posedge dout);
            else
                @(negedge dout);
            edge_at = $realtime - released_at;
            if (edge_at < -cycles * CYCLE_NS - 1.0e-3 || edge_at > -cycles * CYCLE_NS + 1.0e-3)
                fail($sformatf("the edge came %.6f ns after the release, not %.3f ns", edge_at,
                               -cycles * CYCLE_NS));
        end

        check_first("first conversion");
        if (error_rose_at > released_at)
            fail($sformatf("error set at %.6f ms after a clean reset", error_rose_at * 1e-6));
        end_case();
    endtask

    // DOUT stuck at a level, then released in the model's high or low phase
    task automatic stuck_case(input string name, input bit level, input bit release_level);
        real forced_at, quiet_from;

        start_case(name);
        align();

        // Force 1 us into a phase of the same level, so that the force makes no edge
        if (level)
            @(posedge model_dout);
        else
            @(negedge model_dout);
        #1000.0;
        if (error !== 1'b0)
            fail("error already set before dout was stuck");
        if (level)
            force dout = 1'b1;
        else
            force dout = 1'b0;
        forced_at  = $realtime;
        quiet_from = last_edge_at;
        $display("  dout forced to %b at %.6f ms, %.3f us after its last edge", level, forced_at * 1e-6,
                 (forced_at - quiet_from) * 1e-3);

        // A conversion already finished may still publish, but none after the error
        fork
            forever begin
                @(posedge valid);
                @(negedge clk);
                if (error_rose_at >= forced_at)
                    fail($sformatf("valid with mu %0d after the time-out while dout is stuck", mu));
                else
                    check_mu("conversion finished before dout stuck");
            end
            begin
                #(STUCK_NS);
                if (release_level)
                    @(posedge model_dout);
                else
                    @(negedge model_dout);
                #1000.0;
            end
        join_any
        disable fork;

        // Error between the time-out and the synchroniser's latency after the last edge
        if (error_rose_at < forced_at)
            fail("error never set while dout was stuck");
        else begin
            $display("  error set %.3f us after the last dout edge", (error_rose_at - quiet_from) * 1e-3);
            if (error_rose_at < quiet_from + TIMEOUT_NS || error_rose_at > quiet_from + TIMEOUT_NS + 4.0 * CYCLE_NS)
                fail($sformatf("error set %.3f us after the last dout edge, not at the %.0f us time-out",
                               (error_rose_at - quiet_from) * 1e-3, TIMEOUT_NS * 1e-3));
        end
        if (error !== 1'b1)
            fail($sformatf("error is %b at the release of dout", error));

        // Recover
        // A release of a low dout in the model's high phase makes a rising edge in mid-phase,
        // and the counter must discard the conversion that starts there.
        release dout;
        $display("  dout released in the model's %s phase at %.6f ms", phase_name(release_level), $realtime * 1e-6);
        check_first("first conversion after the release");
        end_case();
    endtask

    // Threshold scaled so that the period is far out of its bounds, then restored
    task automatic threshold_case(input string name, input real scale, input real limit_ns, input real hold_ns);
        real changed_at;

        start_case(name);
        align();
        changed_at = $realtime;
        oscillator.threshold_v = nominal_threshold * scale;
        $display("  threshold %g V", oscillator.threshold_v);

        forbid_valid_for($sformatf("with the threshold at %g V", oscillator.threshold_v), hold_ns);
        $display("  period %.3f us, duty %.6f", oscillator.period_s * 1e6, oscillator.duty);

        if (error_rose_at < changed_at || error_rose_at > changed_at + limit_ns)
            fail($sformatf("error not set within %.0f us of the change", limit_ns * 1e-3));
        else
            $display("  error set %.3f us after the change", (error_rose_at - changed_at) * 1e-3);
        if (error !== 1'b1)
            fail($sformatf("error is %b before the threshold is restored", error));

        oscillator.threshold_v = nominal_threshold;
        check_first("first conversion after the restore");
        end_case();
    endtask

    // Supply below the start level in mid-conversion for less than a time-out
    task automatic ready_fall_case;
        real dropped_at, delay;

        start_case("ready_fall_mid_conversion");
        align();
        #300000.0;
        if (error !== 1'b0)
            fail("error already set before the supply fell");
        oscillator.supply_v = 0.8;
        dropped_at = $realtime;
        forbid_valid_for("after ready fell", 2000.0);

        // Error two to three clock cycles after ready, through its synchroniser
        if (error_rose_at < dropped_at) begin
            fail("error never set by the fall of ready");
        end else begin
            delay = error_rose_at - ready_fell_at;
            $display("  error set %.3f ns after ready fell", delay);
            if (delay < 2.0 * CYCLE_NS || delay > 3.0 * CYCLE_NS + 1.0e-3)
                fail($sformatf("error set %.3f ns after ready fell, not two to three clock cycles", delay));
        end
        if (counter.n_total != 0)
            fail("counts not cleared while ready is low");

        oscillator.supply_v = FULL_SUPPLY_V;
        check_first("first conversion after ready rises");
        end_case();
    endtask

    // READY held low from reset while the model runs, then released
    task automatic ready_low_from_reset_case;
        real released_at;

        start_case("ready_low_from_reset");
        align();
        assert_reset();
        force ready = 1'b0;
        #2000.0 rst_n = 1'b1;
        released_at = $realtime;
        forbid_valid_for("while ready is held low", 20.0 * TIMEOUT_NS);
        if (error_rose_at > released_at)
            fail("error set while ready is held low from reset");
        if (counter.n_total != 0 || counter.quiet_cycles != 0)
            fail("counted or timed while ready is held low");

        release ready;
        check_first("first conversion after ready rises");
        if (error_rose_at > released_at)
            fail("error set by ready rising");
        end_case();
    endtask

    // Supply off from reset for several time-outs, then back
    task automatic supply_off_from_reset_case;
        real released_at;

        start_case("supply_off_from_reset");
        align();
        assert_reset();
        oscillator.supply_v = 0.0;
        #2000.0 rst_n = 1'b1;
        released_at = $realtime;
        #(5.0 * TIMEOUT_NS);
        if (error_rose_at > released_at)
            fail("error set while the supply is off");

        oscillator.supply_v = FULL_SUPPLY_V;
        check_first("first conversion after the supply returns");
        if (error_rose_at > released_at)
            fail("error set after the supply returned");
        end_case();
    endtask

    // Steady low supply: a phase over the time-out, or a period over its bound with both phases
    // under the time-out
    task automatic supply_level_case(input string name, input real level_v, input bit by_timeout);
        real changed_at, since;

        start_case(name);
        align();
        changed_at = $realtime;
        oscillator.supply_v = level_v;
        forbid_valid_for($sformatf("with the supply at %g V", level_v), 2.0 * LONGEST_NS);
        $display("  supply %g V: high phase %.3f us, low phase %.3f us", level_v, high_ns * 1e-3, low_ns * 1e-3);

        if (error_rose_at < changed_at) begin
            fail($sformatf("error never set with the supply at %g V", level_v));
        end else begin
            since = error_rose_at - error_edge_at;
            if (error_edge_rise)
                $display("  error set %.3f us after a rising edge", since * 1e-3);
            else
                $display("  error set %.3f us after a falling edge", since * 1e-3);
            if (by_timeout) begin
                if (since < TIMEOUT_NS || since > TIMEOUT_NS + 4.0 * CYCLE_NS)
                    fail($sformatf("error set %.3f us after the last edge, not at the time-out", since * 1e-3));
            end else begin
                if (high_ns >= TIMEOUT_NS || low_ns >= TIMEOUT_NS || high_ns + low_ns <= MAX_PERIOD_NS)
                    fail("the supply does not give a long period of short phases");
                if (!error_edge_rise || since > 4.0 * CYCLE_NS)
                    fail("error not set at the rising edge that ends the long period");
            end
        end

        oscillator.supply_v = FULL_SUPPLY_V;
        check_first("first conversion after the supply returns");
        end_case();
    endtask

    // Threshold scaled to a period just outside or just inside a period bound
    task automatic period_case(input string name, input real scale, input bit in_bounds);
        real changed_at, period_ns;

        start_case(name);
        align();
        changed_at = $realtime;
        oscillator.threshold_v = nominal_threshold * scale;
        if (in_bounds) begin
            drop_next("straddles the threshold step");
            check_next($sformatf("threshold scaled by %g", scale));
        end else begin
            forbid_valid_for($sformatf("with the threshold scaled by %g", scale), 2.0 * LONGEST_NS);
        end
        period_ns = high_ns + low_ns;
        $display("  threshold scaled by %g: period %.3f us, high phase %.3f us, low phase %.3f us", scale,
                 period_ns * 1e-3, high_ns * 1e-3, low_ns * 1e-3);
        if (high_ns >= TIMEOUT_NS || low_ns >= TIMEOUT_NS)
            fail("a phase is over the time-out");
        if (in_bounds && (period_ns < MIN_PERIOD_NS || period_ns > MAX_PERIOD_NS))
            fail("the period is not inside its bounds");
        if (!in_bounds && period_ns >= MIN_PERIOD_NS && period_ns <= MAX_PERIOD_NS)
            fail("the period is not outside its bounds");
        if (!in_bounds) begin
            if (error_rose_at < changed_at)
                fail("error never set");
            else if (!error_edge_rise || error_rose_at - error_edge_at > 4.0 * CYCLE_NS)
                fail("error not set at a rising edge");
        end

        oscillator.threshold_v = nominal_threshold;
        if (in_bounds) begin
            drop_next("straddles the restored threshold");
            check_next("restored threshold");
        end else begin
            check_first("first conversion after the restore");
        end
        end_case();
    endtask

    // Release rst_n once the supply reaches the level the datasheet gives
    task automatic release_at_supply(input bit supervised);
        if (supervised) begin
            wait (oscillator.supply_v >= RESET_SUPPLY_V);
            rst_n = 1'b1;
            $display("  rst_n released at %.6f ms, supply %.4f V", $realtime * 1e-6, oscillator.supply_v);
        end
    endtask

    // 1 ms supply ramp from 0 V, every valid checked against the settled duty cycle
    task automatic ramp_case(input string name, input bit supervised);
        int checked_before;

        start_case(name);
        align();
        assert_reset();
        oscillator.supply_v = 0.0;
        #2000.0;
        if (!supervised)
            rst_n = 1'b1;
        checked_before = checked;
        fork
            check_every_valid("during or after the ramp");
            begin
                fork
                    ramp_supply(FULL_SUPPLY_V, 1.0e6, 100.0);
                    release_at_supply(supervised);
                join
                #(2.0 * LONGEST_NS);
            end
        join_any
        disable fork;
        $display("  %0d valid readings, error %b", checked - checked_before, error);
        if (checked == checked_before)
            fail($sformatf("no valid within %.2f ms of the end of the ramp", 2.0 * LONGEST_NS * 1e-6));
        end_case();
    endtask

    // Supply dip with 1 us edges, optionally with rst_n held low below RESET_SUPPLY_V
    task automatic dip(input real low_v, input real hold_ns, input bit supervised);
        fork
            begin
                ramp_supply(low_v, 1000.0, 10.0);
                #(hold_ns);
                ramp_supply(FULL_SUPPLY_V, 1000.0, 10.0);
            end
            if (supervised) begin
                wait (oscillator.supply_v < RESET_SUPPLY_V);
                rst_n = 1'b0;
                wait (oscillator.supply_v >= RESET_SUPPLY_V);
                rst_n = 1'b1;
            end
        join
    endtask

    // One dip in the high phase and one in the low phase, every valid checked
    task automatic dip_case(input string name, input real low_v, input real hold_ns, input bit supervised);
        int checked_before;

        start_case(name);
        align();
        fork
            check_every_valid("around the dip");
            for (int phase = 0; phase < 2; phase++) begin
                if (phase == 0)
                    @(posedge model_dout);
                else
                    @(negedge model_dout);
                #1000.0;
                $display("  dip to %g V for %.0f us in the %s phase at %.6f ms", low_v, hold_ns * 1e-3,
                         phase_name(phase == 0), $realtime * 1e-6);
                checked_before = checked;
                dip(low_v, hold_ns, supervised);
                #(2.0 * LONGEST_NS);
                $display("  %0d valid readings after the dip, error %b", checked - checked_before, error);
                if (checked == checked_before)
                    fail($sformatf("no valid within %.2f ms of the dip", 2.0 * LONGEST_NS * 1e-6));
            end
        join_any
        disable fork;
        end_case();
    endtask

    // Run the cases
    initial begin : run
        int k;

        // Power-up: flops unknown until the first reset
        read_shard();
        if (shard == 0)
            start_case("reset_power_up");
        else
            start_case($sformatf("reset_power_up_shard%0d", shard));
        #12.3;
        nominal_threshold = oscillator.threshold_v;
        if (!($isunknown(mu) && $isunknown(valid) && $isunknown(error)))
            fail("outputs known before the first reset, so the power-up state is not modelled");
        rst_n = 1'b0;
        #40.0 enable = 1'b1;
        #1000.0 rst_n = 1'b1;
        check_first("first conversion");
        if (error_rose_at >= 0.0)
            fail("error set after power-up");
        $display("  unknown outputs so far: %0d", reset_unknowns);
        end_case();

        // Temperatures
        // They stay in one shard, which they leave at 27 C as the later cases expect.
        if (in_shard(0)) temperature_case(-40.0);
        if (in_shard(0)) temperature_case(125.0);
        if (in_shard(0)) temperature_case(-10.0);
        if (in_shard(0)) temperature_case(90.0);
        if (in_shard(0)) temperature_case(60.0);
        if (in_shard(0)) temperature_case(27.0);

        // Reset released across a high phase and near both edges
        if (in_shard(6)) reset_point("reset_high_early", 0.1, 0.0, 0);
        if (in_shard(7)) reset_point("reset_high_middle", 0.5, 0.0, 0);
        if (in_shard(8)) reset_point("reset_high_late", 0.9, 0.0, 0);
        for (k = -2; k <= 2; k++)
            if (in_shard(9 + k + 2)) reset_point(offset_name("reset_rise", k), k < 0 ? 1.0 : 0.0, k < 0 ? 1.0 : 0.0, k);
        for (k = -2; k <= 2; k++)
            if (in_shard(14 + k + 2)) reset_point(offset_name("reset_fall", k), 1.0, 0.0, k);

        // DOUT stuck
        if (in_shard(19)) stuck_case("stuck_high_release_high", 1'b1, 1'b1);
        if (in_shard(20)) stuck_case("stuck_high_release_low", 1'b1, 1'b0);
        if (in_shard(21)) stuck_case("stuck_low_release_low", 1'b0, 1'b0);
        if (in_shard(22)) stuck_case("stuck_low_release_high", 1'b0, 1'b1);

        // Oscillator too fast (threshold missing) and too slow
        if (in_shard(23)) threshold_case("too_fast_threshold_missing", 1.0e-6, TIMEOUT_NS + 2.0 * MIN_PERIOD_NS,
                       SHORTEST_NS + 2.0 * TIMEOUT_NS);
        if (in_shard(24)) threshold_case("too_slow_threshold_high", 4.0, TIMEOUT_NS + MAX_PERIOD_NS, LONGEST_NS + 2.0 * TIMEOUT_NS);

        // Reset in mid-run
        if (in_shard(25)) begin
            start_case("reset_while_counting");
            align();
            #300000.0;
            assert_reset();
            #2000.0 rst_n = 1'b1;
            check_first("first conversion");
            $display("  unknown outputs so far: %0d", reset_unknowns);
            end_case();
        end

        if (in_shard(26)) begin
            start_case("reset_while_dividing");
            align();
            @(posedge counter.divider_busy);
            #(4.0 * CYCLE_NS);
            assert_reset();
            #2000.0 rst_n = 1'b1;
            check_first("first conversion");
            $display("  unknown outputs so far: %0d", reset_unknowns);
            end_case();
        end

        if (in_shard(27)) begin
            start_case("reset_during_error");
            align();
            @(negedge model_dout);
            #1000.0 force dout = 1'b0;
            #(TIMEOUT_NS + 1000.0);
            if (error !== 1'b1)
                fail("no error with dout stuck low");
            assert_reset();
            #1.0;
            if (error !== 1'b0)
                fail($sformatf("error is %b in reset", error));
            @(negedge model_dout);
            #1000.0 release dout;
            #1000.0 rst_n = 1'b1;
            check_first("first conversion");
            $display("  unknown outputs so far: %0d", reset_unknowns);
            end_case();
        end

        if (in_shard(28)) begin
            start_case("reset_short_pulse");
            align();
            #200000.0;
            assert_reset();
            #(CYCLE_NS * 0.25) rst_n = 1'b1;
            check_first("first conversion");
            $display("  unknown outputs so far: %0d", reset_unknowns);
            end_case();
        end

        // READY and the supply
        if (in_shard(29)) ready_fall_case();
        if (in_shard(30)) ready_low_from_reset_case();
        if (in_shard(31)) supply_off_from_reset_case();
        if (in_shard(32)) supply_level_case("phase_timeout_supply_1v65", 1.65, 1'b1);
        if (in_shard(33)) supply_level_case("period_long_supply_1v75", 1.75, 1'b0);

        // Period bounds
        if (in_shard(34)) period_case("period_short_outside", 0.50, 1'b0);
        if (in_shard(35)) period_case("period_short_inside", 0.55, 1'b1);
        if (in_shard(36)) period_case("period_long_inside", 1.70, 1'b1);
        if (in_shard(37)) period_case("period_long_outside", 1.78, 1'b0);

        // Power-up and dips
        if (in_shard(38)) ramp_case("supply_ramp_1ms", 1'b0);
        if (in_shard(39)) ramp_case("supply_ramp_1ms_reset_to_3v0", 1'b1);
        if (in_shard(40)) dip_case("dip_1v5_10us", 1.5, 10000.0, 1'b0);
        if (in_shard(41)) dip_case("dip_0v8_10us", 0.8, 10000.0, 1'b0);
        if (in_shard(42)) dip_case("dip_0v8_30us", 0.8, 30000.0, 1'b0);
        if (in_shard(43)) dip_case("dip_1v5_10us_reset_below_3v0", 1.5, 10000.0, 1'b1);

        $display("summary: %0d cases, %0d failures, %0d reset unknowns in %0d clock edges", cases, failures,
                 reset_unknowns, edges_checked);
        $finish;
    end

    // Stop a run that hangs
    initial begin
        #(RUN_LIMIT_NS);
        $fatal(1, "wt_logic_tb: still running after %.0f ms, in %s", RUN_LIMIT_NS * 1e-6, case_name);
    end

endmodule
