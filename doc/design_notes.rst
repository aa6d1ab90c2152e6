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
