.. ==============================================================================
.. design_notes.rst               design failures met, with cause and fix
.. ==============================================================================

Design notes
============

Each failure met while the converter was built is kept here with its cause
and its fix, in the order it was met.

1. Controller
-------------

1.1 Weights never reset in the co-simulation
   The co-simulated converter read 2046 for every input. A two-state
   simulator starts the reset at 0 without a falling edge, so the clock-gated
   weight registers with non-zero reset values were never loaded. Every clock
   gate is now also enabled while reset is asserted.

1.2 d_cosim port width and order
   The vlnggen shim mishandles ports wider than 32 bits, and Verilator orders
   ports by size class. The 98 outputs leave as four words of at most 32 bits,
   and the make rule checks their order in the generated header. vlnggen names
   its library after a .v source, so the .sv build is renamed.

1.3 Library path of the co-simulation
   A plain ngspice run keeps $ROOT literally, and d_cosim only prints a
   message when it cannot load its library, after which every output stays
   low. make writes the absolute path into an include file, and the benches
   fail when no conversion completes.

1.4 Comparison operators in ngspice control scripts
   A ">" inside let is taken as output redirection. The decks use gt, lt and
   le.

1.5 Controller current
   The first estimate was 53 uA. Each free-running sg13g2 flop costs about
   0.4 uA at 8 MHz, a 21-bit accumulator was clocked on 11 of 16 edges, and
   the calibration datapath toggled with every decision. The sum is now formed
   once at clock 15 from the switch registers, the comparator and TDC inputs
   are gated off outside calibration, and the idle registers are clock-gated.
   The estimate is 26.2 uA.

1.6 Oversized multipliers
   Casting operands to the product width made Yosys build 56 x 56 and
   50 x 50 bit multipliers (16,900 cells). Narrow operands and one shared
   multiplier with one reciprocal register give 13,600 cells.

1.7 Icarus limits
   Icarus takes no unpacked-array parameters, so the weight and code tables
   are functions. It could not apply the OpenSTA SDF either, so the power
   activity comes from a zero-delay gate-level run, whose codes match the RTL.
   Glitch power is therefore not counted.

1.8 Unfinished comparisons near zero
   A comparison that has not finished at the latching edge is taken as line 2
   leading. When it was really line 1, C1 and C0, which have no redundancy,
   carry the error to the code. The behavioural bench leaves comparisons
   below 0.2 LSB unfinished with line 1 ahead, which costs up to 0.8 LSB, so
   its code tolerance is 0.8 LSB.

1.9 act restarted the comparator during calibration
   phase_gen drops act just after every rising clock edge, which a
   conversion needs and a calibration measurement of several clocks cannot
   take. The controller drives act_hold from the release of the top plates
   until one clock after act_req falls, changing it only where act_req is low,
   and phase_gen holds act up while act_hold is high.

1.10 Calibration arithmetic larger than the converter's logic
   The controller mapped to about 15,000 cells and drew more current than
   the analog core. The start-up calibration, which runs once, was built as
   parallel arithmetic with six multipliers, a divider taking six quotient bits
   a clock, and adder trees over the weights, besides 14 latch clock gates
   and a code sum that followed every decision.
   The calibration now shares one 34-bit adder. The signed count of a
   measurement goes through it at the measured edge, and the updates of a
   pair follow in the clocks before the next pair, so every measurement
   keeps its timing. The stage results are formed after the measurements by
   shift-and-add products, with the rounding half loaded before the first
   step, and non-restoring divisions that start from the constant top bits
   of the dividend. The weights sit in a bank whose registers are clocked
   only when written, and a failed calibration writes the design weights
   back through the adder. The conversion adds only the chosen weights to a
   code_base register formed at the end of the calibration. The clock gates
   are OR gates on clk whose stop inputs settle while clk is high. The
   weights and codes matched the previous controller
   over 360 random calibrations in three repeat settings, and the outputs of
   a conversion matched clock by clock.
   OpenSTA takes a gated clock whose enable depends on the flops behind the
   gate as free-running, whatever the VCD says, so converting, which closes
   the control clock, sits on clk itself.
   The calibration of the bench's mismatch case takes 806 clocks more,
   about 100 us at 8 MHz.

   =======================================  =========  =========
   Figure                                   Before     After
   =======================================  =========  =========
   Cells (make power synthesis)             15,045     3,816
   Flip-flops                               594        546
   Latches                                  14         0
   Area (um2)                               175,284    59,304
   controller_ua (make power, gate level)   26.08      7.94
   Calibration clocks (bench, mismatch)     259        1,065
   =======================================  =========  =========

   The estimate was over the 6 uA goal. Of its 9.5 uW, the flops clocked in
   a conversion took 4.6 uW, the clock gates and the logic merged with them
   1.5 uW, and the other logic 2.9 uW.

   Two review fixes came first. The side switch flops had been cleared
   through their asynchronous reset while smp_req was high, which leaves
   recovery and removal timing and glitches on the reset net to the
   layout. They are now also clocked at the start of sampling and load
   zero there. The synthesis had merged the OR gates into shared logic on
   clk, where a gate can glitch. The gate module now carries
   keep_hierarchy, the estimate's synthesis reads the hierarchy, and
   make power stops unless every gate in its netlist is one OR cell on clk
   and its stop. With both fixes make power gave 7.52 uA at 3,909 cells.
   The zero count fix of note 1.11 left it at 7.52 uA with 3,923 cells.

   Three attempts toward the goal followed, each with make power.

   ==  ==================================================  =====  =============
   #   Attempt                                              Cells  controller_ua
   ==  ==================================================  =====  =============
   1   dout formed from raw, without its register           3,930  7.05
   2   converting on its own gated clock (reverted)         3,851  10.33
   3   Johnson counter for the conversion clocks            3,887  6.79
   ==  ==================================================  =====  =============

   In attempt 1 raw takes the bits at the edge that raises dout_valid and
   the adders form dout from it, gated to zero until the first conversion.
   The twelve dout flops and the multiplexer in front of the adders go, and
   the adders move once a conversion. dout is no longer a flop output. It
   settles through the adders in the clock where dout_valid rises and is
   read from the next edge on. No output that drives the analog core
   changed.
   Attempt 2 took converting off the free-running clock. OpenSTA then took
   the control clock, whose enable is converting, as free-running, so the
   estimate rose and the change was reverted.
   In attempt 3 eight flops, one clocked at each edge as before, replace
   the 4-bit Gray counter, and each clock is told by two adjacent bits in
   place of a 4-bit match.
   The controller after attempt 3 was compared in Icarus with the one of
   the review fixes, side by side on one array model. The 200 random runs
   covered five repeat settings from 1 to 64, random arrays, offsets, zero
   counts and overflows, skipped calibrations and resets at random points.
   161 runs reached conversion and 46,474 conversions ran with model and
   random decisions. Every output matched at every change, and so did the
   calibrated weights.

   The estimate stays over the goal at 6.79 uA. Of its 8.15 uW in the
   report of make power, the flops take 5.44 uW, the logic 2.05 uW and the
   clock gates 0.66 uW. In OpenSTA's report by instance on the same
   netlist and activity, the switch flops take about 2.6 uW, the step
   counter 0.75 uW and converting, on the free-running clock, 0.52 uW.

1.11 Zero count from a truncated vote
   The controller took the vote of a reference repeat as d = 2 a1 - a2
   truncated to two bits, although d lies in -3 to 3. A repeat with
   d = 2 or 3 therefore voted with the wrong sign, and every voting repeat
   counted once whatever its d. The calibration model averaged n / d over
   the repeats, with n = 2 N1raw - N2raw, so the two disagreed wherever
   |d| passed 1. Both now form c0 = sum(sign(d) n) / sum(|d|), which
   needs no division a repeat and gives the old result where every |d| is
   1. The vote takes three bits and votes sums |d|. d = 2 needs the offset
   to move by more than 1 LSB between the references of a repeat, and
   d = 3 a misread lead.
   The controller bench has a case whose offset moves from 0.75 to
   2.25 LSB before the second 2 LSB reference of the second repeat, and it
   checks c0 and the vote sum there. In make ctrl-check the previous RTL
   read c0 = -2 counts in that case, against 4.

2. Sampling front end
---------------------

2.1 act delay depended on the clock's duty and history
   The settling RC of about 42 ns could not recharge within the 62.5 ns half
   clock, so each edge started from a different level and the delay did not
   scale with the resistor. A PMOS recharges the RC node once the short
   delayed clock falls, and the resistor was resized to 84 kOhm.

2.2 vcm transmission-gate headroom at the slow corner
   The C10 step kicked the other bottom plates by up to 0.27 V through the top
   plate, and the gate, with about 0.2 V of overdrive at vcm, pulled them back
   with a 3 to 5 ns time constant. Settling took 23.8 ns against 26.6 ns of
   act delay. Doubling the gate to 0.6/1.2 um gave 10.8 ns.

2.3 Floating wire estimates in cdac_array
   The wire-load capacitors first returned to a local vss net that is no port
   of the cell, so they floated. They return to ground now.

2.4 Inverted smp in the first phase_gen
   The smp chain had one inverter too many. It was found by reading the
   netlist before any simulation.

2.5 act delay shift after adding act_hold
   One input gate driving both delay RCs made act rise 0.2 to 0.4 ns sooner,
   because its clock NMOS is stronger than the separate inverters it
   replaced. The delay resistor went from 165 to 170 um to restore the margin.

2.6 Break-before-make between mid and dn
   When the controller moves a bit from mid to dn at one edge, the vcm gate and
   the ground switch overlap for about 90 ps at the fast corner, and 36 fC
   flows from vcm to vss for C10. The top-plate step moves by less than 1 uV
   and the vcm dip is common mode, so the overlap was left as it is.

2.7 act pulsed at the hold edge
   act rose for 1.2 to 2.4 ns at the edge where act_req rose, because the
   window let act through while clk was low and the delayed clock that closes
   it arrives about 1.5 ns after the edge. The pulse started the delay lines.
   act_req now gates the clock into both delay RCs, and a latch holds act low
   until the settling delay first ends after act_req rises.

2.8 Control buffers as single inverters
   The two-inverter buffers on the 99 controller outputs were a quarter of all
   devices of the converter, and every device is evaluated at every time
   point. Each buffer is now one inverter and the output bridge drives the
   complement. With one stage, dn rises about 56 ps before mid falls at the
   fast corner, which slows the step to vss by 0.25 ns. The fast settling
   margin is still 13 ns.

3. Comparator and TDC
---------------------

3.1 Delay line looked dead at the fast corner
   The common source node runs at 0.76 V at the fast corner, so a plain tap
   inverter never saw a low level. A ratioed tap inverter (0.15/2 um pull-down,
   1 um pull-up) puts its threshold above that level.

3.2 Duplicate device names in the arbiter
   Two devices shared one name and ngspice stopped with "device already
   exists". They were renamed.

3.3 Lap counter output never rose
   The select transmission gates had gate and source swapped.

3.4 No .noise data after a transient
   A save list left the noise analysis with no vectors. The noise deck runs
   delete all before noise and uses the sparse solver instead of KLU.

3.5 Zero phase read below zero
   catch_flop's setup time of about 170 ps made a zero phase read as a wrapped
   count. A clock delay inside catch_flop (first inverter at L = 0.4 um) makes
   zero phase read 2 counts.

3.6 Counts read before the ripple counter settled
   The TDC benches stopped at met and read the counter too early. They now run
   5 ns past met.

3.7 TDC needs tight simulator settings
   T2 - T1 is 0.16 % of T2. reltol 1e-3 gave 67 counts where 45 was right, and
   a 0.5 ns step moved T2 - T1 by 25 %. The TDC benches keep reltol 1e-4 and a
   50 ps step.

3.8 Comparator offset above the limiter's share
   The offset sigma is 2.88 mV over 10 seeds at tt, while the limiter alone
   gives about 1.6 mV. The minimum-length ring devices (about 11 mV threshold
   sigma each) are the likely cause. This is not yet confirmed or fixed. The
   slow ring's gate load went from 0.5 to 0.4 um to raise the TDC range to
   about 300 counts.

3.9 Operating point of comparator and TDC together
   A deck holding both the comparator and vernier_tdc failed gmin stepping.
   That deck was replaced. The whole converter's operating point converges.

3.10 Vernier ring mismatch
   Eight seeds of the first rings (21 ns lap, T2 - T1 of 34 ps from one extra
   gate load on the slow ring) gave T2 - T1 of -11.9 to 79.3 ps, so one seed
   in eight never caught. The rings are now five stages at L = 0.62 um
   (slow) against 0.61 um PMOS and 0.615 um NMOS (fast), so the difference
   comes from every stage. T2 is 2.72 ns and T2 - T1 58 ps at tt, and ten
   seeds give a sigma of 5.3 to 6.1 ps at the three corners. T2 - T1 was
   later lowered to 40 ps (note 3.22).

3.11 Held sample taken from the catch flop's reset state
   Every phase read 0 with met high. At the first fast edge the flop that
   holds the previous sample took catch_flop's reset output, which reads as
   a high slow level, so an overtaking was flagged at once. That flop is now
   clocked by the gated fast edges, which skip the first one.

3.12 Catch flop samples ahead of its clock
   catch_flop takes the slow level about 125 ps before the fast edge at its
   clock pin (its setup time), so at zero phase the fast ring counted as
   already ahead, no overtaking was seen and the count wrapped. The clock now
   passes three minimum inverters before the flop's own restoring inverter,
   which moves the sample to 0.3 to 0.7 of the first rings' 58 ps after the
   fast edge (fast to slow corner). The offset must stay between 0 and
   T2 - T1 for the count to stay within 2 of phase/(T2 - T1), which the 40 ps
   of the retuned rings (note 3.22) leaves with little margin at slow.

3.13 Slow count not settled at the equality sample
   At the slow corner a count_flop stage takes about 0.4 ns, so the slow
   count and the equality settled about 1 ns after a slow edge, later than
   the fast falling edge half a lap after the catch (high time 1.17 ns), and
   catches were missed. The equality is now sampled by a flop (eqs) at each
   counted fast edge, on the counts of the laps before it, which are a whole
   lap old. The overtaking and eqs are then taken at the fast falling edge.
   Both counters skip their ring's first edge, so a catch at fast edge j
   reads j and zero phase reads 1.

3.14 Rings alone read a larger T2 - T1 than the TDC's own rings
   The first tdc run judged its counts by T2 - T1 of a second, bare ring pair
   in the same deck, and the counts ran 2.6 % steeper than phase/(T2 - T1),
   2.2 counts high at 46 counts. The TDC's rings drive different loads at
   their outputs (lap gate and catch clock on the fast ring, lap gate and catch
   data on the slow one). The bench now measures T2 and T1 on the TDC's own
   rings in its first, longest phase and judges every count by them.

3.15 Simulator settings of the TDC benches
   With T2 - T1 at 2 % of T2, reltol 1e-3 is enough: at tt the bare rings
   give 58.19 ps with reltol 1e-3 and a 50 ps step, against 58.08 ps with
   reltol 1e-4 and a 10 ps step. A 200 ps step is not, because it gave
   48.72 ps. The tdc and vernier_sweep benches therefore keep the 50 ps step
   and take reltol 1e-3 from the configuration. The counts of a whole tdc
   run have not been compared with a reltol 1e-4 run.

3.16 Early overflow too late at 16 T2
   At a phase of 16 T2 the tdc bench read count 1 with met high and ovf low.
   The slow count of 16 ripples through four count_flop stages and settled
   about 1.5 ns after the slow edge, later than the fast ring's first falling
   edge, which samples it, so the false lap was not flagged. The flag is now
   taken at the slow ring's sixteenth edge (a count of 15 with the first edge
   skipped), a whole slow lap earlier. A rerun of the 16 T2 and 15.5 T2
   phases at tt reads ovf high at both.

3.17 Operating point of the noise deck
   With the held lines of the .noise part and the comparator on both
   cdac_array cells in one deck, gmin and source stepping failed on the first
   analysis, and the transient operating point stopped at the vcmt node. The
   same circuit converges once it is built again under the control options, so
   the deck runs reset before its first analysis.

3.18 trrandom voltage sources stopped the transient
   Unit random levels from trrandom voltage sources stopped the first
   transient with "timestep too small" at the first new level, at the sensing
   node of the .noise part. The levels are now trrandom currents into 1 Ohm.

3.19 trrandom held its level for nanoseconds
   trrandom draws a new level only at a time-step breakpoint. Without one, a
   level was held from one breakpoint of another source to the next, which
   acted as a random bias current held through much of a comparison. A pulse
   source of the same period now places a breakpoint at every tick. Each
   breakpoint cuts the time step, to about 9 ps on average at a 50 ps tick,
   and one comparison then took about 2 CPU minutes, so the tick is 100 ps.

3.20 Stationary ring noise sources moved the top plates
   The first jitter sources ran for the whole transient at the density of a
   switching device. On held nodes they drove the high-impedance common
   source node, the top plates moved by about 0.5 mV between comparisons, and
   with the held levels of 3.19 the lap-edge skew spread by up to 2 ns. Every
   source is now switched on only while its node is between its rails and its
   stage input selects the device it stands for.

3.21 Noise bench over its CPU time
   The noise bench takes 20.5 CPU minutes at tt and 27.0 at slow against an
   aim of 8, and was not run at fast for that reason. Its 16
   comparisons are 0.85 us of transient with a breakpoint every 100 ps, and
   the five lone lines of the .noise part and the 40 sources are evaluated at
   every time point. This is open. The levers are a random source that needs
   no breakpoints and fewer lone lines, because 16 comparisons is already the
   fewest that give a stable spread. The comparisons were later replaced by
   a .noise estimate of the jitter (note 3.32).

3.22 Calibration ran at 64 laps at tt
   With T2 - T1 at 58 ps, the first transistor calibration at tt (msb bench,
   sample 1) read a 1 LSB pair of 11, 25 and 57 raw counts at 16, 32 and 64
   laps, so the lap search went to 64 laps and each measurement ran 300 to
   460 ns. On the real CDAC the comparator sees about 0.87 of the bottom-plate
   step (the transfer that the comparator bench measures), so the tdc bench's
   17.5 counts a LSB at 32 laps, taken on ideal capacitors, read about 12 in
   the calibration. T2 - T1 was lowered to about 40 ps (1.48 % of T2 at tt):
   every device of the fast ring is now 5 nm shorter than the slow ring's
   0.62 um, and the PMOS of one stage 10 nm shorter. The range at the slow
   corner, 255 counts of 40 ps, still holds the 3.4 T2 phase. The own row
   tdc_step covers 1 to 3 % of T2, and the ring mismatch row takes a fifth of
   the new 40 ps.

3.23 False overflow at the fast corner
   At the fast corner (ff, 1.32 V, 105 C) the tdc bench's 3.4 T2 phase read
   ovf high with a count of 60, about 160 ns after the fast ring started,
   while tt and slow read 237 and 255 with ovf low. A count_flop whose clock
   stays high for a long time leaks its dynamic evaluation node at 105 C, and
   its keeper holds only the output stage. The early-overflow flop was held
   that way and now takes its clock only while the fast ring is not yet
   armed. That alone left the false overflow, so the wrap flop, clocked by
   qb7, which stays high from reset until the count reaches 128, was replaced
   as well: the count of 255 is sampled at each counted fast edge, and its
   one-lap pulse sets a flop whose clock then stays low. The count flops
   themselves hold their clock still after met until the controller reads
   them, up to one clock of 125 ns. Those flops are now keep_flop
   (note 3.24).


3.24 False catch at the fast corner
   With both overflow flops changed (note 3.23), the 3.4 T2 phase at the fast
   corner read met at a count of 96 with ovf low, against 222 by phase, while
   tt read 237 against 236. The false event came 150 to 260 ns into a long
   count and only at 105 C. A single run of that phase at the fast corner,
   with every count bit saved, showed count7 set at lap 128 and falling
   again 160 ns later while its clock (qb6) stayed high: the count read 89
   at lap 217. After the rising edge the flop's data (its own qb) falls, so
   the input latch node a floats low and leaks up through the clocked PMOS,
   and the evaluation node b, dynamic while the clock is high, follows. The
   false catch at 96 is the same loss in another bit, whose count met equal
   low bits at a false overtaking. Weak keepers (0.15 um / 1 um) on both
   dynamic nodes of count_flop, while the clock is high, removed the loss:
   the same run counted all 224 fast edges. They cost speed, which the
   timing arcs of the slow corner cannot give. In a four-bit ripple counter
   at the slow corner (a deck of the flop alone, 2.9 ns clock) the clock to
   q delay rose from 351 ps to 507 ps and the ripple from 1.81 to 2.49 ns,
   and the tdc bench read a settle margin of -0.60 ns and a stop margin of
   -0.14 ns at slow. Most of the cost was the keeper that held b low: at the
   clock edge that keeps b high, it pulls b down until c has fallen. The
   flops whose clock can stay high for long are now a separate cell,
   keep_flop, with two keepers only: a held low while b is high (clocked
   foot), and b held high while c is low. That covers the state that was
   lost (the flop has just set q, its data has fallen, and a floats low).
   Its clock to q delay in the same deck is 441 ps at slow and 189 ps at
   fast (156 ps without keepers). Both cells held q for 500 ns with the
   clock high at 105 C in both states in that deck, which therefore does
   not show the loss; the long phases of the tdc bench at the fast corner
   are the check. keep_flop takes the fast count, met (held
   with its clock high once the ring stops, until the controller reads it)
   and the comparator's lap counters. The slow count, whose clocks stay high
   for 8 laps at most and whose ripple sets the settle arc, keeps
   count_flop, as do the flops whose data is tied high.

3.25 met stopped the fast ring late at the slow corner
   The CI sign-off run read tdc_stop_margin of -0.084 ns at slow (tt +0.18,
   fast +0.30): met is taken at the fast falling edge and must bring the
   ring's enable low before the stage edge that would start the next lap.
   The path was met, a NOR with rst, an inverter into the ring's reset pin,
   and the ring's own minimum inverter onto en, which carries 3 um of
   0.615 um start-gate devices. A 1 um inverter inside the ring alone was
   not enough once met became a keep_flop. vernier_ring_fast now takes en as
   its pin, and the NOR of rst and met (1 um NMOS) drives it directly, two
   gates fewer. The slow ring keeps its reset pin and inverter; en is static
   while a ring runs, so T2 and T1 are unchanged.

3.26 Lap search left 15.8 counts a LSB at the fast corner
   The controller raised the laps while the raw 1 LSB pair s1 c1 - s2 c2 read
   under 32. That pair is 2 (x + c0) for x counts a LSB and a zero count c0,
   so with c0 of 1 the search stopped at 32 laps at the fast corner, where
   x is 15.8 (CI sign-off run, row tdc_resolution). The threshold is now
   2 (16 + 4) = 40, 4 being the largest zero count that the tdc bench reads
   at any corner with the lagging-edge delay of note 3.27 (3, 4 and 2 at tt,
   slow and fast, tdc bench of the bare TDC). The doubling then leaves x under 36, whose 7 LSB phase
   stays inside the 8-bit count.

3.27 Arbiter compressed every skew under 280 ps
   The arbiter raised out_fast from its mutex's decision and out_slow from
   the AND of both inputs and that decision, so that out_slow would never
   lead out_fast. A deck of the arbiter alone, driven through two inverters
   with skews from -300 to +300 ps at tt, read an output skew of -6.0 to
   -6.6 ps for every input skew up to 150 ps and +15 to +22 ps at 300 ps: the
   mutex resolves some 280 ps after the first edge, and until then out_slow
   waits for it. The TDC saw a dead zone of about 7 counts a side, read the
   near-tie of note 5.8 as a negative phase, and the first calibration at tt
   came out with a zero count of -7 (note 5.6). out_fast now rises with the
   first input edge (a NOR of both inputs) and out_slow with the second (a
   NAND of both inputs), without the mutex, which keeps only lead and done.
   The same deck reads an output skew of |input skew| + 20 ps beyond 100 ps
   and 55.5 to 57.7 ps within 10 ps of a tie, where the inputs' edges
   overlap: a curvature of under one count, always positive.
   The TDC's lagging input also passes two inverters (minimum, then 1 um /
   2 um into the fast ring's start gates), which add one to two T2 - T1 and
   keep a tie positive against mismatch of the two output paths. The zero
   count takes both up. The tdc bench judges every count less the zero count
   and has a phase of -0.25 (T2 - T1) whose lagging edge arrives first.

3.28 A catch lost to catch_flop's aperture at the slow corner
   With keep_flop and the direct enable (notes 3.24, 3.25), the tdc bench's
   phase of 0.5 T2 - (T2 - T1) at the slow corner read ovf with met low,
   where the run before had read 41. A run of that phase alone showed the
   overtaking edge: caught rose for 400 ps and fell again, because the fast
   edge met the slow edge within catch_flop's aperture, and by the next fast
   edge the lap counts had stopped being equal, as they do right after the
   true overtaking. No later overtaking has equal counts, so the count ran to
   the wrap. How near the edges come at the overtaking lap is set by the
   phase modulo T2 - T1, so any corner can meet it. The catch now takes the
   equality of this fast edge or of the one before (a count_flop eqd and an
   OR into catch_gate). An overtaking read one edge late then reads one
   count high; a false overtaking has unequal counts at both edges.

3.29 The tdc bench held CI's longest run
   A clean-clone run of .ci/run took 146 minutes of wall time, over the
   120 that CI allows, and a later one was stopped at 120 minutes. The
   sign-off starts the tdc runs after the other benches, and the tdc bench
   was one run a corner of eleven phases and two comparator runs: at slow it
   took about 85 minutes of wall time in that run. Two causes:
   - every phase reset the deck and solved an operating point, and at slow
     each took about 33 s of gmin and source stepping, both failing, before
     ngspice's transient operating point found one (a deck of the slow tdc
     netlist with op alone: 3,473 iterations);
   - the three long phases (3.4 T2, 3.2 T2 and 259 (T2 - T1)), each some
     250 fast laps, ran one after the other in the same run.
   The phases now start from zero on every node (uic), with vrst holding the
   counters and rings in reset for the first 3 ns, and every ring and flag
   edge is measured from 4 ns on, because at the start every inverter output
   is high for a moment. The first try without that delay stopped every
   phase at once on ovf and counted the 16th slow edge as the 17th. The
   phases are split over five runs a corner by a parameter tdc_part, each
   long phase in its own run, and each row names the parts that hold its
   phases. A slow run of the five parts, with up to eleven other simulations
   on the machine, took 9 to 16 minutes a part, the comparator part the
   longest. With the conversion deck's change (note 4.6), a clean-clone run
   of .ci/run took 63 minutes of wall time and 454 CPU minutes (CPU time
   document, section 4).
   Each part that judges counts measures the TDC's own rings in one of its
   phases. Over laps 2 to 12, as before, the 3.2 T2 phase at slow read
   T2 - T1 of 39.04 ps and a count error of 2.89; the 3.4 T2 phase had read
   39.25 ps, and the count of 242 over 3.2 T2 implies 39.52 ps. The rings'
   periods drift over the first laps, so ten laps do not give the mean over a
   long count. T2 and T1 are now averaged over 150 laps in the long phases,
   40 in T2 + (T2 - T1) and 20 in 0.5 T2 + (T2 - T1): the same 3.2 T2 count
   is then within 0.06 of 242.06. In the CI run the largest count errors are
   0.26, 0.95 and 0.90 at tt, slow and fast, against 0.42, 1.61 and 1.84
   before.
   In that first split, part 2 printed ovf_beyond at tt and fast, where its
   3.4 T2 phase is in range, and count_error at slow, where it is past the
   range and the zero phase is not judged for a count: each time a starting
   value that could not fail. A
   part now prints only figures of phases it holds at every corner, and 3.4 T2
   past the range read without ovf counts as a count error of 999; ovf_beyond
   comes from parts 1 and 4. The bench also set a missed catch to 999 twice;
   once remains.

3.30 Largest phase of the vernier sweep past the wrap
   The first run of make vernier-sweep on this TDC read ovf at its largest
   phase, 246.75 (T2 - T1) of the rings alone, at tt and at slow. The TDC's
   own rings, loaded as in use, have a T2 - T1 2 to 3 % smaller than the
   rings alone (39.1 against 40.2 ps at tt), so the phase was 253.5 counts,
   and with the zero count of 3 it lay past 255. The sweep now starts with a
   phase of T2 + (T2 - T1) that measures T2 - T1 of the TDC's own rings over
   40 laps, and sets its 14 in-range phases in that unit: the largest is
   246.75 counts, in range for a zero count of up to 8. At tt it then read
   250 against 249.7.

3.31 Ring spread over its limit at the slow corner
   make ring-mismatch on the rings of the previous design read a sample sigma
   of T2 - T1 over 10 seeds of 6.68 ps at tt, 8.80 ps at slow and 6.48 ps at
   fast, against 8.0 ps, a fifth of the 40 ps design value (row
   ring_delta_sigma). Every seed stayed positive (35.2 ps at least). The
   spread comes from threshold mismatch of the ring stages (1 um / 2 um at
   L = 0.62 um against 0.615 um), and the slow corner, at -40 C and 1.08 V,
   has the least overdrive, so the same mismatch moves the stage delay most.
   Every device that carries the ring's edges (the four inverters and the
   start gate's feedback pull-up and pull-down stack) is now 1.6 times wider
   at the same length, 1.6 um / 3.2 um, so that the gate area is 1.0 and
   2.0 um2 a device. Each stage mostly drives the next, so T2 moves little:
   2.664 ns at tt against 2.720 before. The start gate's two pull-ups on start
   and en are off while the ring runs and keep 2 um.
   The first try widened those two as well. The tdc bench at slow then read
   tdc_stop_margin of -0.003 ns (part 5, signoff sim run tdc_w16), because en
   carried 1.6 times the gate area through the same 1 um NMOS of the stop gate.
   With the two pull-ups back at 2 um, en carries 3.6 um against 3.0 before,
   and the stop gate's NMOS on met is 1.4 um instead of 1 um. The slow part 5
   then read 0.034 ns (signoff sim run tdc_w17).
   make ring-mismatch on this design (signoff sim run rm_w17, schematic)
   reads a sigma of 5.71 ps at tt, 7.00 ps at slow and 5.77 ps at fast, with
   T2 - T1 of 35.6 ps at least. Ten seeds give a sigma only to about +-25 %,
   so the slow figure, 1.0 ps under the limit, lies within the uncertainty of
   ten seeds; the expected cut from the area alone was a factor of 1.26.
   Every tdc row stays met at every corner (signoff sim run tdc_w17), but
   the wider stages drive the same wire loads faster, and T1 at slow is
   about 85 ps shorter (2.813 against 2.898 ns). The slow count has
   T1 - (T2 - T1) to settle before the equality sample, so tdc_settle_margin
   at slow fell from 0.11 to 0.029 ns. It is the thinnest margin of the TDC,
   and no mismatch run covers it.

3.32 Noise bench over its CPU time on the extracted pair
   With the extracted delay lines the noise bench took 43, 55 and 40 minutes
   at tt, slow and fast in the clean-clone CI run (CPU time document,
   section 7), because its ring jitter came from 16 transient comparisons on
   the CDAC arrays with seeded trrandom sources (note 3.21). The jitter share
   is now an estimate from .noise as well. .noise gives the output noise
   density of a ring node held at mid swing through a bias inductor, with its
   pull-down on and with its pull-up on, for n1 and n2 and for the start
   gate's n0, whose pull-down is a stack of two devices. The voltage change
   that this noise makes over an edge's duration (input crossing to output
   crossing), divided by the edge's mid-swing slew, is its time error. Short
   transients of two delay-line pairs at +2 and -2 mV give the duration and
   slew of every edge of both lines up to the eighth lap (74 a line), the
   window and the time gain. The edge errors add in power and are referred to
   the input through the gain. The limiters' share is computed as before. A
   bias inductor of 1 H stopped the transient at its first step with
   'timestep too small', so it is 1 uH there and is set to 1 H before .noise.
   The bench now takes 38 to 50 CPU s a corner, and the transient method runs
   outside CI (make noise-transient, a stretch row of
   benches/long/madtdc_long.toml).

   The table compares the two methods on the extracted pair. The transient
   figures at tt are from the run of make noise-transient (signoff sim run
   noise_transient_t1, 2142 CPU s) and those at slow and fast from the
   clean-clone CI run named in the README. The .noise figures are from
   signoff sim run noise_n2 of the bench noise.

   .. list-table:: comparator_noise by method, extracted pair (mV rms)
      :header-rows: 1

      * - Figure
        - tt
        - slow
        - fast
      * - input_mv, transient comparisons
        - 0.082
        - 0.061
        - 0.115
      * - jitter share, transient comparisons
        - 0.015
        - 0.015
        - 0.032
      * - input_mv, .noise estimate
        - 0.222
        - 0.143
        - 0.356
      * - jitter share, .noise estimate
        - 0.207
        - 0.131
        - 0.339
      * - limiter share, .noise estimate
        - 0.080
        - 0.059
        - 0.110

   The limiter shares agree, and the transient rerun at tt read 0.082 mV in
   all again, with a skew sigma of 2.3 ps at a gain of 154 ps a mV. The
   .noise estimate reads a skew sigma of 34, 37 and 36 ps (gain 166, 281 and
   108 ps a mV), so its jitter share is 9 to 14 times the transient's. A
   first-order estimate from the transient bench's own densities at tt (1.85e-24 and
   1.06e-23 A2/Hz for pull-down and pull-up) and the 11.2 fF of the
   extracted n1 (from a single .ac run of the held line at tt, outside the
   bench) gives about 1.8 and 2.1 ps an edge, or about 24 ps of skew over
   74 edges a line, which sides with the .noise estimate. Why the seeded
   sources move the edges less has not been traced by a run. With the
   densities of n1 and n2 on n0 as well, the first version of the estimate
   read 0.243, 0.155 and 0.395 mV (run noise_n1). n3 and n4 still take the
   densities of n1 and n2. comparator_noise stays met at every corner, with
   the least margin at fast (0.356 mV against 0.5 mV).

4. Whole converter
------------------

4.1 Conversion started two clocks later than the bench assumed
   Reset is released through a two-flop synchroniser, so sampling starts at
   the third rising edge after rst_n. The first run read every decision two
   clocks early. The conversion deck now finds the start from the first rise
   of smp_req.

4.2 No wire load on ring and flop nodes
   The ring, flop and arbiter nodes of the time-domain cells had no wire
   capacitance. In the whole converter one delay line crawls when its limiter
   gate sits at 0.42 V after a large step, and the lap counter's TSPC nodes
   were driven beyond the rails. Estimated wire loads of 1 fF on signal nodes
   and 0.5 fF on series-stack nodes, identical in both Vernier rings, were
   added. The decision time rose by about 3 ns and T2 - T1 is unchanged.

4.3 Timestep too small in the whole converter
   With a maximum time step of 1 to 5 ns the whole converter stopped with
   "timestep too small, cause unrecorded" within 20 ns of act rising, at the
   first or second decision, with the trapezoidal and the gear method and with
   reltol of 1e-3 and 1e-4 alike. At 0.2 ns it still stopped at a later
   decision in one of three runs. A maximum step of 0.1 ns carried every run
   through, so the conversion deck limits the step to 0.1 ns, at a cost of
   about 15 CPU minutes a run. The cause inside the simulator was not found.

   Two causes were found later, and a third failure is still open. The
   controller's output bridge stepped every output in one time point
   (note 4.5). The kit's cap_cmim puts 55 mOhm in series with each
   capacitor, so the arrays, bootstraps, phase_gen and decoupling add about
   1,030 internal nodes with time constants near 0.1 fs, which the
   trapezoidal rule leaves undamped. A deck of the comparator with both
   cdac_array cells and a 1 ns maximum step stops at 115 ns with the
   trapezoidal rule and runs through with the gear method or with the series
   resistor raised to 55 Ohm in a copy of the model. In the whole converter,
   with both causes removed, the gear method and maximum steps of 1, 0.5 and
   0.25 ns still stopped: at 1 ns during the third decision, at 0.5 ns when
   done rose in the first, and at 0.25 ns 2 ns after the first latching edge
   at tt and 3 ns after the sixth at the slow corner. Each time the step
   collapsed to about 1e-21 s right after an accepted point, while a
   phase_gen delay inverter, act or a delay line was switching. itl4 of 60
   instead of 10 left the time of failure unchanged to six digits, so Newton
   iteration does not converge at any step. The same deck with the
   controller replaced by sources replaying its outputs stops as well, and
   names the node vdd as the cause. KLU, cshunt of 1e-18 F, adc_bridge thresholds of 0.3 and 0.7
   vdd, an irreversible d_cosim, abstol of 1e-10, and 1.2 pF of cap_cmim on
   vdd did not help, and a looser trtol or abstol made the failure come
   sooner. The deck keeps the trapezoidal rule and the 0.1 ns maximum step,
   which carries every run through. The start-up is shorter (supply ramp of
   20 ns, reset released at 30 ns, first clock edge at 50 ns, sampling from
   300 ns), so a run is 2.31 us instead of 2.55 us.

4.4 decision_clocks reads 16
   The figure counts a decision as valid only when the top plates were within
   a quarter LSB of their final value when act rose. In decisions 1 and 2 the
   residue is 0.25 to 0.6 V, and the delay lines' kickback moves the top-plate
   differential by 1.5 to 7.4 mV between act rising and the end of the
   comparison, so the test counts them as unsettled and the figure reads 16 at
   all three processes at 1.08 V and -40 C. Every decision is done before its
   latching edge, decisions 3 to 11 stay within 0.04 mV, and the settling
   bench gives 12.9 to 16.8 ns of margin between C10 settling and act. The
   final value must be taken before the comparator runs, or the kickback made
   smaller, before the row can be met. This is open.

   The figure now takes each settled value ahead of act. The conversion deck
   samples the top-plate differential 8.5, 4.5 and 0.5 ns before act rises,
   and madtdc.conversion extrapolates the settling exponential through the
   three samples (the final value is the last sample plus d2 r/(1 - r), with
   d1 and d2 the two differences and r = d2/d1). A decision counts as settled
   when the differential at act is within a quarter LSB of that value. Samples
   that do not decay (r outside 0 to 1) count as unsettled, unless they move
   by less than 1/16 of a quarter LSB, which would need a time constant above
   60 ns to hide a quarter LSB. The movement from act rising to done rising is
   printed as kickback_mv_1 to kickback_mv_11, with kickback_mv the largest.
   In schematic runs of the conversion deck at the slow corner (ss, 1.08 V,
   -40 C) every decision is settled and done in time at vid of -0.7, 0.0012
   and 0.55 V, so decide_clocks reads 11. The largest settling error is
   0.30 mV (at -0.7 V, against 0.44 mV), and the largest kickback is 6.1,
   8.4 and 1.9 mV at the three inputs. At tt (1.2 V, 27 C) the figure also
   reads 11, with kickbacks of up to 15.8 mV, and so it does for the tt
   process at 1.08 V and -40 C with vid = 0.55 V (kickback up to 8.3 mV). The
   ff process at 1.08 V and -40 C was not run with the new figure. The
   sign-off simulation of the conversion bench at the slow corner with
   vid = 0.55 V gives the same figures for decision_clocks and function, and
   40.2 uA for supply_current (ss, 1.2 V, 27 C).

4.5 Controller outputs stepped in one time point
   The output bridge was given out_low of vdd and out_high of 0, so that each
   single-inverter ctrl_buffer receives the complement (note 2.8). With
   out_low above out_high the dac_bridge code model skips its ramp and jumps
   to the new level in one time point, 0.1 ps in a small test, so every
   controller output reached its buffer as an ideal step. The complement is
   now formed by an XSPICE inverter of 1 ps in the logic domain, and the bridge
   ramps from 0 to vdd in 200 ps as intended. At tt with vid = 0.55 V the
   code is unchanged, and the run takes 24,886 time points instead of 27,518
   with the shorter start-up.

4.6 Operating point of the conversion deck at the slow corner
   At slow the conversion deck's operating point failed dynamic gmin
   stepping and took about 90 s of a run: the supply starts at zero, while
   the reference, the common modes and the input stood at their full values
   from t = 0 and drove the switches' junctions with no supply. They now rise
   with the supply over the same 20 ns, so that the operating point has every
   node at zero, and it takes 1.6 s. A 0.9 us run of the slow deck (vid =
   0.55 V) to the first decision read top-plate voltages within 40 uV of the
   earlier deck's. Larger maximum steps were tried again on the whole slow run
   with the ramped sources: 0.3 ns stopped with 'timestep too small' at
   1.46 us; 0.2 ns ran through with the same code, decide_clocks of 11,
   kickbacks within 0.4 mV and idd within 0.02 uA of the CI run. Because
   0.2 ns had stopped once in three runs before (note 4.3), the deck keeps
   0.1 ns. In the next clean-clone CI run, with all eight cores busy, a
   conversion run took 10 minutes of wall time at tt and fast and 19 at slow,
   against 15 to 17 and 41 in the CI run before; part of that difference is
   the load of other runs on the machine then (CPU time document, section 4).

4.7 A settled decision read as unsettled through the printed resolution
   The clean-clone CI run of the commit that widens the ring stages (design
   notes, 3.31) failed decision_clocks with 16 clocks at fast, 1.08 V and
   -40 C. Decision 2's three samples ahead of act read -0.109586,
   -0.109654 and -0.109654 V: the top plate moved 68 uV and then less than
   the 1 uV that the deck prints, so the second step was exactly zero.
   madtdc.conversion took a zero second step as a decay ratio of 0, outside
   the open interval it accepted, and called the decision unsettled, though
   top_act read -0.109655 V, 1 uV from the last sample. A zero second step
   after a move is now a decay below the printed resolution, settled at the
   last sample, with its own test case (tests/test_conversion.py). The post
   step of the fixed code, run on the saved outputs of all 15 conversion
   runs of that CI run, reads 11 clocks in every one and leaves every other
   figure as it was. A `signoff sim` run of the conversion bench at fast,
   1.08 V, -40 C with the fix (run conv_fix, four runs) then read
   decision_clocks 11, code errors of 0 at the three inputs and 40.1 uA.
   No whole CI run has been made since the fix.

4.8 Maximum step of the conversion deck on the extracted pair
   The deck that `signoff sim` writes for the conversion bench at tt
   (1.2 V, 27 C, vid = 0.55 V), with the extracted delay_lines and
   vernier_rings, was run directly in ngspice with `rusage all` (run
   prof_p01, 0.1 ns maximum step). It used 785 CPU s and gave the sign-off
   figures (code error 0, decide_clocks 11, idd_ua 44.2 uA). The transient
   accepted 25,121 points and rejected 1,573, with 76,272 Newton iterations
   (3.0 a point). Loading the devices took 659 s of the 779 s of analysis,
   factoring 74 s and solving 16 s. The accepted points of each phase are
   given below.

   .. list-table:: Accepted points of run prof_p01
      :header-rows: 1

      * - Phase
        - Span
        - Points
        - Mean step
      * - power-up (0 to 300 ns)
        - 300 ns
        - 3,061
        - 98 ps
      * - sampling (300 to 800 ns)
        - 500 ns
        - 5,075
        - 99 ps
      * - CDAC switching, first 20 ns of each decision clock, each
        - 20 ns
        - 195 to 245
        - 82 to 90 ps
      * - act high (comparison and wait for the next edge), each
        - 106 ns
        - 1,155 to 1,228
        - 87 to 91 ps
      * - idle after the eleventh decision
        - 135 ns
        - 1,435
        - 94 ps

   The maximum step sets nearly every step. In each phase fewer than one
   step in three is shorter than 99 ps, and power-up and sampling, where only
   the clock switches, take a third of the points.

   With a maximum step of 0.5 ns the run stopped with 'timestep too small,
   cause unrecorded' at 820.822 ns (run prof_p05), and with 1 ns at 944.892
   ns (run prof_p10). Both stops fall just ahead of act rising, in the first
   and the second decision. A repeat of prof_p05 that saved every node (run
   prof_a05) stopped at the same time and shows phase_gen's act delay
   switching at the last accepted point. The RC node cd2 stood at 0.613 V,
   falling at 22 mV/ns, so the inverter it drives was in its high-gain
   region, with cd3 at 0.590 V rising at 0.33 V/ns and cdb starting to fall.
   Every adc_bridge input (clk, rst_n, cal_skip, done, lead, tdc_met, tdc_ovf
   and tdc_count) was within 10 uV of a rail, and the controller's outputs
   had last changed after the clock edge at 800 ns, with every ramp ended by
   801.32 ns. Neither bridge nor d_cosim acted from then to the stop. Logic nodes held at a rail moved in alternate directions from one
   accepted point to the next, which is the undamped mode of the trapezoidal
   rule. smp moved by 46 uV and act_req by 11 uV at 0.5 ns, against 15 uV on
   smp at 0.1 ns. The plates of the bootstrap capacitors alternated most. The
   gear method alone stopped at 820.855 ns (run prof_g05), as in note 4.3,
   and the option newtrunc left both stop times unchanged to the printed
   digit (runs prof_n05 and prof_ng05).

   Three attempts followed, each on the same deck and condition. None ran
   through, so the target of 4 CPU minutes at tt and 6 at slow is not met.
   The table gives where each run stopped.

   .. list-table:: Attempts at a larger maximum step (tt, vid = 0.55 V)
      :header-rows: 1

      * - Attempt
        - Run
        - Step
        - Stop
      * - 1. controller bridges with realistic edges: d_inverter delay of
          50 ps instead of 1 ps, dac_bridge edges of 1 ns instead of 200 ps
        - prof_b05, prof_b025
        - 0.5, 0.25 ns
        - 852.929 ns, 1.09942 us
      * - 2. damped trapezoidal rule (xmu = 0.3)
        - prof_x05, prof_x025
        - 0.5, 0.25 ns
        - 1.46599 us, 916.648 ns
      * - 3. the analog default trtol of 7 instead of the 1 that XSPICE
          imposes (set xtrtol=7), trapezoidal and gear
        - prof_s05, prof_sg05
        - 0.5 ns
        - 826.29 ns, 972.75 ns

   In attempt 1 the stop came 6.8 ns after done rose in the first decision,
   while done alternated by 2 mV around 1.2 V from point to point, against 60
   uV in prof_p01. In attempt 2 the 0.5 ns run stopped with the rings running
   in the sixth comparison. None of the saved bridge inputs (clk, done, lead,
   tdc_met) was between the rails at any of the stops, so the adc_bridge's
   missing hysteresis does not cause them. With trtol of 1000 (run prof_t05)
   the run stopped at 851.743 ns, and done had not yet risen in the first
   comparison, which it does at 845.4 ns at 0.1 ns. A change anywhere in the
   step history moves the stop, as the bridge ramps at 800 ns did in attempt
   1, so one run through at a larger step would not show that the step is
   safe. The nodes to examine next are those that alternate at a rail (the
   bootstrap plates, done) and phase_gen's act delay, whose RC node drives a
   plain inverter slowly through its threshold.

   A fourth trial followed the last lead: phase_gen's plain inverters on the
   RC nodes cd2, sr2 and ck2 were replaced by six-transistor Schmitt triggers
   (stacks of 0.6 um pmos and 0.3 um nmos, feedback devices 0.3 um), on the
   sign-off deck at tt with vid = 1.2 mV, with a maximum step of 0.5 ns. With cd2 alone
   (run st_a, gear) the run stopped at 952.7 ns; with all three it stopped at
   1.078 us with gear (run st_b) and at 1.052 us with the trapezoidal rule
   (run st_c), each with 'timestep too small, cause unrecorded'. Run st_b
   accepted 4,143 points and rejected 1,048 to its stop, with 40,576 Newton
   iterations and 416 CPU s of analysis. Run prof_p01 (vid = 0.55 V, 0.1
   ns) needed 76,272 iterations for 2.31 us, about 35,600 for the same
   1.078 us if its iterations are spread evenly. That is an estimate across
   two inputs: no 0.1 ns run at vid = 1.2 mV was stopped at 1.078 us to
   count them. The larger step thus bought no iterations before
   the stop: run st_b took 4,143 accepted points against about 11,700 for
   prof_p01 over the same span, but rejected one try in five and needed 7.8
   Newton iterations a point against 3.0. Where the step is free to grow,
   the Newton and truncation checks cut it back, so even a run through at
   0.5 ns would not have reached 4 CPU minutes. The Schmitt triggers are
   not kept: they add twelve devices for no gain in CPU time. The
   adc_bridge's missing hysteresis was not changed: with in_low below
   in_high the bridge reads an unknown level between them rather than
   holding its last state, and no bridge input lay between the rails at any
   stop above.

   The cause inside the simulator is still not found. The deck keeps the
   trapezoidal rule, the controller bridges and the 0.1 ns maximum step, so
   a conversion run costs what it did (CPU time document, section 10).

5. Calibration on transistors
-----------------------------

5.1 Controls of the first msb deck were inverted
   The first msb deck drove every control's buffer input with the true level,
   while ctrl_buffer is one inverter (note 2.8), so smp was high and every
   bottom plate took the opposite state. It was found by reading the deck
   before the first run. The bench now drives each buffer with the
   complement, and a test checks it.

5.2 Stop conditions share one list with the saved vectors
   Each measurement run halts at met or ovf and resumes for 5 ns, with the
   two stop conditions deleted at the halt. ngspice numbers stop conditions
   and saved vectors in one list, so the deletion by number missed after a
   save of eleven vectors and the run ended 0.05 ns after met, before the
   ripple count settled. The two stops now come before the save and are
   deleted as 1 and 2.

5.3 Worker folders without the kit's initialisation
   Every measurement runs in its own folder, where ngspice found no
   .spiceinit and loaded none of the kit's OSDI models. The bench copies the
   .spiceinit of the sign-off folder into each worker folder.

5.4 Command bench saw only cdac_array
   With cell = "cdac_array" the sign-off netlist held that one cell, so the
   comparator and TDC were unknown. The bench lists every leaf cell of the
   calibration path.

5.5 Simulator settings of the msb runs
   With T2 - T1 near 2 % of T2, a measurement at reltol 1e-3 and a 0.1 ns
   maximum step gave the same counts as reltol 1e-4 with a 50 ps step (11
   and 26 for ref1_first and res10_first at 32 laps, tt, no mismatch), while
   a 0.2 ns step read 9 for the first. The runs use the configuration's
   reltol of 1e-3 and a 0.1 ns step, about 0.4 CPU s a ns of transistor time
   at tt.

5.6 Zero count absorbs the comparator's curvature
   The first calibration at tt read c0 = -7 counts, while the TDC reads 1 at
   zero phase. The references read 28.5 counts a LSB for 1 LSB and 32 for
   2 LSB, because the delay lines' skew is not linear in the input over
   +-3 LSB, and c0 = (2 N1 - N2)/(2 a1 - a2) takes up that curvature. Most
   residues keep one lead in both polarities, where c0 cancels, and the
   weight error stayed at -0.010 LSB. This is left as it is.

5.7 Operating point of the calibration path at the slow corner
   At ss, 1.08 V and -40 C the operating point of the whole calibration path
   failed in gmin and source stepping ("trouble with node vref"). With every
   source ramped from zero, the weak top switch then could not bring the top
   plates from 0 V to vcmt in 10 ns: they stood at 0.472 and 0.462 V when
   act rose, so the starved lines took about 17 ns a lap. The CDAC, switches
   and buffers alone find their operating point at slow, so the comparator and
   TDC now take their supply from a ramp of 5 ns while the rest starts at its
   operating point, and the top plates start at vcmt (0.6008 and 0.5993 V at
   45 ns in the same run). The capacitance run holds the CDAC alone.

5.8 Near-tie reads as an overflow
   In the first calibration run with the retuned rings at tt (seed 1, 16 laps,
   ref1_first) the two lines ended 127 ps apart (115.16 and 115.29 ns), but
   the arbiter's lagging output (out_slow) rose 9.5 ps before its leading
   output (out_fast). The fast ring then started ahead of the slow ring, never
   overtook it, and the count wrapped to ovf at 811 ns. The arbiter resolves a
   close race slowly on the winner's side, so near a tie the TDC sees a small
   negative phase, which it cannot measure. The tdc bench drives the TDC with
   buffered edges and does not see it. A fixed delay of a few T2 - T1 in the
   TDC's lagging input would keep every phase positive, and the zero count c0
   of the calibration takes it up. The cause was the arbiter's output logic,
   now changed together with such a delay (note 3.27).

5.9 Calibration over its CPU time in the sign-off
   For the msb bench to run in CI on the extracted pair, two seeds at each
   corner, one calibration must stay near 35 to 40 CPU minutes. On the extracted pair
   the time goes to the lines' laps. In the calibration of tt seed 1 (32
   laps, run msb_tt) 18 of the 24 measurements read 5 to 8 counts and
   halted at 279.5 ns, of which about 225 ns are the race after act, while
   the 2 LSB reference and C10's residue read 51 to 71 counts and halted at
   419 to 482 ns. The CPU time follows the Newton iterations. In res10_first
   of tt seed 2 at 16 laps, run directly in ngspice with rusage, the 50 ns before act
   took 1315 of 13734 iterations, because the circuit is quiet until act,
   and each run spends about 8 s reading and expanding the netlist.

   Up to three runs a calibration were cut. The lap search starts at the
   setting that the corner's tdc_resolution selects on the extracted pair
   (32, 16 and 32 laps at tt, slow and fast) and takes the setting below
   only when its pair could pass. x halves with the laps and c0 stays, so
   the pair below is at most half the pair plus ZERO_ALLOWANCE, and a pair
   under 72 needs no run at fewer laps. The choice is the one that the
   controller's search from 16 laps makes, and at tt and fast the 1 LSB pair
   at 16 laps (2 runs) is no longer taken where the pair at 32 laps reads
   under 72 (53 at tt, seed 1). The repeat of ref1_first (1 run) left the
   calibration: the long sweeps' row msb_repeat runs the bench with repeat =
   1, which takes the lap search and the repeat alone. The capacitance run
   now shares the first round with the lap search, which saves wall time
   only. Where the first pair decides the laps, a calibration is 24
   measurements and the capacitance run, against 26 to 30 before.

   The cuts below were tried on that res10_first (33 counts) and rejected:
   act at 20 ns with the release at 6 ns and the switch at 8 ns read 34
   counts and took 3.3 % fewer iterations, a 0.2 ns step read 30 counts with
   5.5 % fewer, and abstol 1e-9 with vntol 1e-4 read 33 counts with 3.7 %
   fewer, too little to set apart from the configuration's settings. The
   tail of 5 ns is about 2 % of the time points of a run. The calibration of tt seed 1 then
   took 53.0 CPU minutes (weight_error_lsb +0.013) and slow seed 1 took
   78.2 (16 laps, -0.081), so the target is not met, and the bench stays
   outside CI with row msb_weight in signoff/pending. The rest is the race
   and the count that the design sets, 32 laps of about 7 ns at tt, and the
   24 measurements that the calibration needs.


6. Drawn cells
--------------

6.1 GDS cell named after its folder
   Saving the ring pair as build/layout/vernier_rings named the GDS cell
   after the whole path. The layout script now runs in the output folder and
   saves and writes each cell by its bare name.

6.2 Stale view under a new drawing
   LVS of the ring pair reported vdd and vss shorted. Magic's load reopened
   the .mag of the previous run, and the script drew over it, so an old
   full-height dummy gate stayed in the cell. The script deletes the old view
   before it loads the cell.

6.3 Ring dummy PMOS not dropped
   LVS found one PMOS too many in the ring pair. The dummy PMOS shared its
   gate with the NMOS dummy on vss, so it was not a shorted dummy. The dummy
   gates are now split, each tied to its own rail, and LVS drops both.

6.4 Metal 1 end cap on single contacts
   The kit's KLayout deck reported 14 errors of M1.c1 on the 0.3 and 0.6 um
   devices of the ring pair, whose single contacts had no metal 1 end cap.
   Metal 1 now runs 0.05 um past each contact's end.

6.5 Well enclosure, gate notch and via spacing in the delay-line pair
   NW.e: the n-well enclosed the n-tap strip by 0.2 um at the cell ends,
   under the 0.24 um rule, so the strip was pulled in to 0.3 um from the
   well edge. Gat.b: a 0.045 um poly notch stood between the 2 um gate end of
   the tap inverter's NMOS and its gate contact pad, which now starts on the
   gate poly. V1.c1: via 1 sat 0.03 um from the shield ends (rule 0.05 um),
   so the routing channel moved up by 0.05 um.

6.6 Coupling between the two rings
   With the two rings' metal 2 tracks side by side, matching nodes coupled by
   up to 3.1 fF. The rings pulled each other's laps together, and T2 - T1 of
   the extracted pair read 4.9 ps (0.18 %). A grounded metal 2 shield between
   every two tracks brought it back to 40.5 ps at T2 = 2.96 ns, and narrowing
   the gate poly across the channel to 0.2 um cut the remaining gate-to-gate
   coupling (T2 = 2.90 ns at tt).

6.7 Coupling and length mismatch between the two delay lines
   With the two lines' tracks side by side, matching tracks coupled by up to
   2 fF (tail_1 to tail_2 by 2.8 fF). The skew at 0.9 mV fell from 109 to
   30 ps, an offset of about 3 mV, and lines_polarity failed. Every metal 2
   track and column gap now has a vss shield towards the other line. The
   start gate's PMOS drain strip of line 1 was then 0.84 um longer than line
   2's, which made n0_1 0.2 to 0.35 fF heavier and gave 80 to 150 ps of skew
   (28 ps of margin at fast). Both strips now reach line 1's track, and gate
   strips and twin tracks are matched in length the same way. The first
   column had no neighbour, worth 13 ps of skew, so a dummy strip set tied to
   the supplies now sits beside it.

6.8 Limiter drains floating while the lines are idle
   On the extracted delay-line pair, the conversion at slow with vid = -0.7 V
   (signoff sim run conv_dr_slow) read decide_clocks 16: decision 1 was taken
   0.46 mV from its settled value, over the quarter LSB of 0.44 mV. While act
   is low each limiter's drain (tail) floats. The limiter whose gate sits low
   is in subthreshold, so a step of the top plates pushes its tail below
   ground through the gate-drain capacitance (to -152 mV at slow), and with
   the extracted 10 fF on tail it recovers over tens of ns and couples back
   into the floating plate. A bench of the pair alone at slow with 0.56 V
   between the gates showed 367 uV of drift between 30 and 59.5 ns. Each line
   now has an idle clamp, a minimum NMOS from tail to vss driven by an
   inverter of its act, so tail sits at vss until the comparison starts. The
   same bench then drifts by 2.9 uV.

6.9 Coupling between the rings across the columns
   After the track shields of note 6.6, the drain strips of stage k of both
   rings still faced each other across the 1.6 um column pitch. The two rings
   coupled by 7.9 fF in all (0.3 to 0.8 fF between matching nodes), and the
   tdc bench at slow on the extracted rings (run dr1) read count errors of
   11.3 counts and no ovf just beyond the range: near a coincidence the rings
   pulled each other's laps together, which both bent the count against the
   phase and moved T2 - T1 of the bare pair from 47.8 to 40.3 ps. The same run
   with every coupling capacitor between the rings moved to ground read 0.85
   counts where the extracted rings read 2.36. A vss metal 1 shield now runs
   between every two columns (pitch 1.8 um), which cut the coupling to
   2.2 fF and the worst count error at slow to 2.48 counts (run dr2). Most
   of what was left came from the gate poly straps of neighbouring columns,
   which face each other under the metal 1 shields, and the rest from one
   ring's metal 1 lines crossing the other ring's metal 2 tracks (about
   0.011 fF a crossing). A grounded poly strip now runs under each column
   shield, and a line that passes under a track of the other ring drops to
   poly there. The rings then couple by 0.315 fF in all and by 0.020 fF at
   most between matching nodes, and the count error at slow reads 1.06
   counts (run vr_fix). Without the pull, T2 - T1 of the bare pair reads
   53.9, 56.7 and 55.8 ps at tt, slow and fast.

6.10 Comparator part of the tdc bench ended before 64 laps
   The extracted lines run a lap in 7.45 ns at slow (bench lines), and the
   comparator takes 62.8 ns for eight laps against 39.3 ns on the schematic
   (comparator bench), so the bench's 400 ns comparison
   ended before the lap counters reached 64 laps and the part stopped with
   "comparator not measured". The comparison now runs 560 ns.

6.11 Operating point of the comparator bench at slow
   With the idle clamps, the operating point of the comparator bench (CDAC
   arrays, top switch and comparator at full supply) failed at slow in gmin
   and source stepping ("trouble with node vcmt"), as the calibration path had
   (note 5.7). The comparator now takes its supply from a 2 ns ramp while the
   rest starts at its operating point. done can rise for a moment during that
   ramp, so the decision time is taken from the first rise of done after act.
   The bench then reads 62.8 ns at slow.

6.12 Planted ring fault ran into the wrap on the extracted rings
   With every fast-ring device at the slow ring's 0.62 um, the extracted
   rings still read T2 - T1 of 11.0 to 14.2 ps (0.35 to 0.42 % of T2) at the
   three corners. The cause is taken to be the drawn rings' node capacitance,
   which the unpatched extraction shows 0.8 fF lighter over the fast ring's
   five nodes, but the patched extraction was not read. That
   is above the 0.2 % below which the tdc bench left its phases out, so under
   the fault the parts ran their phases into the wrap at over 270 counts, and
   in the clean-clone CI run of the drawn cells the four tt parts had run 13
   to over 16 minutes each while the fault's run went on. The bench now leaves
   the phases out below 1 % of T2, the floor of tdc_step, where the long
   phases lie past the counter's range anyway. Under the fault all 15 parts
   then stop after the rings alone, within about two minutes (signoff run of
   the faults alone, stopped after the fault's runs).

6.13 Offset bracket wider than its step
   On the extracted pair the zero of the lap skew misses the decision
   threshold by about 0.8 to 1.2 mV, so the offset bench's bracket, which
   started 0.05 mV either side of it and widened symmetrically, widened three
   times in both samples at tt (six runs) and its middle was then read after
   one bisection, within about 0.6 mV of the threshold (signoff sim of the
   bench offset, 2 samples at tt, at the commit before this note: -7.38 and
   +1.26 mV). An end that reads the wrong side now becomes the other end and
   moves out by a doubling distance, and the bracket is halved to 0.1 mV. The
   same two samples read -7.21 and +1.83 mV in eight decision runs instead of
   nine, at the same CPU time (509 s against 513 s for both). The sample
   sigma of the ten seeds in the README changes with it.

7. Model
--------

7.1 Noise deck's gain taken from two pairs
   The model bench runs the noise bench's deck at every seed. Its time gain
   came from two delay-line pairs, one at +2 mV and one at -2 mV, so under
   mismatch it held the difference of their offsets, and at 3 of 20 seeds at
   tt (signoff sim of the bench model) the gain read zero or negative and the
   deck ended with "noise: no result". The same pair now runs a second
   transient at -2 mV, and the gain holds no second pair. comparator_noise at
   tt reads 0.2217 mV as before (signoff sim of the bench noise), and the
   deck takes about 1 CPU minute a corner against 0.6.

7.2 Plot names moved by a second transient
   ngspice numbers its plots with one counter across analyses (tran1, tran2,
   op2 and noise2 in a small check deck), so the second transient, placed
   first ahead of the .noise analyses, moved every noise plot that the deck
   names, and the limiter density read no data. The second transient now
   runs after the .noise analyses, with the bias inductors back at 1 uH, and
   the deck returns to the jitter plot by the name it saved.

7.3 Noiseless code out of order
   The first linearity figure took each transition of the 10-bit code as the
   first ramp point at or above that code and stopped when the code was not
   monotonic, which calibrated weights can make it. Both seeds at tt failed.
   The width of each code now comes from the code density of the ramp.

7.4 Rounded 10-bit code of the calibrated output
   The rounded 10-bit code has a DNL of 1.0 to 1.03 LSB at every seed at tt
   (signoff sim of the bench model, 20 seeds), with codes left out and codes
   doubled. With weights that are not whole LSB the output levels are not
   evenly spaced, so rounding to 10 bits leaves a code out where two levels
   fall on one side of a half and doubles one where none does. The exact
   weights of tt seed 1 give the same (2 codes left out, 9 doubled, DNL 1.0
   and INL 0.89 LSB), while its design weights give 0.08 and 0.16 LSB. The
   ENOB is therefore taken on dout[11:0], and the datasheet's DNL and INL are
   those of the rounded code, stated as such.

7.5 First form of the limiter fault moved no figure of the model
   The planted fault first drew all four limiter halves at minimum length.
   The lines then ran about three times faster and the noise estimate fell
   from 0.222 to 0.121 mV at tt (signoff sim of the bench noise on the
   patched copy), and the time gain from 166 to 110 ps a mV, so no row of
   the model could fail on it. The fault now draws line 1's limiter alone at
   minimum length, a slip in one line's devices. The pair's offset then reads
   about 200 mV, the calibration overflows and keeps the design weights, and
   the calibrated ENOB falls to 4.2 and 4.4 bits at tt, seeds 1 and 2
   (signoff sim of the bench model on the patched copy). At fast, seeds 1
   and 2, the patched line does not reach its eighth edge within the noise
   deck's 85 ns, and the bench stops there with that message.

7.6 Planted limiter fault read as a crash and over CI's time
   The fault limiter_length first failed the row enob_calibrated, which
   reran the model bench at its 60 seeds. In the clean-clone CI of the commit
   that adds the model, the patched runs at tt and slow missed the row by
   value (ENOB about 4.3 bits), but the 20 runs at fast stopped in the noise
   deck (note 7.5), and the sign-off reads a run that gives no value as an
   error, not as a catch, so the fault failed. The sign-off also ran the
   fault's runs two at a time, so its 60 runs took most of the fault phase's
   2188 s and the CI 129 minutes. The fault now fails the own row
   enob_nominal, the model at the nominal seed of tt alone, one run, which the
   patched copy misses with 4.29 bits and a 198 mV offset (signoff sim of the
   bench model on the patched copy, nominal seed) and the clean copy meets
   with 9.68 bits (signoff sim run model_nominal). The clean-clone CI of
   the CPU time document, section 17, caught this form of the fault at 4.29
   bits, with a fault phase of 338 s and a CI of 85 minutes.
