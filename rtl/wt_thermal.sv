// Temperature code and over-temperature flags

module wt_thermal #(
    parameter int PERIODS   = 64,
    parameter int CLOCK_MHZ = 200
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic [15:0]        mu,
    input  logic               valid,
    input  logic               error,
    input  logic               boundary,
    input  logic signed [15:0] x_gain,
    input  logic signed [15:0] x_offset,
    input  logic signed [15:0] offset,
    input  logic signed [15:0] warn_set,
    input  logic signed [15:0] warn_clear,
    input  logic signed [15:0] shut_set,
    input  logic signed [15:0] shut_clear,
    input  logic               load,
    output logic signed [15:0] counter_x_gain,
    output logic signed [15:0] counter_x_offset,
    output logic signed [15:0] temperature,
    output logic               temp_update,
    output logic               temp_valid,
    output logic               warn,
    output logic               shut,
    output logic               fault
);

    // Readout constants
    localparam int FRACTION     = wt_readout_pkg::READOUT_FRACTION;
    localparam int WIDTH        = wt_readout_pkg::READOUT_WIDTH;
    localparam int SCALED_WIDTH = WIDTH + 2 - FRACTION;

    localparam logic signed [WIDTH-1:0] SLOPE     = wt_readout_pkg::READOUT_A;
    localparam logic signed [WIDTH-1:0] INTERCEPT = wt_readout_pkg::READOUT_B;

    // Watchdog of four conversions at the longest accepted period
    // The limit is counted at 22 us a period, not at the typical period, so a
    // discarded conversion during a slow power-up never raises fault.
    localparam int MAX_PERIOD_NS   = 22000;
    localparam int WATCHDOG_CYCLES = 4 * PERIODS * (CLOCK_MHZ * MAX_PERIOD_NS / 1000);
    localparam int WATCHDOG_WIDTH  = $clog2(WATCHDOG_CYCLES + 1);

    // Synchronise the reset release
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

    // Shadow and active registers
    // Every threshold starts at -32768, so both flags stay high until
    // thresholds are loaded. This is the fail-safe state for the regulators.
    typedef struct packed {
        logic signed [15:0] x_gain;
        logic signed [15:0] x_offset;
        logic signed [15:0] offset;
        logic signed [15:0] warn_set;
        logic signed [15:0] warn_clear;
        logic signed [15:0] shut_set;
        logic signed [15:0] shut_clear;
    } settings_t;

    localparam logic signed [15:0] LOWEST = 16'sh8000;
    localparam settings_t SETTINGS_RESET = {16'sd0, 16'sd0, 16'sd0, LOWEST, LOWEST, LOWEST, LOWEST};

    settings_t shadow, active;
    logic      pending;

    wire settings_t written = {x_gain, x_offset, offset, warn_set, warn_clear, shut_set, shut_clear};

    // Take pending shadows at the boundary
    // A load in the same cycle as the boundary stays pending, and the boundary
    // takes the shadows as they were before it.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            shadow  <= SETTINGS_RESET;
            active  <= SETTINGS_RESET;
            pending <= 1'b0;
        end else begin
            if (boundary && pending)
                active <= shadow;
            if (load) begin
                shadow  <= written;
                pending <= 1'b1;
            end else if (boundary) begin
                pending <= 1'b0;
            end
        end
    end

    assign counter_x_gain   = active.x_gain;
    assign counter_x_offset = active.x_offset;

    // Multiply A by mu, one bit of mu a cycle from the LSB
    // product ends as floor(A*mu/65536). The bits shifted out cannot change the
    // rounded code, because the intercept and the rounding half are whole.
    logic [15:0]              mu_bits;
    logic signed [WIDTH:0]    product;
    logic [3:0]               step;
    logic                     multiplying;
    logic                     product_done;

    wire signed [WIDTH:0] addend  = mu_bits[0] ? (WIDTH + 1)'(SLOPE) : '0;
    wire signed [WIDTH:0] partial = product + addend;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            mu_bits      <= '0;
            product      <= '0;
            step         <= '0;
            multiplying  <= 1'b0;
            product_done <= 1'b0;
        end else begin
            product_done <= 1'b0;
            if (valid) begin
                mu_bits     <= mu;
                product     <= '0;
                step        <= '0;
                multiplying <= 1'b1;
            end else if (multiplying) begin
                mu_bits <= mu_bits >> 1;
                product <= partial >>> 1;
                step    <= step + 1'b1;
                if (step == 4'd15) begin
                    multiplying  <= 1'b0;
                    product_done <= 1'b1;
                end
            end
        end
    end

    // Add B and round to the nearest 1/64 C, halves upward
    // The result is within 0.504 LSB of slope*mu + intercept for every mu.
    localparam logic signed [WIDTH+1:0] HALF = (WIDTH + 2)'(1) <<< (FRACTION - 1);

    logic signed [SCALED_WIDTH-1:0] scaled;
    logic                           scaled_done;

    wire signed [WIDTH+1:0] sum = (WIDTH + 2)'(product) + (WIDTH + 2)'(INTERCEPT) + HALF;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            scaled      <= '0;
            scaled_done <= 1'b0;
        end else begin
            scaled_done <= product_done;
            if (product_done)
                scaled <= SCALED_WIDTH'(sum >>> FRACTION);
        end
    end

    // Subtract the offset and saturate
    // The update reads offset and thresholds up to 19 cycles after valid. The
    // next boundary is a whole conversion after valid, so no update sees two sets.
    logic signed [15:0] code;
    logic               code_done;

    wire signed [SCALED_WIDTH:0] shifted = (SCALED_WIDTH + 1)'(scaled) - (SCALED_WIDTH + 1)'(active.offset);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            code      <= '0;
            code_done <= 1'b0;
        end else begin
            code_done <= scaled_done;
            if (scaled_done) begin
                if (shifted > (SCALED_WIDTH + 1)'(32767))
                    code <= 16'sh7FFF;
                else if (shifted < -(SCALED_WIDTH + 1)'(32768))
                    code <= 16'sh8000;
                else
                    code <= shifted[15:0];
            end
        end
    end

    // Flag rule of one channel
    // A clear threshold at or above set leaves the channel without hysteresis.
    function automatic logic next_flag(input logic flag, input logic signed [15:0] value,
                                       input logic signed [15:0] set, input logic signed [15:0] clear);
        if (clear >= set)
            return value >= set;
        if (value >= set)
            return 1'b1;
        if (value <= clear)
            return 1'b0;
        return flag;
    endfunction

    // Raise fault on an error after the first reading, or on the watchdog
    // valid arms the error path in its own cycle, because the counter can
    // raise error in the cycle in which it publishes.
    logic                      armed;
    logic                      error_last;
    logic                      fresh;
    logic [WATCHDOG_WIDTH-1:0] quiet_cycles;

    wire watchdog_fire = quiet_cycles == WATCHDOG_WIDTH'(WATCHDOG_CYCLES - 1);
    wire raise         = ((armed || valid) && error && !error_last) || watchdog_fire;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            quiet_cycles <= '0;
        else if (code_done)
            quiet_cycles <= '0;
        else if (quiet_cycles != WATCHDOG_WIDTH'(WATCHDOG_CYCLES))
            quiet_cycles <= quiet_cycles + 1'b1;
    end

    // Clear fault only with a reading taken after it
    // An update already under way when fault rises comes from an older
    // conversion, so it leaves fault and shut high.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            armed      <= 1'b0;
            error_last <= 1'b0;
            fresh      <= 1'b0;
            fault      <= 1'b0;
        end else begin
            error_last <= error;
            if (valid)
                armed <= 1'b1;

            if (raise)
                fresh <= 1'b0;
            else if (valid)
                fresh <= 1'b1;

            if (raise)
                fault <= 1'b1;
            else if (code_done && fresh)
                fault <= 1'b0;
        end
    end

    // Publish the code and update the flags
    // Both flags reset high, so a first reading inside a hysteresis band keeps them high.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            temperature <= '0;
            temp_update <= 1'b0;
            temp_valid  <= 1'b0;
            warn        <= 1'b1;
            shut        <= 1'b1;
        end else begin
            temp_update <= code_done;
            if (code_done) begin
                temperature <= code;
                temp_valid  <= 1'b1;
                warn        <= next_flag(warn, code, active.warn_set, active.warn_clear);
            end

            if (raise || (code_done && fault && !fresh))
                shut <= 1'b1;
            else if (code_done)
                shut <= next_flag(shut, code, active.shut_set, active.shut_clear);
        end
    end

endmodule
