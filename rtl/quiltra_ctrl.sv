// -----------------------------------------------------------------------------
// quiltra_ctrl.sv    logic top of the synthesiser
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module quiltra_ctrl #(
    parameter int SEARCH_SETTLE       = 192,
    parameter int EDGE_SETTLE         = 160,
    parameter int SPAN_SETTLE         = 224,
    parameter int BACKSTOP_CYCLES     = 8,
    parameter int PULLOUT_CYCLES      = 8,
    parameter int HOLD_TIMEOUT_CYCLES = 1075
) (
    input  logic        clk_ref,
    input  logic        clk_div,
    input  logic        por_n,
    input  logic        reg_wr,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    input  logic        miss,
    input  logic        vlo,
    input  logic        vhi,
    input  logic        closed,
    output logic        en,
    output logic        rst_n,
    output logic        div_rst_n,
    output logic        arm,
    output logic        freeze,
    output logic [1:0]  psel,
    output logic [3:0]  band,
    output logic [3:0]  trim,
    output logic [4:0]  word,
    output logic        gate_en,
    output logic        bypass,
    output logic        locked,
    output logic        ref_lost,
    output logic        calfail,
    output logic        trk_centre,
    output logic        trk_hold
);

    logic        ref_rst_n;

    logic        fractional, bypass_mode, dither, run;
    logic [3:0]  nint;
    logic [15:0] frac;
    logic        band_override, pump_override, ratio_change;
    logic [3:0]  band_forced, pump_forced;

    logic [3:0]  state;
    logic        freeze_seq, locked_seq, gate_req, gate_shut;
    logic [1:0]  psel_seq;
    logic [3:0]  mod_nint, nround;
    logic [4:0]  mod_word;
    logic        mod_run, wd_clear, lock_enable;
    logic        escape_event, outage_event, pullout_event;
    logic        lock_found, lock_lost;
    logic        trk_run, trk_confirm, trk_set, trk_held, miss_s, trk_centre_seq;

    logic        backstop_hit, hold_preset, ref_missing, pullout;
    logic [11:0] div_gray, div_gray_seen, div_count;
    logic [5:0]  ref_count, ref_gray;
    logic        closed_s, vlo_s, vhi_s, ref_lost_s, outage_s, ref_missing_s, pullout_s;
    logic [15:0] lfsr;
    logic [15:0] mod_frac;

    // -------------------------------------------------------------------------
    // Reference domain reset
    // -------------------------------------------------------------------------
    quiltra_reset_sync u_ref_reset (
        .clk    (clk_ref),
        .arst_n (por_n),
        .rst_n  (ref_rst_n)
    );

    // -------------------------------------------------------------------------
    // Inputs into the reference domain
    // -------------------------------------------------------------------------
    quiltra_sync #(.WIDTH(8)) u_flag_sync (
        .clk   (clk_ref),
        .rst_n (ref_rst_n),
        .d     ({closed, vlo, vhi, ref_lost, hold_preset, ref_missing, pullout, miss}),
        .q     ({closed_s, vlo_s, vhi_s, ref_lost_s, outage_s, ref_missing_s, pullout_s, miss_s})
    );

    quiltra_sync #(.WIDTH(12)) u_count_sync (
        .clk   (clk_ref),
        .rst_n (ref_rst_n),
        .d     (div_gray),
        .q     (div_gray_seen)
    );

    // Gray to binary, registered
    // The extra stage makes the count arrive no earlier than ref_lost, so a
    // window that spans an outage is always seen after the loss.
    always_ff @(posedge clk_ref or negedge ref_rst_n) begin
        if (!ref_rst_n)
            div_count <= '0;
        else
            for (int k = 0; k < 12; k++)
                div_count[k] <= ^(div_gray_seen >> k);
    end

    // Reference activity for the backstop
    always_ff @(posedge clk_ref or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            ref_count <= '0;
            ref_gray  <= '0;
        end else begin
            ref_count <= ref_count + 6'd1;
            ref_gray  <= (ref_count + 6'd1) ^ ((ref_count + 6'd1) >> 1);
        end
    end

    // -------------------------------------------------------------------------
    // Registers
    // -------------------------------------------------------------------------
    quiltra_regs u_regs (
        .clk_ref       (clk_ref),
        .rst_n         (ref_rst_n),
        .reg_wr        (reg_wr),
        .reg_addr      (reg_addr),
        .reg_wdata     (reg_wdata),
        .reg_rdata     (reg_rdata),
        .state         (state),
        .locked        (locked_seq),
        .ref_lost      (ref_lost_s),
        .calfail       (calfail),
        .bypass        (bypass),
        .band          (band),
        .trim          (trim),
        .escape_event  (escape_event),
        .outage_event  (outage_event),
        .pullout_event (pullout_event),
        .fractional    (fractional),
        .bypass_mode   (bypass_mode),
        .dither        (dither),
        .run           (run),
        .nint          (nint),
        .frac          (frac),
        .band_override (band_override),
        .band_forced   (band_forced),
        .pump_override (pump_override),
        .pump_forced   (pump_forced),
        .ratio_change  (ratio_change)
    );

    // -------------------------------------------------------------------------
    // Sequencer and calibration
    // -------------------------------------------------------------------------
    quiltra_seq #(
        .SEARCH_SETTLE (SEARCH_SETTLE),
        .EDGE_SETTLE   (EDGE_SETTLE),
        .SPAN_SETTLE   (SPAN_SETTLE)
    ) u_seq (
        .clk_ref       (clk_ref),
        .rst_n         (ref_rst_n),
        .run           (run),
        .fractional    (fractional),
        .bypass_mode   (bypass_mode),
        .nint          (nint),
        .frac          (frac),
        .band_override (band_override),
        .band_forced   (band_forced),
        .pump_override (pump_override),
        .pump_forced   (pump_forced),
        .ratio_change  (ratio_change),
        .div_count     (div_count),
        .closed        (closed_s),
        .vlo           (vlo_s),
        .vhi           (vhi_s),
        .ref_lost      (ref_lost_s),
        .ref_missing   (ref_missing_s),
        .pullout       (pullout_s),
        .outage        (outage_s),
        .bypass        (bypass),
        .lock_found    (lock_found),
        .lock_lost     (lock_lost),
        .state         (state),
        .en            (en),
        .core_rst_n    (rst_n),
        .div_rst_n     (div_rst_n),
        .arm           (arm),
        .freeze        (freeze_seq),
        .psel          (psel_seq),
        .band          (band),
        .trim          (trim),
        .gate_req      (gate_req),
        .gate_shut     (gate_shut),
        .mod_nint      (mod_nint),
        .nround        (nround),
        .mod_run       (mod_run),
        .wd_clear      (wd_clear),
        .lock_enable   (lock_enable),
        .trk_centre    (trk_centre_seq),
        .trk_run       (trk_run),
        .trk_confirm   (trk_confirm),
        .locked        (locked_seq),
        .calfail       (calfail),
        .escape_event  (escape_event),
        .outage_event  (outage_event),
        .pullout_event (pullout_event)
    );

    // -------------------------------------------------------------------------
    // Lock detector
    // -------------------------------------------------------------------------
    quiltra_lock u_lock (
        .clk_ref   (clk_ref),
        .rst_n     (ref_rst_n),
        .enable    (lock_enable),
        .div_count (div_count),
        .veto      (vlo_s | vhi_s),
        .found     (lock_found),
        .lost      (lock_lost)
    );

    // -------------------------------------------------------------------------
    // Divider domain
    // -------------------------------------------------------------------------
    quiltra_watchdog #(
        .BACKSTOP_CYCLES     (BACKSTOP_CYCLES),
        .PULLOUT_CYCLES      (PULLOUT_CYCLES),
        .HOLD_TIMEOUT_CYCLES (HOLD_TIMEOUT_CYCLES)
    ) u_watchdog (
        .clk_div      (clk_div),
        .por_n        (por_n),
        .wd_clear     (wd_clear),
        .miss         (miss),
        .ref_gray     (ref_gray),
        .gate_req     (gate_req),
        .ref_lost     (ref_lost),
        .backstop_hit (backstop_hit),
        .ref_missing  (ref_missing),
        .pullout      (pullout),
        .hold_preset  (hold_preset),
        .gate_en      (gate_en),
        .div_gray     (div_gray)
    );

    // -------------------------------------------------------------------------
    // Bypass select
    // -------------------------------------------------------------------------
    // Changed on the falling reference edge, and only once the gate has been
    // seen closed, so neither input of the mux is high when it switches.
    always_ff @(negedge clk_ref or negedge ref_rst_n) begin
        if (!ref_rst_n)
            bypass <= 1'b0;
        else if (gate_shut)
            bypass <= bypass_mode;
    end

    // -------------------------------------------------------------------------
    // Modulator
    // -------------------------------------------------------------------------
    // Dither toggles the fraction's LSB from a 16-bit LFSR, which moves the
    // mean ratio by less than 2^-17.
    always_ff @(posedge clk_ref or negedge ref_rst_n) begin
        if (!ref_rst_n)
            lfsr <= 16'h0001;
        else
            lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[14] ^ lfsr[12] ^ lfsr[3]};
    end

    assign mod_frac = dither ? {frac[15:1], frac[0] ^ lfsr[0]} : frac;

    quiltra_mod u_mod (
        .clk_ref (clk_ref),
        .rst_n   (ref_rst_n),
        .nint    (mod_nint),
        .frac    (mod_frac),
        .frac_en (mod_run),
        .word    (mod_word)
    );

    // Word frozen at the rounded ratio in an outage
    // The switch cannot tear a count when ref_lost rises, because it follows
    // a clk_div edge by a flop delay and the divider's next load is a whole
    // count (five or more oscillator periods) later. ref_lost falls without
    // clk_div only by wd_clear, with the divider held in reset (REALIGN) or
    // ahead of a settle count (SEARCH), so one torn count, which the retiming
    // register clamps to 5..16, is harmless.
    assign word = ref_lost ? {1'b0, nround} : mod_word;

    // -------------------------------------------------------------------------
    // Tracking hold
    // -------------------------------------------------------------------------
    // The sequencer stops with the reference, so the hold is taken from miss
    // and ref_lost themselves and kept by a flag that they set
    // asynchronously. The flag is cleared on clk_ref only by a lock
    // confirmed in ACQUIRE or LOCKED with the synchronised miss and ref_lost
    // low, so its D input is high whenever the set is released and the
    // release has no recovery hazard. The set is an OR of a watchdog flop
    // and the detector's latched miss, which can only glitch low while the
    // direct terms below still hold. A runt on miss that leaves the flag
    // metastable reaches only trk_hold, whose integrator cannot follow a
    // nanosecond, never the sequencer.
    assign trk_set = !ref_rst_n | miss | ref_lost;

    always_ff @(posedge clk_ref or posedge trk_set) begin
        if (trk_set)
            trk_held <= 1'b1;
        else if (trk_confirm && !miss_s && !ref_lost_s)
            trk_held <= 1'b0;
    end

    assign trk_hold = miss | ref_lost | trk_held | !trk_run;

    // Centring after a long outage
    // Once the vmid preset fires, the held trk has drooped for 10 us and
    // goes on drooping, and holdover is no longer judged. Centring it with
    // the preset puts the ring back where it was calibrated, so a warm
    // relock finds the ratio inside the window. The watchdog clears the
    // preset at REALIGN, and trk is held from there until LOCKED.
    assign trk_centre = trk_centre_seq | hold_preset;

    // -------------------------------------------------------------------------
    // Outputs
    // -------------------------------------------------------------------------
    assign freeze = freeze_seq | backstop_hit;
    assign psel   = hold_preset ? 2'b10 : psel_seq;
    assign locked = locked_seq & ~ref_lost;

endmodule
