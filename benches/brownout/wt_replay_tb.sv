// Counter replay of recorded DOUT and READY edges

`timescale 1ns/1ps

module wt_replay_tb #(
    parameter int PERIODS   = 8,
    parameter int CLOCK_MHZ = 1000
);

    localparam real CLOCK_HALF_NS = 500.0 / CLOCK_MHZ;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        ready = 1'b0;
    logic        dout = 1'b0;
    logic [15:0] mu;
    logic        valid, error;

    wt_convert #(.PERIODS(PERIODS), .CLOCK_MHZ(CLOCK_MHZ)) counter (
        .clk(clk), .rst_n(rst_n), .ready(ready), .dout(dout), .x_gain(16'sd0), .x_offset(16'sd0), .mu(mu),
        .valid(valid), .error(error), .boundary()
    );

    always #(CLOCK_HALF_NS) clk = ~clk;

    // Apply the events of +replay_events=FILE, one "time_ns signal level" a line in time order
    initial begin : replay
        string       path;
        logic [63:0] name;
        int          file, code, level, count;
        real   at_ns, last_ns;

        if (!$value$plusargs("replay_events=%s", path))
            $fatal(1, "wt_replay_tb: no +replay_events=FILE given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "wt_replay_tb: cannot open %s", path);

        count   = 0;
        last_ns = 0.0;
        while (!$feof(file)) begin
            code = $fscanf(file, " %f %s %d", at_ns, name, level);
            if (code == -1 || (code == 0 && $feof(file)))
                break;
            if (code != 3)
                $fatal(1, "wt_replay_tb: unreadable event %0d in %s", count + 1, path);
            if (at_ns < last_ns)
                $fatal(1, "wt_replay_tb: event %0d at %.3f ns goes back in time", count + 1, at_ns);
            #(at_ns - $realtime);
            last_ns = at_ns;
            if (name == "dout")
                dout = level[0];
            else if (name == "ready")
                ready = level[0];
            else if (name == "rst_n")
                rst_n = level[0];
            else
                $fatal(1, "wt_replay_tb: unknown signal %0s in event %0d", name, count + 1);
            count++;
        end
        $fclose(file);
        $display("events %0d", count);
        $display("end %.3f", $realtime);
        $finish;
    end

    // Report every published reading and every error
    always @(posedge clk)
        if (valid === 1'b1)
            $display("valid %.3f %0d", $realtime, mu);

    always @(posedge error)
        $display("error %.3f", $realtime);

endmodule
