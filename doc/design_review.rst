.. ------------------------------------------------------------------------------
.. design_review.rst    findings of the plan review and their cover
.. ------------------------------------------------------------------------------

=============
Design review
=============

1. Findings
===========

The plan was reviewed before any design work by reviewers who had no part in
it and were given only the requirements and the plan. Each finding was worked
as a concrete case and checked by recomputing it. The table below gives every
finding, its severity, the fix that the architecture now carries, and the test
or run that covers it. A row whose cover belongs to a part not built yet names
that part, and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - A ring tuned on its load bias has Kv = f/Vov, 2 to 6 GHz/V. At the lowest
       pump code the crossover lands at 3.7 to 6 MHz with 13 to 41 degrees of
       margin, and at 1.71 V the top of the window stops the ring.
     - serious
     - Tail current from a V-to-I converter degenerated with res_high_po, so
       Kv/f is near 0.6 per volt and Kv/N nearly constant.
     - ``vco`` bench prints ``kv_b<band>_mhz_per_v`` for every band at every
       corner.
   * - R2
     - The first filter gave 49 degrees at 2 MHz with the Tref/2 sampling delay,
       and 37 to 42 degrees at ss_hot, N = 8.
     - serious
     - New filter (120 pF, 3 pF, 6 kohm, 8 kohm, 0.8 pF) and a 4-bit pump DAC
       loaded from the measured Kv of the chosen band before acquisition.
     - ``model`` bench prints ``phase_margin_deg``, the least over N = 8, 10
       and 12 in every band that can lock, with the Tref/2 delay, at the code
       the RTL loads on the model fitted at each corner.
   * - R3
     - The watchdog registered ``miss`` one divider edge late, so DN ran about
       20.5 ns and the flag came 3.13 to 3.24 reference periods after the lost
       edge.
     - serious
     - ``miss`` opens the pump switches directly after three oscillator periods
       of UP or DN, counted on the oscillator.
     - ``preset`` bench rows ``miss_normal`` (no ``miss`` in fractional-lock
       pulses at 0.8 and 1.2 GHz) and ``miss_lost``. ``model`` bench prints
       ``ref_loss_flag_periods`` and ``holdover_drift_pct`` from a stopped
       reference at every corner.
   * - R4
     - A second reference loss during relock left DN at full current.
     - serious
     - ``arm`` stays set in HOLD, REALIGN and the ACQUIRE after REALIGN.
     - Logic bench case ``loss_twice_relock`` (second loss 150 ns into the
       armed ACQUIRE after a return).
   * - R5
     - The jitter budget counted 1.5 ps of modulator quantisation, where the
       bit-exact modulator through the loop gives 12.3 ps at N = 8.
     - serious
     - The budget takes the quantisation noise from the RTL's own output
       through the fitted loop at N = 8, 10 and 12.
     - Noise budget table by ratio. Not built yet (pending ``noise-budget``
       and ``quiltra:spec:jitter``).
   * - R6
     - At ff_cold and ratio 8.0 band 15 reaches 0.8 GHz only at the window's
       upper edge, so a search at ``vmid`` ends in CALFAIL. The mirror case is
       ratio 12.0 at ss_hot.
     - serious
     - Search at the integer nearest the ratio, then count again at the window
       edge before declaring CALFAIL.
     - ``model`` bench cold starts at 8.0, 10.0, 10.5 and 12.0 at every
       corner (``lock_time_us``), and logic bench cases ``calfail_slow`` and
       ``calfail_fast`` whose target no band reaches.
   * - R7
     - At power-up the ``clk_div`` flops and the gate start at random and can
       pass the ring's start-up as runt pulses.
     - serious
     - Power-on reset clears every ``clk_div`` flop and ``clk_gate``
       asynchronously.
     - ``gate`` bench case with the oscillator starting under reset
       (``reset_pad_pulses``), the Icarus reset test (``reset`` bench, row
       ``reset_unknown``) and logic bench case ``warm_reset``.
   * - R8
     - An enable launched on the falling edge had half a cycle, about 0.4 ns at
       1.2 GHz, less than a flop's clock-to-Q at ss_hot.
     - serious
     - The last enable flop is launched on the rising edge.
     - ``gate`` bench sweeps the enable across the whole period at 0.8 and
       1.2 GHz at every corner (``sweep_min_pulse_pct``).
   * - R9
     - No single input pair covers 0.45 to 1.25 V at 1.71 V, so the dummy node
       misses ``vctrl`` by 0.1 to 0.3 V and charge sharing alone gives 80 to
       160 ps of static phase error.
     - serious
     - Window of 0.8 to 1.25 V with one input pair sized for it at ss_hot and
       ff_cold.
     - ``pump`` bench prints ``dummy_error_lo_mv`` and ``dummy_error_hi_mv`` at
       every corner.
   * - R10
     - A bypass select from a rising-edge reference flop could cut a pulse to
       0.3 ns.
     - minor
     - Falling-edge flop, changed only while ``closed`` is set.
     - ``gate`` bench switches the bypass while the gate is closed, and logic
       bench case ``bypass`` checks the pad's pulses around the change.
   * - R11
     - The end of count can sample a word as it changes and load 0 to 15.
     - minor
     - ``mod_retime`` clamps the word to 5..16.
     - ``divider`` bench.
   * - R12
     - The lock detector accepted 0.5 % of frequency error and a rail-stuck
       ``vctrl``.
     - minor
     - Lock is vetoed while ``vlo`` or ``vhi`` is set.
     - Logic bench case ``lock_veto``, which a copy without the veto fails.
   * - R13
     - The register block accepted Nint = 12 with a fraction.
     - minor
     - Refused, and the last valid ratio is kept.
     - Logic bench case ``refused_ratios`` (12 with a fraction, 7 and 13).
   * - R14
     - Static phase error counted leakage at 50 uA of pump current.
     - minor
     - Budgeted at the lowest pump code in use.
     - ``pump`` bench runs at trim 5 (30 uA).
   * - R15
     - ``model`` and ``loop`` in one thread take about 40 minutes a corner.
     - minor
     - CPU time of the loop deck measured at tt and ss_hot, fallback chosen from
       that.
     - ``loop`` bench runs the whole transistor loop at tt, and at ss_hot and
       ff_cold a settling run with the oscillator and divider behavioural and
       fitted in the same run, then ten transistor cycles started in lock
       (rows ``short_counts`` and ``short_sign``). CPU of each run in
       ``doc/design_notes.rst``, section 3.

2. Second review
================

A second reading of the plan against the specification found the four cases
below. Nothing was simulated in that review. Each case was then checked with
the shortest run that shows it, where the part exists, and the table gives the
result.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Cover
   * - S1
     - For moduli 4 to 7 the third divider cell is unused but still clocked,
       and a TSPC cell has no set or reset, so its state is arbitrary when 8 is
       loaded and the count can end after 4 periods instead of 8. Every
       fractional ratio below 11 crosses 7/8.
     - serious
     - An unused cell (``en`` low) is held in the state that begins a full
       count, with its ``mod_out`` high.
     - ``divider`` bench counts every period while M visits 5 to 16 and
       crosses 7/8 and 15/16 in both directions, at every corner
       (row ``divider_counts`` of the project's configuration).
   * - S2
     - A ratio change while locked (8.0 to 12.0) reaches the modulator at once,
       the divider edge comes four periods late, ``miss`` raises ``ref_lost``,
       and no path leads back to SEARCH, although one band covers only about
       13 % either side.
     - serious
     - Nint and the fraction are staged and checked as a pair on a commit
       write. A commit closes the gate, clears ``arm`` and restarts at SEARCH.
     - Logic bench case ``commit_8p5_12p0``, with the model top's check that
       every ratio change passes SEARCH.
   * - S3
     - After a 2 ms outage at 125 C and 0.8 GHz, leakage moves ``vctrl`` about
       0.3 V, the returning loop trips the armed ``miss`` again and again, and
       relock takes over 10 us.
     - serious
     - After 10 us in HOLD a ``clk_div`` counter presets ``vctrl`` to ``vmid``,
       and the next ACQUIRE keeps ``arm`` clear with the backstop watching the
       reference.
     - Logic bench case ``outage_2ms_125c``, and the ``model`` bench's
       ``relock_us``, the worse of a 5 us and a 2 ms outage at every corner.
   * - S4
     - Calibrated at -40 C and heated to 125 C in lock, the V-to-I threshold
       falls by about 165 mV and ``vctrl`` can leave the window, so ``vlo``
       is set and ACQUIRE cannot declare lock after a dropout.
     - serious
     - The search keeps the nearer of the two adjacent bands, and temperature
       drift is budgeted inside the window.
     - The ``loop`` bench's calibration keeps the nearer band, and logic bench
       cases ``drift_m40_to_125c`` and ``acquire_timeout`` run the
       cross-temperature escape and relock at design values. ``make
       drift-budget`` (the ``vco`` bench at -40 and 125 C on six dies,
       schematic, design notes section 5) shows every band running 32 to 46 %
       slower at 125 C at a fixed ``vctrl``. Calibrated at -40 C, ``vctrl``
       rises, not falls, and passes ``vwin_hi`` for every target from 0.8 to
       1.2 GHz after 32 to 115 C of heating. When the loop pulls out so, the
       watchdog tells it from a lost reference and the loop relocks cold
       (logic bench case ``pullout_10p25``). Open: the ring must hold its
       frequency over temperature (pending ``review-temperature-drift``).

3. Review of the first loop
===========================

The first loop was reviewed after it locked on transistors at tt. The
netlists, benches and lock transient were read, the plan for the logic, the
model and the corners was read by one more reviewer who had no part in it, and
the suspect cases were simulated on the committed cells. The table gives each
finding and the test or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R16
     - The pump's preset passed only ``vmid``, through a transmission gate of
       39 kohm at tt and 71 kohm at ss_hot, so calibration could not count at
       the window edges and the preset of the 120 pF capacitor took 5 to 9 us.
     - serious
     - A closed-loop preset buffer drives ``vctrl_cp`` to ``vwin_lo``,
       ``vmid`` or ``vwin_hi``, chosen by ``psel``, and is off the node
       otherwise.
     - ``preset`` bench steps the buffer between every pair of references at
       every corner (rows ``preset_settle``, ``preset_vctrl_settle`` and
       ``preset_leak``). The sequencer waits 192, 160 and 224 reference cycles
       for the three kinds of move, sized on the ss_hot fit, and the ``model``
       bench's preset is fitted to the same step.
   * - R17
     - Counting 64 cycles at each edge, a 0.45 V window where the ladder gives
       0.4275 V at 1.71 V, and rounding the pump code up left 49.6 degrees at
       ss_hot.
     - serious
     - 256 cycles at each edge, window taken as 0.25 of ``vdda``, code at or
       below the computed current.
     - ``model`` bench's ``phase_margin_deg`` at the code that
       ``quiltra_ctrl`` loads in the model's cold starts, with the gain
       arithmetic of the RTL.
   * - R18
     - A start-frequency offset of 0.26 % alone uses the whole 20 % allowance of
       the model's agreement, so the comparison would measure the preset and
       not the loop.
     - serious
     - Each response is the difference of two runs from one preset, with and
       without the step, for model and transistors alike.
     - ``loop`` bench's ``model_error_pct``, from a model pair
       (``rnm_sim.step_pair``) and ten transistor cycles, each run without and
       with a 1 ns step from one start.
   * - R19
     - A mode write from integer to fractional while locked steps the ratio by
       up to 12.5 %, trips the armed ``miss`` and raises a false ``ref_lost``.
     - serious
     - Every write that changes the effective ratio is a commit (gate closed,
       ``arm`` cleared, restart at SEARCH).
     - Logic bench case ``integer_fractional``, which the planted fault
       ``mode_write_not_commit`` fails.
   * - R20
     - The core had no power-up state that ngspice's operating point could
       find, so the loop deck held ``vctrl`` with a bench switch and the
       set-reset converter could not run in the loop.
     - serious
     - Every bistable element of the signal path has a defined state while
       ``rst_n`` or ``div_rst_n`` is low.
     - ``start`` bench (rows ``reset_state`` and ``divider_restart``),
       ``preset`` bench row ``detector_reset``, and the ``loop`` bench row
       ``loop_operating_point``. The loop deck has no bench switch and runs the
       set-reset converter.
   * - R21
     - The duty row was judged with the converter driven by an ideal pair of
       0.5 V per side, where the ring gives 0.2 to 0.3 V.
     - serious
     - The ``output`` bench drives the converter from the ``vco`` cell at the
       corner and frequency, loaded as in the loop.
     - ``output`` bench, which finds the band and ``vctrl`` for each rate
       and drives the converter from the ``vco`` cell with the core's loads.
   * - R22
     - Static phase error was measured at one control voltage, while the
       replica error grows towards the window's upper edge.
     - serious
     - The figure is the worst of the window's two edges and its centre, with
       the edges the ladder gives at that supply.
     - ``pump`` bench's ``static_phase_error_ps``, the worst over
       ``vwin_lo``, ``vmid`` and ``vwin_hi`` at each supply.
   * - R23
     - The beta multiplier's current rises about 60 % from -40 to 125 C, and
       with the oscillator floor at five times it the lowest frequency at
       (ff, 125 C, 1.71 V) was 1.04 GHz.
     - serious
     - The oscillator's range no longer follows the bias current's
       temperature coefficient, and the benches take their bias from
       ``bias_beta`` and their window from the ladder at that supply.
     - ``vco`` and ``pump`` benches take the bias from ``bias_beta`` and the
       window from the ladder. ``make crossings`` runs the range rows at the
       four crossings (``doc/crossings.rst``). The ``vco`` bench does not yet
       load the ring as the core does (pending ``loaded-range``).
   * - R24
     - After a reference loss the modulator's wander counted from the divider's
       restart reached 3.2 to 3.7 periods in 1 to 5 % of returns, beyond the
       ``miss`` window.
     - minor
     - REALIGN resets the modulator on the edge that restarts the divider.
     - Logic bench cases ``returns_0x1234``, ``returns_0x4ccd``,
       ``returns_0xb6db`` and ``loss_5us_8p0``, which fail on any rise of
       ``ref_lost`` with the reference present.
   * - R25
     - The bias start-up bench was run by nothing.
     - minor
     - The bench joins the configuration with start-up rows.
     - ``bias`` bench rows ``bias_startup_step`` and ``bias_startup_ramp``
       at every corner, and the planted fault ``bias_pulldown_enable``.
   * - R26
     - CI took about 40 minutes on 8 cores with the transistor loop at tt alone.
     - minor
     - Each bench's CPU time is recorded, sweeps stay outside CI as make
       targets with recorded results, and the run aims at 30 minutes.
     - CPU tables in ``doc/design_notes.rst``, section 3, and the make
       targets ``crossings``, ``divider-fmax`` and ``model-characterise``.
       The whole run is still over the aim (pending ``ci-time``).

4. Review of the logic, model and corners
=========================================

The logic, the real-number model and the two-run corners were reviewed after
they landed. The cells, benches, logic, model, loop script, design notes and
crossings records were read, and a fresh clone's CI log was read where a
figure was in doubt. The table gives each finding and the test or run that
covers it. Findings whose fix belongs to the ring's redesign stand in
``signoff/pending`` until it is built.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R27
     - The ring's loads run in triode near ``vdda`` and swing 0.20 to 0.41 V
       per side against the replica's 0.83 V, so the delay follows the loads'
       mobility.
     - serious
     - Symmetric loads with the replica setting the swing, more current per
       unit of capacitance.
     - The symmetric-load ring of design notes section 11 is the core's
       oscillator. ``vco`` bench rows ``vco_swing`` at every corner,
       ``vco_swing_cold``, ``vco_swing_hot`` and ``vco_swing_hot_high`` at
       the three crossings, with ``swing_shortfall_pct`` printed beside
       them, and ``vco_power`` at tt; the ``loop`` bench's rows at every
       corner on the same ring.
   * - R28
     - Calibrated at -40 C, ``vctrl`` passes ``vwin_hi`` after 32 to 115 C of
       heating, and the model hid it with a third of the measured slope and a
       pump without compliance.
     - serious
     - The model's design values are the measured ones (slope -3.0e-3 per
       degC) and its pump current falls to zero at the fitted compliance.
       The ring and a tracking path are still to come.
     - ``model`` bench fits the compliance at every corner, and its rows
       ``temperature_lock`` and ``temperature_holdover`` ramp the die from
       -40 to 125 C and back at 8.0, 10.5 and 12.0 with the oscillator's
       curves at both ends and the tracking path, whose gain the bench now
       measures on the ring (``trk_gain_per_v``, ``trk_g_low``,
       ``trk_g_high``). The tracking cell sets the ring's gain in the core.
       ``make drift-budget`` is not rerun on the rebuilt ring, pending
       ``review-temperature-drift``.
   * - R29
     - The lock figure passed an idle pump with the oscillator 0.06 % fast
       (means -96 and +96 ps) and a loop 3.1 % off frequency that slipped
       once a window.
     - serious
     - A figure counts only with one divider edge per reference edge, the
       mean divider period within 1e-4 of the reference's, the two windows'
       means within 10 ps and ``vctrl_cp`` moved under the pump, all after
       the modulator's pattern is taken out.
     - ``measure.lock_figure`` and ``measure.pump_moved`` in the ``loop``
       bench, with known-answer tests in ``tests/test_measure.py`` (the idle
       pump, slips either way, windows 15 ps apart, a locked fractional
       record).
   * - R30
     - Ten cycles after the step read only the first corrections, so a loop
       gain 1.5 times the model's passed.
     - serious
     - The mean correction of the ten-cycle transistor pair must also agree
       within 20 %, at every corner now that tt runs the pair too (design
       notes, section 11.11). ``make loop`` compares 50 cycles of the
       whole transistor loop at tt outside CI.
     - ``loop`` bench rows ``model_agreement`` and ``correction_agreement``.
       ``tests/test_step_comparison.py`` fails a model with 1.5 times the
       transistors' gain on both.
   * - R31
     - The HOLD timeout counted cycles of whatever word was left, relock was
       the lock detector's own window time, the spur came from an open-loop
       deck, and the margin was taken at three ratios.
     - serious
     - The word is frozen at the rounded ratio while ``ref_lost`` is set,
       relock waits for the output's phase too, the spur comes from the
       model's locked run at the highest pump code, and the margin is the
       least over every 1/16 ratio.
     - ``model`` bench rows ``holdover``, ``relock``, ``reference_spur`` and
       ``phase_margin`` as section 6 of the design notes describes them; logic
       bench case ``outage_11us_8p49``.
   * - R32
     - CI took 69 to 76 minutes on 8 cores, with the tt loop queued behind the
       block benches and the loop bench refitting the whole model.
     - serious
     - The locked limits list the loop's and the model's rows first, the
       loop bench fits only what its comparison reads, and the tt run is
       shorter and faster. The benches' runs are cut to what their figures
       read, and the longest run is started at a higher priority.
     - The whole CI of 5d4e377, 45.9 minutes on 8 cores, with each bench's
       time in the design notes, section 3.6, and the ``model`` bench's
       oscillator decks recorded by ``make model-characterise``. The
       30-minute aim and the 2-core case stay listed (``ci-time``).
   * - R33
     - At (ss, -40 C, 1.71 V) the reset PMOS of the watchdog loses to the
       keeper, so ``miss`` stays high.
     - serious
     - Reset wins over every keeper.
     - ``preset`` bench row ``detector_reset_cold`` at (ss, -40 C, 1.71 V),
       which the rebuilt preset buffer lets the bench print (design notes,
       section 11.3).
   * - R34
     - The ``divider`` and ``gate`` benches drive their cells from ideal
       sources.
     - serious
     - Both driven from the ``vco`` cell, loaded as in the core.
     - ``divider`` bench row ``divider_counts`` and ``gate`` bench rows
       ``min_pulse`` and ``min_pulse_cold``, on the rebuilt ring.
   * - R35
     - ``gate_req`` was a combinational AND of three flops into a
       synchroniser and could glitch.
     - minor
     - It comes from one flop.
     - ``rtl/quiltra_seq.sv``; logic bench and reset test.
   * - R36
     - ``duty_cycle`` had two figures from two revisions of the divider.
     - minor
     - Every figure names the commit it ran on, and the bench is rerun on the
       new ring.
     - ``output`` bench row ``duty_cycle`` on the rebuilt ring: 53.24 % at
       ss_hot and 52.25 % at tt (1.2 GHz, 30 samples, commit 9257f70). At
       ff_cold 6 of 60 runs print no figure, so the row stays pending
       ``duty_cycle`` (``doc/attempts/duty_cycle.rst``).
   * - R37
     - Cold start takes 18.5 of 20 us, mostly gain calibration and preset
       settling.
     - minor
     - None yet. Counting at the prescaler and a faster preset buffer are
       the later fix.
     - ``model`` bench row ``lock_time``.
   * - R38
     - A tracking current beside the V-to-I raises the loop gain by
       1/(1 - drift).
     - serious
     - Tracking scales the V-to-I's output mirror.
     - The ring's tail is g·(Ifl + ``vctrl``/R1), so g scales the V-to-I's
       output and Kv/f at ``vmid`` does not move with it (design notes,
       section 11.1). The model scales the frequency by the measured gain,
       and the ``model`` bench's ``temp_margin_deg`` at the far end of each
       ramp is held by ``phase_margin``. The ring's own Kv/f still rises by
       39 % from -40 to 125 °C at ss, which leaves 41.3° at the hot end of
       the 12.0 ramp at ss_hot, pending ``phase_margin`` (design notes,
       section 11.10).
   * - R39
     - The replica amplifier leaves its input range at the crossings.
     - serious
     - The amplifier senses its nodes inside its range.
     - A PMOS-input amplifier senses the replica and ``load_bias``
       directly. Operating points of the ``vco`` bench's deck at tt, ss_hot,
       ff_cold and the three crossings keep every amplifier device at least
       0.249 V out of triode with the replica within 5.6 mV (design notes,
       section 11.1), and the swing rows run at both crossings.
   * - R40
     - A tracking integrator held from HOLD runs on through an outage.
     - serious
     - Held from ``miss`` or ``ref_lost`` directly.
     - Logic bench cases ``tracking_outage`` and ``tracking_miss``, the
       ``track`` bench rows ``track_hold_droop`` and ``track_hold_kick``, and
       the ``model`` bench's ``temperature_holdover``. Once the ``vmid``
       preset fires the cell is centred, so the droop of a long outage does
       not spoil the warm relock (logic bench case ``outage_2ms_125c``,
       ``model`` bench row ``relock``; design notes, section 11.9).
   * - R41
     - 1,000 cycles of word 8 at 8.49 fire the ``vmid`` preset after 9.4 us,
       inside the holdover window.
     - serious
     - 1,075 cycles of the frozen word, 10.1 to 11.4 us at every ratio.
     - Logic bench case ``outage_11us_8p49``, the ``model`` bench's 11 us
       outage at 8.49 and a test of every ratio in ``tests/test_logic.py``.
   * - R42
     - A tt run with acquisition, two windows and 80 cycles after the step
       would last 3.5 us.
     - serious
     - A Newton-refined preset, a start error of 0.1 ns and 50 cycles after
       the step.
     - The whole transistor loop at tt took 2231 s of CPU, over the 30
       minutes a corner for which the specification allows two runs, so the
       ``loop`` bench runs the settling run and the ten-cycle transistor pair
       at tt too, and ``make loop`` keeps the 1.80 us whole run outside
       CI (design notes, section 11.11).
   * - E1
     - With the kit cells extracted, at ss, -40 C and 1.71 V the kit latch
       never opens the gate at 1.2 GHz.
     - serious
     - Synchroniser and latch from standard-Vt devices.
     - ``gate`` bench rows ``min_pulse`` and ``min_pulse_cold``.
