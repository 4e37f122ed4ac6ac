// -----------------------------------------------------------------------------
// quiltra_gain.sv    pump code from the oscillator gain count
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

// The pump current that puts the crossover at its design value is
//     Icp = 2 pi fc N / (R1 Kv),  Kv = (count_hi - count_lo) Nround fref / (256 Vwin),
// and code c gives (c + 1) I_step. The code loaded is the largest one with
//     (c + 1) (count_hi - count_lo) Nround 2^16 2^8 <= GAIN_CONSTANT ratio,
// where ratio is N in units of 2^-16 and GAIN_CONSTANT is
// 2 pi fc 256 Vwin / (R1 fref I_step) in units of 2^-8. With fc = 2 MHz,
// Vwin = 0.45 V, R1 = 6 kohm, fref = 100 MHz and I_step = 5 uA it is 123532.

module quiltra_gain #(
    parameter int GAIN_CONSTANT = 123532
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [11:0] count_lo,
    input  logic [11:0] count_hi,
    input  logic [3:0]  nround,
    input  logic [19:0] ratio,
    output logic        done,
    output logic        valid,
    output logic [3:0]  code
);

    logic        busy;
    logic [47:0] unit, sum, limit;
    logic [15:0] product;

    assign product = 16'(count_hi - count_lo) * 16'(nround);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy  <= 1'b0;
            done  <= 1'b0;
            valid <= 1'b0;
            code  <= '0;
            unit  <= '0;
            sum   <= '0;
            limit <= '0;
        end else begin
            done <= 1'b0;
            if (start) begin
                busy  <= count_hi > count_lo;
                done  <= count_hi <= count_lo;
                valid <= count_hi > count_lo;
                code  <= '0;
                unit  <= {8'h00, product, 24'h000000};
                sum   <= {8'h00, product, 24'h000000};
                limit <= 48'(GAIN_CONSTANT) * 48'(ratio);
            end else if (busy) begin
                if (code != 4'd15 && sum + unit <= limit) begin
                    sum  <= sum + unit;
                    code <= code + 4'd1;
                end else begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end
        end
    end

endmodule
