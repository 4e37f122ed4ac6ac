// -----------------------------------------------------------------------------
// quiltra_watchdog.sv    divider-clocked watchdog, gate enable and count
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module quiltra_watchdog #(
    parameter int BACKSTOP_CYCLES     = 8,
    parameter int PULLOUT_CYCLES      = 8,
    parameter int HOLD_TIMEOUT_CYCLES = 1075
) (
    input  logic        clk_div,
    input  logic        por_n,
    input  logic        wd_clear,      // from a clk_ref flop
    input  logic        miss,
    input  logic [5:0]  ref_gray,      // from clk_ref flops
    input  logic        gate_req,      // from a clk_ref flop
    output logic        ref_lost,
    output logic        backstop_hit,
    output logic        ref_missing,
    output logic        pullout,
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

    // The pin rises for a pull-out as well. It is due within three reference
    // periods of the first missing edge, and the count below shows a stopped
    // reference up to three clk_div cycles after miss, so the pin cannot wait
    // for the verdict. Status bit 11 records a pull-out.
    assign ref_lost = miss_q | backstop_hit;

    // Outage or pull-out
    // A loss is an outage once the synchronised reference count stands still
    // for two cycles running, and a pull-out if it has not by cycle
    // PULLOUT_CYCLES of the loss. A present reference can leave the count
    // still for one cycle, when a clk_div period holds no reference edge, but
    // not for two, which needs two clk_div periods inside one reference
    // period (the oscillator near twice its target), so a pull-out is never
    // taken for an outage. Three or more missing edges hold the count still
    // for two cycles by the third cycle of the loss, and a backstop loss has
    // held it for seven, so such an outage is never taken for a pull-out.
    // The shortest outage that raises ref_lost, one missing edge under the
    // armed detector, can go unseen because clk_div samples the count at the
    // reference edges in lock. It is then taken as a pull-out and relocks
    // cold, and so can an outage of two edges.
    always_ff @(posedge clk_div or negedge wd_rst_n) begin
        if (!wd_rst_n) begin
            ref_missing <= 1'b0;
            pullout     <= 1'b0;
        end else if (ref_lost && !ref_missing && !pullout) begin
            if (stall != 4'd0 && ref_seen == ref_last)
                ref_missing <= 1'b1;
            else if (hold_count == 11'(PULLOUT_CYCLES - 1))
                pullout <= 1'b1;
        end
    end

    // Long outage
    // The divider runs at the rounded ratio while ref_lost is set, so the
    // count is a time. The shortest clk_div period is word 8 at a ratio just
    // under 8.5 (8 + 0x7FFF/65536), 8 / 849.998 MHz = 9.412 ns, and 10 us
    // takes 1062.5 of them. 1 % more for the holdover drift allowed gives
    // 1073.1, so 1075 cycles: 10.13 us at 8.49, 10.75 us at 8.0 and 12.0,
    // and 11.38 us at 8.5, the longest period (word 9).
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
