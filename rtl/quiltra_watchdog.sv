// -----------------------------------------------------------------------------
// quiltra_watchdog.sv    divider-clocked watchdog, gate enable and count
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module quiltra_watchdog #(
    parameter int BACKSTOP_CYCLES     = 8,
    parameter int HOLD_TIMEOUT_CYCLES = 1000
) (
    input  logic        clk_div,
    input  logic        por_n,
    input  logic        wd_clear,      // from a clk_ref flop
    input  logic        miss,
    input  logic [5:0]  ref_gray,      // from clk_ref flops
    input  logic        gate_req,      // from a clk_ref flop
    output logic        ref_lost,
    output logic        backstop_hit,
    output logic        hold_preset,
    output logic        gate_en,
    output logic [11:0] div_gray
);

    logic        div_rst_n, wd_rst_n;
    logic        miss_q;
    logic [5:0]  ref_seen, ref_last;
    logic [3:0]  stall;
    logic [10:0] hold_count;
    logic [11:0] div_count;

    // Resets
    // Both are asserted without a clock, because clk_div is stopped at power-up
    // and while the divider restarts.
    quiltra_reset_sync u_div_reset (
        .clk    (clk_div),
        .arst_n (por_n),
        .rst_n  (div_rst_n)
    );

    quiltra_reset_sync u_wd_reset (
        .clk    (clk_div),
        .arst_n (por_n & ~wd_clear),
        .rst_n  (wd_rst_n)
    );

    // Registered miss
    // miss holds until arm falls, so one stage is enough to raise the pin.
    always_ff @(posedge clk_div or negedge wd_rst_n) begin
        if (!wd_rst_n)
            miss_q <= 1'b0;
        else if (miss)
            miss_q <= 1'b1;
    end

    // Backstop on the reference count
    quiltra_sync #(.WIDTH(6)) u_ref_sync (
        .clk   (clk_div),
        .rst_n (div_rst_n),
        .d     (ref_gray),
        .q     (ref_seen)
    );

    always_ff @(posedge clk_div or negedge wd_rst_n) begin
        if (!wd_rst_n) begin
            ref_last     <= '0;
            stall        <= '0;
            backstop_hit <= 1'b0;
        end else begin
            ref_last <= ref_seen;
            if (ref_seen != ref_last)
                stall <= '0;
            else if (stall != 4'hF)
                stall <= stall + 4'd1;
            if (stall >= 4'(BACKSTOP_CYCLES - 1) && ref_seen == ref_last)
                backstop_hit <= 1'b1;
        end
    end

    assign ref_lost = miss_q | backstop_hit;

    // Long outage
    always_ff @(posedge clk_div or negedge wd_rst_n) begin
        if (!wd_rst_n) begin
            hold_count  <= '0;
            hold_preset <= 1'b0;
        end else if (ref_lost && !hold_preset) begin
            hold_count <= hold_count + 11'd1;
            if (hold_count == 11'(HOLD_TIMEOUT_CYCLES - 1))
                hold_preset <= 1'b1;
        end
    end

    // Gate enable
    quiltra_sync u_gate_sync (
        .clk   (clk_div),
        .rst_n (div_rst_n),
        .d     (gate_req),
        .q     (gate_en)
    );

    // Divider count, Gray coded for the reference domain
    always_ff @(posedge clk_div or negedge div_rst_n) begin
        if (!div_rst_n) begin
            div_count <= '0;
            div_gray  <= '0;
        end else begin
            div_count <= div_count + 12'd1;
            div_gray  <= (div_count + 12'd1) ^ ((div_count + 12'd1) >> 1);
        end
    end

endmodule
