// -----------------------------------------------------------------------------
// pfd_rnm.sv    tristate phase detector with miss watchdog
// -----------------------------------------------------------------------------
`timescale 1ns / 1fs

module pfd_rnm
    import quiltra_params::*;
(
    input  logic ref_in,
    input  logic div,
    input  logic arm,
    input  logic osc,
    input  logic rst_n,
    output logic up,
    output logic dn,
    output logic miss
);

    logic resetting;
    int   busy_edges;

    initial begin
        up = 1'b0;
        dn = 1'b0;
        miss = 1'b0;
        resetting = 1'b0;
        busy_edges = 0;
    end

    // Phase and frequency
    always @(posedge ref_in) if (rst_n && !resetting) up = 1'b1;
    always @(posedge div)    if (rst_n && !resetting) dn = 1'b1;

    always @(negedge rst_n) begin
        up = 1'b0;
        dn = 1'b0;
    end

    // Reset pulse
    always @(posedge up or posedge dn) begin
        if (up && dn && !resetting) begin
            resetting = 1'b1;
            #(PFD_RESET_NS);
            up = 1'b0;
            dn = 1'b0;
            resetting = 1'b0;
        end
    end

    // Miss watchdog
    // The count restarts whenever UP and DN are both low; miss then holds
    // until arm falls, so the pump stays off after the pulse ends.
    always @(posedge osc or negedge arm or negedge rst_n) begin
        if (!arm || !rst_n) begin
            busy_edges = 0;
            miss = 1'b0;
        end else if (up || dn) begin
            busy_edges = busy_edges + 1;
            if (busy_edges >= PFD_MISS_EDGES)
                miss = 1'b1;
        end else
            busy_edges = 0;
    end

endmodule
