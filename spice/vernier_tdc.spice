* ==============================================================================
* vernier_tdc.spice              Vernier ring TDC with catch and overflow
* ==============================================================================

.subckt vernier_tdc out_fast out_slow rst count7 count6 count5 count4 count3
+ count2 count1 count0 met ovf vdd vss

* ------------------------------------------------------------------ rings
* The leading edge starts the slow ring and the lagging edge the fast ring.
* The fast ring stops at the catch, which freezes the count.
* Stop gate (rst or met): minimum NMOS, 1 um series PMOS for a balanced edge,
* because it switches once a measurement and only loads the ring's start input.
xslow out_fast rst  slow vdd vss vernier_ring_slow
xfast out_slow stop fast vdd vss vernier_ring_fast

xmn_h1 stopb rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmn_h2 stopb met vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmp_h1 hm    rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp_h2 stopb met hm  vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn_h3 stop stopb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmp_h3 stop stopb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* ------------------------------------------------------------------ lap count of the fast ring
xc0 qb0 fast rst count0 qb0 vdd vss count_flop
xc1 qb1 qb0  rst count1 qb1 vdd vss count_flop
xc2 qb2 qb1  rst count2 qb2 vdd vss count_flop
xc3 qb3 qb2  rst count3 qb3 vdd vss count_flop
xc4 qb4 qb3  rst count4 qb4 vdd vss count_flop
xc5 qb5 qb4  rst count5 qb5 vdd vss count_flop
xc6 qb6 qb5  rst count6 qb6 vdd vss count_flop
xc7 qb7 qb6  rst count7 qb7 vdd vss count_flop

* ------------------------------------------------------------------ catch
xcatch slow fast rst met vdd vss catch_flop

* ------------------------------------------------------------------ overflow
* late: the fast ring has not started when the slow ring ends its first half
* lap (its first falling edge). wrap: the count passes 255 without a catch.
* Minimum devices, with 1 um series PMOS in the OR: ovf is read by the
* controller at a clock edge, so its speed does not matter.
xmn_sb slowb slow vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmp_sb slowb slow vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xhalf vdd slowb rst half halfb vdd vss count_flop
xlate qb0 half  rst late lateb vdd vss count_flop
xwrap vdd qb7   rst wrap wrapb vdd vss count_flop

xmn_v1 ovfb late vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmn_v2 ovfb wrap vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmp_v1 vm   late vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp_v2 ovfb wrap vm  vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn_v3 ovf ovfb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmp_v3 ovf ovfb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

.ends vernier_tdc
