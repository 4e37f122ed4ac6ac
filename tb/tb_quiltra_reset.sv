// -----------------------------------------------------------------------------
// tb_quiltra_reset.sv    power-on reset from unknown flops
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

// Icarus starts every variable at x and the RTL gives no flop an initial
// value, so each flop of both copies below starts unknown. The first copy
// gets the power-on reset with no clock at all, the second with the
// reference running and clk_div stopped, as at power-up before the
// oscillator starts.

module tb_quiltra_reset;

    localparam int OUTPUT_BITS = 41;

    logic clk_ref  = 1'b0;
    logic clk_div  = 1'b0;
    logic por_cold = 1'b1;
    logic por_ref  = 1'b1;
    logic running  = 1'b0;

    always #5 if (running) clk_ref = ~clk_ref;

    logic [OUTPUT_BITS-1:0] cold_out, ref_out;
    logic [OUTPUT_BITS-1:0] cold_unknown = '0;
    logic [OUTPUT_BITS-1:0] ref_unknown  = '0;

    quiltra_ctrl u_cold (
        .clk_ref   (1'b0),
        .clk_div   (1'b0),
        .por_n     (por_cold),
        .reg_wr    (1'b0),
        .reg_addr  (4'h0),
        .reg_wdata (16'h0000),
        .reg_rdata (cold_out[40:25]),
        .miss      (1'b0),
        .vlo       (1'b0),
        .vhi       (1'b0),
        .closed    (1'b1),
        .en        (cold_out[24]),
        .rst_n     (cold_out[23]),
        .div_rst_n (cold_out[22]),
        .arm       (cold_out[21]),
        .freeze    (cold_out[20]),
        .psel      (cold_out[19:18]),
        .band      (cold_out[17:14]),
        .trim      (cold_out[13:10]),
        .word      (cold_out[9:5]),
        .gate_en   (cold_out[4]),
        .bypass    (cold_out[3]),
        .locked    (cold_out[2]),
        .ref_lost  (cold_out[1]),
        .calfail   (cold_out[0])
    );

    quiltra_ctrl u_ref (
        .clk_ref   (clk_ref),
        .clk_div   (clk_div),
        .por_n     (por_ref),
        .reg_wr    (1'b0),
        .reg_addr  (4'h7),
        .reg_wdata (16'h0000),
        .reg_rdata (ref_out[40:25]),
        .miss      (1'b0),
        .vlo       (1'b0),
        .vhi       (1'b0),
        .closed    (1'b1),
        .en        (ref_out[24]),
        .rst_n     (ref_out[23]),
        .div_rst_n (ref_out[22]),
        .arm       (ref_out[21]),
        .freeze    (ref_out[20]),
        .psel      (ref_out[19:18]),
        .band      (ref_out[17:14]),
        .trim      (ref_out[13:10]),
        .word      (ref_out[9:5]),
        .gate_en   (ref_out[4]),
        .bypass    (ref_out[3]),
        .locked    (ref_out[2]),
        .ref_lost  (ref_out[1]),
        .calfail   (ref_out[0])
    );

    function automatic logic [OUTPUT_BITS-1:0] unknown_bits(input logic [OUTPUT_BITS-1:0] value);
        for (int k = 0; k < OUTPUT_BITS; k++)
            unknown_bits[k] = $isunknown(value[k]);
    endfunction

    function automatic string bit_name(input int k);
        if (k >= 25) return $sformatf("reg_rdata[%0d]", k - 25);
        if (k >= 18 && k <= 19) return $sformatf("psel[%0d]", k - 18);
        if (k >= 14 && k <= 17) return $sformatf("band[%0d]", k - 14);
        if (k >= 10 && k <= 13) return $sformatf("trim[%0d]", k - 10);
        if (k >= 5 && k <= 9) return $sformatf("word[%0d]", k - 5);
        case (k)
            24:      return "en";
            23:      return "rst_n";
            22:      return "div_rst_n";
            21:      return "arm";
            20:      return "freeze";
            4:       return "gate_en";
            3:       return "bypass";
            2:       return "locked";
            1:       return "ref_lost";
            default: return "calfail";
        endcase
    endfunction

    function automatic int ones(input logic [OUTPUT_BITS-1:0] value);
        ones = 0;
        for (int k = 0; k < OUTPUT_BITS; k++)
            ones += int'(value[k]);
    endfunction

    initial begin
        int unknown_start;

        // Unknown start
        #1;
        unknown_start = ones(unknown_bits(cold_out));
        $display("outputs unknown before reset: %0d of %0d", unknown_start, OUTPUT_BITS);
        if (unknown_start == 0)
            $fatal(1, "no output starts unknown, so the test shows nothing");

        // Reset with no clock
        por_cold = 1'b0;
        #100;
        cold_unknown = unknown_bits(cold_out);

        // Reset with the reference running and clk_div stopped
        running = 1'b1;
        #200;
        por_ref = 1'b0;
        #100;
        ref_unknown = unknown_bits(ref_out);
        por_ref = 1'b1;
        #2000;
        ref_unknown |= unknown_bits(ref_out);

        for (int k = 0; k < OUTPUT_BITS; k++) begin
            if (cold_unknown[k]) $display("unknown with no clock: %s", bit_name(k));
            if (ref_unknown[k])  $display("unknown with clk_div stopped: %s", bit_name(k));
        end
        $display("unknown_outputs = %0d", ones(cold_unknown) + ones(ref_unknown));
        $finish;
    end

endmodule
