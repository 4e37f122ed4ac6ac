// -----------------------------------------------------------------------------
// mod_words.sv    modulus words of the loop deck's modulator from reset
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module mod_words #(
    parameter logic [3:0] NINT = 4'd11
);

    logic [1:0] ctrl;
    logic [4:0] word;
    int         cycles;

    quiltra_mod_cosim #(
        .NINT (NINT)
    ) u_mod (
        .ctrl (ctrl),
        .word (word)
    );

    // Reference on ctrl[0], reset on ctrl[1], as the loop deck's bridge drives them
    initial begin
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 64;
        ctrl = 2'b00;
        #2 ctrl[1] = 1'b1;
        $display("reset %0d", word);
        repeat (cycles) begin
            #3 ctrl[0] = 1'b1;
            #5 ctrl[0] = 1'b0;
            #1 $display("word %0d state %0d %0d %0d %0d %0d %0d", word, u_mod.u_mod.u_mash.acc1,
                        u_mod.u_mod.u_mash.acc2, u_mod.u_mod.u_mash.acc3, u_mod.u_mod.u_mash.carry2_d,
                        u_mod.u_mod.u_mash.carry3_d, u_mod.u_mod.u_mash.carry3_dd);
            #1;
        end
        $finish;
    end

endmodule
