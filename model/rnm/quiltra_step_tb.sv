// -----------------------------------------------------------------------------
// quiltra_step_tb.sv    model started in lock, with a divider phase step
// -----------------------------------------------------------------------------
`timescale 1ns / 1fs

module quiltra_step_tb;

    localparam real T_REF = 10.0;

    logic       ref_in, pad, div_out, vlo, vhi, miss, closed;
    logic       rst_n, div_rst_n, freeze, mod_rst_n;
    logic [3:0] band, trim;
    logic [4:0] word;
    int         nint, frac, band_code, trim_code, cycles;
    real        vctrl, step_ns, first_div, next_div, period;

    quiltra_core_rnm u_core (
        .ref_in    (ref_in),
        .pad       (pad),
        .div_out   (div_out),
        .vlo       (vlo),
        .vhi       (vhi),
        .miss      (miss),
        .closed    (closed),
        .en        (1'b1),
        .arm       (1'b0),
        .freeze    (freeze),
        .psel0     (1'b0),
        .psel1     (1'b0),
        .gate_en   (1'b0),
        .rst_n     (rst_n),
        .div_rst_n (div_rst_n),
        .bypass    (1'b0),
        .band0     (band[0]), .band1 (band[1]), .band2 (band[2]), .band3 (band[3]),
        .trim0     (trim[0]), .trim1 (trim[1]), .trim2 (trim[2]), .trim3 (trim[3]),
        .w0        (word[0]), .w1 (word[1]), .w2 (word[2]), .w3 (word[3]), .w4 (word[4]),
        .trk_centre(1'b1),
        .trk_hold  (1'b1),
        .temp_c    (quiltra_params::TEMP_FIT)
    );

    quiltra_mod u_mod (
        .clk_ref (ref_in),
        .rst_n   (mod_rst_n),
        .nint    (4'(nint)),
        .frac    (16'(frac)),
        .frac_en (frac != 0),
        .word    (word)
    );

    // Reference from a given first edge
    // Disabling the block restarts it on the new first edge.
    real reference_first = 5.0;
    always begin : reference
        #(reference_first - $realtime);
        forever begin
            ref_in = 1'b1;
            #(T_REF / 2) ref_in = 1'b0;
            #(T_REF / 2);
        end
    end

    logic recording;
    int   reference_edges;
    always @(posedge ref_in)
        if (recording) begin
            $display("ref %.9f", $realtime);
            reference_edges++;
        end
    always @(posedge div_out)
        if (recording) $display("div %.9f", $realtime);

    initial begin
        if (!$value$plusargs("nint=%d", nint)) nint = 11;
        if (!$value$plusargs("frac=%d", frac)) frac = 0;
        if (!$value$plusargs("band=%d", band_code)) band_code = 8;
        if (!$value$plusargs("trim=%d", trim_code)) trim_code = 6;
        if (!$value$plusargs("vctrl=%f", vctrl)) vctrl = 1.0;
        if (!$value$plusargs("step_ns=%f", step_ns)) step_ns = 0.0;
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 10;
        band = 4'(band_code);
        trim = 4'(trim_code);
        rst_n = 1'b0;
        div_rst_n = 1'b0;
        freeze = 1'b1;
        mod_rst_n = 1'b0;
        recording = 1'b0;
        reference_edges = 0;
        ref_in = 1'b0;
        #1 u_core.u_lf.set_state(vctrl);
        #50 mod_rst_n = 1'b1;

        // Divider released once the oscillator runs
        wait (u_core.u_vco.freq > 0.0);
        #100;
        @(negedge ref_in);
        u_core.u_lf.set_state(vctrl);
        #1 div_rst_n = 1'b1;
        @(posedge div_out);
        first_div = $realtime;

        // Next divider edge after this one's modulus, then the reference on it
        period = 1.0e9 / u_core.u_vco.freq;
        next_div = first_div + u_core.u_div.modulus * period;
        reference_first = next_div - step_ns;
        disable reference;
        ref_in = 1'b0;
        #0.001;
        rst_n = 1'b1;
        freeze = 1'b0;
        recording = 1'b1;

        wait (reference_edges == cycles + 1);
        #(T_REF / 2);
        $finish;
    end

endmodule
