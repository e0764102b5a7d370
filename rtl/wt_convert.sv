// Duty-cycle conversion counter

module wt_convert #(
    parameter int PERIODS   = 64,
    parameter int CLOCK_MHZ = 200
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               dout,
    input  logic               ready,
    input  logic signed [15:0] x_gain,
    input  logic signed [15:0] x_offset,
    output logic [15:0]        mu,
    output logic               valid,
    output logic               error,
    output logic               boundary
);

    // Phase and period bounds in clock cycles
    // The longest legitimate phase is the PTAT half at -40 C with VTH at 1.1 V at
    // the slow corner, about 12.8 us, so 15 us leaves 17 % margin. The period
    // window adds about 20 % to each end of the 8.2 to 18.6 us range, which also
    // covers 150 C.
    localparam int PHASE_LIMIT_NS    = 15000;
    localparam int MIN_PERIOD_NS     = 6500;
    localparam int MAX_PERIOD_NS     = 22000;
    localparam int PHASE_LIMIT       = CLOCK_MHZ * PHASE_LIMIT_NS / 1000;
    localparam int MIN_PERIOD_CYCLES = CLOCK_MHZ * MIN_PERIOD_NS / 1000;
    localparam int MAX_PERIOD_CYCLES = CLOCK_MHZ * MAX_PERIOD_NS / 1000;

    // Every period is bounded, so a good conversion never counts past MAX_TOTAL
    localparam int MAX_TOTAL     = PERIODS * MAX_PERIOD_CYCLES;
    localparam int COUNT_WIDTH   = $clog2(MAX_TOTAL + 1);
    localparam int PERIOD_WIDTH  = $clog2(PERIODS + 1);
    localparam int LENGTH_WIDTH  = $clog2(MAX_PERIOD_CYCLES + 2);
    localparam int QUIET_WIDTH   = $clog2(PHASE_LIMIT + 1);

    // Synchronise the reset release
    // rst_n still clears every flop at once, but the rest of the counter
    // leaves reset on the second clock edge after rst_n rises, so a release
    // close to a clock edge can upset only the first of these flops.
    logic reset_meta, reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_n    <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_n    <= reset_meta;
        end
    end

    // Synchronise dout and ready and find their edges
    // The dout flops reset to 1 so that only a sampled low can arm a start. A
    // reset to 0 released in the high phase would look like a rising edge.
    // The ready flops reset to 0, so a READY that is low from reset makes no fall.
    logic sync_meta, sync_level, sync_last;
    logic ready_meta, ready_level, ready_last;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            sync_meta   <= 1'b1;
            sync_level  <= 1'b1;
            sync_last   <= 1'b1;
            ready_meta  <= 1'b0;
            ready_level <= 1'b0;
            ready_last  <= 1'b0;
        end else begin
            sync_meta   <= dout;
            sync_level  <= sync_meta;
            sync_last   <= sync_level;
            ready_meta  <= ready;
            ready_level <= ready_meta;
            ready_last  <= ready_level;
        end
    end

    wire rise       = sync_level & ~sync_last;
    wire toggle     = sync_level ^ sync_last;
    wire ready_rise = ready_level & ~ready_last;
    wire ready_fall = ready_last & ~ready_level;

    // Time out a phase with no edge
    // The sensor holds DOUT still until READY, so no time-out runs while ready is low.
    logic [QUIET_WIDTH-1:0] quiet_cycles;

    wire timeout = ready_level && !toggle && quiet_cycles == QUIET_WIDTH'(PHASE_LIMIT - 1);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            quiet_cycles <= '0;
        else if (toggle || !ready_level)
            quiet_cycles <= '0;
        else if (quiet_cycles != QUIET_WIDTH'(PHASE_LIMIT))
            quiet_cycles <= quiet_cycles + 1'b1;
    end

    // Count high cycles and all cycles over whole periods
    typedef enum logic [1:0] {WAIT_LOW, ARMED, COUNTING} state_t;

    state_t                  state;
    logic [COUNT_WIDTH-1:0]  n_high;
    logic [COUNT_WIDTH-1:0]  n_total;
    logic [PERIOD_WIDTH-1:0] period_index;
    logic [LENGTH_WIDTH-1:0] period_cycles;

    // Bound each period at the rise that closes it
    wire period_end   = state == COUNTING && rise;
    wire last_rise    = period_end && period_index == PERIOD_WIDTH'(PERIODS - 1);
    wire period_fault = period_end && (period_cycles < LENGTH_WIDTH'(MIN_PERIOD_CYCLES)
                                       || period_cycles > LENGTH_WIDTH'(MAX_PERIOD_CYCLES));

    // A READY fall means the sensor stopped under the conversion
    wire fault    = ready_fall || timeout || period_fault;
    wire good_end = last_rise && !period_fault;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state         <= WAIT_LOW;
            n_high        <= '0;
            n_total       <= '0;
            period_index  <= '0;
            period_cycles <= '0;
        end else if (fault || !ready_level) begin
            state         <= WAIT_LOW;
            n_high        <= '0;
            n_total       <= '0;
            period_index  <= '0;
            period_cycles <= '0;
        end else begin
            case (state)
                WAIT_LOW:
                    if (!sync_level)
                        state <= ARMED;
                ARMED:
                    if (rise) begin
                        state         <= COUNTING;
                        n_high        <= COUNT_WIDTH'(1);
                        n_total       <= COUNT_WIDTH'(1);
                        period_index  <= '0;
                        period_cycles <= LENGTH_WIDTH'(1);
                    end
                COUNTING:
                    if (last_rise) begin
                        n_high        <= COUNT_WIDTH'(1);
                        n_total       <= COUNT_WIDTH'(1);
                        period_index  <= '0;
                        period_cycles <= LENGTH_WIDTH'(1);
                    end else begin
                        if (rise) begin
                            period_index  <= period_index + 1'b1;
                            period_cycles <= LENGTH_WIDTH'(1);
                        end else if (period_cycles != '1) begin
                            period_cycles <= period_cycles + 1'b1;
                        end
                        if (sync_level && n_high != '1)
                            n_high <= n_high + 1'b1;
                        if (n_total != '1)
                            n_total <= n_total + 1'b1;
                    end
                default:
                    state <= WAIT_LOW;
            endcase
        end
    end

    // Discard the first whole conversion after reset, an error or READY rising
    // That conversion may have started during power-up or recovery.
    logic discard;

    wire publish = good_end && !discard;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            discard <= 1'b1;
        else if (fault || ready_rise)
            discard <= 1'b1;
        else if (good_end)
            discard <= 1'b0;
    end

    // Hold finished counts until the arithmetic is free
    // A newer conversion overwrites an unread pair as a whole, so the
    // arithmetic never sees counts from two conversions.
    logic                   pending;
    logic [COUNT_WIDTH-1:0] held_high;
    logic [COUNT_WIDTH-1:0] held_total;
    logic                   divider_busy;
    logic                   divider_done;
    logic [15:0]            ratio;

    wire divider_start = pending && !divider_busy;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            pending    <= 1'b0;
            held_high  <= '0;
            held_total <= '0;
        end else if (publish) begin
            pending    <= 1'b1;
            held_high  <= n_high;
            held_total <= n_total;
        end else if (divider_start) begin
            pending <= 1'b0;
        end
    end

    // Trim and divide
    // The trims are read only in the cycles after boundary, up to and
    // including the cycle of valid. Their source must change them only on the
    // clock edge that ends a boundary cycle, so each conversion uses one pair.
    assign boundary = divider_start;

    wt_ratio #(.WIDTH(COUNT_WIDTH)) arithmetic (
        .clk     (clk),
        .reset_n (reset_n),
        .start   (divider_start),
        .n_high  (held_high),
        .n_total (held_total),
        .x_gain  (x_gain),
        .x_offset(x_offset),
        .busy    (divider_busy),
        .done    (divider_done),
        .ratio   (ratio)
    );

    // Publish mu and flag errors
    // error clears with valid, and only if no fault came after the good
    // conversion that is being published.
    logic fault_last;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            mu         <= '0;
            valid      <= 1'b0;
            error      <= 1'b0;
            fault_last <= 1'b0;
        end else begin
            valid <= divider_done;
            if (divider_done)
                mu <= ratio;

            if (fault)
                fault_last <= 1'b1;
            else if (publish)
                fault_last <= 1'b0;

            if (fault)
                error <= 1'b1;
            else if (divider_done && !fault_last)
                error <= 1'b0;
        end
    end

endmodule
