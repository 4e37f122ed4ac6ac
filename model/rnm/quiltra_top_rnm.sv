// -----------------------------------------------------------------------------
// quiltra_top_rnm.sv    model core with the control logic and mode checks
// -----------------------------------------------------------------------------
`timescale 1ns / 1fs

module quiltra_top_rnm (
    input  logic        ref_in,
    input  logic        por_n,
    input  logic        reg_wr,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    input  real         temp_c,
    output logic        pad,
    output logic        locked,
    output logic        ref_lost,
    output logic        calfail,
    output int          violations
);

    localparam logic [3:0] S_SEARCH  = 4'd2;
    localparam logic [3:0] S_ACQUIRE = 4'd5;
    localparam logic [3:0] S_LOCKED  = 4'd6;

    logic       div_out, vlo, vhi, miss, closed;
    logic       en, rst_n, div_rst_n, arm, freeze, gate_en, bypass, trk_centre, trk_hold;
    logic [1:0] psel;
    logic [3:0] band, trim;
    logic [4:0] word;

    // Core
    quiltra_core_rnm u_core (
        .ref_in    (ref_in),
        .pad       (pad),
        .div_out   (div_out),
        .vlo       (vlo),
        .vhi       (vhi),
        .miss      (miss),
        .closed    (closed),
        .en        (en),
        .arm       (arm),
        .freeze    (freeze),
        .psel0     (psel[0]),
        .psel1     (psel[1]),
        .gate_en   (gate_en),
        .rst_n     (rst_n),
        .div_rst_n (div_rst_n),
        .bypass    (bypass),
        .band0     (band[0]), .band1 (band[1]), .band2 (band[2]), .band3 (band[3]),
        .trim0     (trim[0]), .trim1 (trim[1]), .trim2 (trim[2]), .trim3 (trim[3]),
        .w0        (word[0]), .w1 (word[1]), .w2 (word[2]), .w3 (word[3]), .w4 (word[4]),
        .trk_centre(trk_centre),
        .trk_hold  (trk_hold),
        .temp_c    (temp_c)
    );

    // Logic
    quiltra_ctrl u_ctrl (
        .clk_ref   (ref_in),
        .clk_div   (div_out),
        .por_n     (por_n),
        .reg_wr    (reg_wr),
        .reg_addr  (reg_addr),
        .reg_wdata (reg_wdata),
        .reg_rdata (reg_rdata),
        .miss      (miss),
        .vlo       (vlo),
        .vhi       (vhi),
        .closed    (closed),
        .en        (en),
        .rst_n     (rst_n),
        .div_rst_n (div_rst_n),
        .arm       (arm),
        .freeze    (freeze),
        .psel      (psel),
        .band      (band),
        .trim      (trim),
        .word      (word),
        .gate_en   (gate_en),
        .bypass    (bypass),
        .locked    (locked),
        .ref_lost  (ref_lost),
        .calfail   (calfail),
        .trk_centre(trk_centre),
        .trk_hold  (trk_hold)
    );

    // -------------------------------------------------------------------------
    // Checks on mode changes
    // -------------------------------------------------------------------------
    localparam logic [3:0] ADDR_MODE   = 4'h0;
    localparam logic [3:0] ADDR_NINT   = 4'h1;
    localparam logic [3:0] ADDR_FRAC   = 4'h2;
    localparam logic [3:0] ADDR_COMMIT = 4'h3;

    logic        cold, searched, change_seen, run_flagged;
    logic [1:0]  port_ready;
    logic        fractional_set, dither_set;
    logic [3:0]  nint_staged, nint_set;
    logic [15:0] frac_staged, frac_set;
    logic [19:0] ratio_set, ratio_last, ratio_run;
    logic        loop_closed;

    initial begin
        violations = 0;
        cold = 1'b1;
        searched = 1'b1;
        change_seen = 1'b0;
        run_flagged = 1'b0;
    end

    // Each check counts a violation and prints it as a plain line, because a
    // bench that prints an error line gives no figure and a fault would then
    // pass for a crash.

    // Shortest pad pulse
    always @(u_core.u_out.short_pulses)
        if (u_core.u_out.short_pulses > 0) begin
            violations++;
            $display("violation: pad pulse of %.3f of a period at %.3f ns", u_core.u_out.min_pulse_share, $realtime);
        end

    // Bypass moves only behind a closed gate
    always @(u_core.u_out.sel)
        if (!closed) begin
            violations++;
            $display("violation: bypass select changed with the gate open at %.3f ns", $realtime);
        end

    // Effective ratio from the register port
    // Nint and the fraction are staged and take effect on a valid commit, and
    // a mode write between integer and fractional takes effect at once. The
    // logic's own change flag is not used, so a write that it misses shows.
    // Writes in the two edges after power-on reset are lost in the logic's
    // reset synchroniser, and here as well.
    always @(posedge ref_in or negedge por_n) begin
        if (!por_n) begin
            port_ready     <= 2'b00;
            fractional_set <= 1'b0;
            dither_set     <= 1'b0;
            nint_staged    <= 4'd10;
            frac_staged    <= 16'h0000;
            nint_set       <= 4'd10;
            frac_set       <= 16'h0000;
        end else begin
            port_ready <= {port_ready[0], 1'b1};
            if (port_ready[1] && reg_wr)
                case (reg_addr)
                    ADDR_MODE: begin
                        fractional_set <= reg_wdata[0];
                        dither_set     <= reg_wdata[2];
                    end
                    ADDR_NINT: nint_staged <= reg_wdata[3:0];
                    ADDR_FRAC: frac_staged <= reg_wdata;
                    ADDR_COMMIT:
                        if (nint_staged >= 4'd8 && nint_staged <= 4'd12
                            && !(nint_staged == 4'd12 && frac_staged != 16'h0000)) begin
                            nint_set <= nint_staged;
                            frac_set <= frac_staged;
                        end
                    default: ;
                endcase
        end
    end

    assign ratio_set = {nint_set, fractional_set ? frac_set : 16'h0000};

    // Ratio the modulator runs at, less the dither bit
    assign ratio_run = {u_ctrl.u_mod.nint,
                        u_ctrl.u_mod.frac_en ? {u_ctrl.u_mod.frac[15:1],
                                                u_ctrl.u_mod.frac[0] & !dither_set} : 16'h0000};
    assign loop_closed = u_ctrl.state == S_ACQUIRE || u_ctrl.state == S_LOCKED;

    // Ratio changes restart at SEARCH with arm clear
    // A write is registered one reference cycle before the sequencer acts
    // on it, so the checks start on the following edge.
    always @(posedge ref_in or negedge por_n) begin
        if (!por_n) begin
            cold <= 1'b1;
            searched <= 1'b1;
            change_seen <= 1'b0;
            run_flagged <= 1'b0;
            ratio_last <= {4'd10, 16'h0000};
        end else begin
            ratio_last <= ratio_set;
            change_seen <= ratio_set != ratio_last;
            if (ratio_set != ratio_last) begin
                cold <= 1'b1;
                searched <= 1'b0;
            end else if (u_ctrl.state == S_SEARCH)
                searched <= 1'b1;
            else if (u_ctrl.state == S_LOCKED) begin
                if (!searched) begin
                    violations++;
                    $display("violation: ratio change reached LOCKED without SEARCH at %.3f ns", $realtime);
                    searched <= 1'b1;
                end
                cold <= 1'b0;
            end

            // Closed loop at another ratio than the one set
            if (ratio_set == ratio_last && loop_closed && ratio_run != ratio_set) begin
                if (!run_flagged) begin
                    violations++;
                    $display("violation: loop runs at ratio 0x%05h where 0x%05h is set at %.3f ns", ratio_run,
                           ratio_set, $realtime);
                end
                run_flagged <= 1'b1;
            end else
                run_flagged <= 1'b0;
        end
    end

    always @(negedge ref_in)
        if (por_n && cold && arm && (u_ctrl.state == S_ACQUIRE || change_seen || !searched)) begin
            violations++;
            $display("violation: arm set in a cold ACQUIRE or across a ratio change at %.3f ns", $realtime);
        end

endmodule
