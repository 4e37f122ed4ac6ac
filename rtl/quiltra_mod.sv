// -----------------------------------------------------------------------------
// quiltra_mod.sv    fractional-N modulus generator for the loop
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module quiltra_mod #(
    parameter logic [4:0] RESET_WORD = 5'd10
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic [3:0]  nint,
    input  logic [15:0] frac,
    input  logic        frac_en,
    output logic [4:0]  word
);

    logic signed [3:0] y;
    logic [4:0]        m;

    mash111 u_mash (
        .clk_ref (clk_ref),
        .rst_n   (rst_n),
        .enable  (frac_en),
        .frac    (frac),
        .y       (y)
    );

    mod_encoder u_encoder (
        .nint (nint),
        .y    (y),
        .m    (m)
    );

    // Present on the falling edge
    // The divider retimes the word at its end of count, which sits near the
    // rising reference edge in lock. Changing it on the falling edge keeps
    // half a reference period between the two.
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            word <= RESET_WORD;
        else
            word <= m;
    end

endmodule
