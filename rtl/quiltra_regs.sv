// -----------------------------------------------------------------------------
// quiltra_regs.sv    register block of the synthesiser
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module quiltra_regs (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        reg_wr,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,

    // Status
    input  logic [3:0]  state,
    input  logic        locked,
    input  logic        ref_lost,
    input  logic        calfail,
    input  logic        bypass,
    input  logic [3:0]  band,
    input  logic [3:0]  trim,
    input  logic        escape_event,
    input  logic        outage_event,
    input  logic        pullout_event,

    // Settings
    output logic        fractional,
    output logic        bypass_mode,
    output logic        dither,
    output logic        run,
    output logic [3:0]  nint,
    output logic [15:0] frac,
    output logic        band_override,
    output logic [3:0]  band_forced,
    output logic        pump_override,
    output logic [3:0]  pump_forced,
    output logic        ratio_change
);

    localparam logic [3:0] ADDR_MODE   = 4'h0;
    localparam logic [3:0] ADDR_NINT   = 4'h1;
    localparam logic [3:0] ADDR_FRAC   = 4'h2;
    localparam logic [3:0] ADDR_COMMIT = 4'h3;
    localparam logic [3:0] ADDR_RATIO  = 4'h4;
    localparam logic [3:0] ADDR_BAND   = 4'h5;
    localparam logic [3:0] ADDR_PUMP   = 4'h6;
    localparam logic [3:0] ADDR_STATUS = 4'h7;
    localparam logic [3:0] ADDR_CAL    = 4'h8;

    logic [3:0]  nint_staged;
    logic [15:0] frac_staged;
    logic        escaped, refused, outage, pulled;
    logic        staged_valid;
    logic [19:0] ratio_now, ratio_staged, ratio_mode;

    // Effective ratio in 1/65536
    assign ratio_now    = {nint, fractional ? frac : 16'h0000};
    assign ratio_staged = {nint_staged, fractional ? frac_staged : 16'h0000};
    assign ratio_mode   = {nint, reg_wdata[0] ? frac : 16'h0000};

    assign staged_valid = nint_staged >= 4'd8 && nint_staged <= 4'd12
                       && !(nint_staged == 4'd12 && frac_staged != 16'h0000);

    // Writes
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            fractional    <= 1'b0;
            bypass_mode   <= 1'b0;
            dither        <= 1'b0;
            run           <= 1'b1;
            nint_staged   <= 4'd10;
            frac_staged   <= 16'h0000;
            nint          <= 4'd10;
            frac          <= 16'h0000;
            band_override <= 1'b0;
            band_forced   <= 4'd0;
            pump_override <= 1'b0;
            pump_forced   <= 4'd0;
            ratio_change  <= 1'b0;
            refused       <= 1'b0;
        end else begin
            ratio_change <= 1'b0;
            if (reg_wr) begin
                case (reg_addr)
                    ADDR_MODE: begin
                        fractional   <= reg_wdata[0];
                        bypass_mode  <= reg_wdata[1];
                        dither       <= reg_wdata[2];
                        run          <= reg_wdata[3];
                        ratio_change <= ratio_mode != ratio_now;
                    end
                    ADDR_NINT: nint_staged <= reg_wdata[3:0];
                    ADDR_FRAC: frac_staged <= reg_wdata;
                    ADDR_COMMIT: begin
                        if (staged_valid) begin
                            nint         <= nint_staged;
                            frac         <= frac_staged;
                            ratio_change <= ratio_staged != ratio_now;
                        end else
                            refused <= 1'b1;
                    end
                    ADDR_BAND: begin
                        band_override <= reg_wdata[4];
                        band_forced   <= reg_wdata[3:0];
                    end
                    ADDR_PUMP: begin
                        pump_override <= reg_wdata[4];
                        pump_forced   <= reg_wdata[3:0];
                    end
                    ADDR_STATUS:
                        if (reg_wdata[8]) refused <= 1'b0;
                    default: ;
                endcase
            end
        end
    end

    // Sticky status
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            escaped <= 1'b0;
            outage  <= 1'b0;
            pulled  <= 1'b0;
        end else begin
            if (escape_event)
                escaped <= 1'b1;
            else if (reg_wr && reg_addr == ADDR_STATUS && reg_wdata[7])
                escaped <= 1'b0;
            if (outage_event)
                outage <= 1'b1;
            else if (reg_wr && reg_addr == ADDR_STATUS && reg_wdata[9])
                outage <= 1'b0;
            if (pullout_event)
                pulled <= 1'b1;
            else if (reg_wr && reg_addr == ADDR_STATUS && reg_wdata[11])
                pulled <= 1'b0;
        end
    end

    // Read-back, one cycle after the address
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            reg_rdata <= '0;
        else begin
            case (reg_addr)
                ADDR_MODE:   reg_rdata <= {12'h000, run, dither, bypass_mode, fractional};
                ADDR_NINT:   reg_rdata <= {12'h000, nint_staged};
                ADDR_FRAC:   reg_rdata <= frac_staged;
                ADDR_COMMIT: reg_rdata <= {12'h000, nint};
                ADDR_RATIO:  reg_rdata <= frac;
                ADDR_BAND:   reg_rdata <= {11'h000, band_override, band_forced};
                ADDR_PUMP:   reg_rdata <= {11'h000, pump_override, pump_forced};
                ADDR_STATUS: reg_rdata <= {4'h0, pulled, bypass, outage, refused, escaped,
                                           calfail, ref_lost, locked, state};
                ADDR_CAL:    reg_rdata <= {8'h00, trim, band};
                default:     reg_rdata <= '0;
            endcase
        end
    end

endmodule
