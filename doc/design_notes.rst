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
     - STAGE_OSCILLATOR
   * - ``divider``
     - bias
     - STAGE_DIVIDER
   * - ``transistor``
     - none
     - STAGE_TRANSISTOR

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
  and the XSPICE bridges default to 1 ns delays. The delays are set to
  20 ps and 1 ps.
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
- A missing or wrong ``vvp`` path gives a word of 0 with no error in plain
  ngspice. The modulator deck prints an error unless every bit is at a clean
  level and M stays within 5..16.

2.2 Blocks
----------

BLOCK_NOTES

3. CPU time
===========

CPU_NOTES
