// -----------------------------------------------------------------------------
// quiltra_model_tb.sv    cold start, reference loss and relock of the model
// -----------------------------------------------------------------------------
`timescale 1ns / 1fs

module quiltra_model_tb;

    localparam real T_REF = 10.0;

    logic        ref_in, por_n, reg_wr, pad, locked, ref_lost, calfail;
    logic [3:0]  reg_addr;
    logic [15:0] reg_wdata, reg_rdata;
    real         temp_c;
    int          violations;

    int  nint, frac, pump_code, ripple_cycles;
    real lock_timeout_us, hold_after_lock_us, outage_us, relock_timeout_us, window_ns, holdover_us;
    real after_relock_us, ripple_after_us, ripple_step_ns;
    real ramp_us, temp_from, temp_to, ramp_step_c, dwell_us;
    logic ramping = 1'b0;
    logic outage;
    real  t_missing, t_return;
    logic holdover_on;

    quiltra_top_rnm u_top (
        .ref_in    (ref_in),
        .por_n     (por_n),
        .reg_wr    (reg_wr),
        .reg_addr  (reg_addr),
        .reg_wdata (reg_wdata),
        .reg_rdata (reg_rdata),
        .temp_c    (temp_c),
        .pad       (pad),
        .locked    (locked),
        .ref_lost  (ref_lost),
        .calfail   (calfail),
        .violations(violations)
    );

    // Reference on a fixed grid, held low through an outage
    initial begin
        ref_in = 1'b0;
        #(T_REF / 2);
        forever begin
            if (!outage) ref_in = 1'b1;
            #(T_REF / 2) ref_in = 1'b0;
            #(T_REF / 2);
        end
    end

    task automatic write_register(input logic [3:0] address, input logic [15:0] data);
        @(negedge ref_in);
        reg_addr  = address;
        reg_wdata = data;
        reg_wr    = 1'b1;
        @(negedge ref_in);
        reg_wr    = 1'b0;
    endtask

    // Holdover windows of the oscillator frequency
    int   window_edges;
    real  window_start, window_first, window_last;
    always @(posedge u_top.u_core.u_vco.osc) begin
        if (holdover_on) begin
            if ($realtime >= window_start + window_ns) begin
                if (window_edges > 1)
                    $display("window %.6f %.9e", window_start,
                             (window_edges - 1) / ((window_last - window_first) * 1.0e-9));
                else
                    $display("window %.6f 0", window_start);
                window_start = window_start + window_ns;
                window_edges = 0;
                if ($realtime >= t_missing + holdover_us * 1000.0)
                    holdover_on = 1'b0;
            end
            if (window_edges == 0) window_first = $realtime;
            window_last = $realtime;
            window_edges++;
        end
    end

    // Band and pump code as the logic loads them for acquisition
    logic loaded = 1'b0;
    always @(u_top.u_ctrl.state)
        if (u_top.u_ctrl.state == 4'd5 && !loaded) begin
            loaded = 1'b1;
            $display("acquire %.6f band %0d trim %0d", $realtime, u_top.band, u_top.trim);
        end

    // Lock drops and searches while the temperature ramps
    always @(negedge locked) if (ramping) $display("drop %.6f", $realtime);
    always @(u_top.u_ctrl.state) if (ramping && u_top.u_ctrl.state == 4'd2) $display("search %.6f", $realtime);

    always @(posedge ref_lost) $display("ref_lost %.6f", $realtime);
    always @(posedge calfail)  $display("calfail %.6f", $realtime);
    always @(posedge u_top.u_ctrl.hold_preset) $display("preset %.6f", $realtime);

    // Edges from the return on, for the output's phase error
    logic recording = 1'b0;
    always @(posedge ref_in) if (recording) $display("ref %.6f", $realtime);
    always @(posedge u_top.u_core.div_out) if (recording) $display("div %.6f", $realtime);
    always @(posedge u_top.u_core.u_vco.osc) if (recording) $display("osc %.6f", $realtime);

    // vctrl on a fine grid over whole reference cycles in lock
    // The filter's outputs move only at oscillator edges, so the samples
    // take its exact solution between them.
    task automatic record_ripple;
        int samples;
        samples = $rtoi(T_REF / ripple_step_ns + 0.5) * ripple_cycles;
        @(posedge ref_in);
        for (int k = 0; k <= samples; k++) begin
            $display("ripple %.6f %.9e", $realtime, u_top.u_core.u_lf.vctrl_at($realtime * 1.0e-9));
            if (k < samples) #(ripple_step_ns);
        end
    endtask

    // Temperature ramp in equal steps
    task automatic ramp(input real from, input real to);
        int steps;
        steps = $rtoi($ceil($abs(to - from) / ramp_step_c));
        for (int k = 1; k <= steps; k++) begin
            #(ramp_us * 1000.0 / steps);
            temp_c = from + (to - from) * k / steps;
        end
    endtask

    // Outage in the middle of the ramp, with its holdover windows
    task automatic ramp_outage;
        #(0.5 * ramp_us * 1000.0);
        @(negedge ref_in);
        outage = 1'b1;
        t_missing = $realtime + T_REF / 2;
        $display("missing %.6f", t_missing);
        #(T_REF / 2 - 0.001);
        window_start = t_missing;
        holdover_on = 1'b1;
        #(($ceil(outage_us * 1000.0 / T_REF) - 0.5) * T_REF);
        outage = 1'b0;
        t_return = $realtime + T_REF / 2;
        $display("return %.6f", t_return);
        #(T_REF);
        fork
            wait (locked);
            #(relock_timeout_us * 1000.0);
        join_any
        disable fork;
        if (locked)
            $display("relocked %.6f", $realtime);
        else
            $display("relock_timeout %.6f", $realtime);
    endtask

    // State of the loop at the far end of a ramp
    task automatic far_end;
        $display("far %.6f temp %.3f band %0d trim %0d vctrl %.9e gain %.9e trk %.9e locked %0d state %0d",
                 $realtime, temp_c, u_top.band, u_top.trim, u_top.u_core.vctrl, u_top.u_core.gain,
                 u_top.u_core.trk, locked, u_top.u_ctrl.state);
    endtask

    initial begin
        if (!$value$plusargs("nint=%d", nint)) nint = 10;
        if (!$value$plusargs("frac=%d", frac)) frac = 0;
        if (!$value$plusargs("temp=%f", temp_c)) temp_c = 25.0;
        if (!$value$plusargs("lock_timeout_us=%f", lock_timeout_us)) lock_timeout_us = 60.0;
        if (!$value$plusargs("hold_after_lock_us=%f", hold_after_lock_us)) hold_after_lock_us = 2.0;
        if (!$value$plusargs("outage_us=%f", outage_us)) outage_us = 0.0;
        if (!$value$plusargs("relock_timeout_us=%f", relock_timeout_us)) relock_timeout_us = 40.0;
        if (!$value$plusargs("window_ns=%f", window_ns)) window_ns = 100.0;
        if (!$value$plusargs("holdover_us=%f", holdover_us)) holdover_us = 10.0;
        if (!$value$plusargs("after_relock_us=%f", after_relock_us)) after_relock_us = 0.2;
        if (!$value$plusargs("pump_code=%d", pump_code)) pump_code = -1;
        if (!$value$plusargs("ripple_cycles=%d", ripple_cycles)) ripple_cycles = 0;
        if (!$value$plusargs("ripple_after_us=%f", ripple_after_us)) ripple_after_us = 3.0;
        if (!$value$plusargs("ripple_step_ns=%f", ripple_step_ns)) ripple_step_ns = 0.1;
        if (!$value$plusargs("ramp_us=%f", ramp_us)) ramp_us = 0.0;
        if (!$value$plusargs("temp_to=%f", temp_to)) temp_to = temp_c;
        if (!$value$plusargs("ramp_step_c=%f", ramp_step_c)) ramp_step_c = 0.25;
        if (!$value$plusargs("dwell_us=%f", dwell_us)) dwell_us = 10.0;
        temp_from = temp_c;
        outage = 1'b0;
        holdover_on = 1'b0;
        reg_wr = 1'b0;
        reg_addr = '0;
        reg_wdata = '0;
        window_edges = 0;

        // Cold start
        por_n = 1'b0;
        #(3.0 * T_REF + 1.0);
        por_n = 1'b1;
        $display("por %.6f", $realtime);
        repeat (4) @(posedge ref_in);
        write_register(4'h1, 16'(nint));
        write_register(4'h2, 16'(frac));
        write_register(4'h0, (frac != 0) ? 16'h0009 : 16'h0008);
        if (pump_code >= 0)
            write_register(4'h6, 16'h0010 | 16'(pump_code));
        write_register(4'h3, 16'h0001);

        fork
            wait (locked);
            #(lock_timeout_us * 1000.0);
        join_any
        disable fork;
        if (!locked) begin
            $display("timeout %.6f", $realtime);
            $display("violations %0d", violations);
            $finish;
        end
        $display("locked %.6f band %0d trim %0d", $realtime, u_top.band, u_top.trim);

        // Ripple in lock
        if (ripple_cycles > 0) begin
            #(ripple_after_us * 1000.0);
            record_ripple();
        end

        // Temperature ramp out and back, with an outage in the first half
        if (ramp_us > 0.0) begin
            #(hold_after_lock_us * 1000.0);
            ramping = 1'b1;
            fork
                ramp(temp_from, temp_to);
                if (outage_us > 0.0) ramp_outage();
            join
            far_end();
            #(dwell_us * 1000.0);
            ramp(temp_to, temp_from);
            far_end();
            ramping = 1'b0;

        // Reference loss
        end else if (outage_us > 0.0) begin
            #(hold_after_lock_us * 1000.0);
            @(negedge ref_in);
            outage = 1'b1;
            t_missing = $realtime + T_REF / 2;
            $display("missing %.6f", t_missing);
            #(T_REF / 2 - 0.001);
            window_start = t_missing;
            holdover_on = 1'b1;
            #(($ceil(outage_us * 1000.0 / T_REF) - 0.5) * T_REF);
            outage = 1'b0;
            recording = 1'b1;
            t_return = $realtime + T_REF / 2;
            $display("return %.6f", t_return);
            #(T_REF);
            fork
                wait (locked);
                #(relock_timeout_us * 1000.0);
            join_any
            disable fork;
            if (locked) begin
                $display("relocked %.6f", $realtime);
                #(after_relock_us * 1000.0);
            end else
                $display("relock_timeout %.6f", $realtime);
        end else
            #(200.0);

        $display("violations %0d", violations);
        $display("done");
        $finish;
    end

endmodule
