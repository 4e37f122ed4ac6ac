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

The runs below were made with ``benches/crossings.py`` on the cells of this
branch. The ``vco`` rows come from a rerun of the oscillator bench alone after
its last change (the core's loads on the ring, 4.5 um fixed capacitors on the
output stage), and every other bench from the full run before it, which the
oscillator does not enter. That rerun started from the deck that
``signoff sim`` wrote at ss_hot with mismatch off, whose header the script
rewrites whole, in place of a new run at tt.

Two results at the crossings stop a block or leave it no margin:

- The gate misses ``min_pulse`` at (ss, -40 °C, 1.71 V) at 1.2 GHz, with
  either set of passives: the shortest pad pulse is 38.3 % of the period
  against at least 40 %. At 0.8 GHz it gives 49.2 %.
- The divider's highest working frequency is 2.2 GHz at (ss, -40 °C,
  1.71 V), while band 0 of the oscillator reaches 2.33 GHz there with
  typical passives and 2.70 GHz with low ones at the top of the
  control window. At that crossing the loop works only while the search keeps
  band 0 away from the top of the window. At the signoff corners the margin
  is 14 % at ff_cold (3.4 GHz against 2.98 GHz).

The oscillator holds every range row at every crossing with the bias cell's
own current, the ladder's window at 1.71 V and the core's loads on the ring.
Its lowest frequency is at most 0.66 GHz, its highest at least 1.29 GHz, and
adjacent bands overlap by at least 34.4 %. The bias cell starts within 549 ns
of its enable after a supply step and settles after a 100 us ramp at every
crossing, with 16.0 uA (ss, -40 °C) to 24.6 uA (ff, 125 °C) per output at
typical passives. The pump's static phase error without mismatch stays
within 6 ps, but the replica amplifier's dummy node misses ``vctrl`` by
-33.6 mV at the top of the window at (ss, -40 °C, 1.71 V). The converter's
duty cycle without mismatch is 49.4 to 49.9 %, and the divider counts every
modulus correctly at every crossing.

Note that the first run of the script changed only the header's supply
line. signoff writes ``.param vdd`` again after the control block, so those
decks ran at 1.8 V. The script now changes every supply line, and its tests
cover a deck with both.

The figures below will go stale when the pump, detector, output path or
divider cells change, and ``make crossings`` then writes the table again.
Those cells have changed since this run (the pump's preset buffer, the
detector's reset, the resets of the divider cells and the set-reset output
converter driven by the ring), so the ``pump``, ``output``, ``gate`` and
``divider`` figures below predate them. The crossings must be run again on
the present cells before the corners count as closed.

3. Figures
==========

The table below is written by ``make crossings``. Figures are from the
transistor schematic with junction areas and estimated wire loads, one run
each with mismatch off, and the rows are judged with the configuration's
limits. Rows that take a mismatch statistic (``static_phase_error``,
``duty_cycle``) are judged on that one run, so their verdict here is not the
row's. The output bench runs once at its default rate, because its only row
takes mismatch samples.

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
     - vco_low met; vco_high met; band_overlap met; band_order met
   * - ss_cold_lv
     - ``bias`` (single)
     - ib_cp_ua 16.01, ib_vco_ua 16.01, vmid_v 0.9732, vwin_lo_v 0.7594, vwin_hi_v 1.187, idd_ma 0.1039, startup_step_ns 508.1, startup_ramp_ok 1, ioff_ua 2.781e-05, vref_off_v 5.177e-07
     - bias_startup_step met; bias_startup_ramp met
   * - ss_cold_lv
     - ``pump`` (single)
     - static_phase_error_ps 5.765, charge_p20_fc 0.4606, charge_m20_fc -0.8355, reset_pulse_ps 310.2, icp_ua 26.38, dummy_error_lo_mv -2.952, dummy_error_hi_mv -33.62, miss_lost_ns 4.686
     - static_phase_error met
   * - ss_cold_lv
     - ``output`` (single)
     - duty_cycle_pct 49.44, idd_ma 2.807
     - duty_cycle met
   * - ss_cold_lv
     - ``gate`` (fout_1200000000.0)
     - min_pulse_pct 38.33, sweep_min_pulse_pct 38.36
     - min_pulse missed
   * - ss_cold_lv
     - ``gate`` (fout_800000000.0)
     - min_pulse_pct 49.22, sweep_min_pulse_pct 49.22
     - min_pulse met
   * - ss_cold_lv
     - ``divider`` (single)
     - count_errors 0, idd_ma 1.207, f_max_ghz 2.2
     - divider_counts met
   * - ff_hot_lv
     - ``vco`` (single)
     - vwin_lo_v 0.7603, vmid_v 0.9741, vwin_hi_v 1.188, ib_vco_ua 25.17, f_low_ghz 0.2335, f_high_ghz 1.544, band_overlap_pct 58.48, band_order_errors 0, idd_ma 1.721, idd_at_ghz 1.143, swing_min_vpp 0.2326
     - vco_low met; vco_high met; band_overlap met; band_order met
   * - ff_hot_lv
     - ``bias`` (single)
     - ib_cp_ua 24.59, ib_vco_ua 24.59, vmid_v 0.9741, vwin_lo_v 0.7603, vwin_hi_v 1.188, idd_ma 0.1542, startup_step_ns 548.9, startup_ramp_ok 1, ioff_ua 0.292, vref_off_v 0.07931
     - bias_startup_step met; bias_startup_ramp met
   * - ff_hot_lv
     - ``pump`` (single)
     - static_phase_error_ps 5.161, charge_p20_fc 0.4566, charge_m20_fc -0.777, reset_pulse_ps 251.7, icp_ua 26.69, dummy_error_lo_mv -1.479, dummy_error_hi_mv -7.968, miss_lost_ns 4.586
     - static_phase_error met
   * - ff_hot_lv
     - ``output`` (single)
     - duty_cycle_pct 49.87, idd_ma 2.903
     - duty_cycle met
   * - ff_hot_lv
     - ``gate`` (fout_1200000000.0)
     - min_pulse_pct 49.67, sweep_min_pulse_pct 49.67
     - min_pulse met
   * - ff_hot_lv
     - ``gate`` (fout_800000000.0)
     - min_pulse_pct 49.66, sweep_min_pulse_pct 49.66
     - min_pulse met
   * - ff_hot_lv
     - ``divider`` (single)
     - count_errors 0, idd_ma 1.222, f_max_ghz 3
     - divider_counts met
   * - ss_cold_lv_rc
     - ``vco`` (single)
     - vwin_lo_v 0.7589, vmid_v 0.9727, vwin_hi_v 1.186, ib_vco_ua 21, f_low_ghz 0.6536, f_high_ghz 2.7, band_overlap_pct 55.15, band_order_errors 0, idd_ma 1.51, idd_at_ghz 1.206, swing_min_vpp 0.1606
     - vco_low met; vco_high met; band_overlap met; band_order met
   * - ss_cold_lv_rc
     - ``bias`` (single)
     - ib_cp_ua 20.48, ib_vco_ua 20.48, vmid_v 0.9727, vwin_lo_v 0.7589, vwin_hi_v 1.186, idd_ma 0.1318, startup_step_ns 536.1, startup_ramp_ok 1, ioff_ua 2.781e-05, vref_off_v 4.413e-07
     - bias_startup_step met; bias_startup_ramp met
   * - ss_cold_lv_rc
     - ``pump`` (single)
     - static_phase_error_ps 5.774, charge_p20_fc 0.4607, charge_m20_fc -0.8365, reset_pulse_ps 310.2, icp_ua 26.13, dummy_error_lo_mv -2.942, dummy_error_hi_mv -33.67, miss_lost_ns 4.686
     - static_phase_error met
   * - ss_cold_lv_rc
     - ``output`` (single)
     - duty_cycle_pct 49.44, idd_ma 2.807
     - duty_cycle met
   * - ss_cold_lv_rc
     - ``gate`` (fout_1200000000.0)
     - min_pulse_pct 38.33, sweep_min_pulse_pct 38.36
     - min_pulse missed
   * - ss_cold_lv_rc
     - ``gate`` (fout_800000000.0)
     - min_pulse_pct 49.22, sweep_min_pulse_pct 49.22
     - min_pulse met
   * - ss_cold_lv_rc
     - ``divider`` (single)
     - count_errors 0, idd_ma 1.217, f_max_ghz 2.2
     - divider_counts met
   * - ff_hot_lv_rc
     - ``vco`` (single)
     - vwin_lo_v 0.7605, vmid_v 0.9743, vwin_hi_v 1.188, ib_vco_ua 20.4, f_low_ghz 0.1802, f_high_ghz 1.292, band_overlap_pct 34.45, band_order_errors 0, idd_ma 1.514, idd_at_ghz 1.292, swing_min_vpp 0.2087
     - vco_low met; vco_high met; band_overlap met; band_order met
   * - ff_hot_lv_rc
     - ``bias`` (single)
     - ib_cp_ua 20, ib_vco_ua 20, vmid_v 0.9743, vwin_lo_v 0.7605, vwin_hi_v 1.188, idd_ma 0.1259, startup_step_ns 520, startup_ramp_ok 1, ioff_ua 0.2852, vref_off_v 0.08815
     - bias_startup_step met; bias_startup_ramp met
   * - ff_hot_lv_rc
     - ``pump`` (single)
     - static_phase_error_ps 5.149, charge_p20_fc 0.4568, charge_m20_fc -0.7764, reset_pulse_ps 251.7, icp_ua 26.94, dummy_error_lo_mv -1.458, dummy_error_hi_mv -7.982, miss_lost_ns 4.586
     - static_phase_error met
   * - ff_hot_lv_rc
     - ``output`` (single)
     - duty_cycle_pct 49.87, idd_ma 2.903
     - duty_cycle met
   * - ff_hot_lv_rc
     - ``gate`` (fout_1200000000.0)
     - min_pulse_pct 49.67, sweep_min_pulse_pct 49.67
     - min_pulse met
   * - ff_hot_lv_rc
     - ``gate`` (fout_800000000.0)
     - min_pulse_pct 49.66, sweep_min_pulse_pct 49.66
     - min_pulse met
   * - ff_hot_lv_rc
     - ``divider`` (single)
     - count_errors 0, idd_ma 1.221, f_max_ghz 3
     - divider_counts met

.. crossings table end
