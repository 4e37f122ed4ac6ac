// -----------------------------------------------------------------------------
// divider_rnm.sv    multi-modulus divider, modulus 5 to 16
// -----------------------------------------------------------------------------
`timescale 1ns / 1fs

module divider_rnm
    import quiltra_params::*;
(
    input  logic       osc,
    input  logic [4:0] word,
    input  logic       rst_n,
    output logic       div_out
);

    int   count;
    int   modulus;
    int   dropped;
    real  last_edge;

    // Retiming register clamps a torn word
    function automatic int clamp(input logic [4:0] w);
        if ($isunknown(w) || w < 5)
            clamp = 5;
        else if (w > 16)
            clamp = 16;
        else
            clamp = w;
    endfunction

    initial begin
        div_out = 1'b0;
        count = 0;
        modulus = 10;
        dropped = 0;
        last_edge = -1.0;
    end

    // Count
    // An edge closer than 1/DIV_F_MAX to the last one is not counted, so the
    // divider runs slow above its highest working frequency as the cells do.
    always @(posedge osc or negedge rst_n) begin
        if (!rst_n) begin
            count = 0;
            modulus = clamp(word);
            div_out <= 1'b0;
            last_edge = -1.0;
        end else if (last_edge >= 0.0 && ($realtime - last_edge) * 1.0e-9 * DIV_F_MAX < 1.0) begin
            dropped = dropped + 1;
            last_edge = $realtime;
        end else begin
            last_edge = $realtime;
            count = count + 1;
            if (count == modulus) begin
                count = 0;
                modulus = clamp(word);
                div_out <= #(DIV_DELAY_NS) 1'b1;
            end else if (count == modulus / 2)
                div_out <= #(DIV_DELAY_NS) 1'b0;
        end
    end

endmodule
