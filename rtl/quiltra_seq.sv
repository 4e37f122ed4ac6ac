// -----------------------------------------------------------------------------
// quiltra_seq.sv    sequencer, band search and gain calibration
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module quiltra_seq #(
    parameter int SEARCH_SETTLE  = 192,    // preset to vmid, from 0 V at power-up
    parameter int EDGE_SETTLE    = 160,    // preset from vmid to a window edge
    parameter int SPAN_SETTLE    = 224,    // preset from one window edge to the other
    parameter int BAND_SETTLE    = 8,      // band step with the preset held
    parameter int BIAS_CYCLES    = 64,
    parameter int SEARCH_WINDOW  = 64,
    parameter int GAIN_WINDOW    = 256,
    parameter int ACQUIRE_LIMIT  = 2000,
    parameter int RAIL_LIMIT     = 64,
    parameter int HOLD_EDGES     = 4,
    parameter int HOLD_LIMIT     = 256,
    parameter int REALIGN_CYCLES = 5,
    parameter int CLOSE_WAIT     = 8,
    parameter int CLOSE_TIMEOUT  = 256,
    parameter int GAIN_CONSTANT  = 123532
) (
    input  logic        clk_ref,
    input  logic        rst_n,

    // Settings
    input  logic        run,
    input  logic        fractional,
    input  logic        bypass_mode,
    input  logic [3:0]  nint,
    input  logic [15:0] frac,
    input  logic        band_override,
    input  logic [3:0]  band_forced,
    input  logic        pump_override,
    input  logic [3:0]  pump_forced,
    input  logic        ratio_change,

    // Observations, synchronised
    input  logic [11:0] div_count,
    input  logic        closed,
    input  logic        vlo,
    input  logic        vhi,
    input  logic        ref_lost,
    input  logic        ref_missing,
    input  logic        pullout,
    input  logic        outage,
    input  logic        bypass,
    input  logic        lock_found,
    input  logic        lock_lost,

    // Controls
    output logic [3:0]  state,
    output logic        en,
    output logic        core_rst_n,
    output logic        div_rst_n,
    output logic        arm,
    output logic        freeze,
    output logic [1:0]  psel,
    output logic [3:0]  band,
    output logic [3:0]  trim,
    output logic        gate_req,
    output logic        gate_shut,
    output logic [3:0]  mod_nint,
    output logic [3:0]  nround,
    output logic        mod_run,
    output logic        wd_clear,
    output logic        lock_enable,
    output logic        trk_centre,
    output logic        trk_run,
    output logic        trk_confirm,
    output logic        locked,
    output logic        calfail,
    output logic        escape_event,
    output logic        outage_event,
    output logic        pullout_event
);

    // States
    localparam logic [3:0] S_RESET   = 4'd0;
    localparam logic [3:0] S_BIAS    = 4'd1;
    localparam logic [3:0] S_SEARCH  = 4'd2;
    localparam logic [3:0] S_CHECK   = 4'd3;
    localparam logic [3:0] S_GAIN    = 4'd4;
    localparam logic [3:0] S_ACQUIRE = 4'd5;
    localparam logic [3:0] S_LOCKED  = 4'd6;
    localparam logic [3:0] S_HOLD    = 4'd7;
    localparam logic [3:0] S_REALIGN = 4'd8;
    localparam logic [3:0] S_CALFAIL = 4'd9;
    localparam logic [3:0] S_STOP    = 4'd10;

    localparam logic [1:0] P_OFF = 2'b00;
    localparam logic [1:0] P_LO  = 2'b01;
    localparam logic [1:0] P_MID = 2'b10;
    localparam logic [1:0] P_HI  = 2'b11;

    // Ratio and search target
    logic [19:0] ratio;
    logic [3:0]  second_count;
    logic [15:0] frac_used;

    assign ratio  = {nint, fractional ? frac : 16'h0000};
    assign nround = (fractional && frac[15]) ? nint + 4'd1 : nint;

    // Second count after a restart, one to three periods short of Nint + 1
    assign frac_used    = fractional ? frac : 16'h0000;
    assign second_count = nint - 4'd2 + 4'(frac_used >= 16'h2800) + 4'(frac_used >= 16'h7800)
                        + 4'(frac_used >= 16'hD800);

    // -------------------------------------------------------------------------
    // Counting
    // -------------------------------------------------------------------------
    logic        meas_go, meas_busy, meas_counting, meas_done;
    logic [11:0] meas_settle, meas_len, meas_timer;
    logic [11:0] meas_start, meas_count;
    logic signed [35:0] meas_error;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            meas_busy     <= 1'b0;
            meas_counting <= 1'b0;
            meas_done     <= 1'b0;
            meas_timer    <= '0;
            meas_start    <= '0;
            meas_count    <= '0;
        end else begin
            meas_done <= 1'b0;
            if (meas_go) begin
                meas_busy     <= 1'b1;
                meas_counting <= 1'b0;
                meas_timer    <= '0;
            end else if (meas_busy && !meas_counting) begin
                if (meas_timer == meas_settle - 12'd1) begin
                    meas_counting <= 1'b1;
                    meas_timer    <= '0;
                    meas_start    <= div_count;
                end else
                    meas_timer <= meas_timer + 12'd1;
            end else if (meas_busy) begin
                if (meas_timer == meas_len - 12'd1) begin
                    meas_busy  <= 1'b0;
                    meas_done  <= 1'b1;
                    meas_count <= div_count - meas_start;
                end else
                    meas_timer <= meas_timer + 12'd1;
            end
        end
    end

    // Oscillator against target over a search window, in 2^-16
    logic [35:0] meas_scaled, meas_target;

    assign meas_scaled = 36'(meas_count) * 36'(nround) * 36'd65536;
    assign meas_target = 36'(ratio) << $clog2(SEARCH_WINDOW);
    assign meas_error  = $signed(meas_scaled) - $signed(meas_target);

    function automatic logic [35:0] magnitude(input logic signed [35:0] value);
        magnitude = value < 0 ? 36'(-value) : 36'(value);
    endfunction

    // -------------------------------------------------------------------------
    // Gain arithmetic
    // -------------------------------------------------------------------------
    logic        gain_go, gain_done, gain_valid;
    logic [3:0]  gain_code;
    logic [11:0] count_lo, count_hi;

    quiltra_gain #(
        .GAIN_CONSTANT (GAIN_CONSTANT)
    ) u_gain (
        .clk      (clk_ref),
        .rst_n    (rst_n),
        .start    (gain_go),
        .count_lo (count_lo),
        .count_hi (count_hi),
        .nround   (nround),
        .ratio    (ratio),
        .done     (gain_done),
        .valid    (gain_valid),
        .code     (gain_code)
    );

    // -------------------------------------------------------------------------
    // Sequencer
    // -------------------------------------------------------------------------
    logic [2:0]  phase;
    logic [11:0] timer;
    logic [1:0]  bit_index;
    logic [3:0]  band_base;
    logic        kept_valid, rejected_valid, top_counted;
    logic signed [35:0] kept_error, rejected_error;
    logic        check_high, at_edge, high_first;
    logic        calibrated, warm;
    logic        gate_open;
    logic [3:0]  shut_timer;
    logic [6:0]  rail_count;

    assign gate_shut = !gate_req && shut_timer >= 4'(CLOSE_WAIT) && closed;

    // Gate request from one flop
    // bypass changes on the falling edge and the other two terms on the
    // rising edge, so their AND could glitch into the watchdog's synchroniser.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            gate_req <= 1'b0;
        else
            gate_req <= gate_open && !bypass_mode && !bypass;
    end

    // Gate closed for a while, as seen by the bypass flop and the stop
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            shut_timer <= '0;
        else if (gate_req)
            shut_timer <= '0;
        else if (shut_timer != 4'hF)
            shut_timer <= shut_timer + 4'd1;
    end

    // Tracking controls, a cycle behind the state
    // Centred from reset through SEARCH, integrating only in LOCKED. A lock
    // window found in ACQUIRE or LOCKED confirms the lock, which clears the
    // hold that miss or ref_lost set in quiltra_ctrl.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            trk_centre  <= 1'b1;
            trk_run     <= 1'b0;
            trk_confirm <= 1'b0;
        end else begin
            trk_centre  <= state == S_RESET || state == S_BIAS || state == S_SEARCH;
            trk_run     <= state == S_LOCKED;
            trk_confirm <= lock_found && !ref_lost && (state == S_ACQUIRE || state == S_LOCKED);
        end
    end

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state          <= S_RESET;
            phase          <= '0;
            timer          <= '0;
            en             <= 1'b0;
            core_rst_n     <= 1'b0;
            div_rst_n      <= 1'b0;
            arm            <= 1'b0;
            freeze         <= 1'b1;
            psel           <= P_OFF;
            band           <= '0;
            trim           <= '0;
            mod_nint       <= 4'd10;
            mod_run        <= 1'b0;
            wd_clear       <= 1'b1;
            lock_enable    <= 1'b0;
            locked         <= 1'b0;
            calfail        <= 1'b0;
            escape_event   <= 1'b0;
            outage_event   <= 1'b0;
            pullout_event  <= 1'b0;
            meas_go        <= 1'b0;
            meas_settle    <= 12'(SEARCH_SETTLE);
            meas_len       <= 12'(SEARCH_WINDOW);
            gain_go        <= 1'b0;
            count_lo       <= '0;
            count_hi       <= '0;
            bit_index      <= '0;
            band_base      <= '0;
            kept_valid     <= 1'b0;
            rejected_valid <= 1'b0;
            top_counted    <= 1'b0;
            kept_error     <= '0;
            rejected_error <= '0;
            check_high     <= 1'b0;
            at_edge        <= 1'b0;
            high_first     <= 1'b0;
            calibrated     <= 1'b0;
            warm           <= 1'b0;
            gate_open      <= 1'b0;
            rail_count     <= '0;
        end else begin
            meas_go       <= 1'b0;
            gain_go       <= 1'b0;
            escape_event  <= 1'b0;
            outage_event  <= 1'b0;
            pullout_event <= 1'b0;
            timer         <= timer + 12'd1;

            if (state != S_RESET && state != S_STOP && !run) begin
                // Warm reset: close the gate before the oscillator stops
                state       <= S_STOP;
                timer       <= '0;
                arm         <= 1'b0;
                freeze      <= 1'b1;
                psel        <= P_OFF;
                mod_run     <= 1'b0;
                lock_enable <= 1'b0;
                locked      <= 1'b0;
                gate_open   <= 1'b0;
                warm        <= 1'b0;
                calibrated  <= 1'b0;
            end else if (state >= S_SEARCH && state <= S_CALFAIL && ratio_change) begin
                // Commit: gate closed, arm cleared, restart at SEARCH
                state       <= S_SEARCH;
                phase       <= '0;
                timer       <= '0;
                arm         <= 1'b0;
                freeze      <= 1'b1;
                psel        <= P_MID;
                div_rst_n   <= 1'b1;
                mod_run     <= 1'b0;
                wd_clear    <= 1'b1;
                lock_enable <= 1'b0;
                locked      <= 1'b0;
                calfail     <= 1'b0;
                gate_open   <= 1'b0;
                warm        <= 1'b0;
                calibrated  <= 1'b0;
            end else if ((state == S_CHECK || state == S_GAIN || (state == S_SEARCH && phase != 3'd0))
                         && ref_lost) begin
                // Reference lost during calibration: count again once it is back
                state       <= S_HOLD;
                timer       <= '0;
                calibrated  <= 1'b0;
            end else begin
                case (state)

                    S_RESET: begin
                        en         <= 1'b0;
                        core_rst_n <= 1'b0;
                        div_rst_n  <= 1'b0;
                        wd_clear   <= 1'b1;
                        calfail    <= 1'b0;
                        if (run) begin
                            state <= S_BIAS;
                            timer <= '0;
                            en    <= 1'b1;
                        end
                    end

                    S_BIAS: begin
                        if (timer == 12'(BIAS_CYCLES - 1)) begin
                            state      <= S_SEARCH;
                            phase      <= '0;
                            timer      <= '0;
                            core_rst_n <= 1'b1;
                            div_rst_n  <= 1'b1;
                            psel       <= P_MID;
                            calibrated <= 1'b0;
                        end
                    end

                    // ---------------------------------------------------------
                    // Band search at vmid
                    // ---------------------------------------------------------
                    S_SEARCH: begin
                        mod_nint <= nround;
                        case (phase)
                            3'd0: begin
                                // Wait for the gate to close before the band moves
                                if (gate_shut || timer >= 12'(CLOSE_TIMEOUT - 1)) begin
                                    wd_clear       <= 1'b0;
                                    kept_valid     <= 1'b0;
                                    rejected_valid <= 1'b0;
                                    top_counted    <= 1'b0;
                                    bit_index      <= 2'd3;
                                    band_base      <= '0;
                                    band           <= band_override ? band_forced : 4'b1000;
                                    meas_settle    <= 12'(SEARCH_SETTLE);
                                    meas_len       <= 12'(SEARCH_WINDOW);
                                    meas_go        <= 1'b1;
                                    phase          <= 3'd1;
                                end
                            end
                            3'd1: begin
                                if (meas_done && band_override) begin
                                    // A forced band is always checked at the edge it leans on
                                    if (meas_error == 0)
                                        phase <= 3'd3;
                                    else begin
                                        check_high <= meas_error < 0;
                                        phase      <= 3'd2;
                                    end
                                end else if (meas_done) begin
                                    if (meas_error >= 0) begin
                                        band_base  <= band;
                                        kept_valid <= 1'b1;
                                        kept_error <= meas_error;
                                    end else begin
                                        rejected_valid <= 1'b1;
                                        rejected_error <= meas_error;
                                    end
                                    if (bit_index == 2'd0)
                                        phase <= 3'd4;
                                    else begin
                                        bit_index   <= bit_index - 2'd1;
                                        band        <= (meas_error >= 0 ? band : band_base)
                                                     | (4'b0001 << (bit_index - 2'd1));
                                        meas_settle <= 12'(BAND_SETTLE);
                                        meas_go     <= 1'b1;
                                    end
                                end
                            end
                            3'd4: begin
                                // Keep the nearer of the two adjacent bands
                                if (kept_valid && rejected_valid) begin
                                    band  <= (magnitude(kept_error) <= magnitude(rejected_error))
                                           ? band_base : band_base + 4'd1;
                                    phase <= 3'd3;
                                end else if (kept_valid) begin
                                    band       <= band_base;
                                    check_high <= 1'b0;
                                    phase      <= (kept_error > 0) ? 3'd2 : 3'd3;
                                end else if (!top_counted) begin
                                    // The halving never counts band 0, so count it before
                                    // band 1 is given up on a count just short of the target
                                    band        <= 4'd0;
                                    top_counted <= 1'b1;
                                    meas_settle <= 12'(BAND_SETTLE);
                                    meas_go     <= 1'b1;
                                    phase       <= 3'd1;
                                end else begin
                                    band       <= 4'd0;
                                    check_high <= 1'b1;
                                    phase      <= 3'd2;
                                end
                            end
                            3'd2: begin
                                state       <= S_CHECK;
                                psel        <= check_high ? P_HI : P_LO;
                                meas_settle <= 12'(EDGE_SETTLE);
                                meas_len    <= 12'(SEARCH_WINDOW);
                                meas_go     <= 1'b1;
                            end
                            default: begin
                                state   <= S_GAIN;
                                phase   <= '0;
                                at_edge <= 1'b0;
                            end
                        endcase
                    end

                    // ---------------------------------------------------------
                    // Recount at the window edge
                    // ---------------------------------------------------------
                    S_CHECK: begin
                        if (meas_done) begin
                            phase <= '0;
                            if (check_high ? meas_error >= 0 : meas_error <= 0) begin
                                state   <= S_GAIN;
                                at_edge <= 1'b1;
                            end else begin
                                state   <= S_CALFAIL;
                                psel    <= P_OFF;
                                calfail <= 1'b1;
                            end
                        end
                    end

                    // ---------------------------------------------------------
                    // Oscillator gain at both window edges
                    // ---------------------------------------------------------
                    // After CHECK the first count stays at the edge that CHECK
                    // settled, which saves one preset move on the range ends.
                    S_GAIN: begin
                        case (phase)
                            3'd0: begin
                                if (pump_override) begin
                                    trim  <= pump_forced;
                                    phase <= 3'd4;
                                end else begin
                                    high_first  <= at_edge && check_high;
                                    psel        <= (at_edge && check_high) ? P_HI : P_LO;
                                    meas_settle <= at_edge ? 12'(BAND_SETTLE) : 12'(EDGE_SETTLE);
                                    meas_len    <= 12'(GAIN_WINDOW);
                                    meas_go     <= 1'b1;
                                    phase       <= 3'd1;
                                end
                            end
                            3'd1: begin
                                if (meas_done) begin
                                    if (high_first)
                                        count_hi <= meas_count;
                                    else
                                        count_lo <= meas_count;
                                    psel        <= high_first ? P_LO : P_HI;
                                    meas_settle <= 12'(SPAN_SETTLE);
                                    meas_go     <= 1'b1;
                                    phase       <= 3'd2;
                                end
                            end
                            3'd2: begin
                                if (meas_done) begin
                                    if (high_first)
                                        count_lo <= meas_count;
                                    else
                                        count_hi <= meas_count;
                                    phase <= 3'd3;
                                end
                            end
                            3'd3: begin
                                gain_go <= 1'b1;
                                phase   <= 3'd5;
                            end
                            3'd5: begin
                                if (gain_done && gain_valid) begin
                                    trim  <= gain_code;
                                    phase <= 3'd4;
                                end else if (gain_done) begin
                                    state   <= S_CALFAIL;
                                    psel    <= P_OFF;
                                    calfail <= 1'b1;
                                end
                            end
                            default: begin
                                state      <= S_REALIGN;
                                phase      <= '0;
                                timer      <= '0;
                                psel       <= P_OFF;
                                calibrated <= 1'b1;
                                warm       <= 1'b0;
                            end
                        endcase
                    end

                    // ---------------------------------------------------------
                    // Divider and modulator restart
                    // ---------------------------------------------------------
                    // The detector holds UP while the divider is stopped, so
                    // the first divider edge must come after a reference edge
                    // to pair every later edge with the right one. The first
                    // count is Nint + 2, which is late for any oscillator phase
                    // at release, and the second count takes back between one
                    // and three periods by the fraction, which centres the
                    // modulator's wander from its cleared state. arm falls for
                    // the whole restart because only arm clears miss, and
                    // freeze holds the pump meanwhile.
                    S_REALIGN: begin
                        psel <= P_OFF;
                        case (timer)
                            12'd0: begin
                                div_rst_n <= 1'b0;
                                mod_run   <= 1'b0;
                                mod_nint  <= nint + 4'd2;
                                arm       <= 1'b0;
                                freeze    <= 1'b1;
                                wd_clear  <= 1'b1;
                            end
                            12'd2: begin
                                div_rst_n <= 1'b1;
                                mod_nint  <= second_count;
                                wd_clear  <= 1'b0;
                            end
                            12'd3: begin
                                mod_nint <= nint;
                                mod_run  <= fractional;
                            end
                            12'(REALIGN_CYCLES - 1): begin
                                state       <= S_ACQUIRE;
                                timer       <= '0;
                                arm         <= warm;
                                freeze      <= 1'b0;
                                lock_enable <= 1'b1;
                                rail_count  <= '0;
                            end
                            default: ;
                        endcase
                    end

                    // ---------------------------------------------------------
                    // Acquisition and lock
                    // ---------------------------------------------------------
                    S_ACQUIRE: begin
                        mod_run <= fractional;
                        if (vlo || vhi)
                            rail_count <= (rail_count == 7'h7F) ? rail_count : rail_count + 7'd1;
                        else
                            rail_count <= '0;
                        if (ref_lost) begin
                            state       <= S_HOLD;
                            timer       <= '0;
                            freeze      <= 1'b1;
                            lock_enable <= 1'b0;
                        end else if (lock_found) begin
                            state     <= S_LOCKED;
                            arm       <= 1'b1;
                            warm      <= 1'b1;
                            locked    <= 1'b1;
                            gate_open <= 1'b1;
                        end else if (timer >= 12'(ACQUIRE_LIMIT - 1)
                                  || rail_count >= 7'(RAIL_LIMIT - 1)) begin
                            // Escape: restart at SEARCH with the gate closed
                            state        <= S_SEARCH;
                            phase        <= '0;
                            timer        <= '0;
                            arm          <= 1'b0;
                            freeze       <= 1'b1;
                            psel         <= P_MID;
                            mod_run      <= 1'b0;
                            wd_clear     <= 1'b1;
                            lock_enable  <= 1'b0;
                            gate_open    <= 1'b0;
                            warm         <= 1'b0;
                            calibrated   <= 1'b0;
                            escape_event <= 1'b1;
                        end
                    end

                    S_LOCKED: begin
                        if (ref_lost) begin
                            state       <= S_HOLD;
                            timer       <= '0;
                            freeze      <= 1'b1;
                            locked      <= 1'b0;
                            lock_enable <= 1'b0;
                        end else if (lock_lost) begin
                            // Lock lost with the reference present: cold acquisition
                            state       <= S_REALIGN;
                            timer       <= '0;
                            locked      <= 1'b0;
                            lock_enable <= 1'b0;
                            gate_open   <= 1'b0;
                            warm        <= 1'b0;
                        end
                    end

                    // ---------------------------------------------------------
                    // Reference back after a loss
                    // ---------------------------------------------------------
                    // HOLD waits for the watchdog's verdict. A pull-out, or no
                    // verdict within HOLD_LIMIT cycles because clk_div has all
                    // but stopped, restarts cold with the gate closed, since
                    // the frozen vctrl no longer gives the ratio and an armed
                    // detector would only trip again.
                    S_HOLD: begin
                        freeze <= 1'b1;
                        locked <= 1'b0;
                        if (timer >= 12'(HOLD_EDGES - 1)
                            && (ref_missing || pullout || timer >= 12'(HOLD_LIMIT - 1))) begin
                            timer         <= '0;
                            outage_event  <= outage;
                            pullout_event <= !ref_missing;
                            if (calibrated && ref_missing) begin
                                state <= S_REALIGN;
                                warm  <= warm && !outage;
                            end else if (calibrated) begin
                                state     <= S_REALIGN;
                                gate_open <= 1'b0;
                                warm      <= 1'b0;
                            end else begin
                                state     <= S_SEARCH;
                                phase     <= '0;
                                arm       <= 1'b0;
                                psel      <= P_MID;
                                mod_run   <= 1'b0;
                                wd_clear  <= 1'b1;
                                gate_open <= 1'b0;
                                warm      <= 1'b0;
                            end
                        end
                    end

                    S_CALFAIL: begin
                        freeze <= 1'b1;
                        psel   <= P_OFF;
                    end

                    // ---------------------------------------------------------
                    // Warm reset
                    // ---------------------------------------------------------
                    S_STOP: begin
                        if (gate_shut || timer >= 12'(CLOSE_TIMEOUT - 1)) begin
                            state      <= S_RESET;
                            en         <= 1'b0;
                            core_rst_n <= 1'b0;
                            div_rst_n  <= 1'b0;
                            wd_clear   <= 1'b1;
                            calfail    <= 1'b0;
                        end
                    end

                    default: state <= S_RESET;

                endcase
            end
        end
    end

endmodule
