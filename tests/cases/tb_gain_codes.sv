// -----------------------------------------------------------------------------
// tb_gain_codes.sv    pump code of quiltra_gain for listed counts
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_gain_codes;

    logic        clk, rst_n, start, done, valid;
    logic [11:0] count_lo, count_hi;
    logic [3:0]  nround, code;
    logic [19:0] ratio;
    int          file, lo, hi, rounded, word;
    string       path;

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

    always #5 clk = ~clk;

    initial begin
        clk = 1'b0;
        rst_n = 1'b0;
        start = 1'b0;
        if (!$value$plusargs("cases=%s", path)) $fatal(1, "no +cases file");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);
        #12 rst_n = 1'b1;
        while ($fscanf(file, "%d %d %d %d", lo, hi, rounded, word) == 4) begin
            @(negedge clk);
            count_lo = 12'(lo);
            count_hi = 12'(hi);
            nround   = 4'(rounded);
            ratio    = 20'(word);
            start    = 1'b1;
            @(negedge clk);
            start    = 1'b0;
            wait (done);
            @(negedge clk);
            $display("code %0d %0d", valid, code);
        end
        $finish;
    end

endmodule
