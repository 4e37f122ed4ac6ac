// -----------------------------------------------------------------------------
// tb_trk_gain.sv    tracking gain of the parameter package over trk
// -----------------------------------------------------------------------------
`timescale 1ns / 1fs

module tb_trk_gain;
    import quiltra_params::*;

    real trk;

    initial begin
        #(1.0);
        for (int k = 0; k <= 180; k++) begin
            trk = 0.01 * k;
            $display("gain %.9f %.12f", trk, trk_gain(trk, MID_SHARE * VDDA));
        end
        $finish;
    end

endmodule
