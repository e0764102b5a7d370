// Conversion counter for ngspice d_cosim

// Keep the time unit equal to the precision, because the ivlng shim takes
// its tick length from the time unit.
`timescale 1ps/1ps

// One input and one output vector, because d_cosim connects ports by
// position. d_cosim maps the first node of a vector to its most significant
// bit, so the instance lists [ready dout rst_n clk] and
// [error valid mu15 .. mu0].
// The convert bench clocks the counter at 500 MHz and reads two periods, to
// keep its transistor run short, and these defaults differ from the counter's.
module wt_convert_cosim #(
    parameter int PERIODS   = 2,
    parameter int CLOCK_MHZ = 500
) (
    input  wire [3:0]  in,
    output wire [17:0] out
);

    wt_convert #(
        .PERIODS  (PERIODS),
        .CLOCK_MHZ(CLOCK_MHZ)
    ) core (
        .clk     (in[0]),
        .rst_n   (in[1]),
        .dout    (in[2]),
        .ready   (in[3]),
        .x_gain  (16'sd0),
        .x_offset(16'sd0),
        .mu      (out[15:0]),
        .valid   (out[16]),
        .error   (out[17]),
        .boundary()
    );

endmodule
