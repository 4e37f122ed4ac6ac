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
   * - 5
     - Attempt 4 with the restoring inverters twice as wide as the
       cross-coupled pair (2/4 um against 1/2 um)
     - ss_hot, 1.2 GHz, first 8 samples: mean 51.43 %, sigma 1.26 %. With no
       mismatch 49.86 to 50.62 % over the three corners and both rates.
       30-sample bounds (``signoff sim`` of the ``output`` bench):
       tt 47.08 to 52.90 % and TT08 at 1.2 and 0.8 GHz, ss_hot 47.27 to
       54.85 % and 48.41 to 52.92 %, ff_cold 47.07 to 53.52 % and FF08
     - Misses by 0.85 point at ss_hot and 1.2 GHz, where the mean is 51.06 %
       and sigma 1.26 %. With mismatch the mean there sits a point above
       tt's (49.99 %), so no single trim of the output PMOS holds both
       corners inside 46 to 54 %.

Three more variants were run on the first 8 samples at ss_hot and 1.2 GHz.
Restoring inverters of 4/8 um gave mean 51.46 % and sigma 1.27 %, so the
pair's balance no longer limits. A driver first stage of twice the width
gave sigma 1.34 %, and that with the mux and the gate's output stage also
doubled gave 1.32 % with the mean 1.2 points higher, so the single-ended
path after the converter does not limit either. Halving the readout pair
moved the mean up by 3.7 points for a sigma of 1.1 %. On four of those
samples the ring's own rising mean crossings stood 49.74 to 50.09 % of a
period apart, while the pad gave 51.48 to 52.58 %, so the spread arises in
the converter's two slicing paths (self-biased inverters, pulse gates and
latch) and not in the ring.

The ideal pair of attempts 1 to 3 gave 0.5 V a side with sharp edges, so the
earlier figures do not carry over to the ring's drive.

The row is not met yet. Attempt 5 holds five of the six points, and the spread
at ss_hot and 1.2 GHz arises in the converter's two single-ended slicing
paths. A slicer that compares the two ring phases directly, or larger devices
in the self-biased inverters and the pulse gates, are the next candidates.
