// -----------------------------------------------------------------------------
// params_design.svh    design values of the real-number model
// -----------------------------------------------------------------------------
// A fit at a corner writes a file of the same package under its run folder,
// which is compiled in place of this one.

package quiltra_params;

    // Supply and references
    localparam real VDDA          = 1.80;       // V
    localparam real WIN_LO_SHARE  = 0.444;      // of vdda
    localparam real MID_SHARE     = 0.569;
    localparam real WIN_HI_SHARE  = 0.694;
    localparam real TEMP_FIT      = 25.0;       // degC at which the curves hold

    // Bias
    localparam real BIAS_START_NS = 400.0;      // en to settled references

    // Oscillator
    localparam real VCO_START_NS  = 5.0;        // en and bias to first edge
    localparam real VCO_TC        = -1.0e-3;    // fractional frequency per degC
    localparam real VCO_F_MIN     = 50.0e6;     // floor of the extrapolated curve

    // frequency at vwin_lo, vmid and vwin_hi of band b, Hz
    function automatic real vco_f(input int b, input int point);
        real f_mid;
        f_mid = 1.45e9 / (1.0 + 0.045 * b);
        case (point)
            0:       vco_f = f_mid * (1.0 - 0.6 * 0.225);
            1:       vco_f = f_mid;
            default: vco_f = f_mid * (1.0 + 0.6 * 0.225);
        endcase
    endfunction

    // Phase detector
    localparam real PFD_RESET_NS  = 0.25;       // both outputs high before reset
    localparam int  PFD_MISS_EDGES = 4;         // osc edges of UP or DN that raise miss

    // Pump, code c gives (c + 1) * 5 uA
    function automatic real cp_i_up(input int code);
        cp_i_up = (code + 1) * 5.0e-6;
    endfunction
    function automatic real cp_i_dn(input int code);
        cp_i_dn = (code + 1) * 5.0e-6;
    endfunction
    localparam real CP_LEAK       = 0.0;        // A into vctrl_cp, switches off
    localparam real CP_LEAK_DOUBLE = 10.0;      // degC per doubling of leakage
    localparam real PRESET_G      = 1.0e-3;     // S, buffer output conductance
    localparam real PRESET_OFFSET = 0.0;        // V, buffer output less its reference

    // Loop filter
    localparam real LF_R1         = 6.0e3;
    localparam real LF_C1         = 120.0e-12;
    localparam real LF_C2         = 3.0e-12;
    localparam real LF_R3         = 8.0e3;
    localparam real LF_C3         = 0.8e-12;

    // Divider
    localparam real DIV_F_MAX     = 2.4e9;      // highest working input frequency, Hz
    localparam real DIV_DELAY_NS  = 0.4;        // osc edge to div_out

    // Output path
    localparam real OUT_DELAY_NS  = 0.3;        // gate, mux and driver
    localparam real PULSE_MIN     = 0.40;       // shortest pad pulse, share of a period

endpackage
