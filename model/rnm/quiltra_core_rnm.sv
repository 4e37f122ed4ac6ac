// -----------------------------------------------------------------------------
// quiltra_core_rnm.sv    analog core of the synthesiser, real-number model
// -----------------------------------------------------------------------------
`timescale 1ns / 1fs

module quiltra_core_rnm (
    input  logic ref_in,
    output logic pad,
    output logic div_out,
    output logic vlo,
    output logic vhi,
    output logic miss,
    output logic closed,
    input  logic en,
    input  logic arm,
    input  logic freeze,
    input  logic psel0,
    input  logic psel1,
    input  logic gate_en,
    input  logic rst_n,
    input  logic div_rst_n,
    input  logic bypass,
    input  logic band0, band1, band2, band3,
    input  logic trim0, trim1, trim2, trim3,
    input  logic w0, w1, w2, w3, w4,
    input  logic trk_centre,
    input  logic trk_hold,
    input  real  temp_c
);

    logic bias_ready, osc, up, dn, sel;
    real  vmid, vwin_lo, vwin_hi;
    real  i_pump, g_preset, v_preset, vctrl_cp, vctrl, freq, trk, gain;
    int   short_pulses;
    real  min_pulse_share;

    // Bias and references
    bias_beta_rnm u_bias (
        .en      (en),
        .ready   (bias_ready),
        .vmid    (vmid),
        .vwin_lo (vwin_lo),
        .vwin_hi (vwin_hi)
    );

    // Phase detector, pump and filter
    pfd_rnm u_pfd (
        .ref_in (ref_in),
        .div    (div_out),
        .arm    (arm),
        .osc    (osc),
        .rst_n  (rst_n),
        .up     (up),
        .dn     (dn),
        .miss   (miss)
    );

    cp_rnm u_cp (
        .up       (up),
        .dn       (dn),
        .miss     (miss),
        .freeze   (freeze),
        .psel0    (psel0),
        .psel1    (psel1),
        .trim     ({trim3, trim2, trim1, trim0}),
        .vmid     (vmid),
        .vwin_lo  (vwin_lo),
        .vwin_hi  (vwin_hi),
        .vctrl_cp (vctrl_cp),
        .temp_c   (temp_c),
        .i_out    (i_pump),
        .g_out    (g_preset),
        .v_out    (v_preset),
        .vlo      (vlo),
        .vhi      (vhi)
    );

    loop_filter_rnm u_lf (
        .i_in     (i_pump),
        .g_in     (g_preset),
        .v_in     (v_preset),
        .sample   (osc),
        .vctrl_cp (vctrl_cp),
        .vctrl    (vctrl)
    );

    // Tracking, oscillator and divider
    track_rnm u_trk (
        .vctrl  (vctrl),
        .vmid   (vmid),
        .centre (trk_centre),
        .hold   (trk_hold),
        .trk    (trk),
        .gain   (gain)
    );

    vco_rnm u_vco (
        .vctrl      (vctrl),
        .band       ({band3, band2, band1, band0}),
        .en         (en),
        .bias_ready (bias_ready),
        .temp_c     (temp_c),
        .gain       (gain),
        .osc        (osc),
        .freq       (freq)
    );

    divider_rnm u_div (
        .osc     (osc),
        .word    ({w4, w3, w2, w1, w0}),
        .rst_n   (div_rst_n),
        .div_out (div_out)
    );

    // Output path
    output_rnm u_out (
        .osc             (osc),
        .ref_in          (ref_in),
        .gate_en         (gate_en),
        .rst_n           (rst_n),
        .bypass          (bypass),
        .pad             (pad),
        .closed          (closed),
        .sel             (sel),
        .short_pulses    (short_pulses),
        .min_pulse_share (min_pulse_share)
    );

endmodule
