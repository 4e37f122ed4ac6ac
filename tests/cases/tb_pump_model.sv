// -----------------------------------------------------------------------------
// tb_pump_model.sv    pump model near the rails and over one comparison
// -----------------------------------------------------------------------------
`timescale 1ns / 1fs

module tb_pump_model;
    import quiltra_params::*;

    logic       up, dn;
    logic [3:0] trim;
    real        vctrl_cp, temp_c, middle, low, high, i_out, g_out, v_out, charge, last_time, last_current;
    logic       vlo, vhi;
    real        up_points [0:4] = '{1.0242, 1.6, 1.7, 1.8, 1.9};
    real        down_points [0:4] = '{1.0242, 0.2, 0.1, 0.0, -0.1};

    cp_rnm u_cp (
        .up (up), .dn (dn), .miss (1'b0), .freeze (1'b0), .psel0 (1'b0), .psel1 (1'b0), .trim (trim),
        .vmid (middle), .vwin_lo (low), .vwin_hi (high),
        .vctrl_cp (vctrl_cp), .temp_c (temp_c), .i_out (i_out), .g_out (g_out), .v_out (v_out),
        .vlo (vlo), .vhi (vhi)
    );

    // Charge into vctrl_cp
    always @(i_out) begin
        charge = charge + last_current * ($realtime - last_time) * 1.0e-9;
        last_time = $realtime;
        last_current = i_out;
    end

    initial begin
        temp_c = TEMP_FIT;
        charge = 0.0;
        last_time = 0.0;
        last_current = 0.0;
        up = 1'b0;
        dn = 1'b0;
        trim = 4'd3;
        // Icarus reads the package's reals as 0 at time 0 when a port
        // expression holds them, so the references are variables
        middle = MID_SHARE * VDDA;
        low = WIN_LO_SHARE * VDDA;
        high = WIN_HI_SHARE * VDDA;
        vctrl_cp = middle;
        #1 $display("rest %.6e", i_out);

        // Up and down alone at points towards their rails
        up = 1'b1;
        for (int k = 0; k < 5; k++) begin
            vctrl_cp = up_points[k];
            #1 $display("up %.4f %.6e", vctrl_cp, i_out);
        end
        up = 1'b0;
        dn = 1'b1;
        for (int k = 0; k < 5; k++) begin
            vctrl_cp = down_points[k];
            #1 $display("dn %.4f %.6e", vctrl_cp, i_out);
        end
        dn = 1'b0;
        vctrl_cp = middle;

        // One comparison with both edges together
        #10;
        charge = 0.0;
        last_time = $realtime;
        up = 1'b1;
        dn = 1'b1;
        #(PFD_RESET_NS);
        up = 1'b0;
        dn = 1'b0;
        #5;
        charge = charge + last_current * ($realtime - last_time) * 1.0e-9;
        last_time = $realtime;
        $display("comparison %.6e", charge - CP_LEAK * (5.0 + PFD_RESET_NS) * 1.0e-9);
        $finish;
    end

endmodule
