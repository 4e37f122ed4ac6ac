// -----------------------------------------------------------------------------
// track_rnm.sv    slow tracking of the oscillator's tail current
// -----------------------------------------------------------------------------
`timescale 1ns / 1fs

module track_rnm
    import quiltra_params::*;
(
    input  real  vctrl,
    input  real  vmid,
    input  logic centre,
    input  logic hold,
    output real  trk,
    output real  gain
);

    real rate;

    initial begin
        trk  = MID_SHARE * VDDA;
        gain = 1.0;
    end

    // Integrator on its own time grid
    // Centring is taken as immediate, because the cell drives trk from the
    // vmid buffer well inside the search's preset settling. centre wins over
    // hold, and the droop acts whenever trk is not centred.
    always begin
        #(TRK_STEP_NS);
        if (centre && vmid > 0.0)
            trk = vmid;
        else begin
            rate = hold ? 0.0 : TRK_KT * (vctrl - vmid);
            if (rate > TRK_SLEW) rate = TRK_SLEW;
            if (rate < -TRK_SLEW) rate = -TRK_SLEW;
            trk = trk + (rate + TRK_DROOP) * TRK_STEP_NS * 1.0e-9;
            if (trk < TRK_MARGIN) trk = TRK_MARGIN;
            if (trk > VDDA - TRK_MARGIN) trk = VDDA - TRK_MARGIN;
        end
        gain = (vmid > 0.0) ? trk_gain(trk, vmid) : 1.0;
    end

endmodule
