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

    // Curve of one band
    // A parabola through the three fitted points inside the window, and its
    // end slopes outside, so the curve stays monotonic beyond the window.
    function automatic real curve(input int b, input real v);
        real v0, v1, v2, f0, f1, f2, slope;
        v0 = WIN_LO_SHARE * VDDA;
        v1 = MID_SHARE * VDDA;
        v2 = WIN_HI_SHARE * VDDA;
        f0 = vco_f(b, 0);
        f1 = vco_f(b, 1);
        f2 = vco_f(b, 2);
        if (v < v0) begin
            slope = f0 * (2.0 * v0 - v1 - v2) / ((v0 - v1) * (v0 - v2))
                  + f1 * (v0 - v2) / ((v1 - v0) * (v1 - v2))
                  + f2 * (v0 - v1) / ((v2 - v0) * (v2 - v1));
            curve = f0 + slope * (v - v0);
        end else if (v > v2) begin
            slope = f0 * (v2 - v1) / ((v0 - v1) * (v0 - v2))
                  + f1 * (v2 - v0) / ((v1 - v0) * (v1 - v2))
                  + f2 * (2.0 * v2 - v0 - v1) / ((v2 - v0) * (v2 - v1));
            curve = f2 + slope * (v - v2);
        end else
            curve = f0 * (v - v1) * (v - v2) / ((v0 - v1) * (v0 - v2))
                  + f1 * (v - v0) * (v - v2) / ((v1 - v0) * (v1 - v2))
                  + f2 * (v - v0) * (v - v1) / ((v2 - v0) * (v2 - v1));
    endfunction

    function automatic real frequency(input int b, input real v, input real t);
        real f;
        f = curve(b, v) * (1.0 + VCO_TC * (t - TEMP_FIT));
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
        while (en && bias_ready) begin
            freq = frequency(band, vctrl, temp_c);
            #(0.5e9 / freq) osc = ~osc;
        end
        osc  = 1'b0;
        freq = 0.0;
    end

endmodule
