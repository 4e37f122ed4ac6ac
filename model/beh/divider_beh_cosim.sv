// -----------------------------------------------------------------------------
// divider_beh_cosim.sv    behavioural divider around the modulator RTL
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

// Icarus serves one d_cosim instance per ngspice run, so the behavioural
// divider shares its instance with the modulator.
module divider_beh_cosim #(
    parameter logic [3:0] NINT = 4'd11
) (
    input  logic [3:0] ctrl,
    output logic [5:0] outputs
);

    logic [3:0]  nint;
    logic [15:0] frac;
    logic        frac_en;
    logic [4:0]  word;
    logic [4:0]  count;
    logic [4:0]  modulus;

    initial begin
        nint    = NINT;
        frac    = 16'hF000;
        frac_en = 1'b1;
        count   = 5'd0;
        modulus = {1'b0, NINT};
        void'($value$plusargs("nint=%d", nint));
        void'($value$plusargs("frac=%d", frac));
        void'($value$plusargs("frac_en=%d", frac_en));
    end

    // d_cosim lists vector bits MSB first: [rst_n div_rst_n clk_ref osc]
    quiltra_mod #(
        .RESET_WORD ({1'b0, NINT})
    ) u_mod (
        .clk_ref (ctrl[1]),
        .rst_n   (ctrl[3]),
        .nint    (nint),
        .frac    (frac),
        .frac_en (frac_en),
        .word    (word)
    );

    // Load at end of count, held at the start of a full count in reset
    always_ff @(posedge ctrl[0] or negedge ctrl[2]) begin
        if (!ctrl[2]) begin
            count   <= 5'd0;
            modulus <= {1'b0, NINT};
        end else if (count >= modulus - 5'd1) begin
            count   <= 5'd0;
            modulus <= (word < 5'd5) ? 5'd5 : (word > 5'd16) ? 5'd16 : word;
        end else begin
            count <= count + 5'd1;
        end
    end

    assign outputs = {count < 5'd2, word};

endmodule
