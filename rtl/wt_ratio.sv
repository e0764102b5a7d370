// Ratio-domain trim and division

module wt_ratio #(
    parameter int WIDTH = 19
) (
    input  logic               clk,
    input  logic               reset_n,
    input  logic               start,
    input  logic [WIDTH-1:0]   n_high,
    input  logic [WIDTH-1:0]   n_total,
    input  logic signed [15:0] x_gain,
    input  logic signed [15:0] x_offset,
    output logic               busy,
    output logic               done,
    output logic [15:0]        ratio
);

    // Register widths
    // n_high must not exceed n_total. The weights 65536 + x lie in 32768 to
    // 98303, so the divisor has WIDTH + 17 bits and the remainder, doubled
    // before each compare, one more.
    localparam int WEIGHT_BITS    = 17;
    localparam int DIVISOR_BITS   = WIDTH + WEIGHT_BITS;
    localparam int REMAINDER_BITS = DIVISOR_BITS + 1;
    localparam int QUOTIENT_BITS  = 17;

    logic                      multiplying;
    logic                      dividing;
    logic [4:0]                step;
    logic [WIDTH-1:0]          n_low;
    logic [DIVISOR_BITS-1:0]   divisor;
    logic [REMAINDER_BITS-1:0] remainder;
    logic [QUOTIENT_BITS-1:0]  quotient;

    // Weights of the two halves
    // 65536 + x is x with its sign bit inverted and taken as bit 16. The
    // zero above it is read by the last select cycle.
    wire [WEIGHT_BITS:0] high_weight = {1'b0, ~x_offset[15], x_offset};
    wire [WEIGHT_BITS:0] low_weight  = {1'b0, ~x_gain[15], x_gain};

    // Multiply both halves by their weights, one weight bit a cycle
    // Each weight bit is registered a cycle before it is added, to keep the
    // trim inputs off the adder's path. The divisor register doubles as the
    // accumulator. Its upper WIDTH bits hold the running sum, which stays
    // below n_total, and each cycle shifts one finished bit into its low 17
    // bits. The remainder holds n_high << 16 from the start, so n_high is
    // read from it.
    logic high_bit, low_bit;

    wire [WIDTH-1:0] high_held = remainder[WIDTH+15:16];
    wire [WIDTH:0]   sum = (WIDTH+1)'(divisor[DIVISOR_BITS-1:WEIGHT_BITS])
                           + (high_bit ? (WIDTH+1)'(high_held) : '0)
                           + (low_bit ? (WIDTH+1)'(n_low) : '0);

    // Divide by shift and subtract
    // The first step compares n_high << 16 with the divisor unshifted and
    // gives the quotient bit of weight 65536, which saturates the ratio.
    wire [REMAINDER_BITS:0]    difference    = {1'b0, remainder} - {2'b0, divisor};
    wire                       fits          = !difference[REMAINDER_BITS];
    wire [REMAINDER_BITS-1:0]  reduced       = fits ? difference[REMAINDER_BITS-1:0] : remainder;
    wire [QUOTIENT_BITS-1:0]   quotient_next = {quotient[QUOTIENT_BITS-2:0], fits};
    wire                       last_step     = step == 5'(QUOTIENT_BITS - 1);

    assign busy  = multiplying || dividing;
    assign done  = dividing && last_step;
    assign ratio = quotient_next[QUOTIENT_BITS-1] ? 16'hFFFF : quotient_next[15:0];

    // Run the multiply, then the division
    // Two flags stand in for an encoded state, whose default branch would
    // clear it, so that the outputs stay unknown in simulation until the
    // first reset.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            multiplying <= 1'b0;
            dividing    <= 1'b0;
            step        <= '0;
            n_low       <= '0;
            divisor     <= '0;
            remainder   <= '0;
            quotient    <= '0;
            high_bit    <= 1'b0;
            low_bit     <= 1'b0;
        end else if (multiplying) begin
            high_bit <= high_weight[step];
            low_bit  <= low_weight[step];
            if (step != '0)
                divisor <= {sum, divisor[WEIGHT_BITS-1:1]};
            step <= step + 1'b1;
            if (step == 5'(WEIGHT_BITS)) begin
                multiplying <= 1'b0;
                dividing    <= 1'b1;
                step        <= '0;
            end
        end else if (dividing) begin
            remainder <= reduced << 1;
            quotient  <= quotient_next;
            step      <= step + 1'b1;
            if (last_step)
                dividing <= 1'b0;
        end else if (start) begin
            multiplying <= 1'b1;
            step        <= '0;
            n_low       <= n_total - n_high;
            divisor     <= '0;
            remainder   <= REMAINDER_BITS'(n_high) << 16;
            quotient    <= '0;
        end
    end

endmodule
