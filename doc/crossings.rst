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

Every figure below comes from ``python3 benches/crossings.py --jobs 6 --doc
doc/crossings.rst``, the command of ``make crossings`` on six cores, on
commit 39e0e0f. Its clock gate has the devices of today's, which only groups
the two synchroniser flops into one subcircuit, and the kit's buffer at the
divider's output runs from the kit's extracted layout. The ``vco`` bench
ties ``trk`` to ``vmid``. Each bench ran once at tt through ``signoff sim``
with mismatch off, and the deck that signoff wrote was rerun at each
crossing on the transistor schematic with junction areas and estimated wire
loads. The ``pump`` and ``preset`` figures come from the bench's post script
on each crossing's own raw files. The ``output`` and ``gate`` benches ran at
0.8 and 1.2 GHz, and the ``divider`` bench counts the long modulus sequence
at 1.2 GHz. These three drive their cells from the ``vco`` cell with its
core loads, at a band and ``vctrl`` that their own search finds at each
crossing. ``divider_fmax`` sweeps the short sequence from 0.8 GHz in 0.2 GHz
steps up to the first step with a wrong count, and feeds the CML cell from
an ideal 20 uA and a 0.6 V clock a side.

2.1 Blocks that hold
--------------------

The bias cell starts within 549 ns of its enable after a supply step, and
settles after a 100 us ramp, at every crossing. It gives 16.0 uA (ss, -40 °C)
to 24.6 uA (ff, 125 °C) per output with typical passives. The detector now
clears at every crossing, so the ``pump`` and ``preset`` benches give their
figures at (ss, -40 °C, 1.71 V) as well. The pump's static phase error
without mismatch is at most 10.4 ps over the window (ss, -40 °C, typical
passives), and the preset buffer settles within 5.18 us (``vctrl`` within
2.98 us) with at most 0.122 nA of leakage. The output path's duty cycle
without mismatch is 48.2 to 51.0 % at every crossing and rate, and the clock
gate's shortest pad pulse is at least 47.4 %. The divider counts every
modulus of the long sequence correctly at every crossing.

The oscillator meets ``vco_low``, ``vco_high``, ``band_order`` and
``vco_power`` at every crossing. Its range is listed below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Range
     - Least overlap
     - Least swing
     - Power at 1.2 GHz
   * - ``ss_cold_lv``
     - 0.233 to 1.314 GHz
     - 16.7 %
     - 0.485 V
     - 3.24 mW
   * - ``ff_hot_lv``
     - 0.488 to 2.391 GHz
     - 50.0 %
     - 0.384 V
     - 4.17 mW
   * - ``ss_cold_lv_rc``
     - 0.302 to 1.430 GHz
     - 19.8 %
     - 0.590 V
     - 4.31 mW
   * - ``ff_hot_lv_rc``
     - 0.398 to 2.160 GHz
     - 43.3 %
     - 0.369 V
     - 3.93 mW

The divider's highest working frequency is 2.4 GHz at (ss, -40 °C, 1.71 V)
with typical passives, 2.2 GHz there with low ones, and 3.0 GHz at both hot
crossings. Its tt run, which supplies the deck, passed signoff's 30-minute
time-out with six runs sharing the machine and gave no figure at tt. Band
0's top is 1.31 and 1.43 GHz at the cold crossings and 2.39 and 2.16 GHz at
the hot ones, so the divider runs at least 25 % above the ring's top at
every crossing.

2.2 Failures
------------

Two oscillator rows fail, each at one process, temperature and supply with
both of its sets of passives. No cell is changed here.

- ``band_overlap`` (at least 20 %) fails at (ss, -40 °C, 1.71 V) with
  16.7 % for typical passives and 19.8 % for low ones. The short overlap is
  that of bands 0 and 1. With typical passives band 0 spans 1.087 to
  1.314 GHz and band 1 0.911 to 1.122 GHz over the window, and every other
  pair overlaps by at least 36.5 %.
- ``vco_swing`` (at least 0.4 V) fails at (ff, 125 °C, 1.71 V) with 0.384 V
  for typical passives and 0.369 V for high ones. The project row
  ``vco_swing_hot`` at the same process, temperature and supply takes
  ff_cold's low passives, where the ``vco`` bench gave 0.415 V on commit
  9257f70. The bench prints only the least swing over the points from 0.8 to
  1.2 GHz, not the point that sets it. The ``output``, ``gate`` and
  ``divider`` benches, whose converters the ring drives, meet their rows at
  both of these crossings.

The three failures recorded on the ring before the rebuild at (ss, -40 °C,
1.71 V) no longer occur. The detector's ``miss`` output clears since the
keepers were given series switches, the ``output`` bench makes pad edges with
the ring's swing of 0.57 to 0.77 V there, and the divider runs at 2.4 GHz,
against band 0's top of 1.31 GHz.

3. Figures
==========

The table below is written by ``make crossings``. Figures are from the
transistor schematic with junction areas and estimated wire loads, one run
each with mismatch off, and the rows are judged with the configuration's
limits. Rows that take a mismatch statistic (``static_phase_error``,
``duty_cycle``) are judged on that one run, so their verdict here is not the
row's. Rows at their own temperature or supply (``min_pulse_cold``,
``detector_reset_cold`` and the three ``vco_swing`` rows at their own
points) are left out, since the crossing sets both. ``vco_power``, a row of
tt alone, is judged at every crossing. A failed run gives its first error
line.

.. crossings table start

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bench (run)
     - Figures
     - Rows
   * - ss_cold_lv
     - ``vco`` (single)
     - vwin_lo_v 0.7594, vmid_v 0.9732, vwin_hi_v 1.187, ib_vco_ua 16.35, f_low_ghz 0.2332, f_high_ghz 1.314, band_overlap_pct 16.68, band_order_errors 0, idd_ma 1.996, idd_at_ghz 1.222, swing_min_vpp 0.4848, swing_shortfall_pct 62.47, power_mw 3.244
     - vco_swing met (0.4848); vco_power met (3.244); vco_low met (0.2332); vco_high met (1.314); band_overlap missed (16.68); band_order met (0)
   * - ss_cold_lv
     - ``bias`` (single)
     - ib_cp_ua 16.01, ib_vco_ua 16.01, vmid_v 0.9732, vwin_lo_v 0.7594, vwin_hi_v 1.187, idd_ma 0.1039, startup_step_ns 508.1, startup_ramp_ok 1, ioff_ua 2.781e-05, vref_off_v 5.177e-07
     - bias_startup_step met (508.1); bias_startup_ramp met (1)
   * - ss_cold_lv
     - ``pump`` (single)
     - static_phase_error_ps 10.41, static_phase_error_lo_ps -2.668, static_phase_error_mid_ps 3.499, static_phase_error_hi_ps 10.41, charge_p20_fc 0.3736, charge_m20_fc -0.5328, reset_pulse_ps 291.9
     - static_phase_error met (10.41)
   * - ss_cold_lv
     - ``preset`` (single)
     - icp_ua 20.09, dummy_error_lo_mv -0.1082, dummy_error_hi_mv -4.039, miss_lost_ns 4.694, preset_leak_na 0.001332, preset_settle_ns 3773, preset_vctrl_settle_ns 2192, preset_offset_mv -4.48
     - preset_settle met (3773); preset_vctrl_settle met (2192); preset_leak met (0.001332); miss_normal met (0); miss_lost met (4.694); detector_reset met (0)
   * - ss_cold_lv
     - ``output`` (fout_1200000000.0)
     - duty_cycle_pct 48.34, idd_ma 2.815, fosc_ghz 1.206, vctrl_v 0.9424, swing_v 0.569
     - duty_cycle met (48.34)
   * - ss_cold_lv
     - ``output`` (fout_800000000.0)
     - duty_cycle_pct 49.22, idd_ma 1.866, fosc_ghz 0.7989, vctrl_v 1.01, swing_v 0.766
     - duty_cycle met (49.22)
   * - ss_cold_lv
     - ``gate`` (fout_1200000000.0)
     - min_pulse_pct 48, sweep_min_pulse_pct 48
     - min_pulse met (48)
   * - ss_cold_lv
     - ``gate`` (fout_800000000.0)
     - min_pulse_pct 48.19, sweep_min_pulse_pct 48.19
     - min_pulse met (48.19)
   * - ss_cold_lv
     - ``divider`` (single)
     - count_errors 0, idd_ma 1.026
     - divider_counts met (0)
   * - ss_cold_lv
     - ``divider_fmax`` (single)
     - f_max_ghz 2.4
     - no row
   * - ff_hot_lv
     - ``vco`` (single)
     - vwin_lo_v 0.7603, vmid_v 0.9741, vwin_hi_v 1.188, ib_vco_ua 25.17, f_low_ghz 0.4875, f_high_ghz 2.391, band_overlap_pct 49.97, band_order_errors 0, idd_ma 2.038, idd_at_ghz 1.173, swing_min_vpp 0.3842, swing_shortfall_pct 61.37, power_mw 4.172
     - vco_swing missed (0.3842); vco_power met (4.172); vco_low met (0.4875); vco_high met (2.391); band_overlap met (49.97); band_order met (0)
   * - ff_hot_lv
     - ``bias`` (single)
     - ib_cp_ua 24.59, ib_vco_ua 24.59, vmid_v 0.9741, vwin_lo_v 0.7603, vwin_hi_v 1.188, idd_ma 0.1542, startup_step_ns 548.9, startup_ramp_ok 1, ioff_ua 0.292, vref_off_v 0.07931
     - bias_startup_step met (548.9); bias_startup_ramp met (1)
   * - ff_hot_lv
     - ``pump`` (single)
     - static_phase_error_ps 7.663, static_phase_error_lo_ps -2.234, static_phase_error_mid_ps 0.8744, static_phase_error_hi_ps 7.663, charge_p20_fc 0.7413, charge_m20_fc -0.8096, reset_pulse_ps 225.7
     - static_phase_error met (7.663)
   * - ff_hot_lv
     - ``preset`` (single)
     - icp_ua 31.23, dummy_error_lo_mv 1.88, dummy_error_hi_mv -3.41, miss_lost_ns 4.591, preset_leak_na 0.122, preset_settle_ns 4097, preset_vctrl_settle_ns 2298, preset_offset_mv -3.944
     - preset_settle met (4097); preset_vctrl_settle met (2298); preset_leak met (0.122); miss_normal met (0); miss_lost met (4.591); detector_reset met (0)
   * - ff_hot_lv
     - ``output`` (fout_1200000000.0)
     - duty_cycle_pct 51.04, idd_ma 2.888, fosc_ghz 1.197, vctrl_v 0.9235, swing_v 0.4507
     - duty_cycle met (51.04)
   * - ff_hot_lv
     - ``output`` (fout_800000000.0)
     - duty_cycle_pct 50.79, idd_ma 1.932, fosc_ghz 0.8, vctrl_v 0.9403, swing_v 0.4755
     - duty_cycle met (50.79)
   * - ff_hot_lv
     - ``gate`` (fout_1200000000.0)
     - min_pulse_pct 47.43, sweep_min_pulse_pct 47.5
     - min_pulse met (47.43)
   * - ff_hot_lv
     - ``gate`` (fout_800000000.0)
     - min_pulse_pct 48.13, sweep_min_pulse_pct 48.18
     - min_pulse met (48.13)
   * - ff_hot_lv
     - ``divider`` (single)
     - count_errors 0, idd_ma 1.438
     - divider_counts met (0)
   * - ff_hot_lv
     - ``divider_fmax`` (single)
     - f_max_ghz 3
     - no row
   * - ss_cold_lv_rc
     - ``vco`` (single)
     - vwin_lo_v 0.7589, vmid_v 0.9727, vwin_hi_v 1.186, ib_vco_ua 21, f_low_ghz 0.3019, f_high_ghz 1.43, band_overlap_pct 19.76, band_order_errors 0, idd_ma 1.778, idd_at_ghz 1.208, swing_min_vpp 0.5903, swing_shortfall_pct 55.29, power_mw 4.308
     - vco_swing met (0.5903); vco_power met (4.308); vco_low met (0.3019); vco_high met (1.43); band_overlap missed (19.76); band_order met (0)
   * - ss_cold_lv_rc
     - ``bias`` (single)
     - ib_cp_ua 20.48, ib_vco_ua 20.48, vmid_v 0.9727, vwin_lo_v 0.7589, vwin_hi_v 1.186, idd_ma 0.1318, startup_step_ns 536.1, startup_ramp_ok 1, ioff_ua 2.781e-05, vref_off_v 4.413e-07
     - bias_startup_step met (536.1); bias_startup_ramp met (1)
   * - ss_cold_lv_rc
     - ``pump`` (single)
     - static_phase_error_ps 9.759, static_phase_error_lo_ps -0.03788, static_phase_error_mid_ps 4.373, static_phase_error_hi_ps 9.759, charge_p20_fc 0.4535, charge_m20_fc -0.7087, reset_pulse_ps 291.9
     - static_phase_error met (9.759)
   * - ss_cold_lv_rc
     - ``preset`` (single)
     - icp_ua 25.4, dummy_error_lo_mv -0.3733, dummy_error_hi_mv -4.382, miss_lost_ns 4.694, preset_leak_na 0.00133, preset_settle_ns 2832, preset_vctrl_settle_ns 1621, preset_offset_mv -4.525
     - preset_settle met (2832); preset_vctrl_settle met (1621); preset_leak met (0.00133); miss_normal met (0); miss_lost met (4.694); detector_reset met (0)
   * - ss_cold_lv_rc
     - ``output`` (fout_1200000000.0)
     - duty_cycle_pct 48.16, idd_ma 2.797, fosc_ghz 1.198, vctrl_v 1.05, swing_v 0.7475
     - duty_cycle met (48.16)
   * - ss_cold_lv_rc
     - ``output`` (fout_800000000.0)
     - duty_cycle_pct 49.01, idd_ma 1.886, fosc_ghz 0.8074, vctrl_v 0.8905, swing_v 0.723
     - duty_cycle met (49.01)
   * - ss_cold_lv_rc
     - ``gate`` (fout_1200000000.0)
     - min_pulse_pct 47.85, sweep_min_pulse_pct 47.92
     - min_pulse met (47.85)
   * - ss_cold_lv_rc
     - ``gate`` (fout_800000000.0)
     - min_pulse_pct 48.07, sweep_min_pulse_pct 48.1
     - min_pulse met (48.07)
   * - ss_cold_lv_rc
     - ``divider`` (single)
     - count_errors 0, idd_ma 1.248
     - divider_counts met (0)
   * - ss_cold_lv_rc
     - ``divider_fmax`` (single)
     - f_max_ghz 2.2
     - no row
   * - ff_hot_lv_rc
     - ``vco`` (single)
     - vwin_lo_v 0.7605, vmid_v 0.9743, vwin_hi_v 1.188, ib_vco_ua 20.4, f_low_ghz 0.3981, f_high_ghz 2.16, band_overlap_pct 43.31, band_order_errors 0, idd_ma 2.343, idd_at_ghz 1.207, swing_min_vpp 0.3694, swing_shortfall_pct 61.98, power_mw 3.93
     - vco_swing missed (0.3694); vco_power met (3.93); vco_low met (0.3981); vco_high met (2.16); band_overlap met (43.31); band_order met (0)
   * - ff_hot_lv_rc
     - ``bias`` (single)
     - ib_cp_ua 20, ib_vco_ua 20, vmid_v 0.9743, vwin_lo_v 0.7605, vwin_hi_v 1.188, idd_ma 0.1259, startup_step_ns 520, startup_ramp_ok 1, ioff_ua 0.2852, vref_off_v 0.08815
     - bias_startup_step met (520); bias_startup_ramp met (1)
   * - ff_hot_lv_rc
     - ``pump`` (single)
     - static_phase_error_ps 7.884, static_phase_error_lo_ps -3.837, static_phase_error_mid_ps -0.3194, static_phase_error_hi_ps 7.884, charge_p20_fc 0.6425, charge_m20_fc -0.6221, reset_pulse_ps 225.7
     - static_phase_error met (7.884)
   * - ff_hot_lv_rc
     - ``preset`` (single)
     - icp_ua 25.72, dummy_error_lo_mv 2.176, dummy_error_hi_mv -2.792, miss_lost_ns 4.591, preset_leak_na 0.122, preset_settle_ns 5175, preset_vctrl_settle_ns 2978, preset_offset_mv -3.86
     - preset_settle met (5175); preset_vctrl_settle met (2978); preset_leak met (0.122); miss_normal met (0); miss_lost met (4.591); detector_reset met (0)
   * - ff_hot_lv_rc
     - ``output`` (fout_1200000000.0)
     - duty_cycle_pct 51.04, idd_ma 2.867, fosc_ghz 1.188, vctrl_v 0.9496, swing_v 0.4007
     - duty_cycle met (51.04)
   * - ff_hot_lv_rc
     - ``output`` (fout_800000000.0)
     - duty_cycle_pct 50.85, idd_ma 1.914, fosc_ghz 0.7955, vctrl_v 0.9273, swing_v 0.4049
     - duty_cycle met (50.85)
   * - ff_hot_lv_rc
     - ``gate`` (fout_1200000000.0)
     - min_pulse_pct 47.42, sweep_min_pulse_pct 47.42
     - min_pulse met (47.42)
   * - ff_hot_lv_rc
     - ``gate`` (fout_800000000.0)
     - min_pulse_pct 48.13, sweep_min_pulse_pct 48.13
     - min_pulse met (48.13)
   * - ff_hot_lv_rc
     - ``divider`` (single)
     - count_errors 0, idd_ma 1.23
     - divider_counts met (0)
   * - ff_hot_lv_rc
     - ``divider_fmax`` (single)
     - f_max_ghz 3
     - no row

.. crossings table end
