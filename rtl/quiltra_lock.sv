// -----------------------------------------------------------------------------
// quiltra_lock.sv    lock detector on divider counts per window
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module quiltra_lock #(
    parameter int WINDOW = 64
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [11:0] div_count,
    input  logic        veto,          // vlo or vhi, synchronised
    output logic        found,
    output logic        lost
);

    logic [6:0]  timer;
    logic [11:0] start;
    logic [11:0] count;
    logic        vetoed;
    logic [1:0]  run;
    logic [11:0] last_1, last_2;
    logic [13:0] sum;
    logic        near, far;

    assign count = div_count - start;
    assign near  = count >= 12'(WINDOW - 1) && count <= 12'(WINDOW + 1);
    assign far   = !near;
    assign sum   = 14'(count) + 14'(last_1) + 14'(last_2);

    // Windows
    // A window off by two or more drops lock. Three near windows in a row,
    // with their sum within one count and no window flag, declare it.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            timer  <= '0;
            start  <= '0;
            vetoed <= 1'b0;
            run    <= '0;
            last_1 <= '0;
            last_2 <= '0;
            found  <= 1'b0;
            lost   <= 1'b0;
        end else if (!enable) begin
            timer  <= '0;
            start  <= div_count;
            vetoed <= 1'b0;
            run    <= '0;
            found  <= 1'b0;
            lost   <= 1'b0;
        end else if (timer == 7'(WINDOW - 1)) begin
            timer  <= '0;
            start  <= div_count;
            vetoed <= veto;
            last_1 <= count;
            last_2 <= last_1;
            lost   <= far;
            if (near && !vetoed && !veto) begin
                run   <= (run == 2'd3) ? 2'd3 : run + 2'd1;
                found <= run >= 2'd2
                      && sum >= 14'(3 * WINDOW - 1) && sum <= 14'(3 * WINDOW + 1);
            end else begin
                run   <= '0;
                found <= 1'b0;
            end
        end else begin
            timer  <= timer + 7'd1;
            vetoed <= vetoed | veto;
            found  <= 1'b0;
            lost   <= 1'b0;
        end
    end

endmodule
