.. ------------------------------------------------------------------------------
.. crossings.rst    block benches at the range crossings
.. ------------------------------------------------------------------------------

=========
Crossings
=========

1. Crossings
============

The signoff corners pair slow transistors with heat, high passives and the
low supply, and fast transistors with cold, low passives and the high supply.
The four crossings below break those pairs. They are run outside CI by
``make crossings``, which runs each block bench once at tt through
``signoff sim`` with mismatch off, then reruns the deck that signoff wrote with
its process, temperature, supply and passives changed in the header.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Temperature
     - Supply
     - Resistors and capacitors
   * - ``ss_cold_lv``
     - ss
     - -40 °C
     - 1.71 V
     - typical
   * - ``ff_hot_lv``
     - ff
     - 125 °C
     - 1.71 V
     - typical
   * - ``ss_cold_lv_rc``
     - ss
     - -40 °C
     - 1.71 V
     - low
   * - ``ff_hot_lv_rc``
     - ff
     - 125 °C
     - 1.71 V
     - high

2. Results
==========

Every figure below comes from ``benches/crossings.py`` on the cells of this
branch. Each bench ran once at tt through ``signoff sim`` with mismatch off,
and the deck that signoff wrote was rerun at each crossing on the transistor
schematic with junction areas and estimated wire loads. The ``pump`` and
``preset`` figures come from the bench's post script on each crossing's own
raw files. The ``output`` bench ran at 0.8 and 1.2 GHz. The ``divider`` bench
counts the long modulus sequence at 1.2 GHz, and ``divider_fmax`` sweeps the
short sequence from 0.8 GHz in 0.2 GHz steps up to the first step with a
wrong count. Both divider benches feed the CML cell from an ideal 20 uA and a
0.6 V clock a side at every crossing.

The ``gate`` and ``output`` benches ran after the clock gate's last change
(the delayed gate clock), and no other bench includes the gate. The tt runs
of ``vco`` and ``divider_fmax`` were stopped once signoff had written the
deck, since only the deck is rerun. The ``divider_fmax`` deck at
``ff_hot_lv_rc`` was stopped once to free a process and rerun alone.

2.1 Blocks that hold
--------------------

The bias cell starts within 549 ns of its enable after a supply step, and
settles after a 100 us ramp, at every crossing. It gives 16.0 uA (ss, -40 °C)
to 24.6 uA (ff, 125 °C) per output with typical passives. At both fast, hot
crossings the pump's static phase error without mismatch is at most 7.51 ps
over the window, and the preset buffer settles within 5.23 us (``vctrl``
within 3.09 us) with 0.12 nA of leakage. The clock gate's shortest pad pulse
is at least 47.9 % at every crossing and rate. The divider counts every
modulus of the long sequence correctly at every crossing. The oscillator holds
every range row at every crossing with the bias cell's own current, the
ladder's window at 1.71 V and the core's loads on the ring. Its lowest
frequency is at most 0.654 GHz, its highest at least 1.29 GHz, and adjacent
bands overlap by at least 34.5 %. The output path's duty cycle without
mismatch is 50.6 to 50.8 % at both fast, hot crossings.

2.2 Failures
------------

Three results at (ss, -40 °C, 1.71 V) stop a block or leave it short, with
either set of passives.

- The detector's ``miss`` output stays high. With ``rst_n`` low, the
  operating point leaves it set at one or two of the eight input levels
  (``ref``, ``div`` and ``osc`` all high with typical passives), and it is
  high in every static run of the ``pump`` bench and in the ``preset``
  bench's normal-wander case. Both benches stop with an error, so no pump or
  preset figure is judged there. An operating point of the ``preset`` deck
  at that crossing, with all three inputs high, shows the watchdog's last
  stage at 0.55 V: its minimum reset PMOS loses to the stage's own keeper,
  which ``miss`` turns on, and 0.55 V is below the output inverter's
  threshold, so the state holds. Read without its error flag, the ``preset``
  run also shows a preset step that has not settled 8 us after it starts.
- The ``output`` bench makes no pad edge. The ring runs (1.2 GHz is band 5 at
  0.947 V), but its swing is 0.18 V a side, and the set-reset converter's
  first inverters pass only 0.18 V. The restoring pair stays in the state
  that reset gave it (``bp`` high, ``bn`` low), so ``osc`` never toggles and
  the gate's synchroniser never opens the gate. The ``gate`` bench, whose
  converter sees 0.5 V a side, meets its row at the same crossing.
- The divider's highest working frequency is 2.4 GHz with either set of
  passives, while band 0 of the oscillator reaches 2.33 GHz at the top of the
  window with typical passives and 2.70 GHz with low ones (2.42 GHz already at
  ``vmid``). With typical passives the margin is 3 %, and with low passives
  the divider is at least 11 % short (2.97 GHz would give the 10 % headroom of
  the signoff corners). The bench feeds the CML cell an ideal 20 uA and 0.6 V
  a side. A rerun of the typical-passives deck with the bias cell's 16.0 uA
  on every divider input gave 2.2 GHz, with either 0.6 V a side or the
  ring's 0.18 V at 1.2 GHz there, so band 0's top is out of reach. At the
  first failing step the odd moduli counted one less (5 as 4, 7 as 6, 15 as
  14), so the modulus path (from the CML cell through ``cml2cmos_fast`` and
  the first TSPC cell back to the M flip-flop, two oscillator periods) fails
  first. With 16.0 uA and 0.18 V a side, raising the CML cell's tail current
  by half with its load resistors cut to two thirds, or the converter's
  current by half, each left the figure at 2.2 GHz.

The gate missed ``min_pulse`` at (ss, -40 °C, 1.71 V) and 1.2 GHz before its
last change (38.3 % with either set of passives). The second synchroniser
flop and the enable latch took about 0.9 of a period to settle ``enl``, which
then rose 68 ps after the clock edge and cut the first pulse after each
opening. The NAND now takes the clock through two inverters, and the gate
gives 48.7 % there. The project row ``min_pulse_cold`` holds this case at
ss_hot's process and supply at -40 °C.

3. Figures
==========

The table below is written by ``make crossings``. Figures are from the
transistor schematic with junction areas and estimated wire loads, one run
each with mismatch off, and the rows are judged with the configuration's
limits. Rows that take a mismatch statistic (``static_phase_error``,
``duty_cycle``) are judged on that one run, so their verdict here is not the
row's. Rows at their own temperature (``min_pulse_cold``) are left out, since
the crossing sets the temperature. A failed run gives its first error line.

.. crossings table start

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bench (run)
     - Figures
     - Rows
   * - ss_cold_lv
     - ``vco`` (single)
     - vwin_lo_v 0.7594, vmid_v 0.9732, vwin_hi_v 1.187, ib_vco_ua 16.35, f_low_ghz 0.4816, f_high_ghz 2.326, band_overlap_pct 51.31, band_order_errors 0, idd_ma 1.532, idd_at_ghz 1.221, swing_min_vpp 0.1556
     - vco_low met (0.4816); vco_high met (2.326); band_overlap met (51.31); band_order met (0)
   * - ss_cold_lv
     - ``bias`` (single)
     - ib_cp_ua 16.01, ib_vco_ua 16.01, vmid_v 0.9732, vwin_lo_v 0.7594, vwin_hi_v 1.187, idd_ma 0.1039, startup_step_ns 508.1, startup_ramp_ok 1, ioff_ua 2.781e-05, vref_off_v 5.177e-07
     - bias_startup_step met (508.1); bias_startup_ramp met (1)
   * - ss_cold_lv
     - ``pump`` (single)
     - none
     - run failed (error: miss rose during the static run at code 1 skew -20e-12)
   * - ss_cold_lv
     - ``preset`` (single)
     - none
     - run failed (error: detector not cleared with ref 1 div 1 osc 1)
   * - ss_cold_lv
     - ``output`` (fout_1200000000.0)
     - none
     - run failed (error: the pad made only 0 rising edges in the measured window)
   * - ss_cold_lv
     - ``output`` (fout_800000000.0)
     - none
     - run failed (error: the pad made only 0 rising edges in the measured window)
   * - ss_cold_lv
     - ``gate`` (fout_1200000000.0)
     - min_pulse_pct 48.67, sweep_min_pulse_pct 48.67
     - min_pulse met (48.67)
   * - ss_cold_lv
     - ``gate`` (fout_800000000.0)
     - min_pulse_pct 49.16, sweep_min_pulse_pct 49.16
     - min_pulse met (49.16)
   * - ss_cold_lv
     - ``divider`` (single)
     - count_errors 0, idd_ma 1.211
     - divider_counts met (0)
   * - ss_cold_lv
     - ``divider_fmax`` (single)
     - f_max_ghz 2.4
     - no row
   * - ff_hot_lv
     - ``vco`` (single)
     - vwin_lo_v 0.7603, vmid_v 0.9741, vwin_hi_v 1.188, ib_vco_ua 25.17, f_low_ghz 0.2335, f_high_ghz 1.544, band_overlap_pct 58.48, band_order_errors 0, idd_ma 1.721, idd_at_ghz 1.143, swing_min_vpp 0.2326
     - vco_low met (0.2335); vco_high met (1.544); band_overlap met (58.48); band_order met (0)
   * - ff_hot_lv
     - ``bias`` (single)
     - ib_cp_ua 24.59, ib_vco_ua 24.59, vmid_v 0.9741, vwin_lo_v 0.7603, vwin_hi_v 1.188, idd_ma 0.1542, startup_step_ns 548.9, startup_ramp_ok 1, ioff_ua 0.292, vref_off_v 0.07931
     - bias_startup_step met (548.9); bias_startup_ramp met (1)
   * - ff_hot_lv
     - ``pump`` (single)
     - static_phase_error_ps 7.323, static_phase_error_lo_ps -2.119, static_phase_error_mid_ps 0.6486, static_phase_error_hi_ps 7.323, charge_p20_fc 0.7459, charge_m20_fc -0.7962, reset_pulse_ps 220.8
     - static_phase_error met (7.323)
   * - ff_hot_lv
     - ``preset`` (single)
     - icp_ua 31.24, dummy_error_lo_mv 1.845, dummy_error_hi_mv -3.365, miss_lost_ns 4.593, preset_leak_na 0.122, preset_settle_ns 4152, preset_vctrl_settle_ns 2409, preset_offset_mv -4.404
     - preset_settle met (4152); preset_vctrl_settle met (2409); preset_leak met (0.122); miss_normal met (0); miss_lost met (4.593); detector_reset met (0)
   * - ff_hot_lv
     - ``output`` (fout_1200000000.0)
     - duty_cycle_pct 50.81, idd_ma 2.902, fosc_ghz 1.2, vctrl_v 0.9175, swing_v 0.2438
     - duty_cycle met (50.81)
   * - ff_hot_lv
     - ``output`` (fout_800000000.0)
     - duty_cycle_pct 50.6, idd_ma 1.935, fosc_ghz 0.7995, vctrl_v 0.9336, swing_v 0.3263
     - duty_cycle met (50.6)
   * - ff_hot_lv
     - ``gate`` (fout_1200000000.0)
     - min_pulse_pct 47.89, sweep_min_pulse_pct 47.89
     - min_pulse met (47.89)
   * - ff_hot_lv
     - ``gate`` (fout_800000000.0)
     - min_pulse_pct 48.46, sweep_min_pulse_pct 48.46
     - min_pulse met (48.46)
   * - ff_hot_lv
     - ``divider`` (single)
     - count_errors 0, idd_ma 1.228
     - divider_counts met (0)
   * - ff_hot_lv
     - ``divider_fmax`` (single)
     - f_max_ghz 2.8
     - no row
   * - ss_cold_lv_rc
     - ``vco`` (single)
     - vwin_lo_v 0.7589, vmid_v 0.9727, vwin_hi_v 1.186, ib_vco_ua 21, f_low_ghz 0.6536, f_high_ghz 2.7, band_overlap_pct 55.15, band_order_errors 0, idd_ma 1.51, idd_at_ghz 1.206, swing_min_vpp 0.1606
     - vco_low met (0.6536); vco_high met (2.7); band_overlap met (55.15); band_order met (0)
   * - ss_cold_lv_rc
     - ``bias`` (single)
     - ib_cp_ua 20.48, ib_vco_ua 20.48, vmid_v 0.9727, vwin_lo_v 0.7589, vwin_hi_v 1.186, idd_ma 0.1318, startup_step_ns 536.1, startup_ramp_ok 1, ioff_ua 2.781e-05, vref_off_v 4.413e-07
     - bias_startup_step met (536.1); bias_startup_ramp met (1)
   * - ss_cold_lv_rc
     - ``pump`` (single)
     - none
     - run failed (error: miss rose during the static run at code 1 skew -20e-12)
   * - ss_cold_lv_rc
     - ``preset`` (single)
     - none
     - run failed (error: detector not cleared with ref 1 div 0 osc 0)
   * - ss_cold_lv_rc
     - ``output`` (fout_1200000000.0)
     - none
     - run failed (error: the pad made only 0 rising edges in the measured window)
   * - ss_cold_lv_rc
     - ``output`` (fout_800000000.0)
     - none
     - run failed (error: the pad made only 0 rising edges in the measured window)
   * - ss_cold_lv_rc
     - ``gate`` (fout_1200000000.0)
     - min_pulse_pct 48.78, sweep_min_pulse_pct 48.78
     - min_pulse met (48.78)
   * - ss_cold_lv_rc
     - ``gate`` (fout_800000000.0)
     - min_pulse_pct 49.46, sweep_min_pulse_pct 49.46
     - min_pulse met (49.46)
   * - ss_cold_lv_rc
     - ``divider`` (single)
     - count_errors 0, idd_ma 1.222
     - divider_counts met (0)
   * - ss_cold_lv_rc
     - ``divider_fmax`` (single)
     - f_max_ghz 2.4
     - no row
   * - ff_hot_lv_rc
     - ``vco`` (single)
     - vwin_lo_v 0.7605, vmid_v 0.9743, vwin_hi_v 1.188, ib_vco_ua 20.4, f_low_ghz 0.1802, f_high_ghz 1.292, band_overlap_pct 34.45, band_order_errors 0, idd_ma 1.514, idd_at_ghz 1.292, swing_min_vpp 0.2087
     - vco_low met (0.1802); vco_high met (1.292); band_overlap met (34.45); band_order met (0)
   * - ff_hot_lv_rc
     - ``bias`` (single)
     - ib_cp_ua 20, ib_vco_ua 20, vmid_v 0.9743, vwin_lo_v 0.7605, vwin_hi_v 1.188, idd_ma 0.1259, startup_step_ns 520, startup_ramp_ok 1, ioff_ua 0.2852, vref_off_v 0.08815
     - bias_startup_step met (520); bias_startup_ramp met (1)
   * - ff_hot_lv_rc
     - ``pump`` (single)
     - static_phase_error_ps 7.505, static_phase_error_lo_ps -3.625, static_phase_error_mid_ps -0.565, static_phase_error_hi_ps 7.505, charge_p20_fc 0.6424, charge_m20_fc -0.6069, reset_pulse_ps 220.8
     - static_phase_error met (7.505)
   * - ff_hot_lv_rc
     - ``preset`` (single)
     - icp_ua 25.73, dummy_error_lo_mv 2.115, dummy_error_hi_mv -2.668, miss_lost_ns 4.593, preset_leak_na 0.122, preset_settle_ns 5227, preset_vctrl_settle_ns 3094, preset_offset_mv -4.332
     - preset_settle met (5227); preset_vctrl_settle met (3094); preset_leak met (0.122); miss_normal met (0); miss_lost met (4.593); detector_reset met (0)
   * - ff_hot_lv_rc
     - ``output`` (fout_1200000000.0)
     - duty_cycle_pct 50.77, idd_ma 2.912, fosc_ghz 1.205, vctrl_v 1.134, swing_v 0.2384
     - duty_cycle met (50.77)
   * - ff_hot_lv_rc
     - ``output`` (fout_800000000.0)
     - duty_cycle_pct 50.66, idd_ma 1.945, fosc_ghz 0.8016, vctrl_v 1.033, swing_v 0.2934
     - duty_cycle met (50.66)
   * - ff_hot_lv_rc
     - ``gate`` (fout_1200000000.0)
     - min_pulse_pct 47.92, sweep_min_pulse_pct 47.92
     - min_pulse met (47.92)
   * - ff_hot_lv_rc
     - ``gate`` (fout_800000000.0)
     - min_pulse_pct 48.3, sweep_min_pulse_pct 48.3
     - min_pulse met (48.3)
   * - ff_hot_lv_rc
     - ``divider`` (single)
     - count_errors 0, idd_ma 1.228
     - divider_counts met (0)
   * - ff_hot_lv_rc
     - ``divider_fmax`` (single)
     - f_max_ghz 2.8
     - no row

.. crossings table end
