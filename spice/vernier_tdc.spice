* ==============================================================================
* vernier_tdc.spice              Vernier ring TDC, both rings counted
* ==============================================================================

.subckt vernier_tdc out_fast out_slow rst count7 count6 count5 count4 count3
+ count2 count1 count0 met ovf vdd vss

* ------------------------------------------------------------------ rings
* The leading edge starts the slow ring and the lagging edge the fast ring.
* met stops the fast ring, which freezes the count.
* Stop gate: en = NOR(rst, met) drives the fast ring's enable directly, one
* gate after met, because met must stop the ring within half a lap at the
* slow corner (design notes, 3.25 and 3.31). 1.4 um NMOS on met, because en
* carries 3.6 um of 0.615 um start-gate devices; 1 um on rst, which only
* resets; 2 um series PMOS, as en rises once a measurement, at the end of
* reset.
xrings out_fast rst slow lag fen fast vdd vss vernier_rings

xmn_h1 fen rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn_h2 fen met vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1 m=1 ad=0.476p as=0.476p pd=3.48u ps=3.48u
xmp_h1 hm  rst vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmp_h2 fen met hm  vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* ------------------------------------------------------------------ lagging-edge delay
* A lagging edge that reached the fast ring first would never be caught and
* would read as an overflow. The arbiter's NOR and NAND outputs give about
* 55 ps at a tie at tt (design notes, 3.27); two inverters add one to two
* T2 - T1 at every corner, so that a tie stays positive against mismatch of
* those two paths. The zero count c0 takes it up and the calibration removes
* it.
* First inverter minimum, to load the arbiter's output little; second 1 um /
* 2 um, because it drives the fast ring's 3 um of 0.615 um start gates.
xmn_d1 lagb out_slow vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmp_d1 lagb out_slow vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmn_d2 lag  lagb     vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp_d2 lag  lagb     vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* wire estimates, signal nodes
cwd1 lagb vss 1f
cwd2 lag  vss 1f


* ------------------------------------------------------------------ lap gates
* Both counters skip their ring's first edge. armed rises at the first falling
* edge, while the ring is low, so a gated clock never starts with a short pulse.
xgs slow sarm sclk slowb vdd vss lap_gate
xas vdd  slowb rst sarm sarmb vdd vss count_flop
xgf fast farm fclk fastb vdd vss lap_gate
xaf vdd  fastb rst farm farmb vdd vss count_flop

* ------------------------------------------------------------------ lap count of the fast ring
* keep_flop: a count bit's clock can stay high for up to 128 laps, and the
* count and met are held after met until the controller reads them, which a
* dynamic node does not survive at 105 C (design notes, 3.24). The slow
* count, held for at most 8 laps, keeps the faster count_flop, because its
* ripple must settle within T1 - (T2 - T1).
xc0 qb0 fclk rst count0 qb0 vdd vss keep_flop
xc1 qb1 qb0  rst count1 qb1 vdd vss keep_flop
xc2 qb2 qb1  rst count2 qb2 vdd vss keep_flop
xc3 qb3 qb2  rst count3 qb3 vdd vss keep_flop
xc4 qb4 qb3  rst count4 qb4 vdd vss keep_flop
xc5 qb5 qb4  rst count5 qb5 vdd vss keep_flop
xc6 qb6 qb5  rst count6 qb6 vdd vss keep_flop
xc7 qb7 qb6  rst count7 qb7 vdd vss keep_flop

* ------------------------------------------------------------------ lap count of the slow ring
xs0 sqb0 sclk rst s0 sqb0 vdd vss count_flop
xs1 sqb1 sqb0 rst s1 sqb1 vdd vss count_flop
xs2 sqb2 sqb1 rst s2 sqb2 vdd vss count_flop
xs3 sqb3 sqb2 rst s3 sqb3 vdd vss count_flop

xeq count3 count2 count1 count0 qb3 qb2 qb1 qb0 s3 s2 s1 s0 sqb3 sqb2 sqb1 sqb0
+ eq vdd vss lap_equal

* ------------------------------------------------------------------ catch
* caught is the inverted sample of the slow ring at a fast edge, and held the
* slow level at the previous fast edge, reset low. held and eqs take the
* gated edges: at the first fast edge held would take catch_flop's reset
* state, which reads as a high slow level. eqs holds the equality of the lap
* counts as they stood before this fast edge, when the slow count has had a
* whole lap to settle. An overtaking (held high, caught high) with equal
* counts is taken at the fast falling edge, half a lap later.
* The counts are equal from one overtaking to the next and stop being equal
* right after the true one. When the fast edge meets the slow edge within
* catch_flop's aperture, the sample can resolve late or high, so that the
* overtaking shows only at the next fast edge, where the counts already
* differ (design notes, 3.28). eqd holds eqs of the previous fast edge, and
* the catch takes eqs or eqd: such a catch reads one count high. A false
* overtaking has unequal counts at both edges.
xcatch slow fast rst caught vdd vss catch_flop
xheld  level fclk rst held heldb vdd vss count_flop
xeqs   eq fclk rst eqs eqsb vdd vss count_flop
xeqd   eqs fclk rst eqd eqdb vdd vss count_flop
* eqs or eqd: minimum devices with 1 um series PMOS, as the ovf OR; hit has
* half a lap to settle before met samples it.
xmn_e1 eqorb eqs vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmn_e2 eqorb eqd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmp_e1 em    eqs vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp_e2 eqorb eqd em  vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn_e3 eqor eqorb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmp_e3 eqor eqorb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xhit   caught held eqor level hit vdd vss catch_gate
* met is held, with its clock high once the fast ring has stopped, until
* the controller reads it, so it is a keep_flop.
xmet   hit fastb rst met metb vdd vss keep_flop

* ------------------------------------------------------------------ overflow
* early: the slow ring has made 16 edges (its count, first edge skipped,
* reads 15) before the fast ring's first lap ends, where equal low bits could
* meet at a false lap. The count of 15 is equality with a tied word, and a
* ripple count passes through 15 only when it reaches it, so it gives no
* glitch. It reaches the flop only while the fast ring is not yet armed.
* Held with its clock high and its data changing, a count_flop leaks its
* evaluation node: at 105 C a flop that sampled the flag at the fast ring's
* arming read ovf some 120 ns later. Here clock and data stay still once the
* fast ring runs.
* wrap: the count passes 255. A flop on qb7 would hold its clock high from
* reset to a count of 128, so the count of 255 is sampled at each counted
* fast edge instead, and its one-lap pulse sets a flop whose clock then
* stays low.
* Minimum devices, with 1 um series PMOS in the OR: ovf is read by the
* controller at a clock edge, so its speed does not matter.
xfull vdd vdd vdd vdd vss vss vss vss s3 s2 s1 s0 sqb3 sqb2 sqb1 sqb0 full vdd vss
+ lap_equal
xgfull full farmb fullclk fullb vdd vss lap_gate
xearly vdd fullclk rst early earlyb vdd vss count_flop
xlow  vdd vdd vdd vdd vss vss vss vss count3 count2 count1 count0 qb3 qb2 qb1 qb0
+ low15 vdd vss lap_equal
xhigh vdd vdd vdd vdd vss vss vss vss count7 count6 count5 count4 qb7 qb6 qb5 qb4
+ high15 vdd vss lap_equal
xg255 low15 high15 all255 all255b vdd vss lap_gate
xlast all255 fclk rst last lastb vdd vss count_flop
xwrap vdd last rst wrap wrapb vdd vss count_flop

xmn_v1 ovfb early vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmn_v2 ovfb wrap  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmp_v1 vm   early vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp_v2 ovfb wrap  vm  vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn_v3 ovf ovfb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmp_v3 ovf ovfb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

.ends vernier_tdc
