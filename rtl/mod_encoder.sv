// -----------------------------------------------------------------------------
// mod_encoder.sv    divider modulus from integer part and noise
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module mod_encoder #(
    parameter int M_MIN = 5,
    parameter int M_MAX = 16
) (
    input  logic [3:0]        nint,
    input  logic signed [3:0] y,
    output logic [4:0]        m
);

    logic signed [5:0] sum;

    assign sum = $signed({2'b00, nint}) + 6'(y);

    // Clamp to the divider range
    // The binary value of m is its own Vaucher program, so no further
    // coding is needed.
    assign m = (sum < 6'(M_MIN)) ? 5'(M_MIN)
             : (sum > 6'(M_MAX)) ? 5'(M_MAX)
             : 5'(sum);

endmodule
