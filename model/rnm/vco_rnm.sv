// -----------------------------------------------------------------------------
// vco_rnm.sv    ring oscillator, frequency per band against vctrl
// -----------------------------------------------------------------------------
`timescale 1ns / 1fs

module vco_rnm
    import quiltra_params::*;
(
    input  real        vctrl,
    input  logic [3:0] band,
    input  logic       en,
    input  logic       bias_ready,
    input  real        temp_c,
    output logic       osc,
    output real        freq
);

    real v0, v2, f0, f2, slope_lo, slope_hi, c0, c1, c2, scale;

    // Curve of the band in use
    // A parabola through the three fitted points inside the window, and its
    // end slopes outside, so the curve stays monotonic beyond the window. The
    // coefficients are worked out once per band, because the edge loop below
    // is the model's busiest path, and again when the oscillator starts,
    // because Icarus may hold the package's reals at 0 in processes run at
    // time 0.
    task coefficients;
        real v1, f1;
        v0 = WIN_LO_SHARE * VDDA;
        v1 = MID_SHARE * VDDA;
        v2 = WIN_HI_SHARE * VDDA;
        f0 = vco_f(band, 0);
        f1 = vco_f(band, 1);
        f2 = vco_f(band, 2);
        c2 = f0 / ((v0 - v1) * (v0 - v2)) + f1 / ((v1 - v0) * (v1 - v2)) + f2 / ((v2 - v0) * (v2 - v1));
        c1 = (f1 - f0) / (v1 - v0) - c2 * (v0 + v1);
        c0 = f0 - (c1 + c2 * v0) * v0;
        slope_lo = c1 + 2.0 * c2 * v0;
        slope_hi = c1 + 2.0 * c2 * v2;
        scale = 1.0 + VCO_TC * (temp_c - TEMP_FIT);
    endtask

    always @(band or temp_c)
        coefficients();

    function automatic real frequency(input real v);
        real f;
        if (v < v0)
            f = f0 + slope_lo * (v - v0);
        else if (v > v2)
            f = f2 + slope_hi * (v - v2);
        else
            f = c0 + (c1 + c2 * v) * v;
        f = f * scale;
        frequency = (f < VCO_F_MIN) ? VCO_F_MIN : f;
    endfunction

    initial begin
        osc  = 1'b0;
        freq = 0.0;
    end

    // Edges
    // Each half period is taken from vctrl at the edge that starts it.
    always begin
        wait (en && bias_ready);
        #(VCO_START_NS);
        coefficients();
        while (en && bias_ready) begin
            freq = frequency(vctrl);
            #(0.5e9 / freq) osc = ~osc;
        end
        osc  = 1'b0;
        freq = 0.0;
    end

endmodule
