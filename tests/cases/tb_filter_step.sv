// -----------------------------------------------------------------------------
// tb_filter_step.sv    loop filter driven by a current step, then a preset
// -----------------------------------------------------------------------------
`timescale 1ns / 1fs

module tb_filter_step;
    import quiltra_params::*;

    real  i_in, g_in, v_in, vctrl_cp, vctrl;
    logic sample;

    loop_filter_rnm u_lf (
        .i_in (i_in), .g_in (g_in), .v_in (v_in), .sample (sample),
        .vctrl_cp (vctrl_cp), .vctrl (vctrl)
    );

    initial begin
        sample = 1'b0;
        i_in = 0.0;
        g_in = 0.0;
        v_in = 0.0;
        #1;
        u_lf.set_state(1.0);

        // 10 uA from 1 ns, read at fixed times
        i_in = 10.0e-6;
        for (int k = 1; k <= 6; k++) begin
            #(k * 5.0);
            sample = 1'b1;
            #0 $display("step %.6e %.9f %.9f %.9f", $realtime * 1e-9, vctrl_cp, vctrl, u_lf.zero_node());
            sample = 1'b0;
        end
        #1000.0;
        sample = 1'b1;
        #0 $display("step %.6e %.9f %.9f %.9f", $realtime * 1e-9, vctrl_cp, vctrl, u_lf.zero_node());
        sample = 1'b0;

        // Preset buffer towards 0.8 V with the pump off
        i_in = 0.0;
        g_in = PRESET_G;
        v_in = 0.8;
        for (int k = 1; k <= 4; k++) begin
            #(k * 200.0);
            sample = 1'b1;
            #0 $display("preset %.6e %.9f %.9f %.9f", $realtime * 1e-9, vctrl_cp, vctrl, u_lf.zero_node());
            sample = 1'b0;
        end
        $finish;
    end
endmodule
