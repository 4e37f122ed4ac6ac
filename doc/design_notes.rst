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
stage is a ``--stage`` of ``model/loop.py`` and ran through ``signoff sim`` at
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
       preset at ``vmid``, the means are -148.8 and -88.4 ps at 2 us, still
       settling, and 12.3 mW (1618 s of CPU, ``doc/plots/lock_transient.png``)

1.1 Runs at each corner
-----------------------

The ``loop`` bench calibrates the band, the pump code and ``vctrl`` on the
corner's own oscillator with its loop loads (the divider's CML cell with its
converter, and the output converter), with the window taken from the ladder
at the corner's supply and the pump code at or below the computed current.
It then runs the loop at ratio 11.9375 from the core's own preset and a 1 ns
phase error (the divider leads). The preset code is the ladder voltage
nearest the calibrated ``vctrl`` (``psel`` = 10, ``vmid``, at every corner so
far), and ``rst_n`` and ``div_rst_n`` are low through the operating point and
released at 2 and 20 ns. The whole transistor loop takes over 30 minutes of
CPU at ss_hot, so the extreme corners use two runs. The runs are listed in
the table below.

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
     - preset, 1 ns error, 2 us
     - ``lock_error_ps``, ``power_mw``
   * - settling run
     - ss_hot, ff_cold
     - oscillator and divider behavioural, fitted at the corner in the same
       bench run; the rest on transistors, clock gate closed as in ACQUIRE
     - preset, 1 ns error, 3 us
     - ``lock_error_ps``
   * - ten transistor cycles
     - every corner
     - every block on transistors
     - filter nodes at the previous run's final integrator voltage (``.ic``),
       reference placed at that run's final mean phase error, run once as it
       is and once with the divider 1 ns further ahead
     - ``short_count_errors``, ``short_sign_errors``, transistor response
   * - model pair
     - every corner
     - real-number model with the model bench's fit, made in the same bench
       run
     - the model's own lock voltage in the same band and pump code, without
       and with the 1 ns step
     - ``model_error_pct`` against the transistor response

The results of the last runs are given in the table below (schematic with
junction areas and estimated wire loads, ratio 11.9375).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - ``lock_error_ps``
     - 148.8 (whole transistor loop, still settling at 2 us)
     - not run, calibration fails
     - 28.4 (settling run, 3 us)
   * - ``power_mw``
     - 12.29 (whole transistor loop)
     -
     -
   * - ``short_count_errors``
     - 0
     - not run
     - 0
   * - ``short_sign_errors``
     - 0
     - not run
     - 0
   * - ``model_error_pct``
     - not printed, the model's fit failed
     - not run
     - 7.25
   * - ``pseudo_transient_runs``
     - 0
     - not run
     - 0

At ss_hot the calibration deck gives band 0 from 0.9228 to 1.1908 GHz over the
window (0.759 to 1.187 V at 1.71 V), 0.25 % short of 1.19375 GHz, so the run
stops with a calibration failure. At tt the model bench's deck of band 15 at
its second temperature stopped on a failed measure, so the model pair did not
run. The transistor responses to the 1 ns step fall to 234 ps (tt) and 314 ps
(ff_cold) of it after ten cycles; the model's falls to 386 ps at ff_cold.

The behavioural oscillator (``model/beh/vco_beh.spice``) takes the band's
curve as the quadratic through its three calibration points, and each output's
centre and half swing from the point at ``vmid``. The behavioural divider
(``model/beh/divider_beh.spice``) counts the modulator's word and takes its
output delay and edge from a short transistor run of the oscillator and the
whole divider at modulus 11, which must count 11 in every period. Only the
delay within one oscillator period is seen from outside the divider, so the
whole periods of the chain's latency are left out of the stand-in. That is a
loop delay of 1 to 2 ns, about 1 degree of phase at 2 MHz.

A response is the with-step run's phase error minus the run's without, for
each of the ten reference cycles, so the modulator's wander and any start-up
offset of the preset cancel. ``short_sign_errors`` counts the cycles in which
the response moves away from zero, and a first cycle that does not show the
step fails. ``short_count_errors`` counts the divider periods in both runs
whose count of oscillator edges differs from the word on ``w0`` to ``w4`` at
the divider edge that starts them. ``model_error_pct`` is the largest
difference of the two responses as a share of the step.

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
- The bench switch on ``vctrl_cp`` hid the pump's preset from every run. With
  ``rst_n`` and ``div_rst_n`` low the core's operating point now converges by
  gmin stepping, so the deck starts from the pump's own preset buffer
  (``psel0``, ``psel1``) and the switch is gone. The ten-cycle runs start in
  lock through ``.ic`` on the filter's nodes, which the converged operating
  point keeps.
- The whole transistor loop kept every node's waveform in memory, 3.7 GB at
  tt. The decks now ``.save`` only the vectors they write.
- Started from the ladder's ``vmid`` instead of the calibrated ``vctrl``, the
  loop must first move ``vctrl`` by 27 mV at tt and 72 mV at ff_cold. The phase
  error then decays along the filter zero's slow tail, so a 2 us settling run
  at ff_cold ended at window means of 275.6 and 127.1 ps. The settling run
  lasts 3 us.
- The lock measure paired every reference edge from the start of the run and
  stopped on an early slip. It pairs only inside its two windows, where a slip
  still fails.
- A missing or wrong ``vvp`` path gives a word of 0 with no error in plain
  ngspice. The modulator deck prints an error unless every bit is at a clean
  level and M stays within 5..16.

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
  sample's start-up charge relaxed during the measured cycle. The hold lasts
  to 8 ns.
- At ss_hot a minimum-size gate delayed the watchdog's busy signal by 300 ps,
  so ``miss`` came one period late at 1.2 GHz. The gates are wider.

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
- The divider's operating point does not converge on its own (metastable CML
  latches and TSPC loops), so its bench starts with ``uic``. The closed-loop
  deck converges with its ``.ic`` on the filter and ring.
- An instance name was used twice in ``mod_retime`` and stopped ngspice.
- Cell 0 drew 0.93 mA. Latch tails of 80 uA and 50 uA bring it to 0.76 mA.
- The bench printed every ``meas`` result as a figure. Its measures now write
  to a null device and run only after the edges are counted.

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

Bias (``bias_beta``)
~~~~~~~~~~~~~~~~~~~~

- The core PMOS mirror (W 4, L 2) left the mirror gate at 0.40 V and an NMOS at
  the edge of saturation at ss_hot. PMOS W is 16 um.
- Output current sigma was 1.5 uA. NMOS W 8, L 4 and PMOS W 16, L 2 halve it.

Modulator (``rtl``)
~~~~~~~~~~~~~~~~~~~

- A reset variable initialised to 0 gives no falling edge, so the bench's word
  stayed unknown until the first clock. The bench drives reset 1, then 0.
- Icarus 13 rejects constant selects in ``always`` blocks of the encoder. It
  is a continuous assignment.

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
     - with the reset and preset cells
     - model fit (the ``model`` bench's block decks) and the model pair
     - about 13 minutes, from 15 minutes of wall time on one process
   * - every corner
     - with the reset and preset cells
     - calibration (six or seven points) and the divider fit
     - 35 to 60 s and 35 to 60 s

At tt the calibration, the whole loop and its pair take 2047 s (34 minutes)
of ngspice CPU, over the 30-minute aim. The model's fit inside the ``loop`` bench repeats the ``model``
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

4. Operating point
==================

With ``rst_n`` and ``div_rst_n`` low and ``en`` high, every latch of the
signal path has a defined state, and the core's operating point converges by
ngspice's dynamic gmin stepping in every loop deck run so far (tt and ff_cold
with the pump's preset buffer on, and with ``.ic`` on the filter). The bench
prints ``pseudo_transient_runs``, the number of its loop decks whose log shows
the pseudo-transient start, against a project row of 0. The set-reset output
converter now runs in the loop.
