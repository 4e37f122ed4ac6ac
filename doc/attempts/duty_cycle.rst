.. ------------------------------------------------------------------------------
.. duty_cycle.rst    attempts at the pad duty-cycle row
.. ------------------------------------------------------------------------------

==========================
Duty cycle, attempt record
==========================

The row asks for 46 to 54 % at the pad into 1 pF, at mean and 3 sigma over 30
mismatch samples, at tt, ss_hot and ff_cold and at 0.8 and 1.2 GHz. Every
figure below is from the ``output`` bench on the transistor schematic,
through ``signoff sim`` with 30 samples.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Converter
     - Result
     - Why it fell short
   * - 1
     - Input pair with mirror loads and push-pull outputs (committed now)
     - tt: 49.05 % mean, sigma 3.08 % at 1.2 GHz, span 39.8 to 58.3 %
     - Short mirror devices drive slow nodes, so 7 to 12 mV of threshold
       scatter moves 0.4 to 1 % of duty per 10 mV.
   * - 2
     - Each side AC-coupled into a self-biased inverter, restoring inverters
       with an equal cross-coupled pair
     - sigma 0.57 to 0.75 %, but the mean moves from 46.6 to 52.3 % over
       corner and rate; 3 of 6 points miss
     - Each side is sliced on its own, so corner shifts of edge shape and P/N
       balance move the two output edges differently.
   * - 3
     - Attempt 2 with both output edges taken from rising-edge pulses of the
       two sides through a set-reset latch and a cross-coupled readout
       (commit 7a596ee)
     - bound inside 46.8 to 53.8 % at every corner and rate (tt measured one
       trim step earlier)
     - Meets the row, but its latches leave the closed-loop deck with no
       operating point that ngspice finds (gmin and source stepping fail and
       the pseudo-transient start did not end in 7 minutes at any corner).
       The loop at tt then cannot run, so the first-cut converter stays in
       place until the converter gets a defined power-up state.

The row is not shown out of reach. Attempt 3 meets it on the bench, and what is
missing is a converter state that the closed-loop deck can start from (for
example a reset device on the latch, or an initial condition the deck can set).
