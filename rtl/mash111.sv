// -----------------------------------------------------------------------------
// mash111.sv    16-bit MASH 1-1-1 delta-sigma modulator
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module mash111 (
    input  logic              clk_ref,
    input  logic              rst_n,
    input  logic              enable,
    input  logic [15:0]       frac,
    output logic signed [3:0] y
);

    logic [15:0] acc1, acc2, acc3;
    logic [16:0] sum1, sum2, sum3;
    logic        carry2_d, carry3_d, carry3_dd;
    logic signed [3:0] y_next;

    // Accumulator chain
    // Each stage adds the new residue of the stage before it in the same
    // cycle, so the noise cancellation needs no extra delay on carry1.
    assign sum1 = {1'b0, acc1} + {1'b0, frac};
    assign sum2 = {1'b0, acc2} + {1'b0, sum1[15:0]};
    assign sum3 = {1'b0, acc3} + {1'b0, sum2[15:0]};

    // Noise cancellation
    assign y_next = $signed({3'b000, sum1[16]})
                  + $signed({3'b000, sum2[16]}) - $signed({3'b000, carry2_d})
                  + $signed({3'b000, sum3[16]}) - $signed({2'b00, carry3_d, 1'b0})
                  + $signed({3'b000, carry3_dd});

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            acc1      <= '0;
            acc2      <= '0;
            acc3      <= '0;
            carry2_d  <= 1'b0;
            carry3_d  <= 1'b0;
            carry3_dd <= 1'b0;
            y         <= '0;
        end else if (!enable) begin
            acc1      <= '0;
            acc2      <= '0;
            acc3      <= '0;
            carry2_d  <= 1'b0;
            carry3_d  <= 1'b0;
            carry3_dd <= 1'b0;
            y         <= '0;
        end else begin
            acc1      <= sum1[15:0];
            acc2      <= sum2[15:0];
            acc3      <= sum3[15:0];
            carry2_d  <= sum2[16];
            carry3_d  <= sum3[16];
            carry3_dd <= carry3_d;
            y         <= y_next;
        end
    end

endmodule
