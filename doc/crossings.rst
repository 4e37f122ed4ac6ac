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

RESULTS_TEXT

3. Figures
==========

The table below is written by ``make crossings``. Figures are from the
transistor schematic with junction areas and estimated wire loads, one run
each with mismatch off, and the rows are judged with the configuration's
limits.

.. crossings table start

.. crossings table end
