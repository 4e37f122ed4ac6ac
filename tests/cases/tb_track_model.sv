// -----------------------------------------------------------------------------
// tb_track_model.sv    tracking integrator and the oscillator's gain input
// -----------------------------------------------------------------------------
`timescale 1ns / 1fs

module tb_track_model;
    import quiltra_params::*;

    real  vctrl, vmid, trk, gain, temp_c, freq, gain_in;
    logic centre, hold, en, ready, osc;

    track_rnm u_trk (
        .vctrl (vctrl), .vmid (vmid), .centre (centre), .hold (hold), .trk (trk), .gain (gain)
    );

    vco_rnm u_vco (
        .vctrl (vctrl), .band (4'd5), .en (en), .bias_ready (ready), .temp_c (temp_c), .gain (gain_in),
        .osc (osc), .freq (freq)
    );

    task automatic show(input string name);
        $display("%s %.6f %.9e %.9e", name, $realtime, trk, gain);
    endtask

    initial begin
        vmid = MID_SHARE * VDDA;
        vctrl = vmid;
        centre = 1'b1;
        hold = 1'b0;
        temp_c = TEMP_FIT;
        gain_in = 1.0;
        en = 1'b0;
        ready = 1'b0;

        // Centred, then integrating 10 mV above vmid for 10 us
        #(100.0) show("centred");
        centre = 1'b0;
        vctrl = vmid + 0.01;
        #(10000.0) show("small");

        // Slewing 0.2 V above vmid, then held for 10 us
        vctrl = vmid + 0.2;
        #(10000.0) show("slew");
        hold = 1'b1;
        #(10000.0) show("held");

        // Against the upper limit, then centred again
        hold = 1'b0;
        vctrl = VDDA;
        #(300000.0) show("top");
        centre = 1'b1;
        #(100.0) show("again");

        // Against the lower limit, then centred again
        centre = 1'b0;
        vctrl = 0.0;
        #(300000.0) show("bottom");
        centre = 1'b1;
        #(100.0) show("recentred");

        // Oscillator at the fit temperature and vmid, at gain 1 and 1.2, and at the far ends
        vctrl = vmid;
        en = 1'b1;
        ready = 1'b1;
        #(100.0) $display("freq 1 %.9e", freq);
        gain_in = 1.2;
        #(10.0) $display("freq 1.2 %.9e", freq);
        gain_in = 1.0;
        temp_c = TEMP_COLD;
        #(10.0) $display("freq cold %.9e", freq);
        temp_c = TEMP_HOT;
        #(10.0) $display("freq hot %.9e", freq);
        temp_c = 0.5 * (TEMP_FIT + TEMP_HOT);
        #(10.0) $display("freq halfway %.9e", freq);
        $finish;
    end

endmodule
