// wavetherm oscillator, real-number model

`timescale 1ns/1fs

module wt_oscillator (
    input  logic enable,
    output logic dout,
    output logic ready
);

    localparam int ROWS = 64;

    // Supply response, from the typical transistor runs of make brownout
    // On a 1 ms ramp READY rises at 1.29 V and DOUT starts at 1.39 V with a 43 us period and a
    // duty cycle of 0.68, and both are back to normal by 1.95 V. A dip with 1 us edges drops
    // READY at 1.6 V or below (at 1.26 V on the way to 0.8 V, within 1 us at 1.5 V), and READY
    // returned between 1.43 and 2.16 V on the way up, taken here as 2.2 V. While VDD slews the
    // transistors' duty cycle also moves (0.0073 high at 3.3 V/ms), which this model leaves out.
    localparam real START_V        = 1.39;
    localparam real FULL_V         = 1.95;
    localparam real START_PERIOD_S = 43.0e-6;
    localparam real START_DUTY     = 0.68;
    localparam real READY_RISE_V   = 1.29;
    localparam real READY_FALL_V   = 1.6;
    localparam real READY_RETURN_V = 2.2;

    // Operating temperature, threshold and supply, which a testbench may change
    real temperature_c = 27.0;
    real threshold_v;
    real supply_v = 3.3;

    // Latest period, for testbenches
    real ptat_half_s, vbe_half_s, period_s, duty;

    // Phase jitter, RMS, from +wt_jitter=FILE, drawn from the seed in +wt_seed=N
    // Each phase takes its own draw, so the jitter is white from period to period. The noise
    // estimate's flicker part is correlated over periods, which this leaves out.
    real ptat_jitter_s = 0.0;
    real vbe_jitter_s  = 0.0;
    int  jitter_seed   = 1;

    // Steered currents against temperature
    int  current_rows;
    real current_temperature[ROWS];
    real ptat_current[ROWS];
    real vbe_current[ROWS];

    // Ramp and timing against temperature
    int  timing_rows;
    real timing_temperature[ROWS];
    real ramp_capacitance[ROWS];
    real ptat_slope[ROWS];
    real ptat_comparator_delay[ROWS];
    real vbe_slope[ROWS];
    real vbe_comparator_delay[ROWS];
    real ptat_reset[ROWS];  // opens the PTAT phase
    real vbe_reset[ROWS];   // opens the VBE phase
    real dout_rise_delay[ROWS];
    real dout_fall_delay[ROWS];

    // Read the parameter file named by +wt_parameters=FILE
    initial begin : load
        string path, key, rest;
        int    file, code;
        real   t, a, b, c, d, e, f, g, h, i, j;

        current_rows = 0;
        timing_rows  = 0;
        threshold_v  = -1.0;
        if (!$value$plusargs("wt_parameters=%s", path))
            $fatal(1, "wt_oscillator: no +wt_parameters=FILE given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "wt_oscillator: cannot open %s", path);

        while (!$feof(file)) begin
            code = $fscanf(file, " %s", key);
            if (code != 1)
                break;
            if (key == "threshold_v") begin
                code = $fscanf(file, " %f", threshold_v);
                if (code != 1)
                    $fatal(1, "wt_oscillator: unreadable threshold_v in %s", path);
            end else if (key == "current") begin
                code = $fscanf(file, " %f %f %f", t, a, b);
                if (code != 3 || current_rows == ROWS)
                    $fatal(1, "wt_oscillator: bad current row %0d in %s", current_rows, path);
                current_temperature[current_rows] = t;
                ptat_current[current_rows]        = a;
                vbe_current[current_rows]         = b;
                current_rows++;
            end else if (key == "timing") begin
                code = $fscanf(file, " %f %f %f %f %f %f %f %f %f %f", t, a, b, c, d, e, f, g, h, i);
                if (code != 10 || timing_rows == ROWS)
                    $fatal(1, "wt_oscillator: bad timing row %0d in %s", timing_rows, path);
                timing_temperature[timing_rows]    = t;
                ramp_capacitance[timing_rows]      = a;
                ptat_slope[timing_rows]            = b;
                ptat_comparator_delay[timing_rows] = c;
                vbe_slope[timing_rows]             = d;
                vbe_comparator_delay[timing_rows]  = e;
                ptat_reset[timing_rows]            = f;
                vbe_reset[timing_rows]             = g;
                dout_rise_delay[timing_rows]       = h;
                dout_fall_delay[timing_rows]       = i;
                timing_rows++;
            end else begin
                // skip comments and named lines the model does not use
                code = $fgets(rest, file);
            end
        end
        $fclose(file);

        if (threshold_v <= 0.0 || current_rows < 2 || timing_rows < 2)
            $fatal(1, "wt_oscillator: %s lacks threshold_v, two current rows or two timing rows", path);

        if ($value$plusargs("wt_jitter=%s", path))
            load_jitter(path);
        if (!$value$plusargs("wt_seed=%d", jitter_seed))
            jitter_seed = 1;
    end

    // Read the RMS jitter of each phase, both or neither
    task automatic load_jitter(input string path);
        string key, rest;
        int    file, code;
        bit    ptat_found, vbe_found;

        ptat_found = 1'b0;
        vbe_found  = 1'b0;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "wt_oscillator: cannot open %s", path);
        while (!$feof(file)) begin
            code = $fscanf(file, " %s", key);
            if (code != 1)
                break;
            if (key == "jitter_ptat_s") begin
                ptat_found = $fscanf(file, " %f", ptat_jitter_s) == 1;
            end else if (key == "jitter_vbe_s") begin
                vbe_found = $fscanf(file, " %f", vbe_jitter_s) == 1;
            end else begin
                code = $fgets(rest, file);
            end
        end
        $fclose(file);
        if (!ptat_found || !vbe_found || ptat_jitter_s < 0.0 || vbe_jitter_s < 0.0)
            $fatal(1, "wt_oscillator: %s lacks a readable jitter_ptat_s and jitter_vbe_s", path);
    endtask

    // One Gaussian draw of the phase jitter, in seconds
    function automatic real jitter_draw(input real rms_s);
        if (rms_s == 0.0)
            return 0.0;
        return rms_s * $dist_normal(jitter_seed, 0, 1000000) * 1e-6;
    endfunction

    // Interpolate a table linearly, extending its end segments
    function automatic real between(input real x, input real x0, input real x1, input real y0, input real y1);
        return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
    endfunction

    function automatic int current_segment(input real t);
        int k;
        for (k = 0; k < current_rows - 2 && current_temperature[k + 1] < t; k++) ;
        return k;
    endfunction

    function automatic int timing_segment(input real t);
        int k;
        for (k = 0; k < timing_rows - 2 && timing_temperature[k + 1] < t; k++) ;
        return k;
    endfunction

    // Comparator delay at a ramp slope
    // The delay is taken as linear in the logarithm of the slope, through the two slopes
    // that the timing run measured at this temperature.
    function automatic real comparator_delay(input real slope, input real slope_a, input real delay_a,
                                             input real slope_b, input real delay_b);
        if (slope_a == slope_b)
            return (delay_a + delay_b) / 2.0;
        return between($ln(slope), $ln(slope_a), $ln(slope_b), delay_a, delay_b);
    endfunction

    // Phase time: reset, charge time to the threshold, comparator delay
    // The reset that empties the ramp at the start of a phase already runs on that phase's
    // current, and DOUT changes as the comparator ends the phase.
    task automatic phase_time(input bit vbe_phase, output real phase_s, output real dout_delay_s);
        int  k, n;
        real t, current, capacitance, slope, delay, reset;
        real ta, tb, sa, sb, da, db;

        t = temperature_c;
        k = current_segment(t);
        current = vbe_phase
            ? between(t, current_temperature[k], current_temperature[k + 1], vbe_current[k], vbe_current[k + 1])
            : between(t, current_temperature[k], current_temperature[k + 1], ptat_current[k], ptat_current[k + 1]);

        n  = timing_segment(t);
        ta = timing_temperature[n];
        tb = timing_temperature[n + 1];
        capacitance = between(t, ta, tb, ramp_capacitance[n], ramp_capacitance[n + 1]);
        sa = between(t, ta, tb, ptat_slope[n], ptat_slope[n + 1]);
        da = between(t, ta, tb, ptat_comparator_delay[n], ptat_comparator_delay[n + 1]);
        sb = between(t, ta, tb, vbe_slope[n], vbe_slope[n + 1]);
        db = between(t, ta, tb, vbe_comparator_delay[n], vbe_comparator_delay[n + 1]);
        reset = vbe_phase
            ? between(t, ta, tb, vbe_reset[n], vbe_reset[n + 1])
            : between(t, ta, tb, ptat_reset[n], ptat_reset[n + 1]);
        dout_delay_s = vbe_phase
            ? between(t, ta, tb, dout_fall_delay[n], dout_fall_delay[n + 1])
            : between(t, ta, tb, dout_rise_delay[n], dout_rise_delay[n + 1]);

        slope   = current / capacitance;
        delay   = comparator_delay(slope, sa, da, sb, db);
        phase_s = reset + capacitance * threshold_v / current + delay
                  + jitter_draw(vbe_phase ? vbe_jitter_s : ptat_jitter_s);
    endtask

    // Phase length at a low supply
    // Between FULL_V and START_V each phase moves linearly from its own length to its share
    // of the starting period.
    function automatic real supply_length(input real length_s, input bit vbe_phase);
        real start_s, lack;

        start_s = START_PERIOD_S * (vbe_phase ? START_DUTY : 1.0 - START_DUTY);
        lack    = (FULL_V - supply_v) / (FULL_V - START_V);
        if (lack <= 0.0)
            return length_s;
        if (lack > 1.0)
            lack = 1.0;
        return length_s + (start_s - length_s) * lack;
    endfunction

    // Wait out one phase
    // The phase advances at the rate of the present supply and is timed again at every change
    // of supply_v, so a ramp or a dip stretches the part of the phase that it covers.
    task automatic run_phase(input real length_s, input bit vbe_phase);
        real left, stretched_s, started;
        bit  finished;

        left = 1.0;
        while (left > 0.0) begin
            stretched_s = supply_length(length_s, vbe_phase);
            started     = $realtime;
            finished    = 1'b0;
            fork
                begin
                    #(left * stretched_s * 1e9);
                    finished = 1'b1;
                end
                @(supply_v);
            join_any
            disable fork;
            if (finished)
                left = 0.0;
            else
                left = left - ($realtime - started) * 1e-9 / stretched_s;
        end
    endtask

    // READY from the supply
    // Only a falling supply drops READY, so the first ramp passes the fall level with READY high.
    real last_supply_v = 0.0;
    bit  dipped = 1'b0;

    initial ready = 1'b0;

    always @(enable or supply_v) begin
        if (!enable) begin
            ready  = 1'b0;
            dipped = 1'b0;
        end else if (ready && supply_v < READY_FALL_V && supply_v < last_supply_v) begin
            ready  = 1'b0;
            dipped = 1'b1;
        end else if (!ready && supply_v >= (dipped ? READY_RETURN_V : READY_RISE_V)) begin
            ready = 1'b1;
        end
        last_supply_v = supply_v;
    end

    // Run both phases while enabled, ready and above the starting supply
    // DOUT follows the control flop, which toggles as the comparator fires at the end of each
    // phase, so each DOUT edge trails the end of its phase by the control block's delay.
    wire running = enable && ready && supply_v >= START_V;

    initial dout = 1'b0;

    always @(posedge running) begin : oscillate
        real phase_s, dout_delay_s;

        dout = 1'b0;
        while (running) begin
            phase_time(1'b0, phase_s, dout_delay_s);
            ptat_half_s = phase_s;
            run_phase(phase_s, 1'b0);
            if (!running)
                break;
            dout <= #(dout_delay_s * 1e9) 1'b1;

            phase_time(1'b1, phase_s, dout_delay_s);
            vbe_half_s = phase_s;
            period_s   = ptat_half_s + vbe_half_s;
            duty       = vbe_half_s / period_s;
            run_phase(phase_s, 1'b1);
            if (!running)
                break;
            dout <= #(dout_delay_s * 1e9) 1'b0;
        end
    end

    always @(negedge running) begin
        disable oscillate;
        dout = 1'b0;
    end

endmodule
