.. ==============================================================================
.. tdc.rst                        Vernier TDC, design and measured figures
.. ==============================================================================

Vernier TDC
===========

1. Design
---------

The TDC (spice/vernier_tdc.spice) measures the time between the comparator's
leading edge (out_fast) and its lagging edge (out_slow). The leading edge
starts the slow ring (period T2) and the lagging edge the fast ring (period
T1). Both rings are counted. The fast ring gains T2 - T1 on the slow ring
every lap, and the catch is the fast edge that overtakes the slow edge of the
same lap number. The count is then the phase over T2 - T1, whatever the ratio
of the phase to T2, so the range is set by the 8-bit counter.

Both rings are five-stage inverter rings with a start gate, and every stage of
the fast ring is 10 nm (PMOS) and 5 nm (NMOS) shorter than the slow ring's
0.62 um. The difference therefore comes from every stage, and the gate area
(0.6 and 1.2 um2 a device) keeps the mismatch of T2 - T1 near a tenth of its
value. Both rings carry the same estimated wire loads.

The following blocks make up the TDC.

.. list-table:: Blocks of the TDC
   :header-rows: 1

   * - Block
     - Cell
     - Function
   * - slow and fast ring
     - vernier_ring_slow, vernier_ring_fast
     - T2 of 2.72 ns and T1 of 2.66 ns at tt
   * - lap gates
     - lap_gate, count_flop
     - pass ring edges to a lap counter from the second edge on
   * - fast lap counter
     - count_flop x 8
     - the count, count7 to count0
   * - slow lap counter
     - count_flop x 4
     - low four bits of the slow laps
   * - equality
     - lap_equal
     - eq, the low four bits of both counts are equal
   * - catch
     - catch_flop, count_flop x 2
     - caught (inverted slow level at a fast edge), held (slow level at the
       previous counted fast edge, reset low), eqs (eq at each counted fast
       edge)
   * - overtaking
     - catch_gate, count_flop
     - met rises at the fast falling edge after held, caught and eqs are all
       high, and stops the fast ring
   * - overflow
     - count_flop x 3
     - ovf when the fast count passes 255, or when the slow count reaches 16
       before the fast ring's first lap ends

An overtaking is the slow level sampled high at one fast edge and low at the
next. It happens once every T2/(T2 - T1) laps, and the equality of the lap
counts selects the one of the same lap number. The equality is sampled at
each counted fast edge on the counts of the laps before it, which are a whole
lap old, so the slow counter has T1 - (T2 - T1) to settle after a slow edge.
met then rises at the fast falling edge half a lap later and stops the fast
ring before its next edge. The two lap counts differ by less than 16 while the
phase is under 16 T2, and the early overflow flags every larger phase, where
equal low bits could meet at a false lap.

catch_flop samples about 125 ps ahead of its clock pin, so its clock passes
three minimum inverters. The sample is then taken 0.3 to 0.7 of T2 - T1 after
the fast edge. A catch at fast edge j reads j, so zero phase reads 1 and every
count lies between 0 and 2 above phase/(T2 - T1).

2. Ring pair
------------

The bare ring pair (benches/rings.sp) is started by one buffered edge, and
each ring drives the counter and catch inputs that load it in the TDC. T2 and
T1 are taken over ten laps from the second edge. The table gives T2 - T1 of
every seed from one run of `make ring-mismatch` (signoff sim of the bench
rings in benches/long/madtdc_long.toml, 10 mismatch samples at each corner,
schematic with estimated wire loads). That run used catch_flop before its
clock delay was added, where catch_flop is only a load on the fast ring's
output driver. The design value of T2 - T1 is 58.1 ps at tt, 59.4 ps at slow
and 61.1 ps at fast (no mismatch).

.. list-table:: T2 - T1 of the bare ring pair over 10 seeds (ps)
   :header-rows: 1

   * - Seed
     - tt
     - slow
     - fast
   * - 1
     - 59.1
     - 55.6
     - 66.0
   * - 2
     - 58.3
     - 60.1
     - 60.1
   * - 3
     - 66.6
     - 68.9
     - 69.3
   * - 4
     - 62.1
     - 66.3
     - 63.0
   * - 5
     - 60.3
     - 64.5
     - 61.1
   * - 6
     - 65.5
     - 65.4
     - 70.5
   * - 7
     - 50.1
     - 49.9
     - 53.6
   * - 8
     - 65.6
     - 68.8
     - 66.9
   * - 9
     - 56.9
     - 62.5
     - 56.3
   * - 10
     - 66.4
     - 66.4
     - 71.0
   * - mean
     - 61.1
     - 62.8
     - 63.8
   * - sigma
     - 5.28
     - 6.09
     - 6.00
   * - smallest
     - 50.1
     - 49.9
     - 53.6
   * - mean T2 (ns)
     - 2.720
     - 2.937
     - 2.755

T2 - T1 is positive in every seed, and its sigma (5.3 to 6.1 ps) is under a
fifth of the design value (11.6 ps), the limit of the rows ring_delta and
ring_delta_sigma.

