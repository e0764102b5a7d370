// Sensor logic top

module wt_digital #(
    parameter int PERIODS   = 64,
    parameter int CLOCK_MHZ = 200
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               dout,
    input  logic               ready,
    input  logic signed [15:0] x_gain,
    input  logic signed [15:0] x_offset,
    input  logic signed [15:0] offset,
    input  logic signed [15:0] warn_set,
    input  logic signed [15:0] warn_clear,
    input  logic signed [15:0] shut_set,
    input  logic signed [15:0] shut_clear,
    input  logic               load,
    output logic [15:0]        mu,
    output logic               valid,
    output logic               error,
    output logic signed [15:0] temperature,
    output logic               temp_update,
    output logic               temp_valid,
    output logic               warn,
    output logic               shut,
    output logic               fault
);

    logic signed [15:0] counter_x_gain;
    logic signed [15:0] counter_x_offset;
    logic               boundary;

    // Counter with the active trims
    wt_convert #(
        .PERIODS  (PERIODS),
        .CLOCK_MHZ(CLOCK_MHZ)
    ) counter (
        .clk     (clk),
        .rst_n   (rst_n),
        .dout    (dout),
        .ready   (ready),
        .x_gain  (counter_x_gain),
        .x_offset(counter_x_offset),
        .mu      (mu),
        .valid   (valid),
        .error   (error),
        .boundary(boundary)
    );

    // Code, flags and registers
    wt_thermal #(
        .PERIODS  (PERIODS),
        .CLOCK_MHZ(CLOCK_MHZ)
    ) thermal (
        .clk             (clk),
        .rst_n           (rst_n),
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
        .counter_x_gain  (counter_x_gain),
        .counter_x_offset(counter_x_offset),
        .temperature     (temperature),
        .temp_update     (temp_update),
        .temp_valid      (temp_valid),
        .warn            (warn),
        .shut            (shut),
        .fault           (fault)
    );

endmodule
