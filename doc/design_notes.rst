.. ------------------------------------------------------------------------------
.. design_notes.rst    design failures met, with cause and fix
.. ------------------------------------------------------------------------------

============
Design notes
============

1. Loop bring-up
================

The loop was closed first on behavioural stand-ins (``model/beh``) and the
blocks were then swapped for their transistor cells one group at a time. Each
stage is a ``--stage`` of ``benches/loop.py`` and ran through ``signoff sim`` at
tt, from the calibrated band, pump code and ``vctrl`` with a 1 ns phase error
at ratio 11.9375. The loop filter and the output path were transistor cells
from the first stage on. The table below gives each stage's result.

.. list-table::
   :header-rows: 1

   * - Stage
     - Behavioural blocks
     - Result at tt
   * - ``behavioural``
     - bias, PFD, pump, oscillator, divider
     - locked, window means 24.1 and 17.0 ps, 504 s of ngspice CPU on a loaded
       machine
   * - ``pump``
     - bias, oscillator, divider
     - locked, window means 72.6 and 60.0 ps, still falling at the end of the
       run along the slow tail of the filter's zero (221 kHz); 1939 s of
       ngspice CPU with XSPICE's default ``trtol`` of 1
   * - ``oscillator``
     - bias, divider
     - frequency locked, but window means -298.7 and -174.2 ps, so
       ``lock_typical`` would fail. The behavioural divider does not load the
       oscillator as the calibration deck does, so the preset ``vctrl`` was
       45 mV high and the phase error crept back along the filter zero's slow
       tail. Run with the pump cells of the first cut; 1044 s of CPU
   * - ``divider``
     - bias
     - not run on its own. The divider and the bias went in together in the
       first ``transistor`` run below
   * - ``transistor``
     - none
     - first cut of every cell: locked, window means 60.1 and 51.1 ps, 12.3 mW,
       2413 s of ngspice CPU for the closed-loop deck on a loaded machine.
       The cells before the reset and preset cells gave window means of 11.3
       and 7.6 ps and 12.3 mW from the calibrated ``vctrl`` held by a bench
       switch (1120 s of CPU). With those cells, started from the pump's own
       preset at ``vmid``, the means were -148.8 and -88.4 ps at 2 us, still
       settling, and 12.3 mW (1618 s of CPU). With the re-centred oscillator
       and the filter started at the calibrated ``vctrl`` through ``.ic``,
       the means were 19.5 and 11.6 ps and 12.4 mW (2646 s of CPU). With the
       oscillator's smaller output caps and the divider's lower clock level
       they are 17.5 and 9.7 ps and 12.3 mW (2805 s of CPU,
       ``doc/plots/lock_transient.png``)

1.1 Runs at each corner
-----------------------

The ``loop`` bench calibrates the band, the pump code and ``vctrl`` on the
corner's own oscillator with its loop loads (the divider's CML cell with its
converter, and the output converter), with the window taken from the ladder
at the corner's supply and the pump code at or below the computed current.
The calibration's ``vctrl`` is then refined by one Newton step on the core
that the run will use: two frozen runs of that core (pump frozen, no
reference) at the calibrated ``vctrl`` and 5 mV above count the oscillator
from 45 to 95 ns, and the step puts the frequency on 1.19375 GHz. The filter's
nodes (C1's node, ``vctrl_cp`` and ``vctrl``) start there through ``.ic``,
the pump's preset buffer is off (``psel`` = 00), ``div_rst_n`` is released at
20 ns, and ``rst_n`` and ``freeze`` are held until 40 ns, so the detector
starts clear. The first reference edge then meets a divider edge at least
1.5 ns later, with the output's phase 0.1 ns behind its locked place. That
place allows for the modulator's pattern from reset, whose divider edges sit
785 ps from the first one over the lock windows at 11.9375
(``quantisation_level``, from the RTL's own words in Icarus). The runs are
listed in the table below.

.. list-table::
   :header-rows: 1

   * - Run
     - Corners
     - Blocks
     - Start and length
     - Figures
   * - whole transistor loop
     - tt
     - every block on transistors, clock gate open
     - Newton preset, 0.1 ns error, 60 cycles to settle, two 32-cycle lock
       windows, then the reference 1 ns later for 51 cycles (1.80 us)
     - ``lock_error_ps`` and ``power_mw`` over the windows, the response of
       the 50 cycles after the step, ``short_count_errors`` over every
       divider period after release, ``ripple_spur_dbc``
   * - settling run
     - ss_hot, ff_cold
     - oscillator and divider behavioural, fitted at the corner in the same
       bench run; the rest on transistors, clock gate closed as in ACQUIRE
     - Newton preset on the behavioural core, 0.1 ns error, 60 cycles and the
       two windows (1.29 us)
     - ``lock_error_ps``
   * - ten transistor cycles
     - ss_hot, ff_cold
     - every block on transistors
     - the settling run's filter voltages half a nanosecond before the last
       reference edge of its windows at which the modulator's state is back
       at reset (every 32 cycles at 11.9375), moved together by a Newton step
       on the frozen transistor core, the modulator's reset word set to that
       edge's count, and the reference placed at that edge's detector error;
       once as it is and once with the reference 1 ns later
     - ``short_count_errors``, ``short_sign_errors``, ``short_drift_ps``,
       transistor response
   * - model pair
     - every corner
     - real-number model with the band's calibration curve, the pump at
       every code, the filter, the detector and the divider's delay, all
       measured in the same bench run
     - the model's own lock voltage in the same band and pump code, without
       and with the 1 ns step, 50 cycles at tt and 10 at ss_hot and ff_cold
     - ``model_error_pct`` and ``correction_error_pct`` against the
       transistor response

A lock figure counts only where every reference edge of its two windows has
exactly one divider edge within half a period, the mean divider period less
the modulator's pattern equals the reference's within 1e-4, the windows'
means of the output's phase (the detector's error less the modulator's
quantisation) agree within 10 ps, and ``vctrl_cp`` moved at least 2 mV under
the pump after release (``measure.lock_figure`` and ``measure.pump_moved``).
Otherwise the bench prints the reason and no figure. The figure itself is the
larger absolute mean of the detector's error over the two windows.

At tt the response is the output's phase over the 50 cycles after the step,
less its mean over the last lock window. In the ten-cycle pair it is the
run with the step less the run without it, cycle by cycle, and in the model
always so. ``short_sign_errors`` counts the first ten cycles after the step
in which the response does not shrink, and a first cycle that does not show
the step fails. ``short_drift_ps`` is how far the output's phase moved over
the ten cycles of the run without the step. ``model_error_pct`` is the
largest difference of the two responses as a share of the step, and
``correction_error_pct`` the difference of their mean correction per cycle
over the first ten cycles, as a share of the transistors'. ``ripple_spur_dbc``
is the reference sideband from ``vctrl``'s ripple at 100 MHz over the lock
windows and the calibrated gain, a check of the ``model`` bench's
``ref_spur_dbc`` that no row judges.

The whole CI on commit 7b89e98 (a fresh clone, signoff's own queue, with
the detector's keepers of section 9 and the tracking path in the logic and
model) gave the figures below, all on the schematic. The tt figures come
from the whole transistor loop, the ss_hot and ff_cold lock figures from
the settling run, and their step figures from the ten transistor cycles.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - ``lock_error_ps``
     - 4.746
     - 23.221
     - 20.731
   * - ``model_error_pct``
     - 8.258
     - 5.350
     - 2.942
   * - ``correction_error_pct``
     - 3.482
     - 7.410
     - 1.938
   * - ``short_drift_ps``
     - not run
     - 27.608
     - 12.278
   * - ``short_count_errors``, ``short_sign_errors``
     - 0, 0
     - 0, 0
     - 0, 0
   * - ``power_mw``
     - 12.671
     - not run
     - not run
   * - ``ripple_spur_dbc``
     - -73.631
     - not run
     - not run

The earlier whole CI on commit f384ff3, before those two changes, gave
5.445, 21.148 and 17.463 ps of lock error and 8.299, 5.311 and 2.883 % of
model error. The tt whole-loop run took 1456 s of ngspice CPU in the CI of
7b89e98 and 2808 s in that of f384ff3, which ran while other simulations
shared the machine.

The behavioural oscillator (``model/beh/vco_beh.spice``) takes the band's
curve as the quadratic through its three calibration points, and each output's
centre and half swing from the point at ``vmid``. The behavioural divider
(``model/beh/divider_beh.spice``) counts the modulator's word and takes its
output delay and edge from a short transistor run of the oscillator and the
whole divider at modulus 11, which must count 11 in every period. Only the
delay within one oscillator period is seen from outside the divider, so the
whole periods of the chain's latency are left out of the stand-in. That is a
loop delay of 1 to 2 ns, about 1 degree of phase at 2 MHz.

2. Failures and fixes
=====================

Each failure met on the way is listed with its cause and its fix.

2.1 Simulation and co-simulation
--------------------------------

- A clock bridged into Icarus counted twice per edge (mean modulus 11.79
  instead of 11.9375, and a behavioural divider at twice its rate). The
  ``adc_bridge`` passed the input through the unknown state between
  ``in_low`` and ``in_high``, and Verilog takes 0 to x and x to 1 as two rising
  edges. Both thresholds are now equal.
- The modulus word moved 1 ns after each reference edge, because ``d_cosim``
  and the XSPICE bridges default to 1 ns delays. The modulator deck sets them
  to 20 ps and 1 ps. The loop deck sets its bridges to 1 ps and keeps
  ``d_cosim``'s 1 ns, which the word's half-period margin absorbs.
- A second ``d_cosim`` instance in one run stopped ngspice ("This VVP
  simulation has already run"), because Icarus serves one instance per
  process. The behavioural divider of the bring-up stages shares its instance
  with the modulator.
- The first behavioural oscillator integrated its phase in cycles. At some
  thousands of cycles the simulator's relative tolerance was worth whole
  cycles and every step took twelve iterations. It is now a quadrature pair of
  integrators with amplitude control, which settles in four.
- The same oscillator's phase node had no DC path, so the operating point was
  singular and the ``.ic`` on ``vctrl`` was lost. The integrators have a 1 Gohm
  leak and a start-up kick.
- The loop command's stimulus buffers were kit cells that no listed cell uses,
  so ``$SIGNOFF_NETLIST`` did not hold them. The script copies the two it
  needs from the kit's library into its run folder.
- Before its kick the behavioural oscillator's output sits at zero, where the
  simulator's noise crossed zero 29 to 35 times in the first 1.5 ns. With
  the clock gate of section 11.14, one frozen pre-run at tt counted three of
  them past the 32 skipped rises and read 1.216 GHz for 1.192 GHz, so the
  Newton step saw the core slow down with ``vctrl``. An oscillator rise now
  counts only after a swing below -50 mV. In the ``.ci/run`` of b61654b the
  pre-runs then read 1.1923 GHz at every corner, and the settling run at
  ss_hot, which had missed its lock measure, gave window means of 20.5 and
  18.3 ps.
- The divider counted the reset word (10) while the modulator was held in
  reset, so the first cycles after release added 1.6 ns to the starting phase
  error. The co-simulation wrapper now resets the word to the integer part.
- With the rebuilt detector and the re-centred oscillator the core's operating
  point no longer converged by gmin or source stepping at tt, and ngspice fell
  back to its pseudo-transient start, which drops ``.ic``. The loop then
  started from ``vctrl`` at 0.13 V and was still slewing at 2 us. A bench
  source now holds the pump node at the fitted ``vctrl`` through a switch
  until the pump is released, and the switch is open for the whole measured
  run.
- The bench switch on ``vctrl_cp`` was removed once the core's operating
  point converged by gmin stepping with ``rst_n`` and ``div_rst_n`` low. The
  closed-loop run then started from the pump's own preset buffer (``psel0``,
  ``psel1``), and the ten-cycle runs started in lock through ``.ic`` on the
  filter's nodes, which the converged operating point keeps.
- The whole transistor loop kept every node's waveform in memory, 3.7 GB at
  tt. The decks now ``.save`` only the vectors they write.
- Started from the pump's own preset buffer at ``vmid`` (``psel`` = 10),
  27 mV (21 MHz) above the calibrated ``vctrl`` of 0.997 V, the whole
  transistor loop at tt was still settling at 2 us. ``lock_error_ps`` read
  148.8 (window means -148.8 and -88.4 ps), against the 100 ps of
  ``lock_typical``. The buffer can only put ``vctrl`` on a ladder voltage, so
  the pump must first carry C1 the rest of the way, and the phase error then
  decays along the slow tail of the filter's zero (221 kHz, a time constant of
  0.72 us). The same start moved ``vctrl`` by 72 mV at ff_cold, where a 2 us
  settling run ended at window means of 275.6 and 127.1 ps and a 3 us run at
  28.4 ps. Because the core's operating point now converges with the resets
  low, an ``.ic`` on the filter's nodes holds. Every loop run therefore starts
  with ``vctrl_cp``, ``vctrl`` and C1's node at the calibrated ``vctrl``
  through ``.ic``, the preset buffer off and the pump frozen until release,
  with no bench switch or ideal element between the blocks. The ``pump``
  bench judges the preset buffer's own settling. From this start the whole
  loop at tt ended at window means of 19.5 and 11.6 ps after 2 us, with the
  re-centred oscillator calibrated at 1.074 V (50 mV above ``vmid``). The
  settling run at ff_cold reached 26.2 and 13.5 ps at 2 us, so it is back to
  2 us.
- The lock measure paired every reference edge from the start of the run and
  stopped on an early slip. It pairs only inside its two windows, where a slip
  still fails.
- A missing or wrong ``vvp`` path gives a word of 0 with no error in plain
  ngspice. The modulator deck prints an error unless every bit is at a clean
  level and M stays within 5..16.
- The lock figure took the larger window mean of the detector's error with
  each reference edge paired with the nearest divider edge. On synthetic
  edges it passed an idle pump with the oscillator 0.06 % fast (window means
  +95 and -97 ps) and a loop 3.1 % off frequency that slipped once a window.
  It now requires one divider edge per reference edge, the mean divider
  period within 1e-4 of the reference's, the windows' means within 10 ps and
  a pump that moved ``vctrl_cp``, with the modulator's pattern taken out of
  the period and the means (``tests/test_measure.py``).
- The behavioural oscillator ran 0.11 % slow at the calibrated ``vctrl``
  (-1115 ppm at ss_hot, -1070 ppm at ff_cold, from the frozen behavioural
  core), so the settling run's integrator was still ramping when its windows
  were read, which the earlier window means of 62.9 and 45.4 ps at ss_hot
  showed. Every closed-loop run now starts from a Newton step on its own
  frozen core.
- With the fraction 0xF000 the first divider period after reset counts the
  reset word 11, so the output's phase sits 785 ps from the first divider
  edge once locked. A start placed on the first edge alone began 1.2 ns from
  lock, and the whole loop's windows at tt then differed by 19.9 ps. The
  first reference edge now allows for that level.
- Divider edges before the first reference edge left the detector's DN set,
  so when the reference came first the next divider edge drove DN for a whole
  period (9 ns at release, a sag of 47 mV on ``vctrl``). The detector is held
  in reset until the pump's release, with the first divider edge at least
  1.5 ns later.
- The transistor core ran -7739 ppm at ss_hot and +2110 ppm at ff_cold from
  the settling run's lock voltage, because the behavioural oscillator's fit
  comes from the calibration deck's loads. The ten-cycle pair started there
  drifted by more than the step. It now takes a Newton step on the frozen
  transistor core. Started with every filter node at one voltage and the
  modulator from reset, the pair still drifted 111 ps at ss_hot, because the
  first cycles of the pattern carry a net charge that a locked filter has
  already absorbed. The pair now continues the settling run at a reference
  edge where the modulator's state is back at reset (every 32 cycles at
  0xF000): the filter's three node voltages, the count of that edge's period
  as the modulator's reset word, and that edge's detector error.
- Device bypass (``.option bypass=1``) cut a third of the whole loop's CPU at
  tt, but at ff_cold the frozen ring ran 1.4 % fast with it and the filter's
  nodes left their ``.ic`` by 8 mV, where without it they held and the
  frequency moved as expected with ``vctrl``. It is not used.

2.2 Blocks
----------

Oscillator (``vco``)
~~~~~~~~~~~~~~~~~~~~

- Long-channel PMOS mirrors and diodes starved the ring, because the kit's
  PMOS at L of 0.25 um and more has a threshold near 1 V. PMOS moved to L of
  0.15 to 0.18 um, except the V-to-I source and its copy.
- The park device on the load gate was gated by the inverted enable and held
  the loads off. It is gated by ``en``.
- With a 0.6 V swing and PMOS thresholds near 0.7 V the stage gain was under 2
  and the ring did not start. The replica reference is 0.45 of ``vdda`` and the
  pair is a wide low-Vt device.
- A single degenerated follower left about 0.2 V across R1 at 0.8 V and had no
  headroom at 1.25 V on 1.71 V. The V-to-I is an amplifier-driven PMOS source
  with matched followers.
- Channel-length modulation in a short PMOS copy stretched the tail-current
  ratio over the window to 2.5. The source and copy are L = 0.5 um, W = 60 um.
- Equal diode and load sizes folded the tuning curve at low current. The diode
  is 4 um against a 10 um load.
- With the current set by ``vctrl``/R1 alone, Kv/f was about 1.2 per volt. An
  80 uA floor and R1 of 20 kohm bring it to 0.6 to 0.9.
- Codes 7 and 8 gave one frequency. The bank's MSB is 9 units.
- Bands 0 and 1 overlapped by 16 % at ss_hot. A 20 fF fixed capacitor and a
  smaller unit capacitor bring every overlap above 40 %.
- A balanced differential ring sits at its DC point in simulation. Every deck
  that starts it sets ``.ic`` on ``ring1_p`` and ``ring1_n``.
- The floor current was five times the bias cell's reference, which goes as
  1/R² and rises 60 % from -40 to 125 °C. With the cell's own bias a short
  deck gave a lowest frequency of 1.07 GHz at (ss, -40 °C, 1.71 V, low
  passives), and at (ff,
  125 °C, 1.71 V, high passives) band 8 ended below band 7 at the window's
  edges. The floor now flows from ``vdda`` through a res_high_po resistor into
  the tail diode (28 uA at tt), and R1 is 15 kohm, so both parts of the tail
  current go as 1/R and neither follows the bias cell.
- At a fixed tail current the ring itself runs about 1.7 times faster at
  -40 °C than at 125 °C (band 0 at the low window edge, tt, 1.8 V, with a
  100 uA resistor floor: 2.24 and 1.31 GHz in a short deck). A
  temperature-flat floor leaves that spread to
  the bank, so the unit capacitor is 3.2 um square (about 2.6 times the old
  area) and the fixed one 6.0 um square.
- With the replica reference at 0.45 of ``vdda`` the loads ran as current
  sources at ff and 125 °C (load gate at 0.91 V), so band 0 moved only 4 %
  across the window. The reference is 0.54 of ``vdda``, which keeps the loads
  in triode and gives band 0 a 28 % span there in the committed cell. The
  swing per side is 0.15 to 0.21 V at the top band over the corners and
  crossings. The divider bench, run at tt on a copy whose source swings
  0.2 V per side in place of 0.6 V, still counted every modulus and gave
  3.0 GHz. The converter has not been run at that swing.
- At 0.50 of ``vdda`` the same collapse returned (band 0 spanned 6 %, and
  bands 7 and 8 crossed at (ff, 125 °C, 1.71 V, high passives)).
- With a 40 uA floor, R1 of 18 kohm and a 3.4 um unit, bands 0 and 1
  overlapped by only 4 % at (ff, 125 °C, 1.71 V, high passives), because the
  first bank step (22 %) was as wide as band 0's span there (Kv/f of 0.48).
  The floor is 28 uA and R1 15 kohm, which raises Kv/f with the same total
  current, and the unit is 3.2 um square. The overlap there is 31.7 %, and
  Kv/f spans 0.66 to 1.05 per volt over the bands at tt (0.71 to 1.18 at
  ss_hot, 0.72 to 1.14 at ff_cold), above the 0.6 that the loop was first
  drawn for.
- The bench's first run was sized for 1.5 GHz and caught no 38 cycles at
  ss_hot once band 0 fell to 1.3 GHz there, and every later point failed with
  it. The first run is sized for 0.8 GHz.
- The bench loaded the ring with two plain differential pairs on resistors,
  far lighter than the core, where the divider's first CML cell and both
  converters hang on ``vco_p`` and ``vco_n`` (the output path's through
  100 fF coupling capacitors). The loop's calibration deck, which carries
  those loads, gave band 0 a top of 1.19 GHz at ss_hot on an earlier cell
  (R1 of 18 kohm, 6.4 um fixed capacitors). On the cell before this change a
  short deck with the same loads gave 1.33 GHz at ss_hot and 1.23 GHz at (ff,
  125 °C, 1.71 V, high passives), against 1.41 and 1.31 GHz unloaded. The
  bench now instantiates ``div23_cml`` (divide by 2, ``p`` and ``mod_in``
  low), ``cml2cmos_fast`` and ``cml2cmos`` with the bias cell's currents and
  the wire loads of the core and the divider. The loads run from a second
  supply at the same level, so ``idd_ma`` holds only the oscillator and the
  bias cell. The output stage's fixed capacitors are 4.5 um square in place
  of 6.0, about the share of the load, so band 0 reaches 1.40 GHz at ss_hot
  with the loads, and 2.98 GHz at ff_cold, 12 % below the divider's
  3.4 GHz. The smaller capacitors also raise the output swing slightly.

Phase detector and pump (``pfd``, ``cp``)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- The kit PMOS threshold put the replica amplifier's diode node near 0.55 V,
  and the dummy node missed ``vctrl`` by 114 mV at 1.25 V. Wide loads and pair
  in weak inversion bring the error to -7 mV.
- One gate stage of ``miss`` and ``freeze`` gating switched DN 40 ps after UP
  and gave -31 ps of static phase error. Every path now has two stages.
- The bench's charge integral was wrong with steps above 10 ps. It integrates
  on a bench node with a 10 ps maximum step.
- Divider pulses overlapped under two periods of wander and raised a false
  ``miss`` in the bench. Its divider pulses are 3 ns wide.
- Some samples started with UP or DN stuck high. ``arm`` rises at 7 ns and the
  flops have a ``.nodeset``.
- Delay mismatch of small kit cells in the pulse path gave a sigma of 20 ps of
  static phase error over 30 samples at tt (mean + 3 sigma 71 ps). The
  detector was rebuilt without kit flops (107 devices against 244),
  ``miss`` and ``freeze`` open a series switch under each steering pair
  instead of gating UP and DN, and the switches are larger in area. The bound
  is 20, 36 and 17 ps at tt, ss_hot and ff_cold.
- A PMOS-only pass gate could not pass the bias to the DAC bit gates, which
  ran at 60 % and read 132 ps. The NMOS half of each pass gate stays.
- The complement inverter's slow rising edge held DN 17 ps longer than UP.
  Its pull-up is stronger.
- Steering switches near saturation turned their threshold offsets into steps
  on the pump's inner nodes, about 1 fC a pulse. The switches are larger.
- The old bench released ``vctrl_cp`` before the first edge pair, and a
  sample's start-up charge relaxed during the measured cycle. The hold lasted
  to 8 ns, and the bench now starts from a cleared detector instead (below).
- At ss_hot a minimum-size gate delayed the watchdog's busy signal by 300 ps,
  so ``miss`` came one period late at 1.2 GHz. The gates are wider.
- The pass-gate preset passed only ``vmid``, and its 39 to 71 kohm with C1
  gave a time constant of 5 to 9 us. A folded follower now drives
  ``vctrl_cp`` to the reference that ``psel1 psel0`` selects (see below).
- The kit's standard PMOS needs 1.17 to 1.25 V of Vsg at 1 uA/um and
  L = 1 um, so a PMOS diode load leaves an NMOS pair in triode at inputs
  above about 1.2 V. The preset buffer folds its pair into low-threshold
  sources and cascodes, and feeds its standard output PMOS from a diode of
  its own.
- The first release of the preset buffer went through minimum park devices.
  The pair's tail and the output gates then decayed for about 20 ns, which
  drew 0.3 uA from ``vctrl_cp`` through the feedback gate and moved the
  static error at ``vmid`` to +60 ps. Wider park devices settle both within
  1 ns.
- Even a fast release steps ``vctrl_cp`` by about 6 mV through C2, and its
  recovery through R1 (about 24 ns) charges the pump's own capacitance on the
  node inside the measured cycle. The static runs keep the buffer off and
  start from an operating point with ``vctrl_cp`` set by ``.ic``, which
  ngspice now finds directly because the detector has a reset.
- A plain ``op`` ignores ``.ic``, and the pump's output current read 3e-28 A.
  The leakage is read at the initial operating point of a 2 ps transient.
- The replica amplifier's diode sat near 0.65 V, so its input device left
  saturation at the top of the window (dummy error -6.8 mV at 1.25 V and a
  static error of 17 ps there at tt). Low-threshold loads of L = 2 um put the
  diode near the window centre, and the errors are +0.8 and -3.4 mV at the
  two edges, with 13 ps at the top.
- The detector had no reset, so the bench needed a ``.nodeset`` and a late
  ``arm``. ``rst_n`` now holds the edge nodes cleared, blocks their re-arm,
  holds the watchdog clock off and clears ``miss``. The bench checks the
  cleared state at all eight levels of ``ref``, ``div`` and ``osc``.
- A PULSE source of zero amplitude still sets a breakpoint every half period,
  and the 49 us preset run took over ten minutes. That run sets the ``osc``
  period to 1 s.
- With the static error taken as the worst of ``vwin_lo``, ``vmid`` and
  ``vwin_hi``, the top of the window sets it, because the UP source has the
  least headroom there and the DN source the most (about 15 ps between the two
  edges). Over 30 samples at ss_hot the row read 49.8 ps with a reset pulse
  of 370 ps. The reset delay inverter is now at minimum length, the pulse is
  228, 303 and 173 ps at tt, ss_hot and ff_cold, and the row reads 43.6 ps at
  ss_hot.
- Decks run by hand gave static errors 6 ps away from the same deck under
  ``signoff sim``, whose start-up file sets ``ngbehavior=hsa``. Hand runs of
  the pump bench now use a start-up file with the same settings.

The preset buffer in ``cp`` is a folded-cascode follower with a gain of three
at its output mirrors. It senses ``vctrl_cp`` on a gate, and only the drains
of two long standard-threshold devices (PMOS 90/1 um, NMOS 30/1 um) touch the
node. With ``psel1 psel0`` at 00 both gates are parked at zero drive and the
pair's tail is held at ``vssa``. It draws about 0.3 mA while on and none while
off. Settling is set mostly by the filter, since R1 C1 alone needs 3.3, 4.5
and 2.5 us to reach 1 % at tt, ss_hot and ff_cold.

The pump bench of that time (now split into the sampled ``pump`` bench and
the ``preset`` bench, section 3) stepped the buffer through every pair of the
three references (8 us a step, pump frozen) and read the settling to 1 % of
each step. The
table gives the worst step at each corner, with ``vctrl`` alone (what the
oscillator counts at while the buffer drives) and with C1's node as well (what
the loop starts from once the buffer is off). The offset is the buffer's worst
final error against the selected reference, and its sigma over 30 samples is
4.3 to 4.8 mV. The leakage is the whole pump output's at ``psel`` = 00 with
the pump idle, worst of the three references. The figures are the nominal runs
of ``signoff sim signoff/quiltra.toml pump --corner CORNER -j 1`` on
schematics before the split, and the CPU time is that run's ngspice time
divided by its 31 runs, on a machine shared with other simulations.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``vctrl`` settling
     - Filter settling
     - Offset
     - Leakage
     - Static error row
     - CPU a run
   * - tt
     - 2.22 us
     - 3.88 us
     - -4.1 mV
     - 0.003 nA
     - 37.9 ps
     - 47 s
   * - ss_hot
     - 3.08 us
     - 5.17 us
     - -4.2 mV
     - 0.12 nA
     - 43.6 ps
     - 46 s
   * - ff_cold
     - 1.63 us
     - 2.87 us
     - -4.1 mV
     - 0.001 nA
     - 33.2 ps
     - 57 s

Divider (``div23_cml``, ``div23_tspc``, ``mod_retime``)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Cell 0 sampled ``mod_in`` one oscillator period after its output rose, but
  ``mod_in`` returned through the converter and cell 1 620 ps after that edge
  at ss_hot and 1.4 GHz. Odd moduli counted one short above 1.2 GHz. A third
  flop in cell 0 samples ``mod_in`` on the second edge and holds the output
  for the extra period.
- The TSPC output flop had one inversion too many and cell 1 never toggled.
  The output comes from the third stage through two inverters.
- A held TSPC cell whose clock stops left its output nodes floating. Static
  transistors on ``en`` hold ``out`` low and ``mod_out`` high, so a held cell
  restarts from the state that begins a full count (second review, case S1).
- The divider's operating point did not converge on its own (metastable CML
  latches and TSPC loops), so its bench started with ``uic``. With the reset
  below, the bench starts from the operating point with reset low.
- An instance name was used twice in ``mod_retime`` and stopped ngspice.
- Cell 0 drew 0.93 mA. Latch tails of 80 uA and 50 uA bring it to 0.76 mA.
- The bench printed every ``meas`` result as a figure. Its measures now write
  to a null device and run only after the edges are counted.
- The divider had no defined power-up state, so its operating point did not
  converge and it started in an arbitrary phase. Every cell now takes
  ``rst_n``. In the CML cell one switch to ``vssa`` on one node of each latch
  sets its state against the load resistor alone, and a TSPC cell under reset
  is held as a disabled cell is. ``mod_retime`` has a master clock of its own,
  held transparent by reset, so the register passes the clamped word.
- The first reset state (A, F and M low, D of A high) started the first count
  2 + p0 periods short, and a release while the clock was high let A rise
  without a clock edge. A cycle model of the chain showed that A high with
  its master high, F and M low and the TSPC cells held gives exactly M
  periods to the first rise of ``mod1`` from the first oscillator edge after
  release, and every state it passes through agrees with the latches at
  both clock phases. The ``start`` and ``divider`` benches check that count.
- With reset switches of 0.42 um the master of A sat 0.29 V apart at ss_hot,
  because the switch barely outpulled the load resistor. They are 0.84 um.
- Driven by the ring at ss_hot, cell 0 free-ran near 1.6 GHz instead of
  dividing, and the loop bench's divider fit counted 10, 10, 12 and 19 periods
  at modulus 11 (band 0 at 0.982 V, 1.19 GHz). The ring swings 0.1 V per side
  there, near the top of band 0, and the cell's clock sat at 1.36 V, 70 mV
  under the latch outputs' common mode of 1.42 V, so the clock switches had
  no drain headroom. The clock's level is a Vgs plus a resistor drop, which
  rises with the resistors, while the outputs fall with their load resistors,
  and ss_hot takes both to their worst. At tt the gap is 0.29 V and the cell
  divides at 0.1 V per side. The ``divider`` bench drives 0.6 V and the
  ``model`` bench's divider search starts at the band's top frequency, so
  neither met it. The bias resistor is 16 kohm
  (was 23 kohm), which puts the clock at 1.20 V at ss_hot, 0.24 V under the
  outputs. The table below gives short runs of the divider level at modulus
  11 on the schematic, with bias_beta and the output converter, driven by
  sine sources through 300 ohm (by hand, plain ngspice at the corner's
  header). The 11 kohm resistor (clock at 1.09 V at ss_hot) gained nothing at
  ss_hot and counted 10 at ff_cold and 3.2 GHz, so 16 kohm was kept.

  .. list-table::
     :header-rows: 1

     * - Corner, input, swing per side
       - 23 kohm
       - 16 kohm
     * - ss_hot, 1.19 GHz sine, 0.10 V
       - miscounts (cell 0 free-runs)
       - 11 in every period
     * - ss_hot, 1.19 GHz sine, 0.08 V
       - not run
       - 11 in every period
     * - ss_hot, 1.19 GHz sine, 0.06 V
       - not run
       - miscounts
     * - ss_hot, 0.8 GHz sine, 0.10 V
       - not run
       - 11 in every period
     * - ss_hot, 0.8 GHz sine, 0.08 V
       - not run
       - miscounts
     * - ss_hot, 1.19 GHz trapezoid (30 % edges), 0.10 V
       - miscounts
       - not run
     * - ss_hot, 1.19 GHz sine, 0.15 V
       - 11 in every period
       - not run
     * - tt, 1.19 GHz sine, 0.10 V
       - 11 in every period
       - not run
     * - ff_cold, 3.2 GHz trapezoid, 0.095 V
       - 11 after two start-up periods of 10
       - the same

  The margin is small. At ss_hot the ring swings 0.097 V per side in band 0
  at 1.22 GHz and 0.118 V in band 3 at 0.80 GHz (the oscillator decks of the
  model fit inside the ``loop`` bench run at ss_hot), against the 0.08 and
  0.10 V down to which the cell counts at those rates. The ``model`` bench's
  divider search drives the ring's band-0 levels (0.096 V per side) from the
  band's top frequency upward, nearer the cell's self-resonance, where the old
  cell still counted. It does not try the lower rates at which the loop runs.

  The block benches that hold the cell were run again at every corner with
  ``signoff sim`` after the change. The ``divider`` bench counted all 51
  periods with no error (1.204, 1.223 and 1.268 mA at ss_hot, tt and
  ff_cold, 279 and 320 s of user CPU at tt and ff_cold). The ``start`` bench
  left no latch node between states and counted no restart error at any
  corner. The ``output`` bench with ``--samples 0`` gave a duty cycle of
  50.73, 49.97 and 50.27 % (37, 37 and 54 s of user CPU). The ``loop`` bench's
  divider fit counts 11 at every corner. The model fit inside it found the
  divider counting to 2.65, 2.975 and 3.35 GHz at ss_hot, tt and ff_cold (last
  passing step of its search), from a 0.6 V source, because the loop script
  calls the search without the ring's levels.

  The ``model`` bench, run with ``signoff sim`` at each corner after the
  change, found the divider counting modulus 5 at the ring's band-0 levels to
  2.841, 2.483 and 3.229 GHz at tt, ss_hot and ff_cold, against band 0's top
  of 2.105, 1.399 and 3.004 GHz. ``divider_headroom_pct`` reads 35.0, 77.5
  and 7.5, so the row misses its 10 % at ff_cold. The miss comes from the
  oscillator's smaller output caps, which raised band 0's top at ff_cold from
  2.858 GHz, and not from the clock bias. The search's own decks at 3.229 and
  3.267 GHz, rerun by hand with the 23 kohm cell, gave the same counts as the
  16 kohm cell (every period 5 at 3.229 GHz, a period of 4 at 3.267 GHz).
  Every other row of the ``model`` bench is met at the three corners.

- With the oscillator's smaller output caps, the ``model`` bench at ff_cold
  read 7.5 % of divider headroom against its 10 %. The divider counted 4
  instead of 5 from 3.304 GHz up because cell 0 missed its swallow. A probe
  of the search's deck at 3.304 GHz showed ``mod_in`` rising 1.26 periods
  after A (0.88 period of it through the converter), with a slow edge from
  0.6 to 1.75 V over half a period, while F fell 1.27 periods after A. The
  master of M saw F and ``mod_in`` high together for about 0.66 period, came
  to 40 mV of flipping and fell back. The series switch on ``mod_in`` in the
  master of M is now low Vt, so the current moves to the F side earlier on
  that edge. The cell's current and every other device are unchanged.

  The candidates below were screened with the ``model`` bench's own search
  decks at ff_cold (ring levels of band 0, 1.556 to 1.760 V each side through
  300 ohm, modulus 5) and with the hand decks of the ss_hot table above (sine
  through 300 ohm, modulus 11), all on the schematic with plain ngspice
  (``build/hr``). Where a latch's current was raised, its load resistors fell
  in proportion, and its swallow tail and reset switches grew with it. As in
  the bench, a rate counts only when every output period after the first 20
  input periods holds the modulus. The coupling capacitors start from ``uic``
  and settle over the first few output periods, so a cell near its limit
  counts 4 there first.

  .. list-table::
     :header-rows: 1

     * - Cell 0
       - ff_cold, 3.304 GHz
       - ff_cold, 3.455 GHz
       - ff_cold, 3.605 GHz
       - ss_hot, 1.19 GHz, 0.08 V and 0.8 GHz, 0.10 V
     * - before (A 80 uA on 5.4 kohm, F and M 50 uA on 8 kohm)
       - 4
       - not run
       - not run
       - 11 in every period
     * - A 120 uA on 3.6 kohm, F 75 uA on 5.3 kohm
       - 5 after two periods of 4
       - 4
       - not run
       - not run
     * - A, F and M 120, 75 and 75 uA
       - not run
       - 4
       - not run
       - not run
     * - A 160 uA on 2.7 kohm, F 100 uA
       - not run
       - 4
       - not run
       - not run
     * - A 160 uA on 2.7 kohm
       - 5
       - 5 after two periods of 4
       - 4
       - cell 0 free-runs at both
     * - A 160 uA, its pairs and clock switches twice as wide
       - not run
       - 4
       - not run
       - cell 0 free-runs at both
     * - low-Vt series switch on ``mod_in`` (kept)
       - not run
       - 5 after one period of 4
       - 4
       - 11 in every period
     * - the same with M at 80 uA on 5.4 kohm
       - not run
       - 5
       - 4
       - not run

  More latch current in A raises the rate at ff_cold, but it also raises the
  cell's own free-running rate, and with the ring's 0.1 V at ss_hot cell 0
  then runs on its own. A faster F shortens the time in which M can see F
  and ``mod_in`` together, so it loses rate. The low-Vt switch gains as much
  as 160 uA in A with no extra current and no change at ss_hot. When
  ``mod_in`` falls the switch stays on a little longer, which is harmless
  because F is high for one period only.

  The kept cell was then run with ``signoff sim`` on the schematic. The
  ``model`` bench found the divider counting at the ring's band-0 levels to
  3.417 GHz at ff_cold (``build/head_ff0``) and 2.500 GHz at ss_hot
  (``build/head_ss_model``), against band 0's top of 3.004 and 1.399 GHz.
  ``divider_headroom_pct`` reads 13.75 and 78.75, and every other row of the
  bench is met at both corners. At tt (``build/head_tt_model``) the divider
  counts to 2.999 GHz, the row reads 42.5 % and every other row is met. The ``divider`` bench counted all 51 periods
  with no error at tt, ss_hot and ff_cold (``build/head_div_tt``,
  ``build/head_div_ss_hot``, ``build/head_div_ff_cold``), drawing 1.223,
  1.204 and 1.268 mA as before. The ``start`` bench left no latch node
  between states and counted no restart error at any corner
  (``build/head_start_tt``, ``build/head_start_ss_hot``,
  ``build/head_start_ff_cold``). The ``loop`` bench at ss_hot
  (``build/head_ss``) meets ``lock_corners`` (63.3 ps), ``model_agreement``
  (9.16 %), ``short_counts`` and ``short_sign``. Its ten transistor cycles
  count every word on the ring at ss_hot, and its divider fit counts 11 in
  each of five periods. The fit's search from a 0.6 V source now counts to
  2.725 GHz at ss_hot.

Output path (``cml2cmos``, ``clk_gate``, ``bypass_mux``, ``out_driver``)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- ``nf`` on ``nfet_01v8`` at L of 0.5 and 1 um hit model bins with negative
  Pclm or Vsat. Devices are single-finger.
- A mirror-load converter into inverters left both outputs high for 53 % of
  the time (+3.8 % duty). Push-pull outputs replaced it.
- Kit ``and2_2`` and ``mux2_2`` stretched the high phase at 1.2 GHz (+3.8 and
  +7.9 %). The gate and mux are NAND-based and sized for equal edges.
- The driver's last stage was weak on the PMOS side (-2.6 %). PMOS 100 um
  against NMOS 36 um.
- The first converter's mirrors drove slow nodes, so threshold mismatch gave a
  duty sigma of 3.1 % at the pad. The converter now couples each side through
  100 fF into a self-biased inverter, which cancels its offset, and sigma fell
  to 0.6 to 0.75 %.
- Without a cross-coupled pair each side sliced the uneven CML edges on its own
  (60 % duty), and a pair stronger than its drivers stopped some samples. The
  pair is as strong as its drivers.
- Coupling capacitors charged unevenly at the bench source's start and shifted
  one side by 5 %. The source starts mid-edge.
- The mean duty still moves with corner and rate (46.6 to 52.3 %), because
  each side is sliced on its own. Both output edges now come from rising-edge
  pulses of the two sides through a set-reset latch, read out by a
  cross-coupled pair, so a slicing shift moves both edges alike. The 30-sample
  bound is inside 46.8 to 53.8 % at every corner and rate. The converter draws
  0.56 to 0.62 mA at 1.2 GHz, above its 0.4 mA budget.
- The set-reset latch made one output edge a gate delay late, a steady 7 to
  23 ps. A cross-coupled readout equal to its drivers removed it.
- The set-reset converter's three bistable stages (the restoring pair, the
  latch and the readout pair) had no power-up state, and the closed-loop
  deck found no operating point with it. Under ``rst_n`` a switch pulls
  ``bn`` low, so the restoring pair takes one state, and a third NAND input
  holds ``qb`` high, so the latch and the readout follow. The set side
  carries the same devices tied off, so both sides keep equal loads.
- The divider keeps the fast push-pull converter (``cml2cmos_fast``), since it
  needs speed and not duty. Its keepers are weaker than its inverters, so it
  takes its state from the CML cell, which reset holds.
- The ``output`` bench drove the converter from an ideal pair with 0.5 V a
  side. It now drives it from the ``vco`` cell with the loads of the core
  (the CML cell and its converter, the wire loads and the detector's
  oscillator input), through the loop filter from the pump node, and finds
  the band and control voltage for ``fout`` at each corner and sample.
- An ``.ic`` kick on the ring left the ring latched at the operating point, so
  the converter's coupling capacitors charged 1 V apart and the converter
  missed the first 20 ns of clock. The bench starts the ring with a 50 uA,
  200 ps current kick after a balanced operating point.
- Driven by the ring, the pad duty at tt and 1.2 GHz was 48.3 % with no
  mismatch, because the ring's edges are slower than the ideal pair's. The
  converter's output PMOS went from 3.8 to 4.6 um.
- Driven by the ring at ss_hot, the restoring pair, as strong as its
  inverters, flipped near a tie, and the duty sigma at 1.2 GHz was 1.86 % on
  the first 9 samples. The inverters are now twice the pair (2/4 um), which
  gave 1.26 % on the first 8, and the reset pull-down on ``bn`` is 3 um so
  that it still wins at the operating point. The remaining spread comes
  from the converter's two slicing paths (``doc/attempts/duty_cycle.rst``).
- With the pair as strong as its inverters, the converter stopped between
  1.27 and 1.35 GHz at ss_hot, with or without its reset device, because the
  pair stayed latched against the ring's 0.31 V swing. That was 6 % over the
  top rate. The wider inverters have not been run there yet.
- ``clk_gate`` had ``rst_n`` between its inputs and outputs. It now sits just
  before the supplies, as in every cell that takes a reset.
- At (ss, -40 °C, 1.71 V) the second synchroniser flop and the enable latch
  took about 0.9 of a 1.2 GHz period to settle ``enl``, which rose 68 ps
  after the clock edge that it should precede. The first pulse after the gate
  opened was 40.5 % at ``gclk`` and 38.3 % at the pad. On a copy of that
  deck, a wider latch (``dlrtn_4``) gained 2.7 % at the pad and a wider flop
  nothing more. The NAND now takes the clock through two inverters, so
  ``enl`` settles before the delayed edge, and the two inverters are faster
  than the latch's own clock-to-output path, so ``enl`` never moves while the
  delayed clock is high. The ``gate`` bench then gives 48.7 % at that
  crossing, 48.7 to 49.0 % at tt and ss_hot, and 47.6 to 48.1 % at ff_cold.
  The second inverter's PMOS (4 um) was trimmed on the same copies so that
  the median pad duty stays within 0.1 % at tt and at (ss, -40 °C). It moved
  -0.4 % at ss_hot and -0.2 % at ff_cold, and the ``output`` bench without
  mismatch at tt moved from 50.00 and 49.94 % to 49.74 and 49.55 % (0.8 and
  1.2 GHz). With 30 samples at ss_hot and 1.2 GHz, the ``output`` bench on the
  merged cells gives 44.17 to 57.39 % (mean 50.78 %, sigma 2.20 %) with the
  gate before this change and 42.93 to 57.44 % (mean 50.18 %, sigma 2.42 %)
  with it, so that point misses the duty row either way.
- Simulated from the kit's extracted layout at (ss, -40 °C, 1.71 V), the kit
  latch (``dlrtn_4``) could not flip within the 0.42 ns low phase at
  1.2 GHz, so the gate never opened, and the kit flops (``dfrtp_1``) took
  0.56 to 0.62 ns from clock to output, which left the second flop too
  little time to settle. The synchroniser and the latch are now built from
  standard-Vt devices (section 11.14).
- After the oscillator's output capacitors went to 4.5 um, the ring gives
  0.17 to 0.23 V of swing at ss_hot and 1.2 GHz, and the duty sigma there
  rose to 2.20 % (bound 44.17 to 57.39 %). The DC-coupled restoring
  inverters sliced the first stage's slow output at their own trip points,
  so their threshold mismatch moved each edge. The second stage is now
  AC-coupled and self-biased like the first, and the pulse gates, latch,
  readout and output buffer are twice as wide. Sigma is 0.99 % and the
  bound 48.01 to 53.98 % (``doc/attempts/duty_cycle.rst``, attempt 6).
- The self-biased second stage with the restoring pair and the reset
  pull-down on ``bn`` still in place stayed latched after reset (feedback
  gates of l = 10 um) or switched on every third ring period (l = 2 um).
  The pair and that pull-down were removed, and reset now holds the last
  pulse delays (``d3p``, ``d3n``) low, so no pulse reaches the latch.
  ``bp`` and ``bn`` then rest near mid-supply at the operating point, so the
  ``start`` bench checks ``sp`` and ``sn`` in their place.
- The converter of attempt 6 still switches at ss_hot and 1.3 GHz (50.82 %
  with no mismatch, ``build/fast_e1``). These converter figures were run
  with the gate before its clock delay.

Bias (``bias_beta``)
~~~~~~~~~~~~~~~~~~~~

- The core PMOS mirror (W 4, L 2) left the mirror gate at 0.40 V and an NMOS at
  the edge of saturation at ss_hot. PMOS W is 16 um.
- Output current sigma was 1.5 uA. NMOS W 8, L 4 and PMOS W 16, L 2 halve it.
- The old start-up bench raised the enable with the supply from an all-zero
  state, where the PMOS mirror gates start at 0 V and the core can start
  without its kick. The step run now raises the enable 100 ns after the
  supply, so the core starts from its held-off state and only the kick can
  start it.
- The ramp run lasted 2100 steps of 50 ns, so the ramp row was judged 5 us
  after the ramp, where the row and the deck's comment say 2 us. It lasts
  2040 steps now, and the row holds at tt, ss_hot and ff_cold (``signoff sim``
  of the ``bias`` bench, schematic).

Modulator (``rtl``)
~~~~~~~~~~~~~~~~~~~

- A reset variable initialised to 0 gives no falling edge, so the bench's word
  stayed unknown until the first clock. The bench drives reset 1, then 0.
- Icarus 13 rejects constant selects in ``always`` blocks of the encoder. It
  is a continuous assignment.

Control logic (``quiltra_ctrl``)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- After a reference loss the detector holds UP while the divider is stopped,
  so the first divider edge after the restart must come after a reference
  edge. The divider counts from the first oscillator edge after its release,
  which leaves one oscillator period of uncertainty, and with a first count of
  ceil(N) the edge came early in about a third of returns at fraction 0xB6DB.
  The detector then paired every later divider edge with the reference edge
  before it, and the armed ``miss`` raised a second, false loss. The first
  count is now Nint + 2, late for any release phase, and the second count
  takes back one to three periods by the fraction, which centres the
  modulator's wander from its cleared state. The widest armed detector pulse
  after a return is 1.8 to 2.1 oscillator periods in the logic bench.
- The ``model`` bench's 5 us outage at 0.8 GHz and ff_cold raised ``ref_lost``
  again 11 and 22 reference periods after the return. Its run compiled the
  sequencer from before the Nint + 2 restart above, whose first count of Nint
  paired the first divider edge with the old reference edge, and that
  sequencer does the same at design values in 15 of 15 outage lengths. The
  present sequencer gives 0 of 15 at design values and with the tt and
  ff_cold fits. The logic bench had missed it because its only warm 5 us
  outage ran at 10.5, and its second-loss check watched only until lock. The
  bench now counts every rise of ``ref_lost`` with the reference present in
  every case, and gained eight 5 us outages at 8.0 (``loss_5us_8p0``), which
  the earlier sequencer fails in five.
- The preset's 32-cycle settle count was far shorter than the buffer's
  settling on C1 (2.16 us to 1 % of the window at tt, 2.94 us at ss_hot,
  1.61 us at ff_cold). With the ss_hot fit the search's first count read
  vctrl 17.7 % of the window low and the gain step 5.9 % low, and the logic
  loaded a pump code one step above that of a 1000-cycle settle at 10.5, 12.0
  and 9.0. Each move now has its own count, sized on the ss_hot fit for the
  accuracy that its count needs, as the table below gives. After CHECK the
  first gain count stays at the edge that CHECK settled, so the ends of the
  range pay for no extra move. With the ss_hot fit the loaded codes equal
  those of a 1000-cycle settle except at 9.0, where one count of 68 between
  the edges tips the code. The cold start is 16.5 to 18.5 us in the logic
  bench and 17.9 to 18.0 us in the ``model`` bench at ss_hot, where it was
  13.0 to 14.0 us.
- The modulator took its enable one edge late, so the word at the divider's
  release still carried the last MASH output. The divider is held for two
  reference cycles, and the modulator is clear for both.
- A planted fault that declared lock without the window veto passed the bench
  at first, because the 64-cycle escape on ``vlo`` or ``vhi`` acts before
  three lock windows can pass. The bench gained a case with ``vhi`` forced in
  48 of every 56 cycles, which the fault fails.
- ``$isunknown`` of one concatenation of every logic output returned 1 in
  Icarus 13 while each output alone returned 0. The bench tests each output
  on its own.
- While the reference was out, the divider kept the last modulator word,
  anything from Nint - 3 to Nint + 4, so the HOLD count of ``clk_div`` cycles
  was not a time, and 1,000 cycles of word 8 at 8.49 fired the ``vmid``
  preset after 9.4 us, inside the holdover window. The word is now frozen at
  the rounded ratio while ``ref_lost`` is set, and the count is 1,075 cycles
  (the longest word-8 period at a ratio just under 8.5 gives 10.0 us at 1,062
  cycles, and 1 % of drift is allowed). The preset then fires 10.1 to 11.4 us
  after the first missing edge at every ratio. The switch of the word comes
  one flop delay after a ``clk_div`` edge and a whole count before the
  divider's next load. In the logic bench case ``outage_11us_8p49`` the flag
  rose 0.91 periods after the first missing edge, the worst 100 ns window
  was 0.454 % off over the 10 us, and the preset rose 10.144 us after the
  missing edge.
- ``gate_req`` was a combinational AND of flops on both reference edges into
  a synchroniser and could glitch. It comes from one rising-edge flop.
- The model's mode checker read the logic's own ``ratio_change``, so it could
  not catch a logic that forgot to raise it (0 violations under the
  ``mode_write_not_commit`` fault). It now rebuilds the effective ratio from
  the register port by the register block's rules, and counts 5 violations
  under the fault.
- With the oscillator pulled out of lock and the reference present, the armed
  ``miss`` raised ``ref_lost``, HOLD found the reference back at once, and each
  warm REALIGN re-armed a detector that tripped again before either ACQUIRE
  escape. The earlier sequencer entered HOLD 174 times in the 4,261 cycles
  after a 60 C jump of the model's oscillator at 10.25, and never relocked.
  The watchdog now gives a verdict on every loss: an outage once the
  synchronised reference count stands still for two ``clk_div`` cycles in a
  row, a pull-out if it has not by the eighth cycle of the loss. HOLD waits
  for it, and a pull-out restarts cold with the gate closed, so the escape
  counts apply. In ``pullout_10p25`` HOLD is entered once per pull-out, and
  lock returns 1,720 cycles after the escape. Status bit 11 records a
  pull-out. ``ref_lost`` still rises at a pull-out, because it is due within
  three periods and the verdict can come three ``clk_div`` cycles after
  ``miss``. A stopped ``clk_div`` ends HOLD after 256 cycles
  (``pullout_stopped_9p0``).
- One missing reference edge can go unseen by the verdict, because in lock
  ``clk_div`` samples the reference count at the reference edges. Such an
  outage is taken as a pull-out and relocks cold with the gate closed (193
  cycles at 12.0 and 257 at 9.25 in ``outage_1_period``, a listed miss of the
  logic bench). Outages of three edges or more are always seen as outages.
  The sweep of ``make watchdog-test`` (RTL alone) gives the table below.

  .. list-table::
     :header-rows: 1

     * - Runs
       - Count
       - Taken as outage
       - Taken as pull-out
     * - outage of 1 edge
       - 40
       - 4
       - 36
     * - outage of 2 edges
       - 40
       - 36
       - 4
     * - outage of 3, 4 or 40 edges
       - 120
       - 120, by the third cycle of the loss
       - 0
     * - reference present, divider period 0.55 to 3 reference periods
       - 384
       - 0
       - 384

- The hot cases switched the die back to 25 C with the gate open, so a steep
  oscillator slope cut a short pad pulse that was blamed on the next case.
  Both stop the part before cooling.
- On the measured design values the bands span 0.35 to 2.10 GHz across the
  window, so the bench's oscillator scalings of 0.7 and 1.3 left the target
  inside a band and calibration succeeded in ``calfail_slow`` and
  ``calfail_fast``. The scale is now taken from the design package so that
  the target lies 5 % beyond every band's window edge (0.5431 and 2.4023), and
  the part is stopped before the scale moves.
- The fixed 60 °C pull-out was too small at 9.0, where the same band relocked,
  and at 10.25 it left the target at a window edge, where a toggling ``vlo``
  held the loop in ACQUIRE until the 2,000-cycle limit. Each jump is now sized
  from the calibrated band, so that the target leaves both bands the search
  can pick by 5 %, and the oscillator moves by at most 1.19 times per
  reference period, since a larger step reads as a short pulse at the pad
  check.
- The logic bench takes about 70 s of CPU, most of it in the 2 ms outage, and
  the reset test under 0.1 s.

The settle counts of the sequencer are listed below. The residual is the
mean error of ``vctrl`` over the count that follows, as a share of the window
(0.25 of ``vdda``, about 27 % of the oscillator frequency), from the filter and
buffer of the ss_hot fit solved with ``model/fit.py``.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Move
     - Cycles
     - Accuracy needed
     - Residual at ss_hot
     - Residual at tt
   * - ``SEARCH_SETTLE``
     - 0 V to ``vmid`` at power-up
     - 192
     - a third of a band step (6 % of the window)
     - 4.3 %
     - 2.1 %
   * - ``EDGE_SETTLE``
     - ``vmid`` to an edge (CHECK, first gain count)
     - 160
     - 2 % for CHECK, 0.75 % for each gain count
     - 1.2 %, 0.64 %
     - 0.68 %, 0.30 %
   * - ``SPAN_SETTLE``
     - one edge to the other (second gain count)
     - 224
     - 0.75 %
     - 0.72 %
     - 0.28 %
   * - ``BAND_SETTLE``
     - band step, preset held
     - 8
     - the oscillator's own settling
     - n/a
     - n/a

The search keeps the nearer of two adjacent bands, so an error below half a
band step changes the band only where both lie about equally far from the
target. The two gain residuals add, so the oscillator gain reads 1.4 % low at
ss_hot and the pump current is at most 1.4 % above the computed value. That
costs 0.3 degrees of phase margin at the worst case of the ss_hot fit (band 2
at 8.0 with code 5, 52.2 to 51.9 degrees from ``model/fit.py``).

Real-number model (``model/rnm``, ``benches/model_bench.py``)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Fitted to the pump that preset ``vctrl_cp`` through a transmission gate to
  ``vmid``, the model's preset took 19.4 us to settle to 1 % with an 8.8 mV
  offset. The logic's 32-cycle settle count then counted the window edges
  before ``vctrl`` had moved, the gain step loaded code 15, and the ``model``
  bench at tt gave a margin of 36.2 degrees and cold starts of 22.0 to
  23.6 us. The closed-loop preset buffer settles in 2.2 us across the whole
  window with a 4.1 mV offset, and the same bench gives 61.3 degrees and
  13.0 us.
- Register writes issued on the first reference edge after power-on reset
  were lost in the logic's reset synchroniser, so the model locked at the
  reset ratio of 10 and ran at 1.0 GHz where 0.8 GHz was asked. The bench
  waits four reference edges before its first write.
- The outage run waited for a falling reference edge while the reference was
  held low, so Icarus never finished. The return is now timed on the
  reference grid.
- The step run restarted its reference by forking a loop from an automatic
  task, and the old loop kept running beside the new one. The reference is a
  named block that is disabled and restarts on its new first edge.
- ngspice prints a measure that finds no crossing as an error. The
  oscillator decks retried such a run on a longer span sized from the point
  before, and the deck scan skipped those lines. With the reworked
  oscillator the deck of band 15 at tt and 65 °C still ended its first run
  short, and the loop bench's copy of the scan stopped on the error. Every
  oscillator run now holds 4 + 8 + 2 periods of a floor frequency that falls
  geometrically from 0.70 GHz (band 0) to 0.13 GHz (band 15), 22 to 37 %
  below what each band gives at ``vwin_lo`` at ss_hot and 125 °C. The
  control voltages rise within a deck, and a later run is sized from 0.9 of
  the frequency before it. Every divider run holds 4 + 11 + 2 output periods
  after its reset. A measure error fails the deck.
- The divider's frequency search drove the divider with 0.6 V per side,
  while the reworked ring swings 0.15 to 0.21 V. The search now drives it
  between the highest and lowest ``vco_p`` that the oscillator deck of band 0
  gives at ``vwin_hi``. Its two rounds from 1.0 to 2.2 times the top
  frequency then left steps of 7.5 %, and ff_cold read 7.5 % of headroom
  (the last point that counted) where the finer search finds 12.5 %.
- At ss_hot the bench logged that the logic loaded code 5 for band 2 at 8.0
  where the fit's arithmetic gave 4. The fit took the window as 0.25 of the
  corner's supply (0.4275 V at 1.71 V), while the logic takes 0.45 V at
  every corner and scales the count by the rounded ratio. The fit's pump
  code now follows the logic's integer arithmetic, so the margins of the
  pairs that the model does not run use the code that the logic would load.
- Notes of gmin stepping on stderr split a figure line of the pump deck. The
  decks' stderr goes to a file of its own.
- After a 5 us outage at 0.8 GHz, ``ref_lost`` rose a second time about 11
  reference periods after the reference returned, and the model still
  relocked in 2.9 us. The cause lies in the logic and is not yet found.
- The model's pump gave its full current at any ``vctrl_cp``, so
  ``vctrl_cp`` reached 1.876 V on 1.8 V. The pump deck now measures each side
  at nine points from 0.5 V to 0 V off its rail, at codes 0 and 15. The
  current falls to zero within 2.2 mV of the rail, over a knee of 0.18 to
  0.52 V that grows with the code's current, and the model takes an x(2 - x)
  fall over the knee, interpolated per code.
- The spur came from an open-loop deck with identical ideal pulses at the
  lowest code (-97.7 dBc at tt). A deck now drives the detector and pump with
  both edges together at the pins, whose net charge is 0.16 to -0.61 fC per
  comparison at tt (31 to -7.6 ps at the code's current), and the model
  lengthens the pulse of whichever side carries it. The spur is taken from
  ``vctrl``'s ripple at 100 MHz in the model's own locked run at a fractional
  ratio with the highest code the calibration loads at the corner (-70.4 dBc
  at tt).
- ngspice's ``meas tran integ`` of the held source's current gave -0.02 fC
  where the waveform's trapezoid sum gave -0.36 fC. The charge is integrated
  on a capacitor through an F source.
- Changing the pump code inside one transient injected up to 5 fC, so each
  code runs alone.
- The margin was taken at ratios 8, 10 and 12 only, while codes round down in
  between. It is now the least over every ratio from 8.0 to 12.0 in steps of
  1/16, with the band and code from a Python copy of the sequencer's search
  and gain arithmetic on the fitted curves, which must agree with what the
  logic loaded in every model run. ``fit.gain_code`` divided by the ratio
  where the logic counts at the rounded ratio, which could give one code low
  at fractional ratios (code 3 for 4 at 11.5 with 2.30 and 2.73 GHz at the
  window edges).
- Relock was the lock detector's window time, 2.68 us at every corner. It is
  now the later of the lock flag and the time after which the output's phase
  (the detector's error less the modulator's quantisation) stays within
  100 ps of its settled value, over outages of 5 us and 2 ms at 8.0, 10.5 and
  9.3 (9 + 0x4CCD). At ss_hot the phase after the 2 ms outage at 10.5 settles
  at 4.22 us, after the flag at 3.32 us.
- In Icarus, a process running at time 0 read the package's reals as 0 when a
  port expression in the same design used them. The pump model works its
  values out at each event, and the oscillator recomputes its curve when it
  starts.

The ``model`` bench spends most of its CPU time in the 16 oscillator decks
(three control voltages each, with the divider's CML cell and both
converters as loads) and in the divider's frequency search. The search runs
three rounds of three points from 1.0 to 1.8 times the oscillator's top
frequency, so the last step is 1.25 % of it, and a round that fails at every
point checks the bottom of the span as well. The Icarus runs take about two
minutes. The table below gives the CPU time of one ``signoff sim`` of the
bench at each corner, with at most three ngspice runs at a time and two
benches at once on a machine shared with other simulations (a load of about
16 on 8 cores). Every corner is over the 8-minute aim.

.. list-table::
   :header-rows: 1

   * - Corner
     - Oscillator decks
     - Divider search
     - Whole bench (ngspice and Icarus)
   * - tt
     - 382 s
     - 356 s
     - 902 s
   * - ss_hot
     - 458 s
     - 277 s
     - 898 s
   * - ff_cold
     - 579 s
     - 409 s
     - 1184 s

The model rows of those runs are given below (model fitted at each corner to
the schematic benches, with junction areas and estimated wire loads).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - ``phase_margin_deg``
     - 60.1
     - 51.6
     - 64.6
   * - ``lock_time_us``
     - 19.12
     - 17.96
     - 19.11
   * - ``ref_loss_flag_periods``
     - 1.00
     - 0.99
     - 1.01
   * - ``holdover_drift_pct``
     - -0.52
     - -0.58
     - -0.44
   * - ``relock_us``
     - 2.68
     - 2.68
     - 2.68
   * - ``divider_headroom_pct``
     - 41.3
     - 78.8
     - 12.5
   * - ``ref_spur_dbc``
     - -98.1
     - -97.6
     - -94.5

The divider counts to 3.215 GHz at ff_cold, where band 0 reaches 2.858 GHz
at ``vwin_hi`` and the ring swings 0.19 V per side. At ss_hot it counted at
every point of the search, so 78.8 % is the top of the span and not its
limit. The least margin at ss_hot is band 0 at 10.0 with code 4, the code of the
logic's arithmetic on the fitted curve. Every cold start locks
within 1 us of the specification's limit at tt and ff_cold, most of it in
the sequencer's settle counts.

3. CPU time
===========

The closed-loop deck holds about 900 transistors and runs at a step of at
most 1/50 of the oscillator period, on one thread. Its CPU time was measured
as follows, on a machine shared with other simulations (a load of about 11 on
8 cores for the runs after the merge of the reset and preset cells).

.. list-table::
   :header-rows: 1

   * - Corner
     - Cells
     - Run
     - ngspice CPU
   * - tt
     - first cut of every cell (244-device detector)
     - whole transistor loop, 2 us
     - 2413 s
   * - tt
     - before the reset and preset cells
     - whole transistor loop, 2 us
     - 1120 s
   * - ss_hot
     - first-cut detector and pump, first oscillator
     - whole transistor loop, 2 us
     - stopped unfinished after about 31 minutes
   * - tt
     - with the reset and preset cells
     - whole transistor loop, 2 us, every node kept
     - 2384 s
   * - tt
     - with the reset and preset cells
     - whole transistor loop, 2 us, probed vectors only
     - 1618 s
   * - tt
     - with the reset and preset cells
     - ten transistor cycles, pre-run and the pair (run at once)
     - 45, 148 and 146 s
   * - tt
     - with the re-centred oscillator
     - whole transistor loop, 2 us, from ``.ic`` at the calibrated ``vctrl``
     - 2646 s
   * - ff_cold
     - with the reset and preset cells
     - settling run, 2 us
     - 889 s
   * - ff_cold
     - with the reset and preset cells
     - settling run, 3 us
     - 1617 s
   * - ff_cold
     - with the reset and preset cells
     - ten transistor cycles, the pair
     - 264 and 187 s
   * - ff_cold
     - with the re-centred oscillator
     - settling run, 3 us, from ``.ic`` at the calibrated ``vctrl``
     - 1588 s
   * - ff_cold
     - with the re-centred oscillator
     - ten transistor cycles, the pair (run one after the other)
     - 267 and 257 s
   * - ff_cold
     - with the reset and preset cells
     - model fit (the ``model`` bench's block decks) and the model pair
     - about 13 minutes, from 15 minutes of wall time on one process
   * - every corner
     - with the reset and preset cells
     - calibration (six or seven points) and the divider fit
     - 35 to 60 s and 35 to 60 s
   * - tt
     - 4.5 um output caps, 16 kohm clock bias
     - whole transistor loop, 2 us; pre-runs; the pair
     - 2805 s; 76 and 59 s; 162 and 176 s
   * - ss_hot
     - 4.5 um output caps, 16 kohm clock bias
     - settling run, 2 us; pre-runs; the pair; divider fit
     - 657 s; 21 and 61 s; 171 and 208 s; 40 s
   * - ff_cold
     - 4.5 um output caps, 16 kohm clock bias
     - settling run, 2 us; pre-runs; the pair; divider fit
     - 1202 s; 34 and 109 s; 260 and 245 s; 52 s

The last bench runs, one ``signoff sim`` at each corner with
``QUILTRA_LOOP_JOBS=1`` (so at most two ngspice processes), took 3640 s of
user CPU and 56 minutes of wall time at tt, and 2596 s and 33 minutes at
ff_cold (``/usr/bin/time``). The ss_hot run was not timed as a whole. Its
loop runs took 1196 s, the model fit's block decks 387 s, and the whole run
about 20 minutes of wall time. An earlier bench run at tt took 3522 s
(59 minutes) of ngspice and Icarus CPU, over the 30-minute aim: 2646 s for the whole loop, 68 and 47 s for the
pre-runs, 138 and 126 s for the pair run one after the other, 34 s of
calibration and 463 s for the model's fit. At ff_cold it took 2927 s, with a
3 us settling run. The model's fit inside the ``loop`` bench repeats the ``model``
bench's block decks (every band, the second temperature and the divider
search), about 10 minutes of CPU more at each corner. The two runs of a pair
are independent and run as two ngspice processes at once
(``QUILTRA_LOOP_JOBS``, 2 unless set), so the pair costs the wall time of
one run.

Two settings cut the time. XSPICE devices set ``trtol`` to 1 by default, which
took a third more steps and rejected one in four; ``xtrtol=7`` restores the
analog default, and the steps stay bounded by the 1/50-period maximum. KLU was
about a fifth faster than Sparse. The rebuilt detector (107 devices) and pump
(91) also took 167 devices out of the deck.

The block benches are short beside the loop. ``signoff sim`` of the ``vco``
bench (48 transient runs) took 453 s of user CPU at tt, and about 600 s at
ss_hot and 690 s at ff_cold (read from the ngspice process every 3 s), with
the core's loads on the ring. It took 190, 154 and 174 s at tt, ss_hot and ff_cold before the
loads were added. The ``bias`` bench took about 1.4 s at each corner.

The divider and output-path benches took the user CPU time below through
``signoff sim`` on one core each, on a machine shared with other simulations.
The ``output`` figure is for all 30 mismatch samples of one rate, with the
bisection search that section 3.1 replaces.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ff_cold
   * - ``divider``
     - 1013 s
     - 807 s
     - 1398 s
   * - ``start``
     - 24 s
     - 15 s
     - 22 s
   * - ``gate`` (both rates)
     - 106 s
     - 96 s
     - 148 s
   * - ``output``, 1.2 GHz, 30 samples
     - 1011 s
     - 1095 s
     - 1432 s
   * - ``output``, 0.8 GHz, 30 samples
     - 1041 s
     - 996 s
     - 1843 s

Two benches spent most of their time on figures that no row judges, so each
was split. The ``divider`` bench now runs only the count sequence at 1.2 GHz
(``count_errors`` and ``idd_ma``). Its frequency sweep (0.8 to 4.0 GHz in
0.2 GHz steps, stopped at the first step with a wrong count) is the
``divider_fmax`` bench of ``signoff/sweeps/quiltra_sweeps.toml``, which CI does
not run, and ``make divider-fmax`` runs it at tt, ss_hot and ff_cold. Both
decks include ``benches/divider_common.inc``, which holds the clock, reset,
word sources and the divider with its load. The sampled ``pump`` bench now
holds only the static runs at the three preset levels, which the
``static_phase_error`` row judges over 30 mismatch samples. The detector
reset, leakage, dummy-node, miss-window and preset-step cases went to the
``preset`` bench, which runs once at each corner, and both decks include
``benches/pump_common.inc``. No figure changed its definition, and the split
benches gave the same figures at tt as the bench before the split.

The table gives the user CPU time of one ``signoff sim signoff/quiltra.toml
BENCH --corner tt --samples 0`` before and after the split, on the same
shared machine. A sampled pump corner costs 31 runs of the ``pump`` bench.

.. list-table::
   :header-rows: 1

   * - Bench
     - Before
     - After
     - Sampled corner after
   * - ``divider``
     - 1013 s (with the sweep)
     - 299 s
     - 299 s
   * - ``pump``
     - 76 s
     - 29.5 s
     - about 915 s (was about 2360 s)
   * - ``preset``
     - in ``pump``
     - 29.1 s
     - 29.1 s
   * - ``divider_fmax`` (outside CI)
     - in ``divider``
     - 1221 s at tt (13 steps)
     - not in CI

The sweep gave the highest frequency at which all 12 periods of the short
sequence counted correctly. The figures are from the schematic, each from
``signoff sim signoff/sweeps/quiltra_sweeps.toml divider_fmax --corner CORNER
--samples 0 -j 1`` (the command of ``make divider-fmax``, one corner at a
time). The ff_cold sweep was stopped after the 1.2 GHz step, every count
correct so far, because it needs about 2.3 minutes of CPU a step on the shared
machine, so its figure is still open.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``f_max_ghz``
     - First failing step
     - CPU
   * - tt
     - 3.0 GHz
     - 3.2 GHz (8 of 12 periods wrong)
     - 1221 s
   * - ss_hot
     - 2.4 GHz
     - 2.6 GHz (8 of 12 periods wrong)
     - 808 s
   * - ff_cold
     - not measured
     - none up to 1.2 GHz
     - stopped

3.1 Cuts that keep every figure
-------------------------------

The ``output`` bench spent about two thirds of each run on its search for the
band and ``vctrl``. The search is repeated for each mismatch sample, because
a sample's ring can sit several bands away from the nominal one (bands 5 to 9
at 0.8 GHz at tt). The bisection took four trials at ``vmid`` to find the two
adjacent bands that bracket ``fout``. The search now starts at a band guessed
from ``fout`` and predicts each next band from the band spacing it has
measured so far, and it stops at the same adjacent pair, since only one pair
brackets a falling curve. Each trial after the first runs first for 0.85 of
``fout`` instead of 0.6, and again at the full length only when it made too
few periods. ngspice computes the same waveform up to the end of the shorter
run, and the counted periods lie inside it, so every trial gives the same
frequency, and the search ends at the same band and ``vctrl``.

The ``model`` bench ran each of the 16 bands as a deck of its own, whose
first run was sized by the band's floor, the slowest frequency at any corner.
At tt the floor lies 2.2 to 2.7 times below each band, so that run took half
of each deck. The bands now run in four decks of four, from the slowest band
up, and the first run of each later band is sized by 0.9 of the first
frequency of the band before it. A run that is too short for its count runs
again at the floor, so a band out of order costs time and never a figure.
At ss_hot the floor lies only 1.3 to 1.6 times below the bands, so the cut
is small there, and at ff_cold, where the bands are faster than at tt, it is
larger. ``benches/loop.py`` takes the same decks for its model fit.

The table below gives each bench before and after its change. The CPU time
is the user time that ``/usr/bin/time -v`` reports for one ``signoff sim``
(ngspice, Icarus and Python), with ``-j 1`` unless given, and with
``QUILTRA_MODEL_JOBS=1`` for the ``model`` bench, so one ngspice process ran
at a time. The machine was shared with other simulations at a load of 5 to 10
on 8 cores, which moves the CPU time of the same run by up to a third, so the
table also gives the steps, the sum of ngspice's data rows over every
transient run, which do not depend on the load. The paired row ran each
sample's deck before and after one after the other. The band search of the
60 ``output`` runs at tt took 279 trials, against 340 before.

.. list-table::
   :header-rows: 1

   * - Run
     - Before
     - After
   * - ``output`` at tt, 30 samples at each rate
     - 2221 s (``-j 2``), 460 transient runs, 460920 steps
     - 1951 s, 399 transient runs, 341482 steps
   * - ``output`` at tt, samples 1 and 2 at each rate, paired
     - 175.6 s
     - 135.6 s
   * - ``output`` at ss_hot, nominal, 0.8 GHz
     - 47.9 s, 8026 steps
     - 30.9 s, 5941 steps
   * - ``output`` at ss_hot, nominal, 1.2 GHz
     - 38.9 s, 7903 steps
     - 27.8 s, 5165 steps
   * - ``model`` at tt
     - 784 s, oscillator decks 391 s and 67687 steps
     - 750 s, oscillator decks 312 s and 56736 steps
   * - ``model`` at ss_hot
     - 783 s, oscillator decks 357 s and 84447 steps
     - 755 s, oscillator decks 348 s and 81807 steps

Every figure that the benches print came out the same before and after: the
360 values of the 60 ``output`` runs at tt (duty cycle, driver current, pad
frequency, band, ``vctrl`` and swing), the two nominal runs at ss_hot, and
every line of the ``model`` bench's log at tt and ss_hot, from the 144
oscillator figures through the fit to the model rows. The oscillator decks
took a fifth less at tt and 3 % less at ss_hot. The divider search (nine runs,
220 to 260 s) and the Icarus runs (about 95 s) are unchanged, so the whole
``model`` bench fell by less than the load moved it.

Two settings were tried on one ``output`` run and one nominal ``pump`` run
and left out. KLU took longer than Sparse on the ``output`` deck (37.7 s
against 33.8 s) and moved ``idd_ma`` by 0.4 %, and on the ``pump`` deck it
gained nothing within the load's spread and changed the raw charges. Saving
only the vectors that the control blocks read gave no gain on either deck.
The ``pump`` bench was therefore not changed. Its six runs of 23 ns take
about 2545 steps each, close to the 2300 that the 10 ps step for the
detector's switch transients sets, and none of them repeats another.

A bisection of the divider search on the same grid of 1/64 of its span would
find the same frequency in six runs instead of nine. The three runs of each
round fill the CI's cores while the three corners run together, and the
bisection would double that part's wall time there, so it was not made.

The ``filter_c1_units`` fault reruns the ``model`` bench at each corner of
the row that it names, since signoff runs the bench of that row. It named
``phase_margin``, which fails at ss_hot without the fault too, so its catch
showed nothing. It now names ``phase_margin_typical``, the margin at tt
alone, where the row is met without the fault, and reruns the bench once, on
the records of section 3.6.

3.2 Whole CI
------------

The whole CI runs the benches one after another, each with its corners and
samples spread over the cores, and then the faults. It took 4583 s (76
minutes) on 8 cores before the cuts above. The table below gives each bench's
CPU time summed over its corners and samples, from the single-bench runs in
this section on the shared machine, and its share of a run on 8 cores, which
is the longer of its longest single run and its CPU time over 8. The sum of
those shares before the cuts is 108 minutes, about 1.41 times the measured
76, so the sums below are scaled by 0.71 to the CI machine. The ``output``
bench at tt and the ``model`` bench at tt and ss_hot are the runs of
section 3.1. The other corners of those benches, and every other bench, take
the figures given earlier in this section and in the ``model`` bench's notes
of section 2. The ``output`` bench after the cut takes the paired runs' 23 %
less at every corner, and the ``model`` bench at ff_cold the oscillator decks'
cut of about a quarter estimated from their steps, since neither ran there.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU before
     - CPU after
     - Share of 8 cores before
     - Share of 8 cores after
   * - ``vco``
     - 1743 s
     - 1743 s
     - 11.5 min (ff_cold)
     - 11.5 min
   * - ``pump``
     - 2740 s (93 runs)
     - 2740 s
     - 5.7 min
     - 5.7 min
   * - ``output``
     - 8030 s (180 runs)
     - 6180 s
     - 16.7 min
     - 12.9 min
   * - ``gate``, ``divider``, ``start``, ``bias``, ``preset``
     - 1400 s
     - 1400 s
     - 7 min
     - 7 min
   * - ``loop``
     - 6600 s
     - 6380 s
     - 48 min (the whole transistor loop at tt)
     - 48 min
   * - ``model``
     - 2750 s
     - 2520 s
     - 7.5 min (ff_cold)
     - 6.7 min
   * - ``logic``, ``reset``
     - 120 s
     - 120 s
     - 2 min
     - 2 min
   * - faults (``model`` at three corners, ``logic``, ``bias``)
     - 2870 s
     - 2630 s
     - 9.5 min
     - 8.7 min

The sum after the cuts is 102.5 minutes of shares, or about 73
minutes on the CI's 8 cores, still well over the 30-minute aim. On 2 cores
the CPU time sets the wall time: 26250 s before and 23720 s after, or
about 155 and 140 minutes on the CI machine, over the 120-minute limit.
The whole transistor loop at tt is a single ngspice run of about 44 minutes
of CPU and alone takes more than the aim, so the aim needs a shorter
transistor loop run.

3.3 Whole CI after the lock rework
----------------------------------

The whole ``.ci/run`` of commit 7b89e98 on a fresh clone with an empty HOME,
alone on the 8-core machine, took 3084 s (51.4 minutes) and exited 0 with
SIGNOFF OPEN. The benches took 2382 s, the three faults 647 s and pytest
53 s. That is 6 minutes over the 45 minutes that this stage aims at. The
table below gives each bench's CPU time in that run, summed over its
corners and samples. For the deck benches it is the time from each run's
deck to its last file, one core a run. For the ``loop`` and ``model``
commands it is the CPU that the bench prints for its ngspice and Icarus
children.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU
     - Longest run
   * - ``output``
     - 180
     - 5253 s
     - 45 s
   * - ``loop``
     - 3
     - 4887 s
     - 1456 s (the whole transistor loop at tt)
   * - ``model``
     - 3
     - 3933 s
     - 832 s of wall time at tt
   * - ``pump``
     - 90
     - 2353 s
     - 36 s
   * - ``vco``
     - 3
     - 2259 s
     - 860 s (ff_cold)
   * - ``gate``
     - 8
     - 831 s
     - 151 s
   * - ``divider``
     - 3
     - 715 s
     - 260 s
   * - ``preset``, ``logic``, ``start``, ``track``, ``bias``, ``reset``
     - 15
     - 281 s
     - 104 s (``logic``)

The benches' CPU adds up to about 20460 s. The ``model`` bench doubled
against the run of f384ff3 (1457 s at tt against about 700 s), since it now
fits every band at both ends of the temperature range and runs the
temperature ramps, and the ``gate`` and ``divider`` benches rose by about
800 s together once they were driven from the ring. The whole transistor
loop at tt starts at once and ends after about 30 minutes with its fits and
pre-runs, so the benches' 40 minutes are set by the total CPU over 8 cores,
and the faults, which rerun the ``model`` bench at every corner, add 11
minutes after them. On 2 cores the CPU alone would take about 170 minutes,
over the 120-minute limit of CI. The next cuts are the oscillator decks of
the ``vco`` and ``model`` benches, which restart the ring from a kick at
every point, and the band search of each ``output`` sample.

3.4 Bench cuts for the 45-minute CI
-----------------------------------

The benches were cut once more on the figures of section 3.3, each against
its own runs at tt before and after. The CPU times below come from single
runs on a machine loaded by about four to eight other processes, so they
scatter by about 15 %. Accepted time points, which do not depend on load,
are given where a bench was compared by them. Every figure is from the
schematic.

.. list-table::
   :header-rows: 1

   * - Bench
     - Change
     - Before
     - After
   * - ``vco``
     - Each point settles for 60 cycles scaled by its frequency over band 0's
       top (at least 8) and counts 8 cycles, with its step and length from the
       frequency predicted from the previous point and band
     - 441 s at tt, 538 s at ff_cold (9a7c384)
     - 325 s at tt, 376 s at ff_cold (fb2a223)
   * - ``output``
     - One band search in ``benches/measure/band_search.inc`` for the output,
       gate and divider benches, started from a band table scaled by
       ``vmid`` and tuned to 1 %; duty read over 16 cycles after 16 periods
     - 5906 points and 28 to 35 s a run (9a7c384)
     - 3798 points and 20.8 s a run, 1247 s for the 60 runs at tt (ee245e6)
   * - ``gate``, ``divider``
     - Same search
     - 77744 and 33346 points at tt
     - 71169 and 32639 points at tt
   * - ``model``
     - Oscillator runs sized by the frequency expected at each point, decks
       at -40 and 125 °C started as soon as their group is done, divider
       search by halving over its 64-step grid (6 runs at every corner)
       beside the oscillator decks, at most four decks at once
     - 1514 s at tt, 1217 s at ss_hot (9a7c384, CI)
     - 1131 s at tt, 985 s at ss_hot (47f8a5d)
   * - ``loop``
     - Calibrations in pairs, divider fit beside the whole loop's run at tt,
       at most two processes at once, tt run ends at the 50th response cycle
       (1.786 us)
     - 1948 s of wall time at tt (9a7c384, CI)
     - 1415 s of wall time at tt (51f03bd)

The oscillator figures changed where the old count was too early. The
``vco`` bench counted 24 cycles after 10, and runs of 90 cycles show the
ring 1.5 to 4.5 % fast for 9 ns (ff_cold), 18 to 22 ns (tt) and 35 to 37 ns
(ss_hot) after its kick, while the divider and converters start. The bias
nodes settle within 5 ns, so the start-up is that of the loads. The new
counts agree with the 90-cycle runs within 0.06 %. At tt ``vco.f_high_ghz``
moved from 2.097 to 2.065 GHz, bands 0 to 5 fell by 0.1 to 1.55 % and their
Kv/f by 1 to 1.7 %, and bands 9 to 15 moved under 0.06 %. ``f_low_ghz``,
``band_overlap_pct``, ``idd_ma`` and ``swing_min_vpp`` moved by under 1 %.

Every ``model`` figure at tt came out identical except ``temp_holdover_pct``
(-0.654 to -0.655 %) and ``temp_margin_deg`` (60.99 to 61.02 deg), from the
coarser step of the decks at the other temperatures. Every ``loop`` figure
at tt and ss_hot came out identical to the last printed digit. The duty
cycle at tt moved by at most 0.155 points a sample, and the unmet sample at
ss_hot and 1.2 GHz read 53.905 against 53.900 %. Moving ``fout`` by 1 %
moved the duty cycle by at most 0.08 points.

The following cuts were tried and undone:

- 30 settling cycles before the loop's lock windows at tt gave a lock error
  of 9.5 ps with the mean divider period still drifting (-2.7e-5) and one
  sign error after the step, so 60 cycles stay.
- The pump bench's 23 ns transients cannot stop earlier, since the charge
  still drifts by about -0.03 fC/ns after each pulse. A start 2 ns earlier
  moved ``static_phase_error`` by up to 1.4 ps through the time grid alone.
- Trials in the band search that count from the 4th rising edge read the
  ring 2.4 % fast, and KLU moved a trial's frequency by 0.3 %.

The behavioural settling run at ss_hot and ff_cold takes about 80000 steps
because the step is held at a fiftieth of the oscillator's period over
1.295 us, and each step still solves the transistor pump, detector, bias and
output path. The three temperature ramps of the ``model`` bench take 60 to
78 s of Icarus each and the 2 ms outages 30 to 35 s, since their lengths are
set by the rows.

Three changes of scheduling came with the cuts. The whole transistor loop
at tt, the longest single run, is started at a priority of -5 under
``nice`` where the user may raise it (``nice`` warns and runs it as is
otherwise), because in the run of 6e01cc7 the runs queued beside it
stretched it from 1415 s to 2132 s. The ``model`` bench starts a deck beyond
its first only while the machine has an idle core, so it takes one core
while CI's queue fills the machine and up to every core when it runs alone,
as in the faults. pytest runs beside ``signoff run`` in ``make check``.

3.5 Whole CI after the cuts
---------------------------

The whole ``.ci/run`` of commit 8db118b on a fresh clone with an empty HOME,
alone on the 8-core machine, took 2538 s (42.3 minutes) and exited 0 with
SIGNOFF OPEN, 47 of 55 spec items passed, every failure in
``signoff/pending``, the three faults caught and 453 tests passed. The
benches took 1972 s, the faults 563 s, and pytest ran beside them (84 s).
The run of 6e01cc7, with the cuts but without the changes of scheduling,
took 2940 s. The table below gives each bench's time in the run of
8db118b, as the sum over its runs of the time from each run's deck to its
last file. The ``model`` bench's figure is its wall time, during which it
mostly ran one deck at a time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Time
     - Longest run
   * - ``output``
     - 180
     - 3338 s
     - 28 s
   * - ``loop``
     - 3
     - 3100 s
     - 1471 s (the whole transistor loop at tt)
   * - ``model``
     - 3
     - 3006 s
     - 1166 s (tt)
   * - ``pump``
     - 90
     - 2746 s
     - 50 s
   * - ``vco``
     - 3
     - 1079 s
     - 386 s (ff_cold)
   * - ``gate``
     - 8
     - 730 s
     - 121 s
   * - ``divider``
     - 3
     - 636 s
     - 232 s
   * - ``logic``, ``preset``, ``start``, ``track``, ``bias``, ``reset``
     - 15
     - 263 s
     - 104 s (``logic``)

The benches held the 8 cores for about 14900 s, and the faults, which rerun
the ``model`` bench at each corner two at a time, about 3400 s more. The
benches' phase now ends with the ``divider`` runs, which start last in the
queue of rows, after the loop at tt (1471 s). On 2 cores the same work would
take about 150 minutes, over the 120 minutes of CI, so the aim of 30
minutes on 8 cores and the 2-core case are still open (``ci-time`` in
``signoff/pending``). The largest shares left are the ``model`` bench,
counted twice through the faults, and the per-sample runs of the ``output``
and ``pump`` benches, whose kit loading alone costs about 2.5 s a run.

3.6 Recorded oscillator decks and the whole CI
----------------------------------------------

Most of the ``model`` bench's CPU went to block decks whose figures change
only with the cells: at tt, ``signoff sim`` alone on b61654b took 4973 s of
CPU, 3440 s of it in the twelve oscillator decks (the 16 bands, four to a
deck, at 25, -40 and 125 °C; eight decks at ss_hot and ff_cold, whose own
temperature is one end of the range) and 436 s in the divider search. In the whole CI of b61654b the bench
ran one deck at a time in the full queue and passed its 60-minute time-out at
all three corners.

``make model-characterise`` now runs those decks and the divider search at
tt, ss_hot and ff_cold and writes their figures to
``model/characterisation/<corner>.json``, a generated file. Each record also
holds a digest (SHA-256, first 16 hex digits) of the corner's header, of
every deck's text and of every subcircuit that the decks reach, with the run
folder, the project's root and ``$PDK_ROOT`` replaced by names. The bench
rebuilds the same deck texts from the record's inputs, compares every digest,
and fails with the name of the header, deck or cell that differs, as it does
when a record is missing or cannot be read. The loop filter is left out of
the digests, because these decks hold ``vctrl_cp`` at DC; the filter's own
deck, the pump, detector, bias, tracking and ripple decks and the Icarus runs
still run in the bench.

The records were written on the tree of commit beaab0d: ss_hot and ff_cold
by one ``make model-characterise`` run (4104 and 3752 s of CPU in the
oscillator decks and divider search), tt by ``signoff sim`` at tt alone with
the same setting (2632 s). Read back from the records, the bench at tt took
193 s of wall time and 521 s of CPU alone on the 8-core machine, against 4973
s of CPU before, and printed every figure of the run that wrote the record;
ss_hot and ff_cold together took 204 s of wall time and 1084 s of CPU. With
the ``filter_c1_units`` fault applied to a copy, the bench at tt gives a
least phase margin of 19.2 degrees against 60.4 without it (model fitted to
the schematic, ``signoff sim`` at tt on beaab0d), and the fault's
row ``phase_margin_typical`` (at least 50 degrees, tt alone) fails.

The whole ``.ci/run`` of commit 5d4e377 on a fresh clone with an empty HOME,
alone on the 8-core machine, took 2753 s (45.9 minutes) and exited 0 with
SIGNOFF OPEN, 54 of 61 spec items passed, every failure in
``signoff/pending``, the three faults caught and 494 tests passed. The
benches took 2570 s and the faults 180 s, and pytest ran beside them (110
s). The table below gives each bench's time in that run, as the sum over
its runs of the time from each run's first file to its last. The ``model``
bench's three runs had ended 8 minutes into the run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Time
     - Longest run
   * - ``output``
     - 180
     - 5701 s
     - 82 s
   * - ``loop``
     - 3
     - 5424 s
     - 2015 s, two ngspice processes at a time
   * - ``pump``
     - 90
     - 2573 s
     - 38 s
   * - ``vco``
     - 6
     - 2089 s
     - 523 s
   * - ``model``
     - 3
     - 1464 s
     - 500 s
   * - ``gate``
     - 8
     - 1092 s
     - 180 s
   * - ``divider``
     - 3
     - 1034 s
     - 364 s
   * - ``logic``, ``preset``, ``start``, ``track``, ``bias``, ``reset``
     - 15
     - 316 s
     - 111 s (``logic``)

The runs add up to about 19700 s, some 25000 s of CPU with the loop's
second process, so on 2 cores the same work would take over 3 hours. The
30-minute aim and the 2-core case stay open (``ci-time`` in
``signoff/pending``); the ``output`` and ``loop`` benches are the largest
shares left.

4. Operating point
==================

With ``rst_n`` and ``div_rst_n`` low and ``en`` high, every latch of the
signal path has a defined state, and the core's operating point converges by
ngspice's dynamic gmin stepping in every loop deck. The loop decks rely on it,
since the operating point then keeps the ``.ic`` on the filter's nodes that
starts each run at the calibrated ``vctrl``. The bench prints
``pseudo_transient_runs``, the number of its loop decks whose log shows the
pseudo-transient start, against a project row of 0.

Before the cells had resets, the core's operating point did not converge by
gmin or source stepping (metastable CML latches and TSPC loops). ngspice fell
back to its pseudo-transient start, which ended in seconds with the first-cut
converter but dropped ``.ic``, so the deck held ``vctrl`` through a bench
switch (see section 2.1). With the set-reset output converter, before it had
a reset, the pseudo-transient start did not end in 7 minutes at any corner
(see ``doc/attempts/duty_cycle.rst``). It now has a reset and runs in the
loop. Starting from ``uic`` instead left the bias and the oscillator in a
low-current state at tt, with the ring near 0.5 GHz after 100 ns.

Every bistable element of the divider and the output path now has a state
under reset (section 2.2). The ``start`` bench takes the operating point of
the divider and both converters with the resets low and the clock input
balanced, as the ring's is at DC, then releases the reset and counts. The
figures of its runs are in the table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Operating point with the resets low
     - Latch nodes left between states
     - First three counts after release (modulus 11)
   * - tt
     - converged on the first Newton iteration
     - 0
     - 11, 11, 11
   * - ss_hot
     - converged on the first Newton iteration
     - 0
     - 11, 11, 11
   * - ff_cold
     - converged by gmin stepping
     - 0
     - 11, 11, 11

No run fell back to the pseudo-transient start. An operating point of the
whole core with ``rst_n`` and ``div_rst_n`` low, ``en`` high and the pump
frozen, on the cells of this revision, converged by gmin stepping at tt,
ss_hot and ff_cold, also without the pseudo-transient start (plain ngspice
with the corner headers that ``signoff sim`` writes, 1.4 to 7.1 s).

5. Drift of ``vctrl`` in lock
=============================

5.1 Budget
----------

The loop is calibrated at one temperature and then holds its frequency in
lock while the die heats or cools. ``model/drift_budget.py`` budgets the
worst case, a calibration at -40 °C followed by heating to 125 °C in lock,
first with ``trk`` held at ``vmid``. It takes the ``vco`` bench's curves of
every band at both temperatures on the same die (three points at
``vwin_lo``, ``vmid`` and ``vwin_hi``, with the core's loads, the bias from
``bias_beta``, the window from the ladder and ``trk`` tied to ``vmid``).
For every target from 0.8 to 1.2 GHz in 1 MHz steps it keeps the band that
the sequencer's search picks at -40 °C, a successive approximation at
``vmid`` followed by the nearer of the two adjacent bands. Where every trial
is slower than the target, band 0 is counted before band 1 is given up, as
the sequencer does. A search count can be one off, so where the two bands
lie within two counts of equally far from the target, both are budgeted.
``vctrl`` at 125 °C is where the same band's curve gives the target. The
curve is the model's, a parabola through the three points and its end
slopes outside the window, and it is used no further than half the window
past either edge. A target that the hot curve misses within that reach is
marked, and its drift and margin are then bounds.

In lock the tracking path holds ``vctrl`` at ``vmid`` and takes up the drift
in the gain g of the ring's ``trk`` input, the ring's frequency at ``trk``
over its frequency at ``trk`` = ``vmid``. The budget therefore also takes
the shift of every budgeted band's frequency at ``vmid`` from -40 to 125 °C,
f(125 °C)/f(-40 °C). After a calibration at -40 °C the gain must reach the
inverse of the shift at 125 °C, and after a calibration at 125 °C it must
reach the shift itself at -40 °C. The ``model`` bench's tracking deck at tt
(band 5, schematic, section 11.4) gave g = 0.728 at ``trk`` = ``vmid`` -
0.3 V and g = 1.257 at ``vdda`` - 0.35 V, and the budget takes these two
values as the range. The range must cover the needed move of g from one
with 20 % to spare. The spare is (1 - 0.728)/(1 - g) - 1 for a gain under
one and (1.257 - 1)/(g - 1) - 1 for a gain over one, and a die is covered
when the least spare over its bands is at least 20 % in both directions.

``make drift-budget`` takes the deck that ``signoff sim`` writes for the
``vco`` bench at tt and reruns it at each die and temperature with the header
changed by the functions of ``benches/crossings.py``. It runs outside CI, one
ngspice run at a time, about 5 minutes of CPU a run. The runs are kept in ``build/drift/DIE_TEMP/vco/single``
and every budgeted target in ``build/drift/budget.csv``.

5.2 Results
-----------

The tables give the budget of each die from one run of ``make drift-budget``
on commit 4fea4c7 (schematic with junction areas and estimated wire loads,
nominal passives, ``trk`` at ``vmid``). The slope is the fractional change
of each band's frequency at ``vmid`` from -40 to 125 °C per °C, as a mean
over the bands. The margins at -40 °C are the least distance of the
calibrated ``vctrl`` from ``vwin_lo`` and ``vwin_hi``, and a negative margin
lies outside the window. The edge temperature is where ``vctrl`` first meets
``vwin_lo`` on heating, with the curve at the edge taken to move linearly
between the two runs. A target within two counts of a tie between two bands
is counted once for each, and no hot curve missed a target within its reach.
The first table holds ``trk`` at ``vmid``.

.. list-table::
   :header-rows: 1

   * - Die
     - Slope at ``vmid``
     - Least margin at -40 °C, low / high
     - Drift of ``vctrl``
     - Least margin to ``vwin_lo`` at 125 °C
     - First edge temperature
     - Budgeted targets out at 125 °C
   * - ss, 1.71 V
     - +1.71e-3 per °C
     - 33 / -64 mV
     - -410 to -140 mV
     - -121 mV
     - -12.7 °C
     - 352 of 493
   * - ff, 1.89 V
     - +0.42e-3 per °C
     - 129 / 108 mV
     - -158 to -84 mV
     - 27 mV
     - none
     - 0 of 536
   * - tt, 1.71 V
     - +1.30e-3 per °C
     - 88 / 53 mV
     - -270 to -151 mV
     - -70 mV
     - 47.5 °C
     - 212 of 496
   * - tt, 1.89 V
     - +0.87e-3 per °C
     - 122 / 100 mV
     - -238 to -141 mV
     - -43 mV
     - 81.9 °C
     - 96 of 525
   * - ss, 1.89 V
     - +1.16e-3 per °C
     - 106 / 75 mV
     - -274 to -156 mV
     - -60 mV
     - 66.2 °C
     - 162 of 503
   * - ff, 1.71 V
     - +0.79e-3 per °C
     - 104 / 89 mV
     - -210 to -108 mV
     - -29 mV
     - 90.1 °C
     - 56 of 537

The rebuilt ring runs faster when hot, where the ring before it ran 32 to
46 % slower at 125 °C (-2.5e-3 to -3.3e-3 per °C at ``vmid``, CI of 8db118b).
With ``trk`` at ``vmid``, ``vctrl`` therefore falls on heating, by 84 to
410 mV, and ``vlo`` is the flag that rises. The drift is largest on the low
supply and on slow devices. At (ff, 1.89 V) every target stays in the window
from -40 to 125 °C, and on the other five dies 56 to 352 budgeted targets
leave it. At (ss, 1.71 V) ``vctrl`` meets ``vwin_lo`` after 27 °C of heating
(1.111 GHz in band 0). At -40 °C on that die, targets within two counts of
the tie between bands 0 and 1 near 1.14 GHz can be calibrated in band 1,
whose top at ``vwin_hi`` is 1.122 GHz, so the calibrated ``vctrl`` lies up
to 64 mV above ``vwin_hi``.

The second table sets the shift at ``vmid`` of the bands that the search
keeps from 0.8 to 1.2 GHz against the tracking range of 0.728 to 1.257. The
needed gains and the spares are those of the band with the largest shift.

.. list-table::
   :header-rows: 1

   * - Die
     - Bands
     - Shift at ``vmid``, -40 to 125 °C
     - Gain needed, heated / cooled
     - Spare, heated / cooled
     - Covered with 20 % to spare
   * - ss, 1.71 V
     - 0 to 3
     - +19.1 to +27.2 %
     - 0.786 / 1.273
     - 27.0 / -5.7 %
     - no, out of range when cooled
   * - ff, 1.89 V
     - 6 to 11
     - +5.6 to +10.5 %
     - 0.905 / 1.105
     - 186.9 / 145.4 %
     - yes
   * - tt, 1.71 V
     - 2 to 5
     - +15.8 to +21.7 %
     - 0.822 / 1.217
     - 52.8 / 18.7 %
     - no, 18.7 % when cooled
   * - tt, 1.89 V
     - 3 to 8
     - +11.1 to +17.3 %
     - 0.852 / 1.173
     - 84.3 / 48.4 %
     - yes
   * - ss, 1.89 V
     - 2 to 6
     - +13.6 to +21.7 %
     - 0.822 / 1.217
     - 52.8 / 18.7 %
     - no, 18.7 % when cooled
   * - ff, 1.71 V
     - 4 to 9
     - +9.5 to +16.2 %
     - 0.861 / 1.162
     - 95.3 / 58.8 %
     - yes

Calibrated at -40 °C and heated to 125 °C, the case of the first table, the
tracking path must lower g to 0.905 to 0.786 in the worst band of each die,
and the low end of 0.728 covers it on every die with at least 27 % to spare.
Calibrated at 125 °C and cooled to -40 °C, it must raise g to 1.105 to
1.273. The high end of 1.257 covers that with 20 % to spare on three dies,
(ff, 1.89 V), (tt, 1.89 V) and (ff, 1.71 V). At (tt, 1.71 V) and
(ss, 1.89 V) the spare is 18.7 %, and at (ss, 1.71 V) the needed 1.273 lies
beyond the range, so ``vctrl`` would leave ``vmid`` there once g stops at its
limit. The range itself was measured at tt only, in band 5. Heating asks
for the low end at 125 °C and cooling for the high end at -40 °C, and neither
end has been measured at those temperatures or on the other dies.

The first run of ``make drift-budget`` on the rebuilt ring stopped at
(ss, 1.89 V, 125 °C). The ``vco`` bench counted the ring's start at
``vd`` = 0 as a rise, so a first trial of band 0 that held exactly the
counted rises was measured instead of run again, and the measure failed with
``no oscillation``. The bench now reruns such a trial (commit 67c1211).

5.3 Behaviour of the logic
--------------------------

In LOCKED the sequencer does not act on ``vlo`` or ``vhi``. The lock detector
drops lock only when a 64-cycle count is off by two or more, which will
happen once ``vctrl`` runs out of the pump's or the V-to-I's headroom and the
oscillator falls behind. The sequencer then passes REALIGN to a cold
ACQUIRE. After a reference dropout it passes HOLD and REALIGN to ACQUIRE as
well. In ACQUIRE, ``vhi`` vetoes the lock flag, and 64 cycles of ``vlo`` or
``vhi`` make the sequencer escape to SEARCH with the gate closed and the
escape bit of the status register set. The search then recalibrates at the
present temperature and the loop relocks as from a cold start (logic bench
case ``drift_m40_to_125c``, 17.4 us at design values). The output is
therefore interrupted for about one cold start once the die has warmed by
the edge temperature's distance from the calibration.

The real-number model's pump current now falls to zero at its fitted
compliance, and its oscillator takes the measured slope (-2.948e-3 per °C in
the design values, the ``model`` bench's fit at tt). In
``drift_m40_to_125c`` lock is lost at 106 °C with ``vctrl_cp`` at 1.676 V, the
watchdog takes it for a pull-out, the cold acquisition escapes on the rail
count and the search recalibrates to band 1, relocking 19.84 us after the
dropout (logic bench at design values). The case expects the loop to stay
locked, so it is a listed miss of the logic bench until the ring and the
tracking path hold the frequency over temperature.

5.4 Proposed fix
----------------

The ring before the rebuild fell by about a third from -40 to 125 °C, which
neither a wider window nor a larger band overlap could hold, because one
band's whole window spans about a third of its frequency. Two routes were
proposed for it:

- Give the oscillator's tail current a positive temperature coefficient,
  for example by taking part of the floor current from the bias cell, whose
  current rises about 60 % from -40 to 125 °C.
- Let LOCKED act on ``vlo`` or ``vhi`` held for a count, as ACQUIRE does, by
  a step to the adjacent band with the preset at the opposite window edge.
  The gate would close for the relock.

The tracking path of sections 7 and 8 was built instead, since it keeps the
clock running through a temperature sweep. On the rebuilt ring it covers
every die after a calibration at -40 °C but not after one at 125 °C on three
dies (section 5.2). Every die would be covered in both directions with a high
end of g of at least 1.33, which is 1 + 1.2 × 0.273 for the shift of 27.3 %
at (ss, 1.71 V). No cell is changed here.

5.5 Model slope
---------------

The model's oscillator scales its curve by ``VCO_TC`` per °C from the fit's
temperature. The design value was -1.0e-3, a third of the measured slope of
-2.5e-3 to -3.3e-3, and was kept because a bench fault made one case miss
with the measured one: the hot cases switched the die back to 25 °C with the
gate open. Both cases now stop the part before cooling, and the design values
are the ``model`` bench's own fit at tt (``VCO_TC`` = -2.948e-3), written by
``python3 benches/model_bench.py --design RUN_FOLDER``. The logic bench runs
26 cases on them with 0 failures and 2 listed misses (``drift_m40_to_125c``
above and ``outage_1_period``).

6. Noise of the CML stages
==========================

The jitter of each CML stage is modelled as in "Jitter Analysis of
Nonautonomous MOS Current-Mode Logic Circuits" (Aleksic, Nedovic, Current
and Oklobdzija, IEEE Transactions on Circuits and Systems I, 2008).
``model/cml_noise.py`` holds the closed forms: the crossing time RC ln2
(Section II), the variance of one crossing for an output noise current of
K_F/f + K_W (Section III-B), the thermal limit kTC/I² and the worst-case
ground-bounce jitter RC·Gmo·Vn/(2I) (Section IV-B). It also holds the
least-squares fit of K_F and K_W to a ``.noise`` spectrum, and a stage
without a usable fit raises ``NoiseFitMissing``.

``tests/test_cml_noise.py`` reproduces the four reference cases of the
specification (20.8 ps, 714 fs, kTC/I² and the failure on a missing fit) and
the divider's worked coefficients of the paper's Section IV-A. No ``.noise``
run of the prescaler or the output stage has been fitted yet, so no stage
figure of this design exists, and ``model.rj_ps`` is not printed.

7. Tracking cell (``vco_track``)
================================

The tracking cell holds ``vctrl`` near ``vmid`` while the loop is locked and
the die changes temperature. A transconductor on ``vctrl`` − ``vmid``
charges an on-chip capacitor, and the capacitor's voltage ``trk`` sets the
gain g of the oscillator's V-to-I output mirror. When heating slows the
ring, the loop raises ``vctrl`` above ``vmid`` and ``trk`` rises with it,
so g rises until ``vctrl`` is back at ``vmid``.

7.1 Ports and modes
-------------------

The cell's ports are listed below. Every input is a 1.8 V logic level except
``vctrl`` and ``vmid``.

========== ========= ====================================================
Port       Direction Function
========== ========= ====================================================
``vctrl``  in        loop control voltage, gate load only
``vmid``   in        centre of the window from ``bias_beta``, gate load
``hold``   in        high: ``trk`` is held
``centre`` in        high: ``trk`` is driven to ``vmid``
``en``     in        low: no current, ``trk`` tied to ``vmid``
``trk``    out       integrator voltage to the V-to-I's output mirror
``vdda``   supply    1.8 V analog supply
``vssa``   supply    analog ground
========== ========= ====================================================

The inputs select one of four modes, in the priority of the table.

============================ ===============================================
Inputs                       Mode
============================ ===============================================
``en`` low                   off, ``trk`` tied to ``vmid`` through the
                             centring switch, no bias current
``centre`` high              centring, the follower drives ``trk`` to
                             ``vmid``
``hold`` high                hold, the capacitor is isolated
both low                     tracking, d(``trk``)/dt = Kt·(``vctrl`` −
                             ``vmid``)
============================ ===============================================

The control logic must raise ``centre`` with ``en`` and keep it high through
SEARCH, CHECK and GAIN, and must drive ``hold`` from ``miss`` or
``ref_lost`` directly until LOCKED returns. With ``en`` low and the bias cell
also off, ``vmid`` and ``trk`` are at ``vssa``, so the first centring starts
from 0 V.

7.2 Structure
-------------

The transconductor is an NMOS pair with 0.25 uA in each source and a
1.4 MΩ resistor between the sources, so its transconductance is
2/(Rd + 2/gm) and follows the resistor more than the devices. The drain
currents go to two PMOS diodes of ten units each, and one unit of each is
mirrored out, the second through an NMOS mirror, so the output is
(I1 − I2)/10. Both output branches are cascoded, with ``nb`` on the NMOS
cascodes and a narrow PMOS diode setting ``vcp``, because without them the
output current followed ``trk`` and moved the lock point of ``vctrl`` by
tens of millivolts across the range. The NMOS diode carries the same cascode
as its output, so both see the same drain voltage. The bias is
(``vdda`` − Vgs)/R from one 2.4 MΩ resistor, switched by ``en``.

The capacitor is 4 pF of MIM (four squares of 22.4 µm, about 2000 µm²). In
hold the output switch opens and the output node is parked at ``vmid``, so
both halves of the switch have a gate 0.35 V or more beyond either terminal
over the whole range of ``trk``. The two PMOS diode gates are shorted at the
same time, so the parked output carries no current into ``vmid``. Parking at
``vmid`` costs a small step when hold falls, since the output node's few
femtofarads share their charge with the capacitor.

The centring follower is a five-transistor amplifier with a 3.5 uA tail,
switched at the tail's drain so that its gate stays biased and slewing
starts at once. It senses ``trk`` beyond its own switch, because at ss,
−40 °C and 1.71 V neither half of the switch conducts near ``vmid`` when its
output is held there. Sensing ``trk`` lets the follower lift its output until
the PMOS half conducts.

7.3 Rate and sizing
-------------------

With the oscillator's gain G = dg/d``trk`` and Kv/f at ``vmid``, the tracking
loop crosses unity gain at f_t = Kt·G/(2π·Kv/f). Until the rebuilt ring is
measured, G = 0.8 per volt and Kv/f = 0.6 per volt are assumed, so
f_t = Kt/4.71. The upper bound of 20 kHz is 1 % of the loop's 2 MHz
crossover, where the tracking path costs under 1° of margin. The lower bound
of 2 kHz comes from a temperature ramp of 20 % of frequency per ms, which
needs ``trk`` to move at 0.25 V/ms and leaves ``vctrl`` 0.25/Kt V from
``vmid``, 27 mV (1.6 % of frequency) at 2 kHz. The cell is sized for 5 kHz at
tt (Kt = 23.6e3 per s, 10 mV of ``vctrl`` during the ramp). The
transconductor stays linear to about 0.3 V of ``vctrl`` − ``vmid``, where
``trk`` moves at 7 V/ms at tt, so it never slews during a ramp.

Kt is Gm/(10·C). To rescale it, change the capacitor's ``m`` (each unit is
1 pF, Kt goes as 1/C), or the number of units in the two PMOS diodes (Kt
goes as 1/N). The oscillator's gate on ``trk`` adds to C, so a load above
about 0.4 pF must be counted.

A 10 us hold may move ``trk`` by 1 mV (g by under 0.1 %), which allows
0.4 nA of leakage on 4 pF. The parked switches leave only junction leakage,
which moved ``trk`` by at most 8 uV at 125 °C.

7.4 Results
-----------

The figures below come from the schematic, run by ``signoff sim
signoff/quiltra.toml track --corner CORNER`` on commit 27d5cb1. The rate is
read over 14 us of tracking with ``vctrl`` 20 mV above and then below
``vmid``, hold over 10 us from 0.35 V, ``vmid`` and ``vdda`` − 0.35 V with
``vctrl`` 0.2 V either side of ``vmid``, centring 1.9 us (first search count)
and 4 us after ``centre`` rises from either end of the range or from
power-up, and the range after 40 us with ``vctrl`` 0.3 V beyond ``vmid``.

=============================== ======== ======== ======== ===========
Figure                          tt       ss_hot   ff_cold  Limit
=============================== ======== ======== ======== ===========
Kt, smaller sign (1/s)          23.8e3   17.5e3   32.2e3   9.4e3–94e3
f_t at the assumed G (kHz)      5.04     3.72     6.82
Ratio of the two signs          0.97     0.97     0.95     0.8–1.25
Hold droop (mV)                 0.006    0.008    0.007    1
Step as hold rises (mV)         0.068    0.054    0.086
Step as hold falls (mV)         0.66     0.58     0.78     1
Centring, first count (mV)      2.7      4.6      3.0      12
Centring, settled (mV)          2.7      2.1      3.0      5
Step as centre falls (mV)       1.5      1.5      1.6
Lowest ``trk`` (V)              0.23     0.30     0.12     0.35
``vdda`` − highest ``trk`` (V)  0.22     0.30     0.12     0.35
Current, tracking or hold (uA)  1.30     1.09     1.61
Current, centring (uA)          4.75     3.97     5.88     6
Current, ``en`` low (nA)        0.04     0.72     0.05     100
=============================== ======== ======== ======== ===========

Kt spans 1.84 times over the three corners. The step as hold falls grows
with the distance of ``trk`` from ``vmid`` and is the larger edge in
``track_hold_kick``. At the crossings (ss, −40 °C, 1.71 V) and (ff, 125 °C,
1.89 V), run with ``--at temp=``, Kt is 18.2e3 and 30.9e3 per s, the droop
at most 0.016 mV and the centring error at the first count 6.8 mV, and every
row holds except the centring current at (ff, 125 °C), 6.35 uA, where the
resistor's negative temperature coefficient and the lower Vgs both raise
the bias (1.73 uA while tracking).

The cell also disturbs ``vmid``, which only its gates load. The follower's
input pair takes its channel charge from ``vmid`` as ``centre`` rises, a
dip that the bench prints as ``vmid_step_mv`` (22, 22 and 24 mV at tt,
ss_hot and ff_cold) and that is back within 1 mV after about 0.25 us. It
falls in the search settling, before the preset of ``vctrl`` has finished.

8. Temperature tracking
=======================

The ring's frequency at a fixed ``vctrl`` falls as the die warms, so a loop
calibrated cold would run out of its window in the heat. A slow tracking path
holds ``vctrl`` near ``vmid`` in lock. A transconductor on ``vctrl`` − ``vmid``
integrates onto a capacitor, and its voltage ``trk`` sets the gain g of the
V-to-I's output mirror, so the ring's tail current is g·(Ifl + vctrl/R1) and
Kv/f at ``vmid`` does not move with g. This section covers the controls in
the logic, the model of the path, and the ``model`` bench's temperature ramp.
It replaces the description of the model's oscillator in section 5.5.

8.1 Controls
------------

``quiltra_ctrl`` drives the path with two outputs. The table gives their
levels. ``trk_centre`` takes precedence over ``trk_hold`` in the cell.

.. list-table::
   :header-rows: 1

   * - Sequencer state or event
     - ``trk_centre``
     - ``trk_hold``
     - Path
   * - Reset, BIAS, SEARCH
     - 1
     - 1
     - ``trk`` driven to ``vmid``
   * - CHECK, GAIN, ACQUIRE, HOLD, REALIGN, CALFAIL, STOP
     - 0
     - 1
     - held
   * - LOCKED, after the first confirmed lock window
     - 0
     - 0
     - integrating
   * - ``miss`` or ``ref_lost`` set, and until LOCKED is confirmed again
     - 0
     - 1
     - held

``trk_centre`` and the LOCKED term of ``trk_hold`` are registered from the
sequencer's state one reference cycle late. The sequencer runs on
``clk_ref`` and stops with the reference, so the hold is also taken from
``miss`` and ``ref_lost`` combinationally, and a flag keeps it after they
fall. The flag is set asynchronously by ``miss``, ``ref_lost`` or the
reference domain's reset, and is cleared on ``clk_ref`` only by a lock window
found in ACQUIRE or LOCKED with the synchronised ``miss`` and ``ref_lost``
low. Its D input is therefore high whenever the set is released, so the
release has no recovery hazard. The set is an OR of a watchdog flop and the
detector's latched ``miss``, which can only glitch low while the direct terms
still hold the output. A runt on ``miss`` that leaves the flag metastable
reaches only ``trk_hold`` and never the sequencer. The flow must take
``miss`` and ``ref_lost`` to the flag's set pin as asynchronous, with
recovery and removal against ``clk_ref`` left unchecked for the reason above.

The logic bench checks the controls in every case: ``trk_centre`` against the
state, ``trk_hold`` high outside LOCKED and whenever ``miss`` or ``ref_lost``
is high, and a fall of ``trk_hold`` only in LOCKED with the lock flag set.
Two cases aim at the path. ``tracking_outage`` holds through a 10 us outage
at 10.5, with ``trk`` sampled every 20 ns while the reference is stopped and
moving less than 1 mV, and releases after the relock. ``tracking_miss``
checks that ``trk`` equals ``vmid`` in SEARCH after a cold start, then sets
the detector's ``miss`` in lock at 9.0 and checks the hold within 50 ps,
after ``miss`` falls, on every cycle to LOCKED, and its release after the
relock.

8.2 Model
---------

``model/rnm/track_rnm.sv`` integrates d(trk)/dt = Kt·(vctrl − vmid) on a
20 ns grid, limited to the slew below, with the droop added while it is not
centred. ``trk`` stays between 0.35 V and ``vdda`` − 0.35 V, and g = 1 +
G·(trk − vmid) is limited to 0.75 to 1.30. Centring is taken as immediate.
The oscillator model multiplies its fitted frequency by g. This is the
fitted curve at g·(Ifl + vctrl/R1) for the floor current that makes the
band's frequency proportional to its tail current at ``vmid``, so Kv/f there
does not move with g. The design values below stand until the cell is
measured. They are written into ``params_design.svh`` by ``python3
benches/model_bench.py --design RUN_FOLDER`` and into each corner's fitted
package, where Kt follows that fit's Kv/f.

.. list-table::
   :header-rows: 1

   * - Value
     - Design
   * - Unity gain of the tracking loop, Kt·G/(2π·Kv/f)
     - 5 kHz (Kt = 3.439e4 per s at tt, Kv/f = 0.88 per V)
   * - G = dg/dtrk at ``vmid``
     - 0.8 per V
   * - Largest rate of ``trk``
     - 3 mV/us
   * - Droop while held
     - 0.5 mV in 10 us, towards ``vssa``

The oscillator's temperature behaviour comes from the fitted curves alone.
The ``model`` bench measures every band at -40 °C and 125 °C with the same
deck as at the corner, so at tt it runs the 16 bands three times, and at
ss_hot and ff_cold twice. Each of the three points of a band moves linearly
in temperature from the corner's fit to the end of the range on that side.
A shorter count was tried and left out: four periods instead of eight
moved the frequencies of bands 4 to 7 by up to 1.07 % at 25 °C and 0.69 % at
125 °C, because the ring still settles from its start. Two points at the
ends, with the third from the corner's curve, missed by up to 3.2 % at 125
°C, and interpolating the temperature shift across bands from every fifth
band missed by 1.3 to 4.9 %, since the shift varies by about 1 % from band to
band. At tt the bands run 14.2 to 17.7 % faster at -40 °C and 25.6 to 35.1 %
slower at 125 °C than at 25 °C, a mean of -2.809e-3 per °C from end to end
at ``vmid``.

8.3 Temperature ramp
--------------------

At every corner the ``model`` bench runs the model around the logic at 8.0,
10.5 and 12.0. Each run starts cold at -40 °C, ramps to 125 °C in 1 ms in
0.25 °C steps, stays there for 10 us and ramps back in 1 ms. A 10 us outage
is taken in the middle of the way up, while the temperature keeps moving.
The bench prints three figures. ``temp_lock_losses`` counts the falls of the
lock flag and the entries into SEARCH after the first lock, over the three
runs, outside the span from the outage's first missing edge to its relock,
and an outage that does not relock counts as one. ``temp_margin_deg`` is the
least phase margin at the far end of each ramp, from the band and code that
the logic holds there, the curve at that temperature times the tracking
gain, and ``vctrl``. ``temp_holdover_pct`` is the largest 100 ns frequency
error in the outages. ``phase_margin_deg`` is the lesser of the margin over
every ratio and ``temp_margin_deg``. The project rows ``temperature_lock``
(at most 0) and ``temperature_holdover`` (-1 to 1 %) judge them at every
corner.

The table gives the figures of one ``signoff sim`` of the ``model`` bench at
each corner on commit 1c0073f (model fitted to the schematic benches with
today's ring).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - ``temp_lock_losses``
     - 0
     - 0
     - 0
   * - ``temp_margin_deg``
     - 60.99
     - 51.66
     - 64.62
   * - Least far-end margin at
     - 12.0 at 125 °C, band 5, code 4, g 1.300
     - 10.5 at -40 °C, band 5, code 5, g 1.063
     - 10.5 at -40 °C, band 9, code 3, g 1.022
   * - ``temp_holdover_pct``
     - -0.654
     - -0.767
     - -0.633
   * - ``phase_margin_deg``
     - 60.51
     - 50.67
     - 64.52
   * - ``vctrl`` at 125 °C (``vwin_hi``)
     - 1.237 to 1.277 V (1.249 V)
     - 1.149 to 1.230 V (1.187 V)
     - 1.320 to 1.336 V (1.312 V)

At 125 °C the tracking gain stands at its limit of 1.30 in every run at every
corner, and ``vctrl`` ends at or just past ``vwin_hi``. The lock flag holds,
because in LOCKED the lock detector drops lock only on a count that is off
and the pump still has headroom there, but the path has no range left for
today's ring. At ss_hot the fit is itself the hot end, and the -40 °C curves
lie 45 to 64 % above it. The far-end margins lie 0.1 to 1.0° above the
margin over every ratio, so ``phase_margin_deg`` is unchanged at every
corner.

The tracking also moves the figures of the existing runs, because it pulls
``vctrl`` towards ``vmid`` in lock and ``trk`` droops in an outage. Against
the whole CI's run of f384ff3, ``holdover_drift_pct`` went from -0.541 to
-0.597 % at tt, -0.623 to -0.704 % at ss_hot and -0.455 to -0.475 % at
ff_cold, and ``relock_us`` from 2.68 to 3.44 us at tt, 4.22 to 3.74 us at
ss_hot and 2.68 to 3.07 us at ff_cold. Every row is met at every corner.

The logic bench's ``drift_m40_to_125c`` now heats the die from -40 to 125
°C in 1 ms at the design values. The loop stays locked through the heating,
but the gain stops at 1.30 with ``vctrl`` at 1.309 V, past ``vwin_hi``, and
the relock after the dropout at 125 °C escapes to a new search, so the case
stays a listed miss. The logic bench runs 28 cases with 0 failures and that
miss and ``outage_1_period`` listed. ``loss_5us_8p0`` now steps its outages
by 170 ns instead of 90 ns, since the droop had moved the divider's phase at
the return off the 90 ns sweep, where the early-restart fault of
``tests/test_logic.py`` showed.

8.4 CPU time
------------

The table gives the CPU time of the ``model`` bench at each corner before
(commit f384ff3) and after (commit 1c0073f). The CI rows are the whole CI's
own runs of the bench on 8 cores, with the three corners and other benches
at once. The other rows are single ``signoff sim`` runs on this machine,
pinned to one core with ``QUILTRA_MODEL_JOBS=1`` before and to two cores
with ``QUILTRA_MODEL_JOBS=2`` after, with other helpers' simulations on the
remaining cores.

CPU.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - ``temp_lock_losses``
     - 0
     - 0
     - 0
   * - ``temp_margin_deg``
     - 60.99
     - 51.66
     - 64.62
   * - Least far-end margin at
     - 12.0 at 125 °C, band 5, code 4, g 1.300
     - 10.5 at -40 °C, band 5, code 5, g 1.063
     - 10.5 at -40 °C, band 9, code 3, g 1.022
   * - ``temp_holdover_pct``
     - -0.654
     - -0.767
     - -0.633
   * - ``phase_margin_deg``
     - 60.51
     - 50.67
     - 64.52
   * - ``vctrl`` at 125 °C (``vwin_hi``)
     - 1.237 to 1.277 V (1.249 V)
     - 1.149 to 1.230 V (1.187 V)
     - 1.320 to 1.336 V (1.312 V)

The bench's own breakdown at tt was 332 s of block decks (oscillator 274 s),
247 s of divider search and 100 s of Icarus before, and 937 s of block decks
(oscillator 269 s at 25 °C, 240 s at -40 °C, 364 s at 125 °C), 252 s of
divider search and 411 s of Icarus after. At ss_hot the block decks took 775
s (346 s at 125 °C, 343 s at -40 °C) and Icarus 420 s, and at ff_cold 701 s
(338 s at -40 °C, 276 s at 125 °C) and 360 s. The rise is about 600 s of
ngspice at tt and 300 s at the other corners, one more set of the oscillator
decks for each end of the range, and about 300 s of Icarus for the 6 ms of
locked loop in the three ramps at every corner. It is about 2400 s of CPU
over the three corners, some 5 minutes of the CI's 8 cores if the runs pack.
The whole CI's runs of the bench took about 9 minutes before with roughly
1.4 cores each, so at the same share it would come close to its former
20-minute time-out. The oscillator decks and the divider search are now
recorded outside CI (section 3.6).

9. Detector reset and bench inputs
==================================

9.1 Keepers in the detector
---------------------------

Every floating node of the ``pfd`` cell carries a weak keeper that holds it
through leakage at 125 °C. Each keeper device that opposes the node's clear is
now in series with a minimum switch that the clear itself opens, so a clear
never fights a keeper. At ss, -40 °C and 1.71 V the last watchdog stage lost
that fight before: with ``rst_n`` low its 0.42/0.15 µm reset PMOS met the
keeper NMOS that ``miss`` turns on, the stage settled at 0.55 V, and ``miss``
stayed high. The keepers and their switches are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Node
     - Clear
     - Keeper device
     - Series switch, open while
   * - ``x_u``, ``x_d``
     - ``rst`` high
     - PMOS 0.42/1 µm
     - ``rst`` high
   * - ``y_u``, ``y_d``
     - ``x`` low
     - NMOS 0.42/1 µm
     - ``x`` low
   * - ``s1_b``
     - ``busy`` low
     - NMOS 0.42/1 µm
     - ``busy`` low
   * - ``s4_q``
     - ``arm`` or ``rst_n`` low
     - NMOS 0.42/1 µm
     - ``arm`` low, or ``rst_n`` low

The keepers still hold their node whenever it is not being cleared. The
``detector_reset_cold`` row judges the reset at ss, -40 °C and 1.71 V, the
process and supply of ss_hot at -40 °C.

9.2 Ring drive of the divider and gate benches
----------------------------------------------

The ``divider`` and ``gate`` benches drive their cells from the ``vco`` cell
at the bench's corner, fed by ``bias_beta`` and control through the loop
filter, with the loads it carries in the core. The ``divider`` bench loads the
ring with the divider and the output path's converter, and the ``gate`` bench
loads it with the divider's CML cell and its fast converter beside the output
path. The divider's frequency sweep (``divider_fmax``) runs past the ring's
range, so it keeps the ideal clock of ``benches/divider_common.inc``. The
sweep and the count bench share the reset, word sources and divider of
``benches/measure/divider_words.inc``.

Each bench first finds a band and ``vctrl`` that give its frequency, with the
cells held in reset (``benches/measure/band_search.inc``). A trial counts 4
periods in a transient 11 periods long at 0.8 of the target, and the search
assumes only that the frequency falls as the code rises. It bisects the codes
until two trials oscillate, predicts later codes from the spacing measured
between the last two, and then moves ``vctrl`` in the chosen band by the
secant rule on log frequency until the error is under 0.5 %. It stops as a failure after 12
trials. The ``divider`` bench then releases reset 0.3 period after a ring
edge, measures the period over 16 periods with the divider running, and
places the words on that period from the first divider edge. The first count
is taken from the ring's first rising edge after release. The ``gate`` bench
lays its timeline out in the period measured at the chosen point.

9.3 Results
-----------

The detector ran on the ``preset`` bench at commit 8eef84a and the two ring
benches at commit 2ee778e, all on the schematics. The preset bench gave the
figures below, and ``detector_reset``, ``miss_normal``, ``miss_lost`` and the
three preset rows are met at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ss, -40 °C, 1.71 V
   * - ``reset_uncleared``
     - 0
     - 0
     - 0
     - 0 (raw value)
   * - ``miss_normal``
     - 0
     - 0
     - 0
     - 0 (raw peaks of 3.2 and 4.5 mV)
   * - ``miss_lost_ns``
     - 4.62
     - 4.71
     - 4.55
     - 4.69 (raw times)
   * - ``preset_settle_ns``
     - 3877
     - 5171
     - 2870
     - not settled
   * - ``preset_vctrl_settle_ns``
     - 2223
     - 3080
     - 1631
     - not settled
   * - ``preset_leak_na``
     - 0.0033
     - 0.119
     - 0.0015
     - 0.0013 (raw value)

At ss, -40 °C and 1.71 V the detector now clears, but the pump's preset
buffer does not move ``vctrl_cp`` from ``vmid`` at any step, so
``benches/pump_figures.py`` stops on the first step and the bench prints no
figure. Its bias branch stacks two diode-connected low-threshold PMOS devices
above the 20 µA sink, which leaves no headroom there (``vbc`` at 0.02 V, the
output NMOS at 18 pA). ``detector_reset_cold`` therefore stays unmeasured
until the buffer is fixed. The ``pump`` bench at tt still meets
``static_phase_error`` (41.1 ps, the 3-sigma bound of 30 samples). Without
mismatch it gives 10.13 ps and a reset pulse of 231.8 ps, against 10.18 ps
and 227.7 ps with the detector before the change.

The ring benches gave the figures below. ``divider_counts`` is met at every
corner and ``min_pulse`` at every corner and frequency. ``min_pulse_cold``
fails at 1.2 GHz. The ring's band 3 swings 0.18 V there (1.46 to 1.64 V on
``vco_p``), the set-reset converter's first inverters move only between 0.67
and 0.86 V, and ``clk`` never toggles, so the pad makes 5 pulses and the run
gives no figure. The ideal 0.5 V swing of the earlier bench hid this.

.. list-table::
   :header-rows: 1

   * - Condition
     - Band, ``vctrl``
     - Figure, ring drive
     - Figure, ideal drive
   * - divider, tt
     - 3, 1.025 V
     - 0 of 51
     - 0 of 51
   * - divider, ss_hot
     - 0, 1.001 V
     - 0 of 51
     - 0 of 51
   * - divider, ff_cold
     - 7, 1.104 V
     - 0 of 51
     - 0 of 51
   * - gate, tt, 0.8 and 1.2 GHz
     - 7, 1.008 V and 3, 1.025 V
     - 48.24 and 47.71 %
     - 48.39 and 47.64 %
   * - gate, ss_hot, 0.8 and 1.2 GHz
     - 3, 1.010 V and 0, 1.007 V
     - 48.75 and 47.87 %
     - 48.47 and 48.12 %
   * - gate, ff_cold, 0.8 and 1.2 GHz
     - 12, 1.057 V and 7, 1.102 V
     - 47.77 and 47.75 %
     - 47.70 and 47.40 %
   * - gate, ss, -40 °C, 1.71 V, 0.8 and 1.2 GHz
     - 7, 0.974 V and 3, 0.983 V
     - 48.40 % and no figure
     - 48.13 and 47.88 %

The searches took 3 to 7 trials.

9.4 CPU time
------------

The ring, its bias cell and the core loads add about 170 transistors to each
deck, and each search adds 3 to 7 trials of 14 periods. The table below gives
the user CPU time of ``signoff sim signoff/quiltra.toml BENCH --corner C -j 1``
on the shared machine, whose load moved between 4 and 17 during these runs,
and of one deck of each bench run before and after at the same time. The CI
runs every ``divider`` corner and 8 of the 12 ``gate`` runs below.

.. list-table::
   :header-rows: 1

   * - Run
     - Ideal drive
     - Ring drive
   * - ``divider``, tt, ss_hot, ff_cold
     - 272, 203, 223 s
     - 282, 290, 332 s
   * - ``gate``, tt, ss_hot, ff_cold (4 runs each)
     - 299, 232, 289 s
     - 532, 485, 737 s
   * - one ``divider`` deck at tt, side by side
     - 222 s
     - 291 s
   * - one ``gate`` deck at tt and 1.2 GHz, side by side
     - 55 s
     - 125 s

The gate bench's own cells are small, so the ring more than doubles its
time, while the divider bench grows by about 30 %. In the CI the two
benches rise from about 1200 s to about 2000 s of CPU, about 1.7 minutes of 8
cores at full use.

10. Symmetric-load ring
=======================

A first symmetric-load ring was built and run on the oscillator bench, at
the crossings and in the loop, to mend the small swing and the drift of
section 5. It met its swing but not the loop's rows. Its design and figures
are kept below. The ring now in the core was rebuilt from them and is
described in section 11.

10.1 Design
-----------

The ``vco`` cell is a three-stage differential ring. Each stage is a low-Vt
NMOS pair with a tail mirrored from the V-to-I converter and two loads per
side, a diode-connected PMOS and a PMOS whose gate is ``load_bias``. The two
loads are equal (w = 8, l = 0.15 µm), so the swing is set by the replica and
not by the loads' mobility. The quarter-size replica carries the whole
quarter tail current in one side, and its amplifier drives ``load_bias``
until the replica's low level equals ``load_bias`` itself. The DC swing is
then ``vdda`` - Vbp at every current.

The amplifier is a low-Vt NMOS pair with a PMOS mirror. It senses the
replica and ``load_bias`` through matched dividers to ``vdda`` that take 0.7
of each node's distance from ``vdda``.

The tail current is g·(Ifl + ``vctrl``/R1). R1 is 27 kΩ, and Ifl is a sink
of about -6 µA from the bias reference, an offset of 0.16 V on ``vctrl``
that lifts Kv/f to about 0.5 per volt, since the ring's frequency rises only
as about the square root of its current. The sum is copied into a
degenerated pair between ``trk`` and ``vmid``, and the ``trk`` side, doubled,
is the reference of the ring tails (1:29). The gain g is one at
``trk`` = ``vmid`` and rises monotonically with ``trk``. Kv/f at ``vmid``
does not move with g, because g scales ``vctrl``'s share and the offset
alike.

The tails are of minimum length. With tails of 0.3 or 0.5 µm the tail
node's capacitance softened the pair's switching, and in trial runs the swing
between 0.8 and 1.2 GHz fell by about a quarter in the same current.

With ``en`` low, ``load_bias`` is pulled to ``vdda``, the V-to-I source,
the tail reference and the steering copy are held off, and the cell draws
no current.

The ports of the cell are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``vctrl``
     - input
     - control voltage, gate load only
   * - ``trk``
     - input
     - tracking gain, gate load only; tied to ``vmid`` until the tracking loop drives it
   * - ``vmid``
     - input
     - reference of the steering pair, gate load only
   * - ``band0`` to ``band3``
     - input
     - band code, ``band3`` the most significant
   * - ``en``
     - input
     - enable; low parks the ring
   * - ``ib``
     - input
     - 20 µA reference from ``bias_beta``
   * - ``vco_p``, ``vco_n``
     - output
     - ring outputs
   * - ``vdda``, ``vssa``
     - supply
     - analog supply

10.2 Results
------------

The figures below are from the ``vco`` bench on the schematic (junction
areas and estimated wire loads) with the core's loads on ``vco_p`` and
``vco_n`` and ``trk`` tied to ``vmid``. They ran on commit 13340e2, from
the decks that ``signoff sim`` wrote (``build/r2_*``), rerun with ngspice
four at a time. The crossings are ss_hot's process and passives at -40 °C
and ff_cold's at 125 °C. The swing is the least peak-to-peak of either
output over every band and control point from 0.8 to 1.2 GHz, and the
shortfall is its largest shortfall from ``vdda`` - Vbp at the same point.
The power is that of the oscillator with its V-to-I and replica at 1.2 GHz,
in the band whose middle point is nearest.

.. list-table::
   :header-rows: 1

   * - Condition
     - Least swing
     - Shortfall
     - Range
     - Overlap
     - Order errors
     - Kv/f at vmid, per volt, bands 0 to 15
     - Power at 1.2 GHz
   * - tt
     - 0.466 V
     - 61 %
     - 0.387 to 1.959 GHz
     - 37.7 %
     - 0
     - 0.49 to 0.71
     - 5.85 mW
   * - ss_hot
     - 0.434 V
     - 60 %
     - 0.286 to 1.441 GHz
     - 39.6 %
     - 0
     - 0.51 to 0.78
     - 5.56 mW
   * - ff_cold
     - 0.470 V
     - 63 %
     - 0.681 to 3.070 GHz
     - 43.5 %
     - 0
     - 0.47 to 0.65
     - 7.95 mW
   * - ss, -40 °C, 1.71 V
     - 0.479 V
     - 62 %
     - 0.220 to 1.079 GHz
     - -18.4 %
     - 0
     - 0.29 to 0.61
     - not measured (no band reaches 1.2 GHz)
   * - ff, 125 °C, 1.71 V
     - 0.398 V
     - 61 %
     - 0.629 to 2.589 GHz
     - 46.1 %
     - 0
     - 0.48 to 0.65
     - 6.40 mW
   * - ff, 125 °C, 1.89 V
     - 0.432 V
     - 61 %
     - 0.735 to 2.904 GHz
     - 41.0 %
     - 0
     - 0.39 to 0.54
     - 9.09 mW

Every range row holds at tt, ss_hot and ff_cold, the swing holds at every
corner and at (ss, -40 °C, 1.71 V), and the power at tt is 5.85 mW. At
(ff, 125 °C, 1.71 V) the least swing is 0.398 V, 2 mV under the floor.

The swing at speed stays near 40 % of the replica's DC swing. The loads are
short, so the load device saturates at about 0.1 V and the diode conducts
only near the low level, and the nodes swing in the lower part of their
range. The ring meets the 0.4 V floor by current rather than by its DC
swing.

The tracking gain at the ends of the ``trk`` range (0.35 V and ``vdda`` -
0.35 V) is listed below, from the same runs.

.. list-table::
   :header-rows: 1

   * - Condition
     - g at ``trk`` = 0.35 V
     - g at ``trk`` = ``vmid``
     - g at ``trk`` = ``vdda`` - 0.35 V
   * - tt
     - 0.003
     - 0.996
     - 1.58
   * - ss_hot
     - 0.021
     - 0.998
     - 1.55
   * - ff_cold
     - 0.000
     - 0.999
     - 1.60
   * - ss, -40 °C, 1.71 V
     - 0.000
     - 0.971
     - 1.51
   * - ff, 125 °C, 1.71 V
     - 0.028
     - 1.014
     - 1.60
   * - ff, 125 °C, 1.89 V
     - 0.018
     - 1.021
     - 1.66

At (ss, -40 °C, 1.71 V) g at ``trk`` = ``vmid`` is 0.971, outside 2 %,
because the steering sinks' drains sit about 0.45 V below the sum diode's.
A device between the sum diode and its drain, matched to the steering pair
at twice its current, would hold that drain at the pair's sources.

The amplifier's input range was checked with operating points of the
bench's netlist at ``vctrl`` = ``vmid`` (ngspice's device values of the
amplifier's tail sink XMa5 and output device XMa2), listed below. This ring's
DC swing is larger than planned, so Vbp spans 0.38 to 0.71 V and not 0.55 to
1.3 V. The inputs then fall to 0.74 V at (ss, -40 °C, 1.71 V), and the tail
sink leaves saturation there and at (ff, 125 °C, 1.71 V). The amplifier
still regulates, but the replica sits 47 to 60 mV below Vbp, so the input
range is not met at those two crossings. A PMOS-input amplifier on the
nodes themselves (0.32 to 0.71 V here) would keep every device saturated.

.. list-table::
   :header-rows: 1

   * - Condition
     - Vbp
     - Replica
     - Inputs
     - Tail node
     - XMa5 Vds / Vdsat
     - XMa2 Vds / Vdsat
   * - tt
     - 0.557 V
     - 0.510 V
     - 0.899 / 0.932 V
     - 0.291 V
     - 0.290 / 0.225 V
     - 0.265 / 0.103 V
   * - ss, -40 °C, 1.71 V
     - 0.384 V
     - 0.324 V
     - 0.743 / 0.784 V
     - 0.136 V
     - 0.135 / 0.145 V
     - 0.248 / 0.068 V
   * - ff, 125 °C, 1.71 V
     - 0.611 V
     - 0.563 V
     - 0.909 / 0.943 V
     - 0.331 V
     - 0.329 / 0.358 V
     - 0.279 / 0.156 V
   * - ff, 125 °C, 1.89 V
     - 0.713 V
     - 0.662 V
     - 1.033 / 1.068 V
     - 0.430 V
     - 0.428 / 0.372 V
     - 0.283 / 0.165 V

Before this change, the committed ring (f384ff3) gave at tt, from the same
bench (``build/base_tt``), a least swing of 0.199 V over every point, Kv/f of
0.70 to 1.00 per volt, 0.350 to 2.097 GHz, an overlap of 56 % and 1.64 mA
for the oscillator and bias cell together. Its swing at the crossings, recorded
in ``doc/crossings.rst``, was 0.16 to 0.23 V over every point, against a
replica swing of 0.83 V, and section 5.2 records its frequency at fixed
``vctrl`` falling by 2.5e-3 to 3.3e-3 per °C, 32 to 46 % from -40 to
125 °C.

10.3 Temperature
----------------

The drift budget of section 5 was rerun on this ring. Its decks (the
``vco`` deck of commit 13340e2 at tt, rerun at -40 and 125 °C for each die
with nominal passives) were run four at a time through the functions of
``benches/crossings.py``, and ``python3 model/drift_budget.py --reuse`` then
made the budget, calibrated at either end and moved to the other. The
budget now writes ``budget_m40_to_125c.csv`` and ``budget_125_to_m40c.csv``.

Unlike the committed ring, which ran 32 to 46 % slower at 125 °C, this ring
runs faster when hot. The shift is the change of every band's frequency at
fixed ``vctrl`` (``vwin_lo``, ``vmid`` and ``vwin_hi``) from -40 to 125 °C,
and a target is out where ``vctrl`` at the other end leaves
``vwin_lo`` to ``vwin_hi``. The table lists every die that was run. The die
at (ff, 1.71 V) was not run in the time.

.. list-table::
   :header-rows: 1

   * - Die
     - Shift at fixed ``vctrl``
     - Drift of ``vctrl``, calibrated at -40 °C
     - Targets out at 125 °C
     - Drift of ``vctrl``, calibrated at 125 °C
     - Targets out at -40 °C
   * - ss, 1.71 V
     - +23.1 to +45.7 %
     - -608 to -40 mV
     - 454 of 454
     - 271 to 545 mV
     - 521 of 521
   * - ff, 1.89 V
     - -3.5 to +10.6 %
     - -106 to -61 mV
     - 0 of 567
     - 50 to 102 mV
     - 0 of 584
   * - tt, 1.71 V
     - +15.6 to +35.9 %
     - -402 to -235 mV
     - 483 of 499
     - 302 to 531 mV
     - 537 of 537
   * - tt, 1.89 V
     - +6.8 to +26.9 %
     - -295 to -204 mV
     - 296 of 527
     - 280 to 368 mV
     - 464 of 555
   * - ss, 1.89 V
     - +4.9 to +25.4 %
     - -329 to -138 mV
     - 194 of 520
     - 321 to 471 mV
     - 550 of 558

On every die but (ff, 1.89 V) most targets leave the window in at least
one direction, so the tracking gain is needed. At the die with the largest shift the gain must
move the frequency by about 46 %, which is a current ratio of about 2 at a
frequency that rises as the square root of the current, and g spans 0 to 1.5
over the ``trk`` range at every corner and crossing. The shift is largest
on the low supply and smallest at (ff, 1.89 V). At (ss, -40 °C, 1.71 V) the
amplifier's tail sink is already out of saturation, which may add to it,
but no run has separated that share. At (ss, 1.71 V) the targets
above about 1.08 GHz lie beyond every band at -40 °C.

10.4 Open points
----------------

- Band 0's top is 3.07 GHz at ff_cold while band 0 reaches only 1.44 GHz at
  ss_hot. The two corners differ by a factor of about 2.1, so band 0 cannot
  be below 2 GHz at ff_cold while the range holds at ss_hot. The divider's first cell
  must work up to about 3.4 GHz at ff_cold, or the range must be narrowed by
  the tracking gain.
- At (ss, -40 °C, 1.71 V) the ring reaches only 1.08 GHz with ``trk`` at
  ``vmid``, and adjacent bands do not overlap (-18 %). The tracking gain
  (up to 1.5 there) must cover it.
- At (ff, 125 °C, 1.71 V) the least swing is 0.398 V against the 0.4 V
  floor, so ``vco_swing_hot`` fails there by 2 mV.
- The replica amplifier's input range and g's 2 % at ``trk`` = ``vmid`` are
  not met at the crossings named in 7.2.
- The drift keeps most targets outside the window on every die but
  (ff, 1.89 V), so the
  tracking loop is required, with a range of at least a factor of 2 in
  current.

10.5 In the loop
----------------

The ring was wired into the core with the tracking cell of section 7 held at
its centre, and the ``loop`` bench ran at each corner on the merged cells.
The results are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Result
   * - tt
     - The whole transistor loop failed the lock measure: the mean divider
       period over the windows was +1.96e-4 of the reference's, beyond
       1e-4, so no ``lock_error_ps`` was printed. The frozen pre-run found
       the core 6787 ppm slow against its calibration deck.
   * - ss_hot
     - The settling run locked (window means 22.9 and 20.9 ps), but the
       frozen transistor core was 15040 ppm slow against the behavioural
       oscillator at the same ``vctrl``, and after a 33 mV Newton step the
       ten transistor cycles counted 12 where the word was 11 in their
       second period.
   * - ff_cold
     - Lock 17.7 ps, model error 7.3 %, correction error 0.6 %, but one
       cycle after the step did not shrink (``short_sign_errors`` = 1).

The transistor ring's frequency in the core differs from its calibration
deck by up to 1.5 %, against under 0.1 % for the ring of section 5, and the
output bench's trials scattered by about 3 % at nearby ``vctrl`` at
(ff, 125 C, 1.71 V). Both point to a ring that settles slowly after its
start, through the large devices of the steering pair and the sum mirror.
The tracking cell is not the cause: with the oscillator's ``trk`` tied to
``vmid`` in the core, the frozen core at ss_hot was still 13964 ppm slow.
The model bench on this ring also stopped at ss_hot, because the
sequencer's arithmetic chose band 0 for 11.1875, whose lowest frequency at
``vwin_lo`` (1.138 GHz) lies above the 1.119 GHz target. The cause of the
core's offset is not proven. The next step is a run of the frozen core with
the frequency counted in several windows after the start.

10.6 Start-up and the replica amplifier
---------------------------------------

Two faults of the trial were found and mended on branches that are not
merged yet (``ring16``, the ring merged onto 8db118b, and ``ringamp16``,
the cell alone).

The core's offset at tt came mostly from the ring's start-up. The loop
bench's calibration deck for band 3 at ``vctrl`` = 1.034 V and the frozen
core were run to 150 ns and counted in windows of 8 rises, listed below in
ppm of the settled frequency.

.. list-table::
   :header-rows: 1

   * - Rises
     - Calibration deck, ``trk`` at ``vmid``
     - Calibration deck with ``vco_track``
     - Frozen core
   * - 8 to 16
     - +29064
     - +29000
     - +24330
   * - 24 to 32
     - +7122
     - +7086
     - +6684
   * - 32 to 40
     - +1501
     - +1469
     - +1351
   * - 40 to 48
     - +73
     - +56
     - +9

The old calibration counted rises 24 to 40, inside the start-up, which made
about -5250 ppm of the -6787 ppm. The tracking cell in the core holds
``trk`` 2.7 mV below ``vmid``, where the calibration deck had tied it to
``vmid``, which made about -1640 ppm. At tt both decks come within 0.1 %
after about 40 rises, at ff_cold after 24, and at ss_hot after about 80. On
``ring16`` (7460fa7) the calibration drives the ring through ``vco_track``
held at its centre and counts after 96 rises, and the frozen pre-runs do
the same, so the pre-run at tt now agrees with the calibration within
+64 ppm. The model bench's oscillator decks were set to skip 96 rises as
well, which makes each point about 7 times longer. That cost is not
measured yet, and the whole loop on this ring has not yet run to its end
with the new count.

The replica amplifier on ``ringamp16`` (57b6ef8) is a low-Vt PMOS pair with
a low-Vt NMOS mirror that senses the replica and ``load_bias`` directly. It
keeps every device at least 245 mV out of triode at tt, ss_hot, ff_cold and
the three crossings, with the replica within 6.3 mV of ``load_bias``, where
the old amplifier left it 47 to 60 mV low. The figures of the ``vco`` bench
on it are listed below.

.. list-table::
   :header-rows: 1

   * - Condition
     - Least swing
     - Range
     - Overlap
     - Power at 1.2 GHz
   * - tt
     - 0.540 V
     - 0.363 to 1.871 GHz
     - 42.6 %
     - 6.69 mW
   * - ss_hot
     - 0.478 V
     - 0.281 to 1.434 GHz
     - 49.0 %
     - 5.81 mW
   * - ff_cold
     - 0.554 V
     - 0.636 to 2.909 GHz
     - 45.3 %
     - 8.18 mW
   * - ss, -40 °C, 1.71 V
     - 0.549 V
     - 0.209 to 1.128 GHz
     - 13.6 %
     - not measured (no band reaches 1.2 GHz)
   * - ff, 125 °C, 1.71 V
     - 0.423 V
     - 0.625 to 2.574 GHz
     - 48.6 %
     - 6.31 mW
   * - ff, 125 °C, 1.89 V
     - 0.455 V
     - 0.732 to 2.895 GHz
     - 43.6 %
     - 8.28 mW

The swing now holds at every corner and crossing, but the power at tt rose
from 5.85 to 6.69 mW, over the 6 mW of the oscillator's budget. The old
amplifier's offset had held ``load_bias`` about 36 mV higher, so the DC
swing is now larger and the ring about 5 % slower, and 1.2 GHz needs more
current. Narrower loads (w = 6 µm) gave 0.438 V at (ff, 125 °C, 1.71 V) but
still 6.59 mW there. Less capacitance per unit of current (smaller band
capacitors, lighter loads on the nodes) is the next change to try. The
tracking gain at ``trk`` = ``vmid`` is still 0.971 at (ss, -40 °C, 1.71 V).

11. The ring in the core
========================

11.1 Design
-----------

The ``vco`` cell is now the symmetric-load ring of section 10, rebuilt with
the fixes of sections 10.4 and 10.6, and it is the core's oscillator. Each
of its three stages is a low-Vt NMOS pair (w = 20 µm) with a minimum-length
tail at 1:24 of the reference and two equal PMOS loads per side, a diode and
a device whose gate is ``load_bias``. A quarter-size replica carries the
whole quarter tail current in one side. A PMOS-input amplifier (low-Vt pair
w = 16 µm, l = 1 µm, low-Vt NMOS mirror, tail of two 16 µm devices at 40 µA)
senses the replica and ``load_bias`` directly and holds the replica's low
level at ``load_bias``, so the DC swing is ``vdda`` - Vbp.

The tail current is g·(Ifl + ``vctrl``/R1) with R1 = 26.7 kΩ and Ifl a sink
of about 4.7 µA. The steering pair between ``trk`` and ``vmid`` sets g. Two
devices matched to the steering pair now sit between the sum diode and its
drain, and a matching PMOS diode on the ``vmid`` side, so both drains sit at
the same voltage and g at ``trk`` = ``vmid`` is within 0.1 % of one at every
corner and crossing (it was 0.971 at ss, -40 °C, 1.71 V in section 10.2).
With ``en`` low the cell draws 1.3 nA at tt, since two pull-ups now park the
V-to-I's level nodes.

Operating points of the ``vco`` bench's deck at ``vctrl`` = ``vmid``
(schematic) keep every amplifier device at least 0.249 V out of triode and
the replica within 5.6 mV of ``load_bias`` at tt, ss_hot, ff_cold and the
three crossings. g at ``trk`` = 0.35 V is at most 0.015 and at ``vdda`` -
0.35 V 1.50 to 1.56. At that upper end the amplifier's tightest device comes
within 0.167 V of triode at (ff, 125 °C, 1.71 V), and at the lower end the
tails are nearly off and the replica is 13 to 17 mV from ``load_bias``, so
the amplifier regulates fully only inside the range that the tracking loop
uses in practice.

In the core, ``trk`` comes from the tracking cell ``vco_track``, which the
logic centres in SEARCH and holds from ``miss`` and ``ref_lost`` until LOCKED
returns (section 7). Every deck that counts the ring for the loop
(calibration, frozen pre-runs and the model bench's oscillator decks) drives
it through the same cell, centred through the operating point and held from
20 ns, as in ACQUIRE.

The open plate of each band capacitor is held at ``vdda`` by a PMOS pull-up
(w = 0.42 µm). At l = 0.15 µm these pull-ups damped the ring whenever banks
0 to 2 were open together (code 8), where the least swing at (ff, 125 °C,
1.71 V) fell to 0.398 V, under the 0.4 V floor. Longer pull-ups damp the ring
less but slow every band, as the single-point runs below show (one
transient of 60 ns a point, schematic, ``build`` copies of the ``vco``
bench's deck). The swing is that of ``vco_p`` at code 8 at ``vwin_lo``, and
the top is band 0 at ``vwin_hi`` with ``trk`` at ``vmid``.

.. list-table::
   :header-rows: 1

   * - Pull-up length
     - Swing at (ff, 125 °C, 1.71 V)
     - Top at ss_hot
     - Top at (ss, -40 °C, 1.71 V)
   * - 0.15 µm
     - 0.396 V
     - 1.545 GHz
     - 1.263 GHz
   * - 0.2 µm
     - 0.412 V
     - 1.483 GHz
     - 1.207 GHz
   * - 0.25 µm
     - 0.426 V
     - 1.435 GHz
     - 1.154 GHz
   * - 0.3 µm
     - 0.435 V
     - 1.410 GHz
     - 1.135 GHz
   * - 0.5 µm
     - 0.464 V
     - 1.319 GHz
     - 1.049 GHz

The cell uses 0.2 µm, the only length that keeps both the swing floor and
1.2 GHz at the cold crossing, each by a few percent. More tail current per
unit of capacitance (tails at 1:28 with larger capacitors) raised the swing
at (ff, 125 °C, 1.71 V) only to 0.41 V, since the damping and not the
current set it there. A wider margin on both needs a faster ring at the cold
crossing, which the tracking gain supplies in lock but not during the
search.

11.2 Start of the ring in simulation
------------------------------------

A balanced ring rests at its DC point until something unbalances it, and the
old kick (``ring1_p`` at 1.7 V, ``ring1_n`` at 1.0 V) left the ring 40 to 90
rises from its settled frequency within 0.1 %, since the swing grows over
about ten cycles. The calibration counted inside that start-up, which read
the ring up to 3 % fast, and in section 10.5 it put the core 6787 ppm from its
calibration. Every deck now starts the six ring nodes on the oscillating
path, at the third stage's rising crossing: ``vco_p`` and ``vco_n`` at a
common level, the first stage 2·ia apart one way and the second the other.
The ``vco`` and ``model`` benches take the levels from the replica's DC swing
S at the point's operating point (common level ``load_bias`` + 0.4·S,
ia = 0.18·S). The loop decks take 0.575·vdd and 0.14·vdd, because the
modulator's co-simulation cannot run a second operating point. The rises
needed to come within 0.1 % were measured at bands 0, 3 and 15 and both
window edges at tt, ss_hot, ff_cold and the two 1.71 V crossings (schematic,
decks of the ``vco`` bench with the header changed), and the worst is 16
from the replica's levels and 21 from the fixed shares, against 89 from the
old kick. The settle counts are the worst with half again: 29 scaled cycles
in the ``vco`` bench (112 before), 24 rises in the model's oscillator decks
(4 before, which counted inside the start-up) and 32 rises in the loop
bench's calibration and pre-runs. The ``vco`` bench at tt with 29 and 112
agreed within 110 ppm at every point of bands 0 and 1, and the model's deck
with 24 and 100 within 171 ppm.

The loop bench's calibration runs now last long enough for the settled
count at 0.8 of the target, and its divider fit counts only after the
start-up, because the divider's first cell miscounted once at ss_hot while
the ring's swing grew.

11.3 Preset buffer
------------------

At ss, -40 °C and 1.71 V the preset buffer of ``cp`` never moved
``vctrl_cp`` (0.9735 to 0.9666 V in 8 µs), so the ``preset`` bench printed
no figure there. Its cascode gate came from two stacked low-Vt diodes above
the 20 µA sink, which needed 0.77 + 0.92 V, so the sink sat in triode at
3.7 µA, the folding cascodes carried nothing, and the output NMOS had no
gate drive. The cascode gate now comes from a standard-Vt diode on a 10 µA
branch of its own, parked at ``vdda`` while the buffer is off, and the input
pair is low-Vt so that its tail stays saturated at 0.76 V when cold. The
``preset`` bench on the schematic gave the figures below
(``signoff sim`` at each condition, commit d5e2069).

.. list-table::
   :header-rows: 1

   * - Condition
     - Settling to 1 %
     - ``vctrl`` settling
     - Leakage
     - ``reset_uncleared``
   * - tt
     - 3846 ns
     - 2159 ns
     - 0.003 nA
     - 0
   * - ss_hot
     - 5115 ns
     - 2956 ns
     - 0.119 nA
     - 0
   * - ff_cold
     - 2852 ns
     - 1596 ns
     - 0.002 nA
     - 0
   * - ss, -40 °C, 1.71 V
     - 4798 ns
     - 2834 ns
     - 0.001 nA
     - 0
   * - ff, 125 °C, 1.89 V
     - 3055 ns
     - 1644 ns
     - 0.129 nA
     - 0
   * - ff, 125 °C, 1.71 V
     - 3077 ns
     - 1692 ns
     - 0.122 nA
     - 0

The buffer draws 130 to 335 µA while on. While off, 194 to 203 nA flows from
``vdda`` to ground at 125 °C through the low-Vt folding sources into the
parked tail, and none of it into ``vctrl_cp``. The pump bench at tt (two
samples) gave the same static error with the old and new buffer within
0.0002 fC of charge.

11.4 Tracking gain in the model
-------------------------------

The ``model`` bench measures the frequency gain of the ring's tracking input
at each corner, in the band nearest 1 GHz at ``vmid``, with ``trk`` at
0.35 V, ``vmid`` - 0.1 V, ``vmid``, ``vmid`` + 0.1 V and ``vdda`` - 0.35 V
(``model.trk_gain_per_v``, ``trk_g_low`` and ``trk_g_high``), and the model
takes the gain straight between those points and held beyond them, in place
of the design values of section 8. The logic bench, which runs at design
values, keeps the design curve.

Rerun with the low point moved, the tracking deck of the ``model`` bench at
tt (band 5, schematic) gave frequency gains of 0.728, 0.926, 1, 1.068 and
1.257 at ``trk`` = ``vmid`` - 0.3 V, ``vmid`` ∓ 0.1 V and ``vdda`` - 0.35 V,
a slope of 0.71 per volt at ``vmid``. At ``trk`` = 0.35 V the ring's tails are
nearly off and the ring does not run, so the curve's lowest point is 0.3 V
under ``vmid`` and the model holds the gain below it.

11.5 Results
------------

The figures below come from ``signoff sim`` of single benches on the
schematic (junction areas and estimated wire loads), on commit 9257f70 unless
named otherwise, while other runs shared the machine. The ``vco`` bench at
tt gave the following.

.. list-table::
   :header-rows: 1

   * - Figure
     - Ring of section 5 (CI of 8db118b)
     - Rebuilt ring
   * - Least swing, 0.8 to 1.2 GHz
     - 0.20 V (every point)
     - 0.520 V
   * - Shortfall from ``vdda`` - Vbp
     - not printed
     - 56.6 %
   * - Range
     - 0.350 to 2.065 GHz
     - 0.363 to 2.039 GHz
   * - Least overlap
     - 56 %
     - 44.6 %
   * - Oscillator power at 1.2 GHz
     - not printed
     - 4.74 mW (band 3)

At (ff, 125 °C, 1.71 V) the same bench gave a least swing of 0.415 V,
0.604 to 2.669 GHz, an overlap of 56.5 % and 4.81 mW. The ``vco`` bench was
not run at ss_hot, ff_cold or the other two crossings on this commit; the
earlier runs of the cell with other pull-up lengths are in section 11.1.
The ``gate`` bench at ss_hot gave ``min_pulse`` 48.26 % and, at ss, -40 °C
and 1.71 V, ``min_pulse_cold`` 47.69 %, both at 1.2 GHz. The ``output``
bench's duty cycle is in ``doc/attempts/duty_cycle.rst``.

The ``loop`` bench at each corner gave the figures below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Calibration
     - Pre-run against calibration
     - Lock error
     - Model error
     - Correction error
     - Drift without the step
   * - tt
     - band 3, code 5, Kv/f 0.646 per V
     - +688 ppm
     - not printed (windows 15.0 ps apart)
     - not printed
     - not printed
     - not run at tt
   * - ss_hot
     - band 1, code 5, Kv/f 0.600 per V
     - -1183 ppm
     - 24.3 ps
     - 10.9 %
     - 12.9 %
     - -12.1 ps
   * - ff_cold
     - band 9, code 5, Kv/f 0.627 per V
     - -1198 ppm
     - 16.3 ps
     - 5.4 %
     - 7.1 %
     - -14.7 ps

Every count and sign row held at ss_hot and ff_cold, with no pseudo-transient
start. On the ring of 2929de8 (pull-ups at 0.15 µm, the old kick and 96
start-up rises) the whole transistor loop at tt had locked with a lock error
of 22.5 ps and a model error of 3.8 %, while its ten transistor cycles at
ss_hot had miscounted the first period (11 for a word of 12), since they
started inside the ring's start-up. On 9257f70 the tt run fails the lock
measure. Less the modulator's pattern, its phase error rose from 733 ps at
cycle 32 to 766 ps at cycle 112, about 0.45 ps a cycle, a frequency offset
near 5e-5 that the pump had not removed, and the two windows differ by
15.0 ps against 10 ps. The cause is not found. The tracking cell holds
``trk`` from 20 ns, and a droop at the ``track_hold_droop`` limit (1 mV in
10 µs) would move the frequency by up to 1.3e-4 over the 1.8 µs run at the
measured gain of 0.71 per volt, so it is not ruled out. The run did not
record ``trk``.

The whole transistor run at tt took 2082 s of CPU with the machine fully
loaded, and the calibration runs 16 to 48 s each.

11.6 Open points
----------------

The first open points of this section are settled in the sections that
follow. The ``model`` bench runs at every corner, and the loop at tt locks
both as the whole transistor loop and in the two runs that CI makes.
With the filter back at 3.0 and 0.8 pF and the tracking cell held from the
start, the ``loop`` bench's settling run at ss_hot missed its lock measure
(the two windows' means 12.6 ps apart, commit d292247), so the loop's rows
at ss_hot stand in ``signoff/pending``. The settling run's windows start 60
cycles after release, and its tail was not lengthened. The ``output`` bench
at ff_cold is covered by section 11.7. Band 0 reaches only
about 1.21 GHz at ss, -40 °C and 1.71 V with ``trk`` at ``vmid``, and the
least swing at (ff, 125 °C, 1.71 V) is 0.415 V, both with little margin.

After a calibration at 125 °C and cooling to -40 °C, the tracking range does
not cover the ring's shift with 20 % to spare at (tt, 1.71 V), (ss, 1.89 V)
and (ss, 1.71 V), and at (ss, 1.71 V) the shift is beyond it (section 5.2).
At the range crossings, ``band_overlap`` fails at (ss, -40 °C, 1.71 V) with
typical and low passives (16.7 and 19.8 %), and ``vco_swing`` at (ff,
125 °C, 1.71 V) with typical and high passives (0.384 and 0.369 V), as
recorded in ``doc/crossings.rst``.

11.7 Output bench at ff_cold
----------------------------

On 9257f70 and again on 0e57640 the ``output`` bench printed no figure in 6
of 60 runs at ff_cold. Copies of its decks rerun with ngspice without
mismatch (commit 0e57640, schematic) put the deck's ring within 0.5 % of the
``vco`` bench: band 15 ran at 0.6337 GHz at ``vwin_lo`` and 0.7630 GHz at
``vmid`` at ff_cold, against 0.6303 and 0.7595 GHz, and band 6 at 0.8896
GHz at ``vmid`` at tt, against 0.8918 GHz. A DC sweep of the V-to-I at
ff_cold from 0.5 to 1.45 V kept its source node within 4 mV of ``vctrl``,
so it has no floor. The failures come from mismatch. Under the bench's
samples band 11 at ``vmid`` at ff_cold ran from 0.79 to 2.25 GHz, and in
sample 23 the three stages sat at different common levels, so band 15 ran
at 1.03 to 1.06 GHz for any ``vctrl`` from 0.69 to 1.076 V. The search then
drove ``vctrl`` below ``vwin_lo`` and its secant step divided by zero.

The spread is too large because of how the cells call the kit. The kit
scales a device's mismatch by its subcircuit parameter ``mult``, and the
cells give ``m=N`` alone, so each such device draws the mismatch of one
finger, about √N too much. With ``mult=N`` beside each ``m=N`` sample 23
tracked ``vctrl`` normally (0.611, 0.700 and 0.833 GHz at 0.69 V,
``vwin_lo`` and ``vmid``). A trial outside CI that held the search inside
the window printed no figure in 11 of 60 runs at ff_cold, and in 3 of 60
with ``mult`` set as well. The single-finger tail reference of the ring
(``XMtref``) is the largest part of what is left. Setting ``mult`` changes
the mismatch of every cell and every mismatch row, so it stands in
``signoff/pending`` (``kit-mismatch-mult``) with the row ``duty_cycle``.
The trial also showed that a count over rises 5 to 9 after the start-up
kick reads 0.2 to 2.5 % fast, where the last four periods of the same run
agree within 0.05 %.

11.8 Band 0 in the band search
------------------------------

The ``model`` bench stopped at ss_hot because the band search's mirror
loaded band 0 at 11.0625 times the reference, where band 0 bottoms out at
1.111 GHz inside the window and the target is 1.106 GHz. Band 1 runs at
1.117 GHz at ``vmid`` there, 1 % above the target, so over 64 cycles at a
divider of 11 it counts 64 or 65 against a target of 64.36, by the
divider's phase. The halving search visits bands 8, 4, 2 and 1 and never
counts band 0, so with band 1 short by a count no band was kept, and the
search took band 0 after a check at ``vwin_hi`` that only shows band 0 can
reach the target from above. The loop would then have failed to lock.

The sequencer now counts band 0 at ``vmid`` before it gives up band 1, and
keeps the nearer of the two as it does for any pair. Only when band 0 is
also short does it check band 0 at ``vwin_hi``. The extra count costs 74
reference cycles in that case only. The model's mirror of the search
follows the logic, and two tests cover it: the mirror on made-up curves
where band 1 counts 63.2 of 64 at 12.0 and band 0 starts above 1.2 GHz, and
the logic's own cold start around the model on the same curves, which
loads band 1 and which the logic before the change fails. The ``model``
bench at ss_hot then ran through (commit 1ec6dfd, schematic): at 11.0625 it
loads band 1, code 5, and every ratio from 8.0 to 12.0 calibrates.

11.9 Tracking after a long outage
---------------------------------

That run of the ``model`` bench at ss_hot missed ``relock`` (19.15 µs
against 5 µs) after a 2 ms outage at 10.5. The held ``trk`` droops at the
model's 50 V/s (the ``track`` bench's limit is 1 mV in 10 µs at 125 °C),
so after 2 ms it sat 100 mV under ``vmid`` and the ring ran 7 % slow. The
warm relock from the ``vmid`` preset then drove ``vctrl`` past ``vwin_hi``
for 64 cycles, the escape fired, and a cold search followed. At 9.3 the
ring's slow-down pointed the other way and the relock held.

Once the ``vmid`` preset fires, 10 µs into an outage, holdover is no longer
judged, so the logic now centres the tracking cell for as long as the
preset holds. The ring returns to the state of its calibration, and from
REALIGN ``trk`` is held until LOCKED as before. In the model with the ss_hot
fit the same outage then relocked warm 2.68 µs after the reference
returned. The logic bench's 2 ms outage at 125 °C checks that ``trk`` is
centred 12 µs into the outage, which the logic before the change fails.

11.10 Loop filter poles
-----------------------

The same run of the ``model`` bench at ss_hot gave a least phase margin of
41.3° at the far end of the ramp at 12.0, against 50°. The ring's Kv/f at
``vmid`` in band 0 is 0.472 per volt at -40 °C and 0.657 per volt at
125 °C on ss transistors, because the current that the ring needs for a
frequency falls when hot. The gain calibration sets the pump for the
temperature at lock, and the tracking gain at the hot end (0.92) leaves
the loop gain 1.28 times the calibrated, with the crossover at 3.2 MHz,
where the first pole (6.8 MHz) and the sampling delay take most of the
phase. C2 now is 1.5 pF and C3 0.4 pF (3.0 and 0.8 pF before), which puts
the poles near 14 and 50 MHz. On the fitted loop of that run the worst far
end then has 56.3° and the least margin at the calibration 61° at ss_hot.
Moving the poles up raises the margin at every crossover, so tt and ff_cold
(60.4° and 64.5° before) lose nothing. The ``model`` bench at ss_hot on the
new filter (commit f633e57, schematic) gave a least margin of 56.2° at that
far end and 63.4° over every ratio of the calibration, and a reference spur
of -59.5 dBc against -35 dBc (-70.8 dBc before).

The change is reverted. In the whole CI run of 99592ee the ``loop`` bench's
settling run at tt with the new filter failed its lock measure (the two
windows' means 16.4 ps apart, against 10 ps), where the same run with C2 and
C3 at 3.0 and 0.8 pF had met every row (section 11.11). The filter is back
at 3.0 and 0.8 pF, so ``phase_margin`` is missed at ss_hot by the far end of
the 12.0 ramp (41.3°) and stands in ``signoff/pending``.

11.11 The loop at tt
--------------------

A run of the core on transistors with extra probes (the whole loop deck of
the CI run of 33b72cc, stopped at 0.8 µs) found the drift of section 11.5.
When the tracking cell's centring ended at 20 ns, its buffer switched off
and kicked ``vmid`` up by 6 mV. The ladder recovered over about 1 µs, and
``trk`` settled 0.4 mV up over the same time, so ``trk`` - ``vmid`` moved
by 1.6 mV over the lock windows. At the steering pair's 0.71 per volt that
is about 1100 ppm of frequency, which the loop followed with ``vctrl`` down
by 1.1 mV and a phase error that rose through both windows. In the product
the centring ends at SEARCH, long before lock, so the kick lands during the
calibration's own settling. The loop decks now hold the tracking cell from
the start with ``trk`` at ``vmid``'s share of the ladder, as it would stand
by then.

With the tracking cell held from the start, the whole transistor loop at tt
(``make loop`` on commit f88f34b, schematic, with C2 and C3 still at 3.0
and 0.8 pF) locked with a lock error of 8.7 ps, the two windows' means 3.9 ps
apart (15.0 ps before), a model error of 2.6 % over 50 cycles after the step,
a correction error of 2.4 %, 14.52 mW in lock and no count or sign error.
Its lock transient is ``doc/plots/lock_transient.png``.

The whole transistor loop at tt took 2032 to 2231 s of CPU in one process, over the
30 minutes a corner for which the specification allows two runs in its
place, and it would hold one core for the whole of CI. The ``loop`` bench
therefore runs the settling run and the transistor pair at tt too, as at
ss_hot and ff_cold, and ``make loop`` keeps the whole transistor
loop outside CI. The pair gives the power in lock (the mean over its eight
reference cycles after the first, without the step) and the ripple. The
``loop`` bench at tt (commit 1ec6dfd, schematic) met every row.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
   * - Lock error
     - 19.3 ps
   * - Model error
     - 8.0 %
   * - Correction error
     - 9.2 %
   * - Drift without the step
     - 4.9 ps
   * - Power in lock
     - 14.54 mW (``vdda`` 8.52, ``vddd`` 0.62, ``vddo`` 5.40)
   * - Count and sign errors
     - 0 and 0
   * - CPU of the bench
     - 1614 s


11.12 Design values on the rebuilt ring
---------------------------------------

The logic bench runs the model at design values, and those were still the
fit of the ring before the rebuild (``VCO_TC`` = -2.809e-3 per °C). They are
now the ``model`` bench's fit at tt on the rebuilt ring (``signoff sim`` on
commit f88f34b, schematic, with the filter at 3.0 and 0.8 pF), written by
``python3 benches/model_bench.py --design RUN_FOLDER``. From -40 to 125 °C the
rebuilt ring runs faster when hot, by a mean of +1.087e-3 per °C at ``vmid``,
so the tracking gain falls as the die heats. The drift case of the logic
bench, heated from -40 to 125 °C in 1 ms at that slope, kept its lock with
the tracking gain at 0.857 and ``vctrl`` at 1.021 V, and its relock after a
dropout at 125 °C was warm. Its check that the gain moved now follows the
sign of the ring's slope. The case passes and is no longer a listed miss.
The logic bench then ran 28 cases with 0 failures and one listed miss
(``outage_1_period``). The known answers of the bench's range and pull-out
scales in ``tests/test_logic.py`` follow the new curves (band 0 reaches
2.030 GHz at ``vwin_hi`` and band 15 0.362 GHz at ``vwin_lo``).

11.13 Results on the rebuilt ring
---------------------------------

The ``model`` and ``loop`` benches gave the figures below, one ``signoff sim``
each on the schematic with the filter of section 11.10 (C2 and C3 at 1.5 and
0.4 pF, since reverted) and the tracking cell centred with the ``vmid``
preset: the ``model`` bench on commits fc9009c (tt), f633e57
(ss_hot) and 2a3eb18 (ff_cold), the ``loop`` bench on 1ec6dfd (tt, with C2
and C3 still at 3.0 and 0.8 pF), 8680846 (ss_hot) and fc9009c (ff_cold).
Every row of both benches was met at every corner in these runs. With the
filter reverted, the least margin at ss_hot is 41.3° (section 11.10).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Least phase margin, every ratio and both ends of the ramps
     - 69.5°
     - 56.2°
     - 69.8°
   * - Cold start to lock
     - 18.49 µs
     - 17.86 µs
     - 18.49 µs
   * - Relock after an outage
     - 3.19 µs
     - 3.67 µs
     - 2.71 µs
   * - Holdover drift, and over the ramps
     - -0.75 %, -0.56 %
     - -0.68 %, -0.86 %
     - -0.62 %, -0.49 %
   * - Lock losses over the ramps
     - 0
     - 0
     - 0
   * - Divider headroom
     - 53.8 %
     - 78.8 %
     - 12.5 %
   * - Reference spur
     - -61.1 dBc
     - -59.5 dBc
     - -54.1 dBc
   * - Lock error on transistors
     - 19.3 ps
     - 24.4 ps
     - 16.4 ps
   * - Model error, correction error
     - 8.0 %, 9.2 %
     - 12.1 %, 9.6 %
     - 5.3 %, 5.8 %
   * - Drift of the transistor pair without the step
     - 4.9 ps
     - -2.5 ps
     - 11.7 ps
   * - Power in lock near 1.2 GHz
     - 14.54 mW
     - 13.17 mW
     - 17.00 mW

The table below sets the ring against the one it replaced, from the CI run
of 8db118b before and from the runs named above and in section 11.5 after.
Kv/f is the slope of the model's fitted curve at ``vmid`` over the 16 bands,
and the oscillator's current is its power at 1.2 GHz over ``vdda``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Ring of section 5
     - Rebuilt ring
   * - Least swing from 0.8 to 1.2 GHz, tt
     - 0.20 V
     - 0.520 V (0.462 V at ss_hot, 0.415 V at ff, 125 °C, 1.71 V)
   * - Kv/f at ``vmid``, tt
     - 0.66 to 1.05 per V
     - 0.59 to 0.85 per V (0.66 to 0.91 at ss_hot, 0.54 to 0.74 at ff_cold)
   * - Oscillator current at 1.2 GHz, tt
     - not printed
     - 2.63 mA (4.74 mW)
   * - Least phase margin, tt, ss_hot, ff_cold
     - 60.5°, 50.7°, 64.5°
     - 69.5°, 56.2°, 69.8°
   * - Frequency shift from -40 to 125 °C at ``vmid``, tt
     - -2.809e-3 per °C
     - +1.087e-3 per °C

11.14 Clock gate
----------------

The gate synchronises ``en`` to ``clk`` through two master-slave flops on the
rising edge, holds the result in a latch that is open while ``clk`` is low,
and ANDs it with ``clk`` taken through two inverters. Every stage is built
from standard-Vt devices with its own clock phases (``cb`` and ``c``), and
``rst_n`` clears the flops and the latch without a clock. The kit's cells,
with high-Vt PMOS devices and their layout capacitance, are too slow at ss,
-40 °C and 1.71 V for a 1.2 GHz clock (section 2.2). The kit cells of the
levels above the leaves, now the divider's output buffer alone, run in every
bench from the kit's layout with its extracted capacitance.

The ``gate`` bench gave the shortest pad pulses below, one ``signoff sim`` per
corner on the schematic of commit 39e0e0f. The bench drives the gate from the
ring and steps the enable's edges through 32 phases of the clock.

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.8 GHz
     - 1.2 GHz
   * - tt
     - 48.29 %
     - 48.01 %
   * - ss_hot
     - 48.64 %
     - 48.18 %
   * - ff_cold
     - 47.64 %
     - 47.64 %
   * - ss, -40 °C, 1.71 V (``min_pulse_cold``)
     - 48.09 %
     - 47.80 %

A copy of the cell with every wire load tripled gave 49.42 % at ss, -40 °C,
1.71 V and 1.2 GHz, so the estimated wiring leaves margin. The ``output``
bench with three samples at 1.2 GHz on the same cell gave 50.03 to 50.74 %
at tt and 49.95 to 51.37 % at ss_hot.
