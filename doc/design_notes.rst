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

3.10 Operating point of the noise deck
   With the held lines of the .noise part and the comparator on both
   cdac_array cells in one deck, gmin and source stepping failed on the first
   analysis, and the transient operating point stopped at the vcmt node. The
   same circuit converges once it is built again under the control options, so
   the deck runs reset before its first analysis.

3.11 trrandom voltage sources stopped the transient
   Unit random levels from trrandom voltage sources stopped the first
   transient with "timestep too small" at the first new level, at the sensing
   node of the .noise part. The levels are now trrandom currents into 1 Ohm.

3.12 trrandom held its level for nanoseconds
   trrandom draws a new level only at a time-step breakpoint. Without one, a
   level was held from one breakpoint of another source to the next, which
   acted as a random bias current held through much of a comparison. A pulse
   source of the same period now places a breakpoint at every tick. Each
   breakpoint cuts the time step, to about 9 ps on average at a 50 ps tick,
   and one comparison then took about 2 CPU minutes, so the tick is 100 ps.

3.13 Stationary ring noise sources moved the top plates
   The first jitter sources ran for the whole transient at the density of a
   switching device. On held nodes they drove the high-impedance common
   source node, the top plates moved by about 0.5 mV between comparisons, and
   with the held levels of 3.12 the lap-edge skew spread by up to 2 ns. Every
   source is now switched on only while its node is between its rails and its
   stage input selects the device it stands for.

3.14 Noise bench over its CPU time
   The noise bench takes 20.5 CPU minutes at tt and 27.0 at slow against an
   aim of 8, and was not run at fast for that reason. Its 16
   comparisons are 0.85 us of transient with a breakpoint every 100 ps, and
   the five lone lines of the .noise part and the 40 sources are evaluated at
   every time point. This is open. The levers are a random source that needs
   no breakpoints and fewer lone lines, because 16 comparisons is already the
   fewest that give a stable spread.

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
