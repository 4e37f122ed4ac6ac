// -----------------------------------------------------------------------------
// bias_beta_rnm.sv    bias start-up and window reference ladder
// -----------------------------------------------------------------------------
`timescale 1ns / 1fs

module bias_beta_rnm
    import quiltra_params::*;
(
    input  logic en,
    output logic ready,
    output real  vmid,
    output real  vwin_lo,
    output real  vwin_hi
);

    initial ready = 1'b0;

    // Start-up after en, off at once
    always @(en) begin
        if (!en)
            ready = 1'b0;
        else begin
            #(BIAS_START_NS);
            if (en)
                ready = 1'b1;
        end
    end

    // Ladder on vdda
    always @* begin
        vmid    = ready ? MID_SHARE * VDDA : 0.0;
        vwin_lo = ready ? WIN_LO_SHARE * VDDA : 0.0;
        vwin_hi = ready ? WIN_HI_SHARE * VDDA : 0.0;
    end

endmodule
