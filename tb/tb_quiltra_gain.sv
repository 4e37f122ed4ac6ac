// -----------------------------------------------------------------------------
// tb_quiltra_gain.sv    pump code arithmetic from plusargs
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_quiltra_gain;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [11:0] count_lo, count_hi;
    logic [3:0]  nround;
    logic [19:0] ratio;
    logic        done, valid;
    logic [3:0]  code;

    always #5 clk = ~clk;

    quiltra_gain u_gain (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (start),
        .count_lo (count_lo),
        .count_hi (count_hi),
        .nround   (nround),
        .ratio    (ratio),
        .done     (done),
        .valid    (valid),
        .code     (code)
    );

    initial begin
        int value;

        // Inputs
        if (!$value$plusargs("count_lo=%d", value)) $fatal(1, "count_lo is missing");
        count_lo = 12'(value);
        if (!$value$plusargs("count_hi=%d", value)) $fatal(1, "count_hi is missing");
        count_hi = 12'(value);
        if (!$value$plusargs("nround=%d", value)) $fatal(1, "nround is missing");
        nround = 4'(value);
        if (!$value$plusargs("ratio=%d", value)) $fatal(1, "ratio is missing");
        ratio = 20'(value);

        // One calculation
        #12 rst_n = 1'b1;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (40) begin
            @(posedge clk);
            if (done) begin
                $display("valid = %0d", valid);
                $display("code = %0d", code);
                $finish;
            end
        end
        $fatal(1, "no result in 40 cycles");
    end

endmodule
