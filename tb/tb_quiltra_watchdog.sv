// -----------------------------------------------------------------------------
// tb_quiltra_watchdog.sv    outage or pull-out verdict of the watchdog
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

// Each run drives the watchdog with a reference of 10 ns and a divider clock
// at a set period and phase, raises miss, and reads the verdict after 30
// divider cycles. An outage run stops the reference for a number of edges
// and raises miss 4 ns after the divider edge that finds no reference, with
// the divider locked (period 10 ns) up to that edge and at the frozen word's
// period after it. A pull-out run keeps the reference and raises miss at
// any divider edge, with the divider at its own period throughout.

module tb_quiltra_watchdog;

    localparam real REF_NS      = 10.0;
    localparam int  FIRST_GAP   = 20;
    localparam int  AFTER_CYCLES = 30;

    logic       clk_ref   = 1'b0;
    logic       clk_div   = 1'b0;
    logic       por_n     = 1'b0;
    logic       wd_clear  = 1'b1;
    logic       miss      = 1'b0;
    logic [5:0] ref_count = '0;
    logic [5:0] ref_gray  = '0;
    logic       ref_lost, backstop_hit, ref_missing, pullout, hold_preset, gate_en;
    logic [11:0] div_gray;

    quiltra_watchdog u_watchdog (
        .clk_div      (clk_div),
        .por_n        (por_n),
        .wd_clear     (wd_clear),
        .miss         (miss),
        .ref_gray     (ref_gray),
        .gate_req     (1'b0),
        .ref_lost     (ref_lost),
        .backstop_hit (backstop_hit),
        .ref_missing  (ref_missing),
        .pullout      (pullout),
        .hold_preset  (hold_preset),
        .gate_en      (gate_en),
        .div_gray     (div_gray)
    );

    // Reference count, Gray coded as in quiltra_ctrl
    always @(posedge clk_ref) begin
        ref_count <= ref_count + 6'd1;
        ref_gray  <= (ref_count + 6'd1) ^ ((ref_count + 6'd1) >> 1);
    end

    // Verdict and the divider cycles of the loss it took
    int loss_cycles;

    always @(posedge clk_div) if (ref_lost && !ref_missing && !pullout) loss_cycles++;

    // -------------------------------------------------------------------------
    // One run
    // -------------------------------------------------------------------------
    // missing: reference edges left out from FIRST_GAP on (0 for a pull-out)
    // period:  divider period after the loss edge, in reference periods
    // phase:   divider edge less the reference edge, in reference periods
    // at_edge: divider edge after which miss rises, in a pull-out
    task automatic run(input int missing, input real period, input real phase, input int at_edge,
                       output bit outage, output bit pulled, output int cycles);
        real start, div_at, loss_at;
        int  edges;

        wd_clear = 1'b1;
        miss     = 1'b0;
        #(3.0 * REF_NS);
        wd_clear = 1'b0;
        loss_cycles = 0;
        start = $realtime + REF_NS;
        edges = (missing > 0) ? FIRST_GAP : at_edge;

        fork
            // Reference
            for (int n = 0; ; n++) begin
                #(start + n * REF_NS - $realtime);
                if (missing == 0 || n < FIRST_GAP || n >= FIRST_GAP + missing)
                    clk_ref = 1'b1;
                #(0.5 * REF_NS) clk_ref = 1'b0;
            end

            fork
                // Divider, locked up to the loss edge in an outage
                for (int m = 0; m < edges + AFTER_CYCLES; m++) begin
                    if (missing > 0 && m <= edges)
                        div_at = start + (m + phase) * REF_NS;
                    else if (missing > 0)
                        div_at = start + (edges + phase + (m - edges) * period) * REF_NS;
                    else
                        div_at = start + (phase + m * period) * REF_NS;
                    #(div_at - $realtime);
                    clk_div = 1'b1;
                    if (m == edges)
                        loss_at = $realtime;
                    #(0.5 * period * REF_NS) clk_div = 1'b0;
                end

                // Detector
                begin
                    wait (loss_at > 0.0);
                    #(0.4 * REF_NS) miss = 1'b1;
                end
            join
        join_any
        disable fork;
        clk_ref = 1'b0;

        outage = ref_missing;
        pulled = pullout;
        cycles = loss_cycles;
        loss_at = 0.0;
    endtask

    // -------------------------------------------------------------------------
    // Sweeps
    // -------------------------------------------------------------------------
    real holdover_periods [5] = '{0.93, 0.96, 1.0, 1.03, 1.07};
    real lock_phases      [8] = '{-0.3, -0.15, -0.05, -0.01, 0.01, 0.05, 0.15, 0.3};
    real present_periods  [12] = '{0.55, 0.6, 0.7, 0.8, 0.9, 0.97, 1.03, 1.1, 1.3, 1.6, 2.0, 3.0};
    real present_phases   [4] = '{0.0, 0.23, 0.51, 0.77};

    initial begin
        bit outage, pulled;
        int cycles;
        int outage_runs, outage_as_pullout, outage_latest;
        int short_runs [1:2];
        int short_as_pullout [1:2];
        int present_runs, present_as_outage, present_undecided;

        outage_runs       = 0;
        outage_as_pullout = 0;
        outage_latest     = 0;
        short_runs        = '{0, 0};
        short_as_pullout  = '{0, 0};
        present_runs      = 0;
        present_as_outage = 0;
        present_undecided = 0;

        #(2.0 * REF_NS);
        por_n = 1'b1;

        // Outages of 1 to 4 and 40 edges, in holdover after the loss
        foreach (holdover_periods[i])
            foreach (lock_phases[j])
                for (int k = 1; k <= 5; k++) begin
                    run(k == 5 ? 40 : k, holdover_periods[i], lock_phases[j], 0, outage, pulled, cycles);
                    if (k <= 2) begin
                        short_runs[k]++;
                        if (pulled) short_as_pullout[k]++;
                    end else begin
                        outage_runs++;
                        if (!outage) begin
                            outage_as_pullout++;
                            $display("outage of %0d edges taken as a pull-out: period %.2f phase %.2f",
                                     k == 5 ? 40 : k, holdover_periods[i], lock_phases[j]);
                        end else if (cycles > outage_latest)
                            outage_latest = cycles;
                    end
                end

        // Reference present, miss at any divider edge
        foreach (present_periods[i])
            foreach (present_phases[j])
                for (int edge_index = 12; edge_index < 20; edge_index++) begin
                    run(0, present_periods[i], present_phases[j], edge_index, outage, pulled, cycles);
                    present_runs++;
                    if (outage) begin
                        present_as_outage++;
                        $display("pull-out taken as an outage: period %.2f phase %.2f edge %0d",
                                 present_periods[i], present_phases[j], edge_index);
                    end else if (!pulled)
                        present_undecided++;
                end

        $display("outage_runs = %0d", outage_runs);
        $display("outage_as_pullout = %0d", outage_as_pullout);
        $display("outage_latest = %0d", outage_latest);
        for (int k = 1; k <= 2; k++) begin
            $display("short_runs_%0d = %0d", k, short_runs[k]);
            $display("short_as_pullout_%0d = %0d", k, short_as_pullout[k]);
        end
        $display("present_runs = %0d", present_runs);
        $display("present_as_outage = %0d", present_as_outage);
        $display("present_undecided = %0d", present_undecided);
        $finish;
    end

endmodule
