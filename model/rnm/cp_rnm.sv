// -----------------------------------------------------------------------------
// cp_rnm.sv    charge pump, DAC, preset buffer and window flags
// -----------------------------------------------------------------------------
`timescale 1ns / 1fs

module cp_rnm
    import quiltra_params::*;
(
    input  logic       up,
    input  logic       dn,
    input  logic       miss,
    input  logic       freeze,
    input  logic       psel0,
    input  logic       psel1,
    input  logic [3:0] trim,
    input  real        vmid,
    input  real        vwin_lo,
    input  real        vwin_hi,
    input  real        vctrl_cp,
    input  real        temp_c,
    output real        i_out,      // A into vctrl_cp
    output real        g_out,      // S of the preset buffer
    output real        v_out,      // V the buffer drives towards
    output logic       vlo,
    output logic       vhi
);

    real leak;
    logic live;

    // Leakage doubles every CP_LEAK_DOUBLE degrees
    always @* leak = CP_LEAK * $pow(2.0, (temp_c - TEMP_FIT) / CP_LEAK_DOUBLE);

    // Steering
    // miss and freeze open the switches under both steering pairs at once.
    assign live = !miss && !freeze;
    always @*
        i_out = leak + (live && up ? cp_i_up(trim) : 0.0) - (live && dn ? cp_i_dn(trim) : 0.0);

    // Preset buffer
    always @* begin
        case ({psel1, psel0})
            2'b01:   begin g_out = PRESET_G; v_out = vwin_lo + PRESET_OFFSET; end
            2'b10:   begin g_out = PRESET_G; v_out = vmid + PRESET_OFFSET;    end
            2'b11:   begin g_out = PRESET_G; v_out = vwin_hi + PRESET_OFFSET; end
            default: begin g_out = 0.0;      v_out = 0.0;     end
        endcase
    end

    // Window flags
    always @* begin
        vlo = vctrl_cp < vwin_lo;
        vhi = vctrl_cp > vwin_hi;
    end

endmodule
