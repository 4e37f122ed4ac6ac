// -----------------------------------------------------------------------------
// tb_quiltra_mod.sv    self-checking bench of the modulus generator
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_quiltra_mod;

    localparam int NCYCLE = 4096;
    localparam int NSETTLE = 8;

    logic        clk_ref;
    logic        rst_n;
    logic [3:0]  nint    = 4'd11;
    logic [15:0] frac    = 16'h0000;
    logic        frac_en = 1'b0;
    logic [4:0]  word;

    logic signed [3:0] enc_y;
    logic [3:0]        enc_nint;
    logic [4:0]        enc_m;

    int passed = 0;
    int failed = 0;

    quiltra_mod dut (
        .clk_ref (clk_ref),
        .rst_n   (rst_n),
        .nint    (nint),
        .frac    (frac),
        .frac_en (frac_en),
        .word    (word)
    );

    mod_encoder encoder (
        .nint (enc_nint),
        .y    (enc_y),
        .m    (enc_m)
    );

    initial clk_ref = 1'b0;
    always #5 clk_ref = ~clk_ref;

    // -------------------------------------------------------------------------
    // Helpers
    // -------------------------------------------------------------------------
    task automatic check(input string name, input bit ok, input string detail);
        if (ok) begin
            passed++;
            $display("PASS  %-28s %s", name, detail);
        end else begin
            failed++;
            $display("FAIL  %-28s %s", name, detail);
        end
    endtask

    // Inputs change and reset releases on the rising edge's far side, away
    // from the falling edge that presents the word.
    task automatic restart(input logic [3:0] n, input logic [15:0] f, input logic en);
        @(posedge clk_ref);
        #1;
        rst_n   = 1'b0;
        nint    = n;
        frac    = f;
        frac_en = en;
        @(posedge clk_ref);
        #1;
        rst_n = 1'b1;
        repeat (NSETTLE) @(posedge clk_ref);
    endtask

    // Mean over NCYCLE words, range of the modulator output and unknowns.
    // The MASH error on a sum of N outputs is below 4 words, so the mean is
    // checked exactly in integers against 4 / NCYCLE.
    task automatic run_fraction(input logic [3:0] n, input logic [15:0] f);
        longint sum = 0;
        longint target, error;
        int y_min = 99;
        int y_max = -99;
        int unknown = 0;
        string label;

        restart(n, f, 1'b1);
        for (int k = 0; k < NCYCLE; k++) begin
            @(posedge clk_ref);
            if ($isunknown(word) || $isunknown(dut.y)) begin
                unknown++;
            end else begin
                sum += longint'(word);
                if (int'(dut.y) < y_min) y_min = int'(dut.y);
                if (int'(dut.y) > y_max) y_max = int'(dut.y);
            end
        end

        target = longint'(NCYCLE) * (longint'(n) * 65536 + longint'(f));
        error  = sum * 65536 - target;
        if (error < 0) error = -error;
        label = $sformatf("nint %0d frac 0x%04h", n, f);

        check({"mean ", label}, unknown == 0 && error <= 4 * 65536,
              $sformatf("mean %.6f, expected %.6f over %0d cycles",
                        real'(sum) / NCYCLE, n + real'(f) / 65536.0, NCYCLE));
        check({"y min ", label}, unknown == 0 && y_min >= -3,
              $sformatf("min %0d, limit -3", y_min));
        check({"y max ", label}, unknown == 0 && y_max <= 4,
              $sformatf("max %0d, limit 4", y_max));
        check({"known ", label}, unknown == 0,
              $sformatf("%0d cycles with x or z", unknown));
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------
    initial begin
        int mismatches;
        int expected;
        int hold_errors;

        // Reset value
        // The reset is driven from 1 to 0, because a variable initialised
        // to 0 gives no negedge and would leave the word unknown.
        rst_n = 1'b1;
        #1 rst_n = 1'b0;
        #1;
        check("reset word", !$isunknown(word) && word == 5'd10,
              $sformatf("word %0d during reset", word));

        // Fractions
        run_fraction(4'd11, 16'h0000);
        run_fraction(4'd11, 16'h8000);
        run_fraction(4'd11, 16'hF000);
        run_fraction(4'd9,  16'h1235);
        run_fraction(4'd8,  16'h0001);

        // Enable low
        restart(4'd9, 16'h1235, 1'b0);
        hold_errors = 0;
        for (int k = 0; k < 64; k++) begin
            @(posedge clk_ref);
            if ($isunknown(word) || word != 5'd9 || dut.y != 0)
                hold_errors++;
        end
        check("enable low", hold_errors == 0,
              $sformatf("%0d of 64 cycles with y != 0 or word != 9", hold_errors));

        // Encoder, every input
        mismatches = 0;
        for (int n = 0; n < 16; n++) begin
            for (int y = -8; y < 8; y++) begin
                enc_nint = 4'(n);
                enc_y    = 4'(y);
                #1;
                expected = n + y;
                if (expected < 5)  expected = 5;
                if (expected > 16) expected = 16;
                if ($isunknown(enc_m) || int'(enc_m) != expected)
                    mismatches++;
            end
        end
        check("encoder clamp 5..16", mismatches == 0,
              $sformatf("%0d of 256 inputs wrong", mismatches));

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1);
        $finish(0);
    end

endmodule
