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

   * - 4
     - Attempt 3 with a reset state (``bn`` pulled low, ``qb`` held high) and
       its output PMOS widened from 3.8 to 4.6 um, now driven by the ``vco``
       cell with the core's loads and found band and control voltage
     - tt, 1.2 GHz: 28 of 30 samples, mean 50.07 %, sigma 1.07 %, bound 46.86
       to 53.29 % (two samples found no band, a search fault since mended).
       ss_hot, 1.2 GHz: first 9 samples, mean 51.84 %, sigma 1.86 %, one
       sample at 54.80 %
     - The ring gives 0.31 V a side at ss_hot, and the restoring pair, as
       strong as its inverters, then flips near a tie, so small mismatch of
       that balance moves each edge. The converter stops between 1.27 and
       1.35 GHz at ss_hot, with or without the reset device.

The ideal pair of attempts 1 to 3 gave 0.5 V a side with sharp edges, so the
earlier figures do not carry over to the ring's drive.
