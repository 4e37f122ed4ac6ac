// -----------------------------------------------------------------------------
// tb_top_checks.sv    mode-change checks of the model top
// -----------------------------------------------------------------------------
`timescale 1ns / 1fs

module tb_top_checks;

    logic        ref_in, por_n, reg_wr, pad, locked, ref_lost, calfail;
    logic [3:0]  reg_addr;
    logic [15:0] reg_wdata, reg_rdata;
    int          violations, misuse;

    quiltra_top_rnm u_top (
        .ref_in (ref_in), .por_n (por_n), .reg_wr (reg_wr), .reg_addr (reg_addr),
        .reg_wdata (reg_wdata), .reg_rdata (reg_rdata), .temp_c (25.0), .pad (pad),
        .locked (locked), .ref_lost (ref_lost), .calfail (calfail), .violations (violations)
    );

    initial begin
        ref_in = 1'b0;
        forever #5 ref_in = ~ref_in;
    end

    // Lock at the reset ratio, then optionally switch the bypass select with the gate open
    initial begin
        if (!$value$plusargs("misuse=%d", misuse)) misuse = 0;
        reg_wr = 1'b0;
        reg_addr = '0;
        reg_wdata = '0;
        por_n = 1'b0;
        #31 por_n = 1'b1;
        fork
            wait (locked);
            #60000;
        join_any
        disable fork;
        $display("locked %0d", locked);
        #1000;
        if (misuse) force u_top.bypass = 1'b1;
        #100;
        $display("violations %0d", violations);
        $finish;
    end

endmodule
