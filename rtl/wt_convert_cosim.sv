// Conversion counter for ngspice d_cosim

// Keep the time unit equal to the precision, because the ivlng shim takes
// its tick length from the time unit.
`timescale 1ps/1ps

// One input and one output vector, because d_cosim connects ports by
// position. d_cosim maps the first node of a vector to its most significant
// bit, so the instance lists [dout rst_n clk] and [error valid mu15 .. mu0].
// The defaults suit the transistor bench at 500 MHz: two periods, a window
// of 4 us to 40 us per period and a 40 us time-out.
module wt_convert_cosim #(
    parameter int PERIODS           = 2,
    parameter int MIN_PERIOD_CYCLES = 2000,
    parameter int MAX_PERIOD_CYCLES = 20000,
    parameter int TIMEOUT_CYCLES    = 20000
) (
    input  wire [2:0]  in,
    output wire [17:0] out
);

    wt_convert #(
        .PERIODS          (PERIODS),
        .MIN_PERIOD_CYCLES(MIN_PERIOD_CYCLES),
        .MAX_PERIOD_CYCLES(MAX_PERIOD_CYCLES),
        .TIMEOUT_CYCLES   (TIMEOUT_CYCLES)
    ) core (
        .clk  (in[0]),
        .rst_n(in[1]),
        .dout (in[2]),
        .mu   (out[15:0]),
        .valid(out[16]),
        .error(out[17])
    );

endmodule
