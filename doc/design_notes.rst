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
       The cells as committed give window means of 11.3 and 7.6 ps and
       12.3 mW (``signoff sim`` of the ``loop`` bench at tt, 1120 s of CPU)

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

The closed-loop deck holds about 900 transistors and runs 2 us at a step of
at most 1/50 of the oscillator period, on one thread. Its CPU time was
measured as follows, on a machine shared with other simulations.

.. list-table::
   :header-rows: 1

   * - Corner
     - Cells
     - ngspice CPU of the closed-loop deck
   * - tt
     - first cut of every cell (244-device detector)
     - 2413 s
   * - tt
     - as committed
     - 1120 s
   * - ss_hot
     - first-cut detector and pump, first oscillator
     - stopped unfinished after about 31 minutes of CPU, so over 30 minutes

Calibration adds about a minute and the pre-run under two. At ss_hot the run
exceeds 30 minutes, so the extreme corners wait for the two-run substitute
(a settling run on behavioural oscillator and divider fitted at that corner,
and ten reference cycles on transistors started in lock). Until then the
``loop`` bench runs the whole transistor loop at tt only, and ``lock_corners``
is listed as pending.

Two settings cut the time. XSPICE devices set ``trtol`` to 1 by default, which
took a third more steps and rejected one in four; ``xtrtol=7`` restores the
analog default, and the steps stay bounded by the 1/50-period maximum. KLU was
about a fifth faster than Sparse. The rebuilt detector (107 devices) and pump
(91) also took 167 devices out of the deck.

The divider and output-path benches took the user CPU time below through
``signoff sim`` on one core each, on a machine shared with other simulations.
The ``output`` figure is for all 30 mismatch samples of one rate.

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

4. Operating point
==================

The core's DC operating point does not converge by gmin or source stepping
(metastable CML latches and TSPC loops), and ngspice falls back to its
pseudo-transient start, which ends in seconds with the first-cut converter
and ignores ``.ic``, so the deck presets ``vctrl`` through a bench switch (see
section 2.1). With the set-reset output converter, before it had a reset, the
pseudo-transient start did not end in 7 minutes at any corner (see
``doc/attempts/duty_cycle.rst``). Starting from
``uic`` instead left the bias and the oscillator in a low-current state at tt,
with the ring near 0.5 GHz after 100 ns.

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

