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
    logic       en, rst_n, div_rst_n, arm, freeze, gate_en, bypass;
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
        .calfail   (calfail)
    );

    // -------------------------------------------------------------------------
    // Checks on mode changes
    // -------------------------------------------------------------------------
    logic cold, searched, change_seen;

    initial begin
        violations = 0;
        cold = 1'b1;
        searched = 1'b1;
        change_seen = 1'b0;
    end

    // Shortest pad pulse
    always @(u_core.u_out.short_pulses)
        if (u_core.u_out.short_pulses > 0) begin
            violations++;
            $error("pad pulse of %.3f of a period at %.3f ns", u_core.u_out.min_pulse_share, $realtime);
        end

    // Bypass moves only behind a closed gate
    always @(u_core.u_out.sel)
        if (!closed) begin
            violations++;
            $error("bypass select changed with the gate open at %.3f ns", $realtime);
        end

    // Ratio changes restart at SEARCH with arm clear
    // The commit is registered one reference cycle before the sequencer acts
    // on it, so the checks start on the following edge.
    always @(posedge ref_in or negedge por_n) begin
        if (!por_n) begin
            cold <= 1'b1;
            searched <= 1'b1;
            change_seen <= 1'b0;
        end else begin
            change_seen <= u_ctrl.ratio_change;
            if (change_seen) begin
                cold <= 1'b1;
                searched <= 1'b0;
            end else if (u_ctrl.state == S_SEARCH)
                searched <= 1'b1;
            else if (u_ctrl.state == S_LOCKED) begin
                if (!searched) begin
                    violations++;
                    $error("ratio change reached LOCKED without SEARCH at %.3f ns", $realtime);
                    searched <= 1'b1;
                end
                cold <= 1'b0;
            end
        end
    end

    always @(negedge ref_in)
        if (por_n && cold && arm && (u_ctrl.state == S_ACQUIRE || change_seen || !searched)) begin
            violations++;
            $error("arm set in a cold ACQUIRE or across a ratio change at %.3f ns", $realtime);
        end

endmodule
