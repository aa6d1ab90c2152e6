.. ==============================================================================
.. crossings.rst                  block benches at the range crossings
.. ==============================================================================

Range crossings
===============

1. Conditions
-------------

The sign-off corners pair slow transistors with the cold end, low supply and
worst-case passives, and fast transistors with the hot end, high supply and
best-case passives. Each block's shortest bench was also run once, outside CI,
at the crossings that the specification's ranges allow, listed in the table
below. The slow and cold crossing is the sign-off's own slow corner, where CI
already runs every block bench.

The figures below come from a run on the design of the last CI run, after
the changes of the design notes 3.24 to 3.28 (the arbiter's output edges,
keep_flop in the fast count and the lap counters, the fast ring's enable pin
and the catch on the previous equality).

.. list-table:: Crossing corners (benches/long/crossings.toml)
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - fast_low
     - ff
     - 1.08
     - 105
     - bcs
   * - slow_bcs
     - ss
     - 1.08
     - -40
     - bcs
   * - fast_wcs
     - ff
     - 1.32
     - 105
     - wcs

2. Results
----------

Every figure comes from one run of `make crossings` (signoff sim of each bench
in benches/long/crossings.toml at the three corners), on the schematic with
estimated wire loads. The TDC block's shortest bench is the bare ring pair;
the tdc bench itself was not run at the crossings, because its five parts
take 8 to 16 minutes each a corner.

.. list-table:: Block figures at the crossings
   :header-rows: 1

   * - Bench, figure (limit)
     - fast_low
     - slow_bcs
     - fast_wcs
   * - comparator, polarity at ±0.9 mV (1)
     - 1
     - 1
     - 1
   * - comparator, decision time (at most 80 ns)
     - 26.8 ns
     - 39.0 ns
     - 26.7 ns
   * - rings, T2 - T1 (above 0)
     - 53.0 ps
     - 41.3 ps
     - 42.9 ps
   * - rings, T2
     - 3.39 ns
     - 2.85 ns
     - 2.71 ns
   * - settling, act delay less C10 settling (at least 0)
     - 13.2 ns
     - 9.6 ns
     - 20.4 ns
   * - settling, act held across clock edges (1)
     - 1
     - 1
     - 1
   * - settling, act pulse (0)
     - 0 ns
     - 0 ns
     - 0 ns
   * - sampling, worst front-end error of three inputs (±0.5 LSB)
     - 0.035 LSB
     - 0.145 LSB
     - 0.004 LSB

The run before those changes read decision times of 26.6, 38.7 and 26.6 ns
and T2 - T1 of 52.7, 40.8 and 42.8 ps; the other figures are unchanged. The
ring rows come from a later run of the bench rings alone at the three
crossings (signoff sim run cross_rings_w17), on the wider ring stages of
design note 3.31; before them the rings read T2 - T1 of 52.8, 41.4 and
42.8 ps with T2 of 3.45, 2.93 and 2.75 ns.

Every block works and meets its rows at the three crossings, so no block was
changed and no crossing row was added to the sign-off. Two figures are the
tightest of all runs. The settling margin is smallest at slow_bcs (9.6 ns),
where the act delay comes from a best-case resistor while the switches are
slow. T2 - T1 is largest at fast_low (53.0 ps), where the ring is slow at the
low supply and the hot end, so the TDC gives the fewest counts a LSB there and
the controller's lap search may settle one step higher than at fast.
