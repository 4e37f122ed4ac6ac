// -----------------------------------------------------------------------------
// quiltra_mod_cosim.sv    modulus generator wrapped for ngspice d_cosim
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module quiltra_mod_cosim #(
    parameter logic [3:0]  NINT    = 4'd11,
    parameter logic [4:0]  RESET_WORD = {1'b0, NINT},
    parameter logic [15:0] FRAC    = 16'hF000,
    parameter logic        FRAC_EN = 1'b1
) (
    input  logic [1:0] ctrl,
    output logic [4:0] word
);

    logic [3:0]  nint;
    logic [15:0] frac;
    logic        frac_en;

    // Static inputs
    // Plusargs (+nint=11 +frac=61440 +frac_en=1) override the parameters, so
    // one compiled file serves every ratio. All three are decimal because
    // ngspice tries to evaluate a hex word after '=' as a parameter name.
    initial begin
        nint    = NINT;
        frac    = FRAC;
        frac_en = FRAC_EN;
        if ($value$plusargs("nint=%d", nint))
            $display("quiltra_mod_cosim: nint = %0d", nint);
        if ($value$plusargs("frac=%d", frac))
            $display("quiltra_mod_cosim: frac = 0x%04h", frac);
        if ($value$plusargs("frac_en=%d", frac_en))
            $display("quiltra_mod_cosim: frac_en = %0d", frac_en);
    end

    // d_cosim lists vector bits MSB first: [rst_n clk_ref]
    // The divider counts the integer part while the modulator is held in reset.
    quiltra_mod #(
        .RESET_WORD (RESET_WORD)
    ) u_mod (
        .clk_ref (ctrl[0]),
        .rst_n   (ctrl[1]),
        .nint    (nint),
        .frac    (frac),
        .frac_en (frac_en),
        .word    (word)
    );

endmodule
