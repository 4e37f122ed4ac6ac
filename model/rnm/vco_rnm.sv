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
    input  real        gain,
    output logic       osc,
    output real        freq
);

    real v0, v2, f0, f2, slope_lo, slope_hi, c0, c1, c2;

    // Fitted point of a band at a temperature
    // Linear in temperature from the fit to the end of the range on that
    // side. Beyond the fit's own side, where the fit is itself an end, the
    // other side's slope is taken.
    function automatic real point_at(input int b, input int point, input real t);
        real fitted, slope;
        fitted = vco_f(b, point);
        if ((t < TEMP_FIT && TEMP_FIT > TEMP_COLD) || TEMP_HOT <= TEMP_FIT)
            slope = (fitted - vco_f_cold(b, point)) / (TEMP_FIT - TEMP_COLD);
        else
            slope = (vco_f_hot(b, point) - fitted) / (TEMP_HOT - TEMP_FIT);
        point_at = fitted + slope * (t - TEMP_FIT);
    endfunction

    // Curve of the band in use at the die's temperature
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
        f0 = point_at(band, 0, temp_c);
        f1 = point_at(band, 1, temp_c);
        f2 = point_at(band, 2, temp_c);
        c2 = f0 / ((v0 - v1) * (v0 - v2)) + f1 / ((v1 - v0) * (v1 - v2)) + f2 / ((v2 - v0) * (v2 - v1));
        c1 = (f1 - f0) / (v1 - v0) - c2 * (v0 + v1);
        c0 = f0 - (c1 + c2 * v0) * v0;
        slope_lo = c1 + 2.0 * c2 * v0;
        slope_hi = c1 + 2.0 * c2 * v2;
    endtask

    always @(band or temp_c)
        coefficients();

    // The tracking gain scales the tail current, and the frequency with it.
    // This is the fitted curve at g (Ifl + v / R1) for the floor current
    // that makes the band's frequency proportional to its current at vmid,
    // so Kv/f there does not move with g.
    function automatic real frequency(input real v);
        real f;
        if (v < v0)
            f = f0 + slope_lo * (v - v0);
        else if (v > v2)
            f = f2 + slope_hi * (v - v2);
        else
            f = c0 + (c1 + c2 * v) * v;
        f = f * gain;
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
