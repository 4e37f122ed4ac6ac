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

    logic live, up_tail, dn_tail;

    initial begin
        up_tail = 1'b0;
        dn_tail = 1'b0;
    end

    // Compliance
    // Each side's current falls as x (2 - x) over the knee to zero at its
    // fitted voltage, and the codes' currents hold where they were measured
    // (vmid at the fit).
    function automatic real shape(input real distance, input real knee);
        real x;
        x = distance / knee;
        if (x <= 0.0)
            shape = 0.0;
        else if (x >= 1.0)
            shape = 1.0;
        else
            shape = x * (2.0 - x);
    endfunction

    function automatic real up_current(input logic [3:0] code, input real v);
        up_current = cp_i_up(code) * shape(cp_up_zero(code) - v, cp_up_knee(code))
                   / shape(cp_up_zero(code) - MID_SHARE * VDDA, cp_up_knee(code));
    endfunction

    function automatic real down_current(input logic [3:0] code, input real v);
        down_current = cp_i_dn(code) * shape(v - cp_dn_zero(code), cp_dn_knee(code))
                     / shape(MID_SHARE * VDDA - cp_dn_zero(code), cp_dn_knee(code));
    endfunction

    // Offset
    // A comparison with both edges together carries the code's current
    // times cp_offset. The pulses give the current difference times the
    // reset width, and the rest lengthens the pulse of the side that carries
    // it. Returns ns, positive on UP.
    function automatic real stretch(input logic [3:0] code);
        real rest;
        rest = 0.5 * (cp_i_up(code) + cp_i_dn(code)) * cp_offset(code)
             - (cp_i_up(code) - cp_i_dn(code)) * PFD_RESET_NS * 1.0e-9;
        stretch = (rest >= 0.0) ? rest / cp_i_up(code) * 1.0e9 : rest / cp_i_dn(code) * 1.0e9;
    endfunction

    always @(negedge up) begin
        real tail;
        tail = stretch(trim);
        if (tail > 0.0) begin
            up_tail = 1'b1;
            up_tail <= #(tail) 1'b0;
        end
    end

    always @(negedge dn) begin
        real tail;
        tail = stretch(trim);
        if (tail < 0.0) begin
            dn_tail = 1'b1;
            dn_tail <= #(-tail) 1'b0;
        end
    end

    // Steering
    // miss and freeze open the switches under both steering pairs at once.
    // The values are worked out at each event rather than cached, because
    // Icarus may hold the package's reals at 0 in processes run at time 0.
    assign live = !miss && !freeze;

    task drive;
        real current;
        current = CP_LEAK * $pow(2.0, (temp_c - TEMP_FIT) / CP_LEAK_DOUBLE);
        if (live && (up || up_tail))
            current = current + up_current(trim, vctrl_cp);
        if (live && (dn || dn_tail))
            current = current - down_current(trim, vctrl_cp);
        i_out = current;
    endtask

    always @(up or dn or up_tail or dn_tail or live or trim or temp_c)
        drive();

    // Window flags, and the pump's current as vctrl_cp moves
    always @(vctrl_cp) begin
        vlo = vctrl_cp < vwin_lo;
        vhi = vctrl_cp > vwin_hi;
        if (live && (up || dn || up_tail || dn_tail))
            drive();
    end

    always @(vwin_lo or vwin_hi) begin
        vlo = vctrl_cp < vwin_lo;
        vhi = vctrl_cp > vwin_hi;
    end

    // Preset buffer
    always @* begin
        case ({psel1, psel0})
            2'b01:   begin g_out = PRESET_G; v_out = vwin_lo + PRESET_OFFSET; end
            2'b10:   begin g_out = PRESET_G; v_out = vmid + PRESET_OFFSET;    end
            2'b11:   begin g_out = PRESET_G; v_out = vwin_hi + PRESET_OFFSET; end
            default: begin g_out = 0.0;      v_out = 0.0;     end
        endcase
    end

endmodule
