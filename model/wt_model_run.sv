// Model and counter over a list of temperatures

`timescale 1ns/1fs

module wt_model_run #(
    parameter int PERIODS   = 64,
    parameter int CLOCK_MHZ = 200
);

    localparam real CLOCK_HALF_NS = 500.0 / CLOCK_MHZ;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        enable = 1'b0;
    logic        dout, ready;
    logic [15:0] mu;
    logic        valid, error;

    wt_oscillator oscillator (.enable(enable), .dout(dout), .ready(ready));

    wt_convert #(.PERIODS(PERIODS), .CLOCK_MHZ(CLOCK_MHZ)) counter (
        .clk(clk), .rst_n(rst_n), .dout(dout), .ready(ready), .x_gain(16'sd0), .x_offset(16'sd0), .mu(mu),
        .valid(valid), .error(error), .boundary()
    );

    always #(CLOCK_HALF_NS) clk = ~clk;

    // Read temperatures from +wt_temperatures=FILE, one a line
    initial begin : run
        string path;
        int    file, code, points, settle;
        real   temperature, started;

        if (!$value$plusargs("wt_temperatures=%s", path))
            $fatal(1, "wt_model_run: no +wt_temperatures=FILE given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "wt_model_run: cannot open %s", path);

        // drop this many more conversions at each point, for large steps
        if (!$value$plusargs("wt_settle=%d", settle))
            settle = 0;

        // start the oscillator at the first temperature, then release the counter's reset
        code = $fscanf(file, " %f", temperature);
        if (code != 1)
            $fatal(1, "wt_model_run: %s holds no temperature", path);
        oscillator.temperature_c = temperature;
        #100 enable = 1'b1;
        #1000 rst_n = 1'b1;

        // Set each temperature as a conversion is published and read the next one
        // The window that the next conversion reports opened about 18 clock cycles earlier,
        // and its first VBE half was timed at the old temperature: one half in 2 x PERIODS.
        @(posedge valid);
        points = 0;
        do begin
            oscillator.temperature_c = temperature;
            started = $realtime;
            repeat (settle + 1) @(posedge valid);
            if (error)
                $display("point %.4f error", temperature);
            else
                $display("point %.4f %0d %.9f %.9e %.6f", temperature, mu, oscillator.duty, oscillator.period_s,
                         ($realtime - started) * 1e-3);
            points++;
        end while ($fscanf(file, " %f", temperature) == 1);
        $fclose(file);
        $display("points %0d", points);
        $finish;
    end

    // Stop a run whose counter never publishes
    always @(posedge clk) begin : watchdog
        static real quiet_ns = 0.0;
        if (valid)
            quiet_ns = 0.0;
        else
            quiet_ns += 2.0 * CLOCK_HALF_NS;
        if (quiet_ns > 4.0 * PERIODS * 40000.0)
            $fatal(1, "wt_model_run: no conversion within %0d periods of 40 us at %.2f C", 4 * PERIODS,
                   oscillator.temperature_c);
    end

endmodule
