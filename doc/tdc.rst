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

Both rings are five-stage inverter rings with a start gate. Every device of
the fast ring is 5 nm shorter than the slow ring's 0.62 um, and the PMOS of
one stage 10 nm shorter, which sets T2 - T1 to about 40 ps (1.5 % of T2 at
tt). The difference therefore comes from every stage, and the gate area of
the devices that carry the ring's edges (1.6 um / 3.2 um, 1.0 and 2.0 um2 a
device) keeps the mismatch of T2 - T1 under a fifth of its value at every
corner (design notes, 3.31). T2 - T1 was first 58 ps, and was lowered so
that a calibration at tt runs at 32 comparator laps on the real CDAC (design
notes, 3.22).

Both rings are one drawn cell, vernier_rings, with the stages of the two rings
interdigitated and vss shields between their columns (design notes, 6.9), and
every bench of signoff/madtdc.toml that holds the TDC simulates its
extraction (capacitance only). The extracted ring nodes carry 7.7 to 15.5 fF
against the schematic's estimate of 1 fF (design review, section 5), so the
laps are longer: the bare pair of signoff/vernier_rings.toml reads T2 of
3.109, 3.390 and 3.115 ns and T2 - T1 of 53.9, 56.7 and 55.8 ps (1.73, 1.67
and 1.79 % of T2) at tt, slow and fast, against 2.66, 2.85 and 2.71 ns and
about 40 ps on the schematic. Sections 2 and 3 give the schematic's figures
of the runs named there, and section 6 those of the extracted pair.

The following blocks make up the TDC.

.. list-table:: Blocks of the TDC
   :header-rows: 1

   * - Block
     - Cell
     - Function
   * - slow and fast ring
     - vernier_rings (drawn)
     - T2 of 3.109 ns and T1 of 3.055 ns at tt on the extracted pair
   * - lap gates
     - lap_gate, count_flop
     - pass ring edges to a lap counter from the second edge on
   * - fast lap counter
     - keep_flop x 8
     - the count, count7 to count0
   * - slow lap counter
     - count_flop x 4
     - low four bits of the slow laps
   * - equality
     - lap_equal
     - eq, the low four bits of both counts are equal
   * - catch
     - catch_flop, count_flop x 3, OR
     - caught (inverted slow level at a fast edge), held (slow level at the
       previous counted fast edge, reset low), eqs (eq at each counted fast
       edge), eqd (eqs of the edge before); the catch takes eqs or eqd
   * - overtaking
     - catch_gate, keep_flop
     - met rises at the fast falling edge after held, caught and eqs are all
       high, and stops the fast ring
   * - overflow
     - lap_equal x 3, lap_gate x 2, count_flop x 3
     - ovf when the fast count passes 255 (a count of 255 sampled at a
       counted fast edge), or when the slow count reaches 16 before the fast
       ring's first lap ends

An overtaking is the slow level sampled high at one fast edge and low at the
next. It happens once every T2/(T2 - T1) laps, and the equality of the lap
counts selects the one of the same lap number. The equality is sampled at
each counted fast edge on the counts of the laps before it, which are a whole
lap old, so the slow counter has T1 - (T2 - T1) to settle after a slow edge.
met then rises at the fast falling edge half a lap later and stops the fast
ring before its next edge. When the two edges meet within catch_flop's
aperture, the overtaking can show one fast edge late, where the counts have
just stopped being equal, so the catch also takes the equality of the edge
before, and such a catch reads one count high (design notes, 3.28). The two lap counts differ by less than 16 while the
phase is under 16 T2, and the early overflow flags every larger phase, where
equal low bits could meet at a false lap.

catch_flop samples about 125 ps ahead of its clock pin, so its clock passes
three minimum inverters. The sample is then taken about 17 to 41 ps after the
fast edge (fast to slow corner, measured with the first rings). A catch at fast
edge j reads j, so zero phase reads 1, and every count lies between 0 and 2
above phase/(T2 - T1) while that delay stays under T2 - T1. With T2 - T1 at
40 ps the slow corner is at the edge of that window.

The lagging edge reaches the fast ring through two inverters (minimum, then
1 um / 2 um into the start gates), which delay it by one to two T2 - T1. A tie
therefore reads a few counts (the zero count c0, 3, 4 and 2 at tt, slow and
fast), and a lagging edge that arrives up to that delay early still reads a
count instead of an overflow. The calibration removes c0, and the tdc bench
judges every count less the zero count. The arbiter in front of the TDC
raises out_fast with the first input edge and out_slow with the second,
without waiting for its mutex, so that the phase follows the input skew at
every size (design notes, 3.27).

count_flop is a true single-phase flop. The fast count, met and the
comparator's lap counters use keep_flop, the same flop with two weak keepers
on its dynamic nodes, because at 105 C an upper count bit, whose clock stays
high for up to 128 laps, lost its state within 160 ns (design notes, 3.24).
The slow count keeps the faster count_flop for its settle arc. The fast
ring's enable is its pin, driven by the NOR of rst and met, so that met stops
the ring within half a lap at the slow corner (design notes, 3.25).

2. Ring pair
------------

The bare ring pair (benches/rings.sp) is started by one buffered edge, and
each ring drives the counter and catch inputs that load it in the TDC. T2 and
T1 are taken over ten laps from the second edge. The table gives T2 - T1 of
every seed from one run of `make ring-mismatch` (signoff sim of the bench
rings in benches/long/madtdc_long.toml, 10 mismatch samples at each corner,
schematic with estimated wire loads, run rm_w17) on the rings of this
document, with the wider ring stages of design note 3.31. The mean T2 over
the seeds is 2.664 ns at tt, 2.851 ns at slow and 2.713 ns at fast.

.. list-table:: T2 - T1 of the bare ring pair over 10 seeds (ps)
   :header-rows: 1

   * - Seed
     - tt
     - slow
     - fast
   * - 1
     - 41.5
     - 38.9
     - 46.8
   * - 2
     - 39.3
     - 41.9
     - 39.7
   * - 3
     - 38.1
     - 37.7
     - 41.4
   * - 4
     - 40.8
     - 42.0
     - 42.9
   * - 5
     - 42.0
     - 47.0
     - 40.6
   * - 6
     - 46.4
     - 46.0
     - 50.1
   * - 7
     - 35.6
     - 35.7
     - 38.0
   * - 8
     - 54.0
     - 57.8
     - 54.9
   * - 9
     - 48.7
     - 53.3
     - 48.0
   * - 10
     - 48.5
     - 48.0
     - 52.1
   * - mean
     - 43.5
     - 44.8
     - 45.5
   * - sigma
     - 5.71
     - 7.00
     - 5.77
   * - smallest
     - 35.6
     - 35.7
     - 38.0

T2 - T1 is positive in every seed (35.6 ps at least). Its sample sigma is
5.71 ps at tt, 7.00 ps at slow and 5.77 ps at fast, under a fifth of the
40 ps design value (8.0 ps, row ring_delta_sigma) at every corner. Ten seeds
give a sigma only to about +-25 %, so the slow figure lies within that
uncertainty of the limit. The rings before the stages were widened read
6.68, 8.80 and 6.48 ps, missing the row at slow (design notes, 3.31).

3. TDC at the alias-risk phases
-------------------------------

The tdc bench (benches/tdc.sp) drives the bare vernier_tdc with two edges, each
through 200 Ohm and a two-inverter buffer, and loads every output with a flop
input. A second ring pair, running alone, sets the phases from its T2 and
T2 - T1. The comparator, driven with 1 and 2 LSB on its top plates through the
CDAC capacitance, gives the counts a LSB at each lap setting, and the bench
chooses the setting as the controller does.

The bench runs as five parts a corner, side by side (parameter tdc_part, one
sign-off run each), so that no run holds more than one long phase (design
notes, 3.29):

.. list-table:: Parts of the tdc bench
   :header-rows: 1

   * - Part
     - Phases, in order
     - Rows
   * - 1
     - zero, T2 + (T2 - T1), T2 - T1, 0.5 T2 - (T2 - T1), 0.5 T2 + (T2 - T1),
       T2 - (T2 - T1), -0.25 (T2 - T1), 16 T2
     - step, count error, ovf in range and beyond, settle and stop margins
   * - 2
     - zero, 3.4 T2
     - step, count error (3.4 T2 in range, or past it without ovf), ovf in
       range, stop margin
   * - 3
     - zero, 3.2 T2
     - step, count error, ovf in range, stop margin
   * - 4
     - 259 (T2 - T1)
     - step, ovf beyond
   * - 5
     - zero, 0.5 T2 + (T2 - T1), then the comparator at 1 and 2 LSB
     - step, count error, ovf in range, stop margin, resolution, range

Every part that judges counts runs the zero phase first for its zero count
c0, and measures T2 and T1 of the TDC's own rings, whose outputs carry the
TDC's loads, in its second phase: averaged over 40 laps in T2 + (T2 - T1),
150 in 3.4 T2 and 3.2 T2, and 20 in 0.5 T2 + (T2 - T1). Each count is judged
less c0 against the phase over that T2 - T1 of the same run. A part prints
only the figures of phases that it holds at every corner. The 3.4 T2 phase of
part 2 is judged through the count error whether it lies in the range or past
it: as a count in range, or, past the range, as an error of 999 unless ovf
rose. With the rings of this document it lies in range at every corner. ovf beyond the range comes from parts 1 and 4. The phases start from
zero on every node with the TDC in reset for 3 ns, instead of from an
operating point.

The tables give the counts and rows of one `signoff sim` run of the bench
tdc at the three corners (run tdc_w17), on the design of this document
(keep_flop, the direct fast-ring enable, the lagging-edge delay, the catch on
eqs or eqd, and the wider ring stages of design note 3.31), schematic with
estimated wire loads. Each in-range count is judged less the zero count, against the T2 - T1
of its own part; the ideal in brackets is phase/(T2 - T1) + c0 of that part.

.. list-table:: Counts at the alias-risk phases (count, with phase/(T2 - T1) + c0)
   :header-rows: 1

   * - Phase
     - tt
     - slow
     - fast
   * - zero (c0)
     - 3
     - 4
     - 2
   * - 3.4 T2
     - 237 (237.4)
     - 253 (253.2)
     - 226 (225.5)
   * - T2 - T1
     - 4 (4.0)
     - 5 (5.1)
     - 3 (3.0)
   * - 0.5 T2 - (T2 - T1)
     - 36 (36.4)
     - 40 (39.7)
     - 34 (33.8)
   * - 0.5 T2 + (T2 - T1), parts 1 and 5
     - 39 (38.5)
     - 42 (41.8, 41.7)
     - 36 (35.9, 35.7)
   * - T2 - (T2 - T1)
     - 71 (70.9)
     - 77 (76.4)
     - 67 (66.6)
   * - T2 + (T2 - T1)
     - 73 (73.0)
     - 79 (78.5)
     - 69 (68.7)
   * - 259 (T2 - T1)
     - ovf
     - ovf
     - ovf
   * - 16 T2
     - ovf
     - ovf
     - ovf
   * - -0.25 (T2 - T1)
     - 3 (2.7)
     - 4 (3.7)
     - 2 (1.7)
   * - 3.2 T2
     - 224 (223.6)
     - 239 (238.5)
     - 213 (212.3)


.. list-table:: Rows of the tdc bench
   :header-rows: 1

   * - Row
     - tt
     - slow
     - fast
   * - tdc_step (% of T2)
     - 1.51
     - 1.44
     - 1.59
   * - tdc_count_error (counts)
     - 0.51
     - 0.61
     - 0.66
   * - tdc_ovf_in_range / tdc_ovf_beyond
     - 0 / 1
     - 0 / 1
     - 0 / 1
   * - laps selected, tdc_resolution (counts a LSB)
     - 32, 25.6
     - 16, 19.1
     - 64, 33.0
   * - tdc_range (counts)
     - 178.6
     - 135.2
     - 228.8
   * - tdc_settle_margin / tdc_stop_margin (ns)
     - 0.89 / 0.24
     - 0.029 / 0.032
     - 1.40 / 0.36

The rings alone of the bench read T2 of 2.669, 2.854 and 2.719 ns and T2 - T1
of 40.4, 41.0 and 43.1 ps at tt, slow and fast. T2 - T1 of the TDC's own
rings reads 38.7 ps at tt, 38.9 ps at slow and 41.4 to 41.7 ps at fast over
the parts. With the shorter T2 of the wider ring stages, 3.4 T2 now lies in
the 8-bit range at every corner (253 counts at slow with the zero count), so
part 2 judges it as a count everywhere. The largest count error is 0.66 at
fast, in the 3.2 T2 phase of part 3. The slow counter's settle margin at slow
is 0.029 ns, against 0.11 ns before the stages were widened: T1 at slow is
about 85 ps shorter, and the slow count has T1 - (T2 - T1) to settle. It is
the thinnest margin of the bench, and no mismatch run covers it.

4. Phase sweep
--------------

`make vernier-sweep` runs benches/vernier_sweep.sp at tt and slow. A first
phase of T2 + (T2 - T1) measures T2 - T1 of the TDC's own rings over 40 laps
(38.67 ps at tt, 38.92 ps at slow), and 14 phases follow, 18.98 of those
T2 - T1 apart from 246.75 down to zero: 1.1 times the largest phase
difference (7 LSB at 32 counts a LSB), at many fractions of a count. Then
259 (T2 - T1) of the rings alone and 16 T2 lie beyond the range (design
notes, 3.30). The counts are judged less the zero count against T2 - T1 of
the own rings averaged over 150 laps in the largest phase (38.68 ps at tt,
38.94 ps at slow).

The table gives the counts of one run of `make vernier-sweep` (signoff sim
run sweep_w18, schematic with estimated wire loads) on the wider ring stages
of design note 3.31, with phase/(T2 - T1) + c0 in brackets.

.. list-table:: Counts over the phase sweep
   :header-rows: 1

   * - Phase, in T2 - T1 of the first phase
     - tt
     - slow
   * - 0 x 18.98
     - 3 (c0)
     - 4 (c0)
   * - 1 x 18.98
     - 22 (22.0)
     - 23 (23.0)
   * - 2 x 18.98
     - 41 (40.9)
     - 42 (41.9)
   * - 3 x 18.98
     - 60 (59.9)
     - 61 (60.9)
   * - 4 x 18.98
     - 79 (78.9)
     - 80 (79.9)
   * - 5 x 18.98
     - 98 (97.9)
     - 99 (98.8)
   * - 6 x 18.98
     - 117 (116.8)
     - 118 (117.8)
   * - 7 x 18.98
     - 136 (135.8)
     - 137 (136.8)
   * - 8 x 18.98
     - 155 (154.8)
     - 156 (155.7)
   * - 9 x 18.98
     - 174 (173.8)
     - 175 (174.7)
   * - 10 x 18.98
     - 193 (192.7)
     - 194 (193.7)
   * - 11 x 18.98
     - 212 (211.7)
     - 213 (212.6)
   * - 12 x 18.98
     - 230 (230.7)
     - 232 (231.6)
   * - 13 x 18.98
     - 249 (249.7)
     - 251 (250.6)
   * - 259 (T2 - T1) of the rings alone
     - ovf
     - ovf
   * - 16 T2
     - ovf
     - ovf

The counts rise with the phase at both corners (row vernier_monotonic), ovf
is low at every phase in range and high at both phases beyond it (row
vernier_ovf_beyond), and the largest count error is 0.70 at tt and 0.42 at
slow (row vernier_count_error, at most 2). On the rings before the stages
were widened the same sweep read 0.26 at tt and 0.99 at slow (run sweep_h).
The two runs took about two hours of wall time, at the lowest priority
behind one CI run for the first hour and beside another for the second; a
first run stopped at the bench's 60-minute limit with up to 21 simulations on
the machine, and the limit is now 180 minutes.

The sweep ran on the schematic with estimated wire loads (run sweep_w18) and
has not been rerun on the extracted rings, whose longer T2 - T1 (section 1)
gives fewer counts over the same phases; section 6 gives the extracted pair's
counts at the phases of the tdc bench.

5. Planted fault
----------------

tests/faults/vernier_sizing.patch gives every device of the fast ring the
slow ring's 0.62 um. The tdc bench run on a patched copy at tt (with the first
58 ps rings) measured T2 - T1 of 0 ps, so the row tdc_step read 0 percent
against its floor, and the bench left the phases out as not measured. The
[[fault]] entry in signoff/madtdc.toml names that row, and the sign-off runs it
at every corner. The patch also draws the fast ring at 0.62 um, and the
extracted rings under it read T2 - T1 of 11.2, 14.2 and 11.0 ps (0.36, 0.42
and 0.35 % of T2) at tt, slow and fast, most likely from the drawn rings'
small difference in node capacitance (design notes, 6.12). Below 1 % of T2 the bench leaves the phases
out (design notes, 6.12), so each part stops after the rings alone.

6. Extracted pair
-----------------

The tables give the counts and rows of the tdc bench on the extracted rings
and delay lines, from the sign-off run of a clean-clone .ci/run of the commit
whose comparator bench ramps its supply (design notes, 6.11). T2 and T2 - T1
of the rings alone read 3.114 ns and 53.6 ps at tt, 3.394 ns and 56.5 ps at
slow, and 3.122 ns and 56.1 ps at fast. Each count is judged less the zero
count against T2 - T1 of the TDC's own rings in the same part, as in section
3.

.. list-table:: Rows of the tdc bench on the extracted pair
   :header-rows: 1

   * - Row
     - tt
     - slow
     - fast
   * - tdc_step (% of T2)
     - 1.72
     - 1.67
     - 1.80
   * - zero count c0
     - 2
     - 3
     - 2
   * - tdc_count_error (counts)
     - 0.66
     - 1.06
     - 0.74
   * - tdc_ovf_in_range / tdc_ovf_beyond
     - 0 / 1
     - 0 / 1
     - 0 / 1
   * - tdc_resolution (counts a LSB)
     - 29.5 at 32 laps
     - 29.8 at 16 laps
     - 21.5 at 32 laps
   * - tdc_range (counts)
     - 221.3
     - 224.7
     - 161.8
   * - tdc_settle_margin (ns)
     - 1.31
     - 0.52
     - 1.77
   * - tdc_stop_margin (ns)
     - 0.255
     - 0.018
     - 0.388

The count error at slow rose from 0.61 on the schematic to 1.06 counts, and
the stop margin at slow fell from 0.032 to 0.018 ns, the thinnest margin of
the TDC. The coupling between the drawn rings had first set the count error
at slow to 11.3 counts, until the rings were shielded from each other
(design notes, 6.9). At fast the controller's lap search stops at 32 laps,
where the schematic needed 64, because the longer laps of the extracted
lines give more skew a LSB at each lap count.
