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
       tt 47.08 to 52.90 % and 48.16 to 52.11 % at 1.2 and 0.8 GHz, ss_hot 47.27 to
       54.85 % and 48.41 to 52.92 %, ff_cold 47.07 to 53.52 % and 47.98 to 52.99 %
     - Misses by 0.85 point at ss_hot and 1.2 GHz, where the mean is 51.06 %
       and sigma 1.26 %. With mismatch the mean there sits a point above
       tt's (49.99 %), so no single trim of the output PMOS holds both
       corners inside 46 to 54 %.

   * - 6
     - Attempt 5 with the second stage AC-coupled and self-biased like the
       first (32 fF coupling, feedback gates of l = 2 um), its cross-coupled
       pair and the reset pull-down on ``bn`` removed, reset moved to the
       last pulse delay (``d3p``, ``d3n`` held low), and the pulse gates,
       latch, readout and output buffer twice as wide
     - ss_hot, 1.2 GHz: mean 51.00 %, sigma 0.99 %, bound 48.01 to 53.98 %
       (``build/ss_e1``). tt, 1.2 GHz: mean 50.54 %, sigma 0.66 %, bound
       48.57 to 52.51 % (``build/tt_e1``). ff_cold, 1.2 GHz: mean 50.60 %,
       sigma 0.51 %, bound 49.08 to 52.11 % (``build/ff_e1``)
     - Meets the row at the three corners at 1.2 GHz, at ss_hot by 0.02
       point. The 0.8 GHz points are not yet rerun on this converter.

Three more variants of attempt 5 were run on the first 8 samples at ss_hot
and 1.2 GHz. Restoring inverters of 4/8 um gave mean 51.46 % and sigma 1.27 %, so the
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

The row was not met by attempt 5. It held five of the six points, and the
spread at ss_hot and 1.2 GHz arose in the converter's two single-ended
slicing paths.

Attempt 6
=========

Since attempt 5 the oscillator's fixed output capacitors went from 6.0 to
4.5 um. At ss_hot and 1.2 GHz the band search now ends in band 0 or 1 at
``vctrl`` 0.89 to 1.16 V, where the ring's swing is 0.17 to 0.23 V (the
bench's ``swing_v``). The converter of attempt 5 then gave mean 50.78 %,
sigma 2.20 % and a bound of 44.17 to 57.39 % over 30 samples, with two
samples outside 46 to 54 % (``signoff sim signoff/quiltra.toml output
--corner ss_hot -j 2 --at fout=1.2e9 --out build/ss_now``).

To find the stage where the spread arises, the first 8 sample decks were rerun
with the band and ``vctrl`` that the bench had found, and the edges of every
stage were read from the waveforms. The phase of each n-side edge after its
p-side edge, as a share of the period, is given in the table below (sigma
over the 8 samples, in points of duty). These reruns drew other mismatch
values than the bench's own final runs (their frequencies came out at 1.14
to 1.32 GHz), so they compare converters with each other and do not stand
for the row.

.. list-table::
   :header-rows: 1

   * - Converter
     - ring
     - ``ap``
     - ``bp``
     - ``q``
     - ``osc``
     - pad
   * - attempt 5
     - 0.39
     - 0.45
     - 2.51
     - 3.53
     - 4.09
     - 4.41
   * - second stage self-biased, no pair (d4)
     - 0.44
     - 0.29
     - 0.43
     - 0.68
     - 1.41
     - 2.08
   * - d4 with the timed path from the pulse gates on doubled (e1)
     - 0.44
     - 0.33
     - 0.58
     - 0.75
     - 1.17
     - 1.70
   * - d4 with only the readout and buffer doubled
     - 0.43
     - 0.33
     - 0.43
     - 0.91
     - 2.24
     - 2.89

The spread arose where the DC-coupled restoring inverter sliced the first
stage's slow output (0.4 to 0.6 V of swing) at its own trip point. The first
stage cancels its own offset through its feedback, but the second stage's
threshold mismatch moved each edge by 10 ps and more. The second stage is now
AC-coupled and self-biased as well. Two forms of it failed on the way:

- With the cross-coupled pair and the reset pull-down on ``bn`` kept, and
  feedback gates of l = 10 um, reset left ``hn`` near ground and the pair
  stayed latched after release, so the pad did not toggle.
- With l = 2 um the stage came out of reset, but the pad made only 9 of the
  25 edges that the measure needs.
- With l = 2 um and the ``bn`` pull-down removed, the stage switched the pair
  only every third ring period.

The pair and the ``bn`` reset were taken out. Reset now holds ``d3p`` and
``d3n`` low, so neither pulse gate fires and the latch keeps the state of its
own reset input. ``bp`` and ``bn`` sit at the stage's bias point (near
mid-supply) at the operating point, and are no longer bistable.

With that change alone (d4), the 30-sample run at ss_hot and 1.2 GHz gave mean
50.58 %, sigma 1.36 % and 46.50 to 54.66 % (``build/ss_d4``). Doubling the
pulse gates, latch, readout and output buffer (e1, now committed) gave mean
51.00 %, sigma 0.99 % and 48.01 to 53.98 % (``build/ss_e1``), inside the row.
The same converter gave 48.57 to 52.51 % at tt and 49.08 to 52.11 % at
ff_cold, both at 1.2 GHz with 30 samples.
Doubling only the readout and the buffer was worse on the 8-sample screen.

The converter still switches at ss_hot and 1.3 GHz: 50.82 % with no mismatch
(``signoff sim signoff/quiltra.toml output --corner ss_hot --samples 0 --at
fout=1.3e9 --out build/fast_e1``). The ``start`` bench at tt found the
operating point with every listed node set and every restart count right once
its node list named ``sp`` and ``sn`` in place of ``bp`` and ``bn``
(``build/start_e1b``).

A slicer that compares the two ring phases directly was not tried.

The whole CI run on the merged cells (converter of attempt 6 with the gate's
clock delay) gave an upper 3-sigma bound of 54.48 % at ss_hot and 1.2 GHz over
30 samples, with one sample outside 46 to 54 %. A single ``signoff sim`` of the
same bench on the same cells gave 47.16 to 53.83 %. The row is not met.

Rerun on the rebuilt ring
-------------------------

The ``output`` bench was rerun, with no change to the converter or driver,
on the symmetric-load ring of the design notes, section 11 (commit 9257f70
with the band table of the same ring), 30 samples at each corner and
frequency. ``signoff sim signoff/quiltra.toml output --corner ss_hot -j 2``
gave an upper 3-sigma bound of 53.24 % at ss_hot and 1.2 GHz, with every
sample from 48.20 to 53.24 %, and at tt 52.25 % with every sample from 48.55
to 52.25 %. At ff_cold 54 of 60 runs gave 49.97 to 51.83 %, but 6 printed no
figure: in those samples the band search's secant step divided by zero,
because band 15 stayed near 0.86 GHz from ``vctrl`` 0.74 down to 0.69 V and
never reached 0.8 GHz, although the ``vco`` bench reads band 15 at 0.63 GHz at
``vwin_lo`` there. The bench's printed swing of the ring at its points at
ss_hot was 0.32 to 0.73 V, where the old ring gave 0.2 to 0.4 V, so the
converter's offset turns into less duty error. The row is met at tt and ss_hot in these runs and stays
pending for the runs at ff_cold that print no figure.
