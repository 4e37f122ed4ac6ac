// -----------------------------------------------------------------------------
// tb_quiltra_logic.sv    control logic closed around the core model
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_quiltra_logic;

    import quiltra_params::*;

    localparam real REF_HALF_NS = 5.0;
    localparam real REF_NS      = 2.0 * REF_HALF_NS;
    localparam real HOLDOVER_NS = 10000.0;
    localparam real REF_HZ      = 1.0e9 / REF_NS;

    // Least distance of a target from a band's window, as a share of the
    // target, where a stimulus must put it outside. It is three times the
    // 1.6 % step of a 64-cycle search count.
    localparam real RANGE_MARGIN = 0.05;

    // Largest frequency step of the oscillator in one reference period. Half
    // a period after the step then stays the margin above the pad check's
    // least share of the period before it.
    localparam real STEP_RATIO = 0.5 / (PULSE_MIN * (1.0 + RANGE_MARGIN));

    // Registers
    localparam logic [3:0] ADDR_MODE   = 4'h0;
    localparam logic [3:0] ADDR_NINT   = 4'h1;
    localparam logic [3:0] ADDR_FRAC   = 4'h2;
    localparam logic [3:0] ADDR_COMMIT = 4'h3;
    localparam logic [3:0] ADDR_RATIO  = 4'h4;
    localparam logic [3:0] ADDR_BAND   = 4'h5;
    localparam logic [3:0] ADDR_STATUS = 4'h7;

    localparam logic [15:0] MODE_FRAC   = 16'h0001;
    localparam logic [15:0] MODE_BYPASS = 16'h0002;
    localparam logic [15:0] MODE_DITHER = 16'h0004;
    localparam logic [15:0] MODE_RUN    = 16'h0008;

    // Sequencer states
    localparam logic [3:0] S_RESET   = 4'd0;
    localparam logic [3:0] S_SEARCH  = 4'd2;
    localparam logic [3:0] S_CHECK   = 4'd3;
    localparam logic [3:0] S_GAIN    = 4'd4;
    localparam logic [3:0] S_ACQUIRE = 4'd5;
    localparam logic [3:0] S_LOCKED  = 4'd6;
    localparam logic [3:0] S_HOLD    = 4'd7;
    localparam logic [3:0] S_REALIGN = 4'd8;
    localparam logic [3:0] S_CALFAIL = 4'd9;

    // -------------------------------------------------------------------------
    // Core and logic
    // -------------------------------------------------------------------------
    logic        ref_phase = 1'b0;
    logic        ref_on    = 1'b1;
    logic        ref_in;
    logic        por_n     = 1'b1;
    logic        reg_wr    = 1'b0;
    logic [3:0]  reg_addr  = '0;
    logic [15:0] reg_wdata = '0;
    logic [15:0] reg_rdata;
    logic        pad, locked, ref_lost, calfail;
    int          violations;
    real         temp_c = 25.0;

    // Scale of the oscillator, forced on its tracking gain input. Icarus
    // merges the port nets, so the force reaches the tracking model's output
    // as well, which then takes its own value again at its next step.
    real         oscillator_scale = 1.0;
    real         oscillator_now   = 1.0;
    real         oscillator_home  = 1.0;

    // The reference is switched only while low, so it never makes a runt
    always #(REF_HALF_NS) ref_phase = ~ref_phase;
    assign ref_in = ref_phase & ref_on;

    quiltra_top_rnm u_top (
        .ref_in     (ref_in),
        .por_n      (por_n),
        .reg_wr     (reg_wr),
        .reg_addr   (reg_addr),
        .reg_wdata  (reg_wdata),
        .reg_rdata  (reg_rdata),
        .temp_c     (temp_c),
        .pad        (pad),
        .locked     (locked),
        .ref_lost   (ref_lost),
        .calfail    (calfail),
        .violations (violations)
    );

    // Nets between the logic and the core
    wire       vlo       = u_top.vlo;
    wire       vhi       = u_top.vhi;
    wire       closed    = u_top.closed;
    wire       en        = u_top.en;
    wire       rst_n     = u_top.rst_n;
    wire       div_rst_n = u_top.div_rst_n;
    wire       arm       = u_top.arm;
    wire       freeze    = u_top.freeze;
    wire       gate_en   = u_top.gate_en;
    wire       bypass    = u_top.bypass;
    wire [1:0] psel      = u_top.psel;
    wire [3:0] band      = u_top.band;
    wire [3:0] trim      = u_top.trim;
    wire [4:0] word      = u_top.word;

    wire [3:0] state = u_top.u_ctrl.u_seq.state;
    wire       warm  = u_top.u_ctrl.u_seq.warm;

    // -------------------------------------------------------------------------
    // Monitors
    // -------------------------------------------------------------------------
    int arm_errors      = 0;   // arm set in calibration or a cold ACQUIRE
    int bypass_errors   = 0;   // bypass moved with the gate open
    int ratio_errors    = 0;   // a ratio change that skipped SEARCH
    int stop_errors     = 0;   // oscillator stopped with the gate open
    int unknown_errors  = 0;   // an output of the logic unknown after reset
    int acquire_armed   = 0;   // reference cycles of ACQUIRE with arm set
    int acquire_cycles  = 0;
    bit ratio_pending   = 1'b0;
    bit seen_check      = 1'b0;
    bit running         = 1'b0;

    always @(posedge ref_phase) if (running) begin
        if ((state == S_SEARCH || state == S_CHECK || state == S_GAIN) && arm)
            arm_errors++;
        if (state == S_ACQUIRE && !warm && arm)
            arm_errors++;
        if (state == S_ACQUIRE) begin
            acquire_cycles++;
            if (arm) acquire_armed++;
        end
        if (state == S_CHECK)
            seen_check = 1'b1;
        // The model top's copy of the ratio, not the logic's own change flag
        if (u_top.ratio_set != u_top.ratio_last)
            ratio_pending = 1'b1;
        else if (ratio_pending && state == S_SEARCH)
            ratio_pending = 1'b0;
        else if (ratio_pending && (state == S_ACQUIRE || state == S_LOCKED)) begin
            ratio_errors++;
            ratio_pending = 1'b0;
        end
        if ($isunknown(reg_rdata) || $isunknown(en) || $isunknown(rst_n) || $isunknown(div_rst_n)
            || $isunknown(arm) || $isunknown(freeze) || $isunknown(psel) || $isunknown(band)
            || $isunknown(trim) || $isunknown(word) || $isunknown(gate_en) || $isunknown(bypass)
            || $isunknown(locked) || $isunknown(ref_lost) || $isunknown(calfail)
            || $isunknown(u_top.trk_centre) || $isunknown(u_top.trk_hold))
            unknown_errors++;
    end

    // Widest detector pulse in ACQUIRE and LOCKED, from arm or the pulse's
    // start, in oscillator periods
    real pulse_start = 0.0;
    real armed_since = 0.0;
    real widest      = 0.0;

    always @(posedge arm) armed_since = $realtime;
    always @(state) if (state == 4'd8) widest = 0.0;

    always @(u_top.u_core.up or u_top.u_core.dn) begin
        real width;
        if ((u_top.u_core.up || u_top.u_core.dn) && pulse_start == 0.0)
            pulse_start = $realtime;
        else if (!u_top.u_core.up && !u_top.u_core.dn && pulse_start != 0.0) begin
            width = $realtime - ((pulse_start > armed_since) ? pulse_start : armed_since);
            if (arm && (state == S_ACQUIRE || state == S_LOCKED) && u_top.u_core.freq > 0.0
                && width * u_top.u_core.freq * 1.0e-9 > widest)
                widest = width * u_top.u_core.freq * 1.0e-9;
            pulse_start = 0.0;
        end
    end

    // A loss flag that rises with the reference present is false. The first
    // period after a return is left out, because the missing edge of an
    // outage comes half a period after the reference is switched off. While
    // a case forces a pull-out the pin rises once by design, so those rises
    // are counted apart and the case checks their number itself.
    int  false_losses = 0;
    int  pullout_flags = 0;
    bit  pulling       = 1'b0;
    real ref_on_since  = 0.0;

    always @(ref_on) if (ref_on) ref_on_since = $realtime;
    always @(posedge ref_lost)
        if (running && ref_on && $realtime - ref_on_since > REF_NS) begin
            if (pulling)
                pullout_flags++;
            else
                false_losses++;
            $display("  note  ref_lost rose at %.3f us with the reference present", $realtime / 1000.0);
        end

    // Reference cycles, entries into HOLD, and the gate seen closed
    int ref_cycles   = 0;
    int hold_entries = 0;
    int shut_cycles  = 0;

    always @(posedge ref_phase) begin
        ref_cycles++;
        if (!gate_en && closed)
            shut_cycles++;
    end
    always @(state) if (running && state == S_HOLD) hold_entries++;

    // Outage times
    real missing_at  = 0.0;
    real returned_at = 0.0;
    real preset_at   = 0.0;

    always @(posedge u_top.u_ctrl.hold_preset) preset_at = $realtime;

    // Tracking controls
    // The sequencer's controls follow its state a cycle late, so they are
    // judged only in a state held since the falling edge before. The hold
    // must follow miss and ref_lost at once, since the sequencer stops with
    // the reference, and may fall only in LOCKED.
    wire        miss       = u_top.miss;
    wire        trk_centre = u_top.trk_centre;
    wire        trk_hold   = u_top.trk_hold;
    int         trk_errors = 0;
    logic [3:0] state_seen = S_RESET;

    always @(negedge ref_phase) begin
        if (running && state == state_seen && ref_on) begin
            if (trk_centre !== (state == S_RESET || state == 4'd1 || state == S_SEARCH || u_top.u_ctrl.hold_preset)) begin
                trk_errors++;
                $display("  note  trk_centre %b in state %0d at %.3f us", trk_centre, state, $realtime / 1000.0);
            end
            if (state != S_LOCKED && trk_hold !== 1'b1) begin
                trk_errors++;
                $display("  note  trk_hold %b in state %0d at %.3f us", trk_hold, state, $realtime / 1000.0);
            end
        end
        state_seen = state;
    end

    always @(miss or ref_lost or trk_hold)
        if (running && (miss || ref_lost))
            #(0.001) if ((miss || ref_lost) && trk_hold !== 1'b1) begin
                trk_errors++;
                $display("  note  trk_hold low with miss %b ref_lost %b at %.3f us", miss, ref_lost,
                         $realtime / 1000.0);
            end

    always @(negedge trk_hold)
        if (running && !(state == S_LOCKED && locked && !miss && !ref_lost)) begin
            trk_errors++;
            $display("  note  trk_hold fell in state %0d at %.3f us", state, $realtime / 1000.0);
        end

    always @(bypass) if (running && !closed) bypass_errors++;
    always @(negedge en) if (running && !closed) stop_errors++;

    // -------------------------------------------------------------------------
    // Bookkeeping
    // -------------------------------------------------------------------------
    // A case named in the list of misses (+misses=FILE) is run and reported,
    // but its failed checks are not counted. A listed case that passes, or a
    // listed name that is no case of this bench, counts as a failure, so the
    // list stays true.
    int    cases         = 0;
    int    failures      = 0;
    int    case_fails    = 0;
    int    listed_misses = 0;
    string case_name;
    string case_failed   = "";
    string misses        = "";
    string listed_report = "";
    string stale         = "";
    string selected      = "";
    string listed_names[$];
    string listed_reasons[$];
    string known_names[$];
    int    start_short, start_arm, start_bypass, start_ratio, start_stop, start_unknown, start_false;
    int    start_tracking;
    int    start_violations;

    task automatic check(input string name, input bit ok, input string detail);
        if (ok)
            $display("  pass  %-28s %s", name, detail);
        else begin
            $display("  FAIL  %-28s %s", name, detail);
            case_fails++;
            case_failed = {case_failed, $sformatf("    FAIL  %-28s %s\n", name, detail)};
        end
    endtask

    function automatic bit wanted(input string name);
        known_names.push_back(name);
        return selected == "" || selected == name;
    endfunction

    function automatic int listed_index(input string name);
        foreach (listed_names[k])
            if (listed_names[k] == name)
                return k;
        return -1;
    endfunction

    function automatic bit known(input string name);
        foreach (known_names[k])
            if (known_names[k] == name)
                return 1'b1;
        return 1'b0;
    endfunction

    // Space, tab, line feed and carriage return, by code because Icarus
    // reads "\r" as a plain r
    function automatic bit is_space(input byte c);
        return c == 8'd32 || c == 8'd9 || c == 8'd10 || c == 8'd13;
    endfunction

    // One case name and its reason a line; # starts a comment
    task automatic read_misses;
        string path, line, name, reason;
        int    fd, number, first, last;
        if (!$value$plusargs("misses=%s", path))
            $fatal(1, "no list of misses given, run with +misses=FILE");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "list of misses %s cannot be read", path);
        number = 0;
        while ($fgets(line, fd) != 0) begin
            number++;
            first = 0;
            last  = line.len() - 1;
            while (first <= last && is_space(line[first])) first++;
            while (last >= first && is_space(line[last])) last--;
            if (first > last || line[first] == "#")
                continue;
            line = line.substr(first, last);
            first = 0;
            while (first < line.len() && !is_space(line[first])) first++;
            name = line.substr(0, first - 1);
            while (first < line.len() && is_space(line[first])) first++;
            if (first >= line.len())
                $fatal(1, "%s line %0d: case %s has no reason", path, number, name);
            reason = line.substr(first, line.len() - 1);
            if (listed_index(name) >= 0)
                $fatal(1, "%s line %0d: case %s is listed twice", path, number, name);
            listed_names.push_back(name);
            listed_reasons.push_back(reason);
        end
        $fclose(fd);
        $display("list of misses %s: %0d cases", path, listed_names.size());
    endtask

    task automatic case_begin(input string name);
        cases++;
        case_fails  = 0;
        case_failed = "";
        case_name   = name;
        $display("case %s", name);
        start_short      = u_top.u_core.u_out.short_pulses;
        start_violations = violations;
        start_arm        = arm_errors;
        start_bypass     = bypass_errors;
        start_ratio      = ratio_errors;
        start_stop       = stop_errors;
        start_unknown    = unknown_errors;
        start_false      = false_losses;
        start_tracking   = trk_errors;
    endtask

    task automatic case_end;
        int listed_at;
        check("pad pulses", u_top.u_core.u_out.short_pulses == start_short,
              $sformatf("%0d pulses under %.0f %% of a period",
                        u_top.u_core.u_out.short_pulses - start_short, 100.0 * PULSE_MIN));
        check("model checks", violations == start_violations,
              $sformatf("%0d violations of the model top's mode checks", violations - start_violations));
        check("arm", arm_errors == start_arm,
              $sformatf("%0d cycles armed in calibration or a cold ACQUIRE", arm_errors - start_arm));
        check("bypass while closed", bypass_errors == start_bypass,
              $sformatf("%0d bypass changes with the gate open", bypass_errors - start_bypass));
        check("ratio change passes SEARCH", ratio_errors == start_ratio,
              $sformatf("%0d ratio changes that skipped SEARCH", ratio_errors - start_ratio));
        check("gate closed before stop", stop_errors == start_stop,
              $sformatf("%0d stops with the gate open", stop_errors - start_stop));
        check("no false loss", false_losses == start_false,
              $sformatf("%0d rises of ref_lost with the reference present", false_losses - start_false));
        check("tracking controls", trk_errors == start_tracking,
              $sformatf("%0d tracking controls against the state, miss or ref_lost", trk_errors - start_tracking));
        check("outputs known", unknown_errors == start_unknown,
              $sformatf("%0d cycles with an unknown output", unknown_errors - start_unknown));
        listed_at = listed_index(case_name);
        if (listed_at >= 0) begin
            if (case_fails == 0) begin
                $display("case %s: pass, but listed as a miss", case_name);
                failures++;
                stale = {stale, " ", case_name};
            end else begin
                $display("case %s: listed miss (%0d failed checks)", case_name, case_fails);
                listed_misses++;
                listed_report = {listed_report, $sformatf("  %s: %s\n", case_name, listed_reasons[listed_at]),
                                 case_failed};
            end
        end else if (case_fails == 0)
            $display("case %s: pass", case_name);
        else begin
            $display("case %s: MISS (%0d failed checks)", case_name, case_fails);
            failures += case_fails;
            misses = {misses, " ", case_name};
        end
    endtask

    // -------------------------------------------------------------------------
    // Oscillator scales from the design curves
    // -------------------------------------------------------------------------
    // Highest frequency of any band at vwin_hi, or lowest at vwin_lo
    function automatic real range_edge(input bit slow);
        real reach;
        reach = vco_f(0, slow ? 2 : 0);
        for (int b = 1; b < 16; b++)
            if (slow ? vco_f(b, 2) > reach : vco_f(b, 0) < reach)
                reach = vco_f(b, slow ? 2 : 0);
        return reach;
    endfunction

    // Scale of a pull-out from band `from`, relative to the scale `released`
    // that the oscillator returns to. It is the least fall, in steps of 0.25 %,
    // that puts the target above the window of that band, inside the window
    // of both bands the search can then pick (the slowest band whose vmid
    // frequency reaches the target, or the next), and below theirs once the
    // oscillator is released, each by the margin. Both candidates must pass
    // because the search takes the nearer by one count. 0 if none does.
    function automatic real pullout_scale(input real target, input int from, input real released);
        real scale;
        int  fast;
        bit  ok;
        for (int step = 1; step < 320; step++) begin
            scale = released * (1.0 - 0.0025 * step);
            fast  = -1;
            for (int b = 0; b < 16; b++)
                if (vco_f(b, 1) * scale >= target)
                    fast = b;
            ok = target >= vco_f(from, 2) * scale * (1.0 + RANGE_MARGIN) && fast >= 0 && fast < 15;
            for (int b = fast; ok && b <= fast + 1; b++)
                ok = vco_f(b, 0) * scale * (1.0 + RANGE_MARGIN) <= target
                  && target * (1.0 + RANGE_MARGIN) <= vco_f(b, 2) * scale
                  && target * (1.0 + RANGE_MARGIN) <= vco_f(b, 0) * released;
            if (ok)
                return scale;
        end
        return 0.0;
    endfunction

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------
    task automatic write_reg(input logic [3:0] addr, input logic [15:0] data);
        @(negedge ref_phase);
        reg_wr    = 1'b1;
        reg_addr  = addr;
        reg_wdata = data;
        @(negedge ref_phase);
        reg_wr = 1'b0;
    endtask

    task automatic read_reg(input logic [3:0] addr, output logic [15:0] data);
        @(negedge ref_phase);
        reg_addr = addr;
        @(negedge ref_phase);
        data = reg_rdata;
    endtask

    // Warm reset, which closes the gate before the oscillator stops
    task automatic stop_part(output bit ok);
        write_reg(ADDR_MODE, 16'h0000);
        wait_state(S_RESET, 5000.0, ok);
        ok = ok && !en && closed;
    endtask

    // Power-on reset, then the ratio while the bias settles. A part left
    // running by the case before is stopped first, so the reset cuts no pulse.
    task automatic power_up(input logic [3:0] nint, input logic [15:0] frac, input bit fractional);
        bit ok;
        ref_on = 1'b1;
        if (en === 1'b1)
            stop_part(ok);
        running = 1'b0;
        @(negedge ref_phase);
        por_n = 1'b0;
        #(5.0 * REF_NS);
        por_n = 1'b1;
        running = 1'b1;
        repeat (4) @(negedge ref_phase);
        write_reg(ADDR_NINT, 16'(nint));
        write_reg(ADDR_FRAC, frac);
        write_reg(ADDR_COMMIT, 16'h0000);
        write_reg(ADDR_MODE, MODE_RUN | (fractional ? MODE_FRAC : 16'h0000));
    endtask

    task automatic commit_ratio(input logic [3:0] nint, input logic [15:0] frac);
        write_reg(ADDR_NINT, 16'(nint));
        write_reg(ADDR_FRAC, frac);
        write_reg(ADDR_COMMIT, 16'h0000);
    endtask

    task automatic wait_locked(input real timeout_ns, output bit ok, output real took_ns);
        real start;
        start = $realtime;
        ok = 1'b0;
        fork
            begin
                wait (locked === 1'b1);
                ok = 1'b1;
            end
            #(timeout_ns);
        join_any
        disable fork;
        took_ns = $realtime - start;
    endtask

    task automatic wait_state(input logic [3:0] target, input real timeout_ns, output bit ok);
        ok = 1'b0;
        fork
            begin
                wait (state == target);
                ok = 1'b1;
            end
            #(timeout_ns);
        join_any
        disable fork;
    endtask

    // The same with the limit in reference cycles, and the cycles taken
    task automatic wait_state_cycles(input logic [3:0] target, input int limit, output bit ok,
                                     output int took);
        int start;
        start = ref_cycles;
        ok = 1'b0;
        fork
            begin
                wait (state == target);
                ok = 1'b1;
            end
            repeat (limit) @(posedge ref_phase);
        join_any
        disable fork;
        took = ref_cycles - start;
    endtask

    task automatic wait_locked_cycles(input int limit, output bit ok, output int took);
        int start;
        start = ref_cycles;
        ok = 1'b0;
        fork
            begin
                wait (locked === 1'b1);
                ok = 1'b1;
            end
            repeat (limit) @(posedge ref_phase);
        join_any
        disable fork;
        took = ref_cycles - start;
    endtask

    // Mean pad frequency over a span, GHz, from the first and last rising edge
    task automatic pad_frequency(input real span_ns, output real ghz, output int edges);
        real first, last;
        edges = 0;
        first = 0.0;
        last  = 0.0;
        fork
            forever begin
                @(posedge pad);
                if (edges == 0) first = $realtime;
                last = $realtime;
                edges++;
            end
            #(span_ns);
        join_any
        disable fork;
        ghz = (edges > 1) ? (edges - 1) / (last - first) : 0.0;
    endtask

    // Largest deviation of the pad frequency over 100 ns windows
    task automatic holdover(input real span_ns, input real target_ghz, output real worst);
        real ghz;
        int  edges;
        worst = 0.0;
        for (int k = 0; k < $rtoi(span_ns / 100.0); k++) begin
            pad_frequency(100.0, ghz, edges);
            if (edges < 2)
                worst = 1.0;
            else if ($abs(ghz / target_ghz - 1.0) > worst)
                worst = $abs(ghz / target_ghz - 1.0);
        end
    endtask

    // Stop the reference after a falling edge; return the first missing edge
    task automatic reference_off(output real missing_ns);
        @(negedge ref_phase);
        ref_on = 1'b0;
        missing_ns = $realtime + REF_HALF_NS;
        missing_at = missing_ns;
    endtask

    task automatic reference_on;
        @(negedge ref_phase);
        ref_on = 1'b1;
        returned_at = $realtime;
    endtask

    task automatic check_lock(input string label, input real target_ghz, input real timeout_ns);
        bit  ok;
        real took, ghz;
        int  edges;
        wait_locked(timeout_ns, ok, took);
        check({label, " lock"}, ok, $sformatf("locked after %.2f us, limit %.1f us", took / 1000.0,
                                             timeout_ns / 1000.0));
        if (!ok) return;
        #(1000.0);
        pad_frequency(2000.0, ghz, edges);
        check({label, " frequency"}, $abs(ghz / target_ghz - 1.0) < 1.0e-3,
              $sformatf("%.5f GHz on the pad, target %.5f GHz", ghz, target_ghz));
        check({label, " state"}, state == S_LOCKED && locked && gate_en && arm && !calfail && !ref_lost,
              $sformatf("state %0d locked %b gate_en %b arm %b calfail %b ref_lost %b",
                        state, locked, gate_en, arm, calfail, ref_lost));
    endtask

    // Loss and return with the checks of every outage
    task automatic outage(input string label, input real span_ns, input real target_ghz,
                          input bit expect_warm);
        real missing, flagged, worst, took, back;
        bit  ok;
        int  armed, cycles, false_start;

        reference_off(missing);
        fork
            begin
                wait (ref_lost === 1'b1);
                flagged = $realtime;
            end
            #(span_ns);
        join_any
        disable fork;
        check({label, " flag"}, ref_lost === 1'b1 && (flagged - missing) / REF_NS <= 3.0,
              $sformatf("ref_lost %.2f periods after the first missing edge, limit 3",
                        (flagged - missing) / REF_NS));
        // Up to the return, or over the first 10 us of a longer outage
        if (span_ns - 200.0 <= HOLDOVER_NS)
            holdover(span_ns - (flagged - missing) - 200.0, target_ghz, worst);
        else begin
            holdover(HOLDOVER_NS - (flagged - missing), target_ghz, worst);
            #(missing + span_ns - 100.0 - $realtime);
        end
        check({label, " holdover"}, worst <= 0.01,
              $sformatf("worst 100 ns mean off by %.3f %%, limit 1 %%", 100.0 * worst));

        reference_on();
        widest     = 0.0;
        back       = $realtime;
        armed       = acquire_armed;
        cycles      = acquire_cycles;
        false_start = false_losses;
        fork
            wait (ref_lost === 1'b0);
            #(1000.0);
        join_any
        disable fork;
        check({label, " flag cleared"}, ref_lost === 1'b0, "ref_lost low within 1 us of the return");
        wait_locked(20000.0, ok, took);
        took = $realtime - back;
        check({label, " relock"}, ok && took <= 5000.0,
              $sformatf("locked %.2f us after the return, limit 5 us", took / 1000.0));
        check({label, " detector pulses"}, widest < 3.0,
              $sformatf("widest armed pulse %.2f oscillator periods, miss at 3", widest));

        // Any later rise of the flag, up to 1 us into the new lock
        #(1000.0);
        check({label, " no second loss"}, false_losses == false_start && ref_lost === 1'b0,
              $sformatf("%0d rises of ref_lost from the return to 1 us after relock",
                        false_losses - false_start));
        if (expect_warm)
            check({label, " armed acquisition"}, acquire_armed - armed == acquire_cycles - cycles,
                  $sformatf("arm set in %0d of %0d ACQUIRE cycles", acquire_armed - armed,
                            acquire_cycles - cycles));
        else
            check({label, " cold acquisition"}, acquire_armed == armed,
                  $sformatf("arm set in %0d of %0d ACQUIRE cycles", acquire_armed - armed,
                            acquire_cycles - cycles));
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------
    task automatic case_cold(input string name, input logic [3:0] nint, input logic [15:0] frac);
        real target;
        target = (nint + frac / 65536.0) * 0.1;
        case_begin(name);
        power_up(nint, frac, frac != 16'h0000);
        check_lock("cold start", target, 20000.0);
        case_end();
    endtask

    // A band that cannot reach the target, forced by the band register
    task automatic case_calfail_band;
        bit ok;
        int edges;
        real ghz;
        case_begin("calfail_band");
        power_up(4'd12, 16'h0000, 1'b0);
        write_reg(ADDR_BAND, 16'h001F);
        wait_state(S_CALFAIL, 20000.0, ok);
        check("CALFAIL", ok && calfail && !locked, $sformatf("state %0d calfail %b", state, calfail));
        check("recount at the window edge", u_top.u_ctrl.u_seq.check_high == 1'b1,
              "band 15 recounted at vwin_hi");
        pad_frequency(1000.0, ghz, edges);
        check("gate closed", !gate_en && edges == 0, $sformatf("%0d pad edges in 1 us", edges));
        write_reg(ADDR_BAND, 16'h0000);
        commit_ratio(4'd11, 16'h0000);
        check_lock("recovery", 1.1, 20000.0);
        case_end();
    endtask

    // The oscillator's curve is scaled through its own temperature input, so
    // the target lies beyond every band's frequency at the window edge that
    // the search ends on (vwin_hi of the fastest band when slow, vwin_lo of
    // the slowest when fast). The input is only a handle on the scale, so the
    // temperature it takes need not be one a die can reach.
    task automatic case_calfail_range(input string name, input bit slow, input logic [3:0] nint);
        bit ok;
        int edges;
        real ghz, target, reach, scale;
        case_begin(name);
        target = nint * REF_HZ;
        reach  = range_edge(slow);
        scale  = slow ? target / (reach * (1.0 + RANGE_MARGIN)) : target * (1.0 + RANGE_MARGIN) / reach;
        oscillator_scale = scale;
        $display("  note  oscillator scaled by %.4f, window edge %.4f GHz, target %.4f GHz",
                 scale, reach * 1.0e-9, target * 1.0e-9);

        // A part left running by the case before would take the step as a
        // pull-out with its gate open, so it is stopped first
        if (en === 1'b1)
            stop_part(ok);
        force u_top.u_core.u_vco.gain = oscillator_scale;
        power_up(nint, 16'h0000, 1'b0);
        seen_check = 1'b0;
        wait_state(S_CALFAIL, 20000.0, ok);
        check("CALFAIL", ok && calfail && !locked,
              $sformatf("state %0d calfail %b band %0d", state, calfail, band));
        check("recount at the window edge", seen_check, $sformatf("CHECK visited at band %0d", band));
        pad_frequency(1000.0, ghz, edges);
        check("gate closed", !gate_en && edges == 0, $sformatf("%0d pad edges in 1 us", edges));
        release u_top.u_core.u_vco.gain;
        commit_ratio(4'd10, 16'h0000);
        check_lock("recovery", 1.0, 20000.0);
        case_end();
    endtask

    task automatic case_loss;
        case_begin("loss_5us");
        power_up(4'd10, 16'h8000, 1'b1);
        write_reg(ADDR_MODE, MODE_RUN | MODE_FRAC | MODE_DITHER);
        check_lock("cold start with dither", 1.05, 20000.0);
        outage("5 us outage", 5000.0, 1.05, 1'b1);
        check_lock("after", 1.05, 1000.0);
        case_end();
    endtask

    // Integer mode at the bottom of the range, where a restart that pairs
    // the first divider edge with an old reference edge shows at once
    task automatic case_loss_low;
        case_begin("loss_5us_8p0");
        power_up(4'd8, 16'h0000, 1'b0);
        check_lock("cold start", 0.8, 20000.0);
        // The lengths step by 170 ns, so the divider's phase at the return,
        // which moves with the holdover drift of about 0.5 %, sweeps most of
        // a divider period and does not hinge on the droop of the tracking
        for (int k = 0; k < 8; k++) begin
            outage($sformatf("5 us outage %0d", k), 5000.0 + 170.0 * k, 0.8, 1'b1);
            #(300.0);
        end
        case_end();
    endtask

    // A second loss while the loop relocks from the first
    task automatic case_loss_during_relock;
        bit ok;
        real missing, flagged, worst, took;
        case_begin("loss_twice_relock");
        power_up(4'd9, 16'h4000, 1'b1);
        check_lock("cold start", 0.925, 20000.0);
        reference_off(missing);
        #(3000.0);
        reference_on();
        wait_state(S_ACQUIRE, 1000.0, ok);
        check("relock under way", ok && arm, $sformatf("state %0d arm %b", state, arm));
        #(150.0);
        outage("during relock", 3000.0, 0.925, 1'b1);
        check_lock("after", 0.925, 1000.0);
        case_end();
    endtask

    task automatic case_long_outage;
        logic [15:0] status;
        bit ok;
        case_begin("outage_2ms_125c");
        temp_c = 125.0;
        power_up(4'd8, 16'h0000, 1'b0);
        check_lock("cold start", 0.8, 20000.0);
        fork
            outage("2 ms outage", 2.0e6, 0.8, 1'b0);
            begin
                #(12000.0);
                check("vctrl preset in holdover", psel == 2'b10,
                      $sformatf("psel %b after 12 us without the reference", psel));
                check("trk centred with the preset", trk_centre === 1'b1
                                                     && $abs(u_top.u_core.trk - u_top.u_core.vmid) < 1.0e-6,
                      $sformatf("trk_centre %b trk %.4f V vmid %.4f V after 12 us without the reference",
                                trk_centre, u_top.u_core.trk, u_top.u_core.vmid));
            end
        join
        read_reg(ADDR_STATUS, status);
        check("outage status", status[9], $sformatf("status 0x%04h", status));
        check_lock("after", 0.8, 1000.0);
        stop_part(ok);
        check("stopped before cooling", ok, $sformatf("state %0d en %b closed %b", state, en, closed));
        temp_c = 25.0;
        case_end();
    endtask

    // Outage at 8.49, where the frozen word 8 lies furthest below the ratio,
    // so the HOLD count of clk_div cycles takes the least time
    task automatic case_hold_timeout;
        localparam logic [15:0] FRACTION = 16'h7D71;
        real target, preset;
        case_begin("outage_11us_8p49");
        target = (8.0 + FRACTION / 65536.0) * 0.1;
        power_up(4'd8, FRACTION, 1'b1);
        check_lock("cold start", target, 20000.0);
        preset_at = 0.0;
        fork
            outage("11 us outage", 11200.0, target, 1'b0);
            begin
                #(5000.0);
                check("word frozen", word == 5'd8 && ref_lost,
                      $sformatf("word %0d ref_lost %b 5 us into the outage", word, ref_lost));
            end
        join
        preset = preset_at - missing_at;
        check("vmid preset after 10 us", preset_at > missing_at && preset >= HOLDOVER_NS
                                         && preset_at < returned_at,
              $sformatf("hold_preset %.3f us after the first missing edge, return at %.3f us",
                        preset / 1000.0, (returned_at - missing_at) / 1000.0));
        case_end();
    endtask

    task automatic case_returns(input string name, input logic [15:0] frac);
        real target;
        target = (9.0 + frac / 65536.0) * 0.1;
        case_begin(name);
        power_up(4'd9, frac, 1'b1);
        check_lock("cold start", target, 20000.0);
        for (int k = 0; k < 12; k++) begin
            outage($sformatf("return %0d", k), 1000.0 + 130.0 * k, target, 1'b1);
            #(500.0);
        end
        case_end();
    endtask

    // A commit while locked restarts at SEARCH with the gate closed
    task automatic commit_while_locked(input string label, input logic [3:0] nint,
                                       input logic [15:0] frac, input real target);
        bit ok;
        real missing;
        commit_ratio(nint, frac);
        @(posedge ref_phase);
        @(posedge ref_phase);
        check({label, " arm cleared"}, !arm && !locked, $sformatf("arm %b locked %b", arm, locked));
        wait_state(S_SEARCH, 100.0, ok);
        check({label, " SEARCH"}, ok, "restarted at SEARCH");
        #(200.0);
        check({label, " gate closed"}, !gate_en && closed, $sformatf("gate_en %b closed %b", gate_en, closed));
        check({label, " no loss"}, !ref_lost, "ref_lost low");
        check_lock(label, target, 20000.0);
    endtask

    task automatic case_commit;
        logic [15:0] value;
        case_begin("commit_8p5_12p0");
        power_up(4'd8, 16'h8000, 1'b1);
        check_lock("8.5", 0.85, 20000.0);
        commit_while_locked("to 12.0", 4'd12, 16'h0000, 1.2);
        read_reg(ADDR_COMMIT, value);
        check("read-back 12.0", value == 16'd12, $sformatf("Nint %0d", value));
        commit_while_locked("back to 8.5", 4'd8, 16'h8000, 0.85);
        case_end();
    endtask

    // Integer mode with a fraction held, then fractional mode and back
    task automatic case_mode;
        bit ok;
        case_begin("integer_fractional");
        power_up(4'd8, 16'hFFFF, 1'b0);
        check_lock("integer 8", 0.8, 20000.0);
        write_reg(ADDR_MODE, MODE_RUN | MODE_FRAC);
        @(posedge ref_phase);
        @(posedge ref_phase);
        check("to fractional arm cleared", !arm, $sformatf("arm %b", arm));
        wait_state(S_SEARCH, 100.0, ok);
        check("to fractional SEARCH", ok, "restarted at SEARCH");
        check("to fractional no loss", !ref_lost, "ref_lost low");
        check_lock("fractional", (8.0 + 65535.0 / 65536.0) * 0.1, 20000.0);
        write_reg(ADDR_MODE, MODE_RUN);
        @(posedge ref_phase);
        @(posedge ref_phase);
        check("to integer arm cleared", !arm, $sformatf("arm %b", arm));
        wait_state(S_SEARCH, 100.0, ok);
        check("to integer SEARCH", ok, "restarted at SEARCH");
        check_lock("integer again", 0.8, 20000.0);
        case_end();
    endtask

    // Refused ratios keep the last valid one
    task automatic case_refused;
        logic [15:0] status, value;
        real ghz;
        int edges;
        case_begin("refused_ratios");
        power_up(4'd10, 16'h8000, 1'b1);
        check_lock("10.5", 1.05, 20000.0);
        write_reg(ADDR_STATUS, 16'h0100);
        for (int k = 0; k < 3; k++) begin
            logic [3:0]  nint;
            logic [15:0] frac;
            nint = (k == 0) ? 4'd12 : (k == 1) ? 4'd7 : 4'd13;
            frac = (k == 0) ? 16'h0100 : 16'h0000;
            commit_ratio(nint, frac);
            read_reg(ADDR_STATUS, status);
            check($sformatf("refused %0d+0x%04h", nint, frac), status[8],
                  $sformatf("status 0x%04h", status));
            write_reg(ADDR_STATUS, 16'h0100);
            read_reg(ADDR_COMMIT, value);
            check($sformatf("kept Nint after %0d", nint), value == 16'd10, $sformatf("Nint %0d", value));
            read_reg(ADDR_RATIO, value);
            check($sformatf("kept fraction after %0d", nint), value == 16'h8000,
                  $sformatf("fraction 0x%04h", value));
            check($sformatf("still locked after %0d", nint), locked && state == S_LOCKED,
                  $sformatf("state %0d locked %b", state, locked));
        end
        pad_frequency(2000.0, ghz, edges);
        check("frequency kept", $abs(ghz / 1.05 - 1.0) < 1.0e-3, $sformatf("%.5f GHz", ghz));
        case_end();
    endtask

    // Calibrated cold, heated in lock over 1 ms with the tracking path, then
    // a short dropout at 125 C
    task automatic case_drift;
        bit  ok;
        real took, missing;
        int  drops, searches;
        case_begin("drift_m40_to_125c");
        temp_c = -40.0;
        power_up(4'd11, 16'h0000, 1'b0);
        check_lock("cold at -40 C", 1.1, 20000.0);
        drops = 0;
        searches = 0;
        fork
            for (int k = 1; k <= 330; k++) begin
                #(1.0e6 / 330.0);
                temp_c = -40.0 + 0.5 * k;
            end
            forever begin
                @(negedge locked or state);
                if (!locked && state != S_LOCKED && state_seen == S_LOCKED) drops++;
                if (state == S_SEARCH) searches++;
            end
        join_any
        disable fork;
        $display("  note  at 125 C: trk %.3f V, gain %.3f, vctrl %.3f V, band %0d trim %0d", u_top.u_core.trk,
                 u_top.u_core.gain, u_top.u_core.vctrl_cp, band, trim);
        check("locked through the heating", drops == 0 && searches == 0 && locked && state == S_LOCKED,
              $sformatf("%0d lock drops, %0d searches, state %0d locked %b", drops, searches, state, locked));
        check("vctrl inside the window at 125 C", !vlo && !vhi,
              $sformatf("vlo %b vhi %b vctrl %.3f V", vlo, vhi, u_top.u_core.vctrl_cp));
        // The gain moves against the ring's own shift with temperature
        check("tracking gain moved", quiltra_params::VCO_TC > 0.0 ? u_top.u_core.gain < 0.95
                                                                  : u_top.u_core.gain > 1.05,
              $sformatf("gain %.3f at 125 C from a -40 C calibration, ring %+.3e per C", u_top.u_core.gain,
                        quiltra_params::VCO_TC));
        outage("125 C", 5000.0, 1.1, 1'b1);
        check_lock("125 C", 1.1, 1000.0);
        stop_part(ok);
        check("stopped before cooling", ok, $sformatf("state %0d en %b closed %b", state, en, closed));
        temp_c = 25.0;
        case_end();
    endtask

    // Tracking held through an outage, with trk kept within its droop
    task automatic case_tracking_outage;
        real trk_before, trk_worst;
        bit  held;
        case_begin("tracking_outage");
        power_up(4'd10, 16'h8000, 1'b1);
        check_lock("10.5", 1.05, 20000.0);
        #(2000.0);
        check("released in LOCKED", !trk_hold && !trk_centre && state == S_LOCKED,
              $sformatf("trk_hold %b trk_centre %b state %0d", trk_hold, trk_centre, state));
        trk_before = u_top.u_core.trk;
        trk_worst  = 0.0;
        held       = 1'b1;
        fork
            outage("10 us", 10000.0, 1.05, 1'b1);
            begin
                wait (ref_on == 1'b0);
                #(40.0);
                while (ref_on == 1'b0) begin
                    held = held && trk_hold === 1'b1;
                    if ($abs(u_top.u_core.trk - trk_before) > trk_worst)
                        trk_worst = $abs(u_top.u_core.trk - trk_before);
                    #(20.0);
                end
            end
        join
        check("held in the outage", held, "trk_hold sampled every 20 ns from 40 ns after the reference stopped");
        check("trk within its droop", trk_worst < 1.0e-3,
              $sformatf("trk moved %.3f mV in the outage, limit 1 mV", 1000.0 * trk_worst));
        #(2000.0);
        check("released after relock", !trk_hold && state == S_LOCKED,
              $sformatf("trk_hold %b state %0d", trk_hold, state));
        case_end();
    endtask

    // Centred in SEARCH from a cold start. A miss with the reference present
    // then holds the tracking at once and until LOCKED returns; the watchdog
    // takes it for a pull-out and relocks from REALIGN.
    task automatic case_tracking_miss;
        bit  ok, held;
        int  flags;
        real took;
        case_begin("tracking_miss");
        power_up(4'd9, 16'h0000, 1'b0);
        wait_state(S_SEARCH, 5000.0, ok);
        #(2.0 * REF_NS + 25.0);
        check("centred in SEARCH", ok && state == S_SEARCH && trk_centre === 1'b1
                                   && $abs(u_top.u_core.trk - u_top.u_core.vmid) < 1.0e-6,
              $sformatf("state %0d trk_centre %b trk %.4f V vmid %.4f V", state, trk_centre, u_top.u_core.trk,
                        u_top.u_core.vmid));
        check_lock("9.0", 0.9, 20000.0);
        #(3000.0);
        check("released in LOCKED", !trk_hold && !trk_centre,
              $sformatf("trk_hold %b trk_centre %b state %0d", trk_hold, trk_centre, state));
        flags   = pullout_flags;
        pulling = 1'b1;

        // The detector's own flag, which holds until arm falls
        @(posedge ref_phase);
        #(2.0);
        u_top.u_core.u_pfd.miss = 1'b1;
        #(0.05);
        check("hold on miss", trk_hold === 1'b1, $sformatf("trk_hold %b 50 ps after miss", trk_hold));
        wait (miss === 1'b0);
        #(1.0);
        check("hold kept after miss", trk_hold === 1'b1,
              $sformatf("trk_hold %b after miss fell in state %0d", trk_hold, state));
        held = 1'b1;
        while (!(state == S_LOCKED && locked === 1'b1) && $realtime < 1.0e7) begin
            @(negedge ref_phase);
            held = held && trk_hold === 1'b1;
        end
        check("held until LOCKED", held, "trk_hold sampled on every reference cycle from the miss to LOCKED");
        wait_locked(20000.0, ok, took);
        pulling = 1'b0;
        check("one pull-out flag", pullout_flags - flags == 1,
              $sformatf("ref_lost rose %0d times", pullout_flags - flags));
        #(2000.0);
        check("released after relock", ok && !trk_hold && state == S_LOCKED,
              $sformatf("locked %b trk_hold %b state %0d", ok, trk_hold, state));
        case_end();
    endtask

    // Window flags shorter than the escape count hold off the lock flag. The
    // flag is forced at the logic's input, because the model's vctrl does not
    // sit at a window edge in acquisition.
    task automatic case_veto;
        bit ok;
        real took;
        case_begin("lock_veto");
        power_up(4'd10, 16'h0000, 1'b0);
        wait_state(S_ACQUIRE, 20000.0, ok);
        check("acquisition", ok, $sformatf("state %0d", state));
        fork
            begin
                forever begin
                    force u_top.u_ctrl.vhi = 1'b1;
                    repeat (48) @(posedge ref_phase);
                    force u_top.u_ctrl.vhi = 1'b0;
                    repeat (8) @(posedge ref_phase);
                end
            end
            #(3000.0);
        join_any
        disable fork;
        check("no lock with vhi", !locked && state == S_ACQUIRE,
              $sformatf("state %0d locked %b after 3 us of vhi in 48 of every 56 cycles", state, locked));
        release u_top.u_ctrl.vhi;
        wait_locked(5000.0, ok, took);
        check("lock once clear", ok, $sformatf("locked %.2f us after vhi cleared", took / 1000.0));
        check_lock("10.0", 1.0, 1000.0);
        case_end();
    endtask

    // An acquisition held off lock past 2,000 cycles escapes to SEARCH
    task automatic case_acquire_timeout;
        logic [15:0] status;
        bit ok;
        real start, took;
        case_begin("acquire_timeout");
        power_up(4'd9, 16'h0000, 1'b0);
        wait_state(S_ACQUIRE, 20000.0, ok);
        start = $realtime;
        fork
            begin
                forever begin
                    force u_top.u_ctrl.vhi = 1'b1;
                    repeat (48) @(posedge ref_phase);
                    force u_top.u_ctrl.vhi = 1'b0;
                    repeat (8) @(posedge ref_phase);
                end
            end
            wait_state(S_SEARCH, 25000.0, ok);
        join_any
        disable fork;
        took = $realtime - start;
        release u_top.u_ctrl.vhi;
        repeat (2) @(posedge ref_phase);
        check("escape to SEARCH", ok && !gate_en && !arm,
              $sformatf("SEARCH %.2f us into ACQUIRE, gate_en %b arm %b", took / 1000.0, gate_en, arm));
        check("escape time", took >= 19900.0 && took <= 20100.0,
              $sformatf("%.2f us, limit 2,000 reference cycles", took / 1000.0));
        read_reg(ADDR_STATUS, status);
        check("escape status", status[7], $sformatf("status 0x%04h", status));
        check_lock("9.0", 0.9, 20000.0);
        case_end();
    endtask

    // Bypass on and off
    task automatic case_bypass;
        bit ok;
        real ghz, high, low, narrow;
        int edges;
        case_begin("bypass");
        power_up(4'd10, 16'h0000, 1'b0);
        check_lock("10.0", 1.0, 20000.0);
        write_reg(ADDR_MODE, MODE_RUN | MODE_BYPASS);
        #(500.0);
        check("bypass on", bypass && !gate_en && closed, $sformatf("bypass %b gate_en %b closed %b",
                                                                   bypass, gate_en, closed));
        pad_frequency(1000.0, ghz, edges);
        check("reference on the pad", $abs(ghz / 0.1 - 1.0) < 1.0e-3, $sformatf("%.5f GHz", ghz));
        narrow = 1.0e9;
        fork
            forever begin
                @(posedge pad) high = $realtime;
                @(negedge pad) if ($realtime - high < narrow) narrow = $realtime - high;
            end
            #(500.0);
        join_any
        disable fork;
        check("reference pulse", narrow >= 0.4 * REF_NS, $sformatf("narrowest %.2f ns", narrow));
        write_reg(ADDR_MODE, MODE_RUN);
        #(500.0);
        check("bypass off", !bypass && gate_en, $sformatf("bypass %b gate_en %b", bypass, gate_en));
        pad_frequency(1000.0, ghz, edges);
        check("oscillator on the pad", $abs(ghz / 1.0 - 1.0) < 1.0e-3, $sformatf("%.5f GHz", ghz));
        check("still locked", locked, $sformatf("locked %b", locked));
        case_end();
    endtask

    // -------------------------------------------------------------------------
    // Pull-out and short outages
    // -------------------------------------------------------------------------
    // The tracking model's gain from its own trk, which a force on the gain
    // does not reach
    function automatic real tracking_gain;
        return trk_gain(u_top.u_core.trk, u_top.u_core.vmid);
    endfunction

    // The oscillator's scale moves by at most STEP_RATIO a reference period,
    // because a larger step would cut the first pad pulse after it below the
    // pulse check's share of the period before, which no ring can do.
    task automatic move_oscillator(input real to_scale);
        real from_scale;
        int  steps;
        from_scale = oscillator_now;
        steps = $rtoi($ceil($abs($ln(to_scale / from_scale)) / $ln(STEP_RATIO)));
        for (int k = 1; k <= steps; k++) begin
            if (k > 1)
                @(posedge ref_phase);
            oscillator_now = from_scale * $pow(to_scale / from_scale, real'(k) / steps);
        end
        oscillator_now = to_scale;
    endtask

    // The oscillator is moved through its own temperature input with the
    // reference present, applied or released within a few reference periods,
    // which the loop cannot follow. The loss must end in one HOLD and a cold
    // restart, SEARCH must follow within the HOLD, REALIGN and ACQUIRE counts
    // (256 + 5 + 2,000 cycles), and lock within a cold start (2,000 cycles)
    // after it, with the gate closed in between. With stop_divider the divider
    // output is held low from the loss to REALIGN, so the watchdog gives no
    // verdict and HOLD must end on its own limit.
    task automatic pull_out(input string label, input bit apply, input bit stop_divider,
                            input real target_ghz);
        localparam int HOLD_LIMIT   = 256;
        localparam int ESCAPE_LIMIT = 2261;
        localparam int RELOCK_LIMIT = 2000;
        logic [15:0] status;
        bit ok_hold, ok_escape, ok_lock;
        int holds, flags, armed, shut, start, held, escape, relock;

        write_reg(ADDR_STATUS, 16'h0880);
        holds = hold_entries;
        flags = pullout_flags;
        armed = acquire_armed;
        shut  = shut_cycles;
        start = ref_cycles;
        pulling = 1'b1;
        if (apply) begin
            oscillator_home = u_top.u_core.gain;
            oscillator_now  = oscillator_home;
            force u_top.u_core.u_vco.gain = oscillator_now;
            move_oscillator(oscillator_scale);
        end else begin
            // Back to the gain that the tracking holds now, which it may have
            // moved in lock under the force, so the release makes no step
            $display("  note  scale back from %.4f to %.4f, %.4f before the jump", oscillator_now, tracking_gain(),
                     oscillator_home);
            move_oscillator(tracking_gain());
            release u_top.u_core.u_vco.gain;
        end

        if (stop_divider) begin
            wait_state_cycles(S_HOLD, 100, ok_hold, held);
            force u_top.u_ctrl.clk_div = 1'b0;
            wait_state_cycles(S_REALIGN, 2 * HOLD_LIMIT, ok_hold, held);
            release u_top.u_ctrl.clk_div;
            check({label, " HOLD limit"}, ok_hold && held >= HOLD_LIMIT - 1 && held <= HOLD_LIMIT + 1,
                  $sformatf("HOLD left after %0d reference cycles with clk_div stopped, limit %0d",
                            held, HOLD_LIMIT));
        end

        wait_state_cycles(S_SEARCH, ESCAPE_LIMIT - (ref_cycles - start), ok_escape, escape);
        escape = ref_cycles - start;
        wait_locked_cycles(RELOCK_LIMIT, ok_lock, relock);
        shut = shut_cycles - shut;
        pulling = 1'b0;

        check({label, " HOLD entries"}, hold_entries - holds == 1,
              $sformatf("%0d entries into HOLD from the jump to lock", hold_entries - holds));
        check({label, " ref_lost"}, pullout_flags - flags == 1,
              $sformatf("ref_lost rose %0d times, once at the loss by design", pullout_flags - flags));
        check({label, " cold acquisition"}, acquire_armed == armed,
              $sformatf("arm set in %0d ACQUIRE cycles", acquire_armed - armed));
        check({label, " escape"}, ok_escape,
              $sformatf("SEARCH %0d reference cycles after the jump, limit %0d", escape, ESCAPE_LIMIT));
        check({label, " relock"}, ok_escape && ok_lock,
              $sformatf("locked %0d reference cycles after the escape, limit %0d", relock, RELOCK_LIMIT));
        check({label, " gate closed"}, shut > 0,
              $sformatf("gate closed for %0d reference cycles before the relock", shut));
        read_reg(ADDR_STATUS, status);
        check({label, " status"}, status[11] && status[7] && !status[9],
              $sformatf("status 0x%04h, pull-out bit 11, escape bit 7", status));
        check_lock(label, target_ghz, 1000.0);
    endtask

    // The jump is sized from the calibrated band, so that neither it nor the
    // release leaves the target in the window of the band in use.
    task automatic case_pullout(input string name, input logic [3:0] nint, input logic [15:0] frac,
                                input bit stop_divider);
        real target, released, scale;
        target = (nint + frac / 65536.0) * 0.1;
        case_begin(name);
        power_up(nint, frac, frac != 16'h0000);
        check_lock("cold start", target, 20000.0);
        // The escape's SEARCH centres the tracking, so the oscillator returns
        // to a gain of 1
        released = 1.0;
        scale    = pullout_scale(target * 1.0e9, band, released);
        check("pull-out scale", scale > 0.0,
              $sformatf("oscillator scaled by %.4f from band %0d, margin %.0f %%", scale / released, band,
                        100.0 * RANGE_MARGIN));
        if (scale == 0.0) begin
            case_end();
            return;
        end
        oscillator_scale = scale;
        pull_out($sformatf("%.1f %% jump", 100.0 * (scale / released - 1.0)), 1'b1, stop_divider, target);
        pull_out("released", 1'b0, 1'b0, target);
        case_end();
    endtask

    // An outage of a few periods under the armed detector keeps the flag,
    // the held pump, the open gate and the warm restart of a long one
    task automatic short_outage(input string label, input int periods, input real target_ghz);
        logic [15:0] status;
        real missing, flagged;
        bit  ok;
        int  armed, cycles, shut, live, took;

        write_reg(ADDR_STATUS, 16'h0800);
        armed   = acquire_armed;
        cycles  = acquire_cycles;
        shut    = shut_cycles;
        live    = 0;
        flagged = 0.0;
        reference_off(missing);
        fork
            begin
                wait (ref_lost === 1'b1);
                flagged = $realtime;
            end
            begin
                repeat (periods - 1) @(negedge ref_phase);
                reference_on();
                #(4.0 * REF_NS);
            end
        join
        check({label, " flag"}, flagged > 0.0 && (flagged - missing) / REF_NS <= 3.0,
              $sformatf("ref_lost %.2f periods after the first missing edge, limit 3",
                        (flagged - missing) / REF_NS));
        fork
            forever @(posedge ref_phase) if (!u_top.miss && !freeze) live++;
            wait (state == S_ACQUIRE);
            #(1000.0);
        join_any
        disable fork;
        check({label, " pump held"}, live == 0 && state == S_ACQUIRE,
              $sformatf("pump live in %0d cycles of the loss, state %0d", live, state));
        wait_locked_cycles(500, ok, took);
        check({label, " relock"}, ok, $sformatf("locked %0d cycles later, limit 500", took));
        check({label, " gate open"}, shut_cycles == shut,
              $sformatf("gate closed for %0d cycles", shut_cycles - shut));
        check({label, " armed acquisition"}, acquire_armed - armed == acquire_cycles - cycles
                                             && acquire_cycles > cycles,
              $sformatf("arm set in %0d of %0d ACQUIRE cycles", acquire_armed - armed,
                        acquire_cycles - cycles));
        read_reg(ADDR_STATUS, status);
        check({label, " status"}, !status[11], $sformatf("status 0x%04h, pull-out bit 11", status));
    endtask

    task automatic case_short_outage(input string name, input int periods);
        case_begin(name);
        power_up(4'd12, 16'h0000, 1'b0);
        check_lock("12.0", 1.2, 20000.0);
        for (int k = 0; k < 6; k++) begin
            #(700.0 + 130.0 * k);
            short_outage($sformatf("12.0 outage %0d", k), periods, 1.2);
        end
        power_up(4'd9, 16'h4000, 1'b1);
        check_lock("9.25", 0.925, 20000.0);
        for (int k = 0; k < 6; k++) begin
            #(700.0 + 130.0 * k);
            short_outage($sformatf("9.25 outage %0d", k), periods, 0.925);
        end
        check_lock("after", 0.925, 1000.0);
        case_end();
    endtask

    // Warm reset closes the gate before the oscillator stops
    task automatic case_warm_reset;
        bit ok;
        case_begin("warm_reset");
        power_up(4'd10, 16'h0000, 1'b0);
        check_lock("10.0", 1.0, 20000.0);
        write_reg(ADDR_MODE, 16'h0000);
        wait_state(S_RESET, 5000.0, ok);
        check("stopped", ok && !en && closed, $sformatf("state %0d en %b closed %b", state, en, closed));
        write_reg(ADDR_MODE, MODE_RUN);
        check_lock("restart", 1.0, 20000.0);
        case_end();
    endtask

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------
    initial begin
        #(10.0e6);
        $fatal(1, "the bench ran past 10 ms of simulated time");
    end

    initial begin
        if (!$value$plusargs("case=%s", selected))
            selected = "";
        read_misses();

        if (wanted("cold_8p0"))            case_cold("cold_8p0", 4'd8, 16'h0000);
        if (wanted("cold_10p5"))           case_cold("cold_10p5", 4'd10, 16'h8000);
        if (wanted("cold_12p0"))           case_cold("cold_12p0", 4'd12, 16'h0000);
        if (wanted("calfail_band"))        case_calfail_band();
        if (wanted("calfail_slow"))        case_calfail_range("calfail_slow", 1'b1, 4'd12);
        if (wanted("calfail_fast"))        case_calfail_range("calfail_fast", 1'b0, 4'd8);
        if (wanted("loss_5us"))            case_loss();
        if (wanted("loss_5us_8p0"))        case_loss_low();
        if (wanted("loss_twice_relock"))   case_loss_during_relock();
        if (wanted("outage_2ms_125c"))     case_long_outage();
        if (wanted("outage_11us_8p49"))    case_hold_timeout();
        if (wanted("returns_0x1234"))      case_returns("returns_0x1234", 16'h1234);
        if (wanted("returns_0x4ccd"))      case_returns("returns_0x4ccd", 16'h4CCD);
        if (wanted("returns_0xb6db"))      case_returns("returns_0xb6db", 16'hB6DB);
        if (wanted("commit_8p5_12p0"))     case_commit();
        if (wanted("integer_fractional"))  case_mode();
        if (wanted("refused_ratios"))      case_refused();
        if (wanted("drift_m40_to_125c"))   case_drift();
        if (wanted("tracking_outage"))     case_tracking_outage();
        if (wanted("tracking_miss"))       case_tracking_miss();
        if (wanted("lock_veto"))           case_veto();
        if (wanted("acquire_timeout"))     case_acquire_timeout();
        if (wanted("bypass"))              case_bypass();
        if (wanted("warm_reset"))          case_warm_reset();
        if (wanted("pullout_10p25"))       case_pullout("pullout_10p25", 4'd10, 16'h4000, 1'b0);
        if (wanted("pullout_stopped_9p0")) case_pullout("pullout_stopped_9p0", 4'd9, 16'h0000, 1'b1);
        if (wanted("outage_3_periods"))    case_short_outage("outage_3_periods", 3);
        if (wanted("outage_1_period"))     case_short_outage("outage_1_period", 1);

        if (cases == 0)
            $fatal(1, "no case named %s", selected);

        // Summary
        foreach (listed_names[k])
            if (!known(listed_names[k])) begin
                $display("listed case %s is not a case of this bench", listed_names[k]);
                failures++;
                stale = {stale, " ", listed_names[k]};
            end
        if (listed_report == "")
            $display("listed misses: none");
        else
            $write("listed misses:\n%s", listed_report);
        $display("listed_misses = %0d", listed_misses);
        if (stale != "")
            $display("listed but not missed:%s", stale);
        if (misses == "")
            misses = " none";
        $display("misses:%s", misses);
        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
