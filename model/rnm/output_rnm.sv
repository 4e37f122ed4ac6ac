// -----------------------------------------------------------------------------
// output_rnm.sv    converter, clock gate, bypass mux and pad driver
// -----------------------------------------------------------------------------
`timescale 1ns / 1fs

module output_rnm
    import quiltra_params::*;
(
    input  logic osc,
    input  logic ref_in,
    input  logic gate_en,
    input  logic rst_n,
    input  logic bypass,
    output logic pad,
    output logic closed,
    output logic sel,
    output int   short_pulses,
    output real  min_pulse_share
);

    logic enable_1, enable_2, enable_latch, gclk, mux;
    real  osc_period, ref_period, last_osc, last_ref, last_pad, width, period;

    initial begin
        enable_1 = 1'b0;
        enable_2 = 1'b0;
        enable_latch = 1'b0;
        sel = 1'b0;
        pad = 1'b0;
        short_pulses = 0;
        min_pulse_share = 1.0;
        osc_period = 0.0;
        ref_period = 0.0;
        last_osc = -1.0;
        last_ref = -1.0;
        last_pad = -1.0;
    end

    // Gate
    // Two flops on the rising edge, then a latch open while osc is low, so
    // the gated clock starts and stops on whole pulses.
    always @(posedge osc or negedge rst_n) begin
        if (!rst_n) begin
            enable_1 <= 1'b0;
            enable_2 <= 1'b0;
        end else begin
            enable_1 <= gate_en;
            enable_2 <= enable_1;
        end
    end

    always @(osc or enable_2 or rst_n) begin
        if (!rst_n)
            enable_latch = 1'b0;
        else if (!osc)
            enable_latch = enable_2;
    end

    assign gclk   = osc & enable_latch;
    assign closed = !enable_latch;

    // Bypass select from a falling-edge reference flop
    always @(negedge ref_in) sel <= bypass;

    assign mux = sel ? ref_in : gclk;
    always @(mux) pad <= #(OUT_DELAY_NS) mux;

    // Pad pulse monitor
    always @(posedge osc) begin
        if (last_osc >= 0.0) osc_period = $realtime - last_osc;
        last_osc = $realtime;
    end

    always @(posedge ref_in) begin
        if (last_ref >= 0.0) ref_period = $realtime - last_ref;
        last_ref = $realtime;
    end

    // The share is divided out only for a new shortest pulse, because this
    // runs on every pad edge.
    always @(pad) begin
        width = $realtime - last_pad;
        period = sel ? ref_period : osc_period;
        if (last_pad >= 0.0 && period > 0.0) begin
            if (width < min_pulse_share * period) min_pulse_share = width / period;
            if (width < PULSE_MIN * period) short_pulses = short_pulses + 1;
        end
        last_pad = $realtime;
    end

endmodule
