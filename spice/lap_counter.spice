* ==============================================================================
* lap_counter.spice              ripple lap counter with selectable length
* ==============================================================================

.subckt lap_counter clk rst laps1 laps0 out vdd vss

* ------------------------------------------------------------------ ripple chain
* keep_flop: at 64 laps an upper bit's clock stays high for up to 32 laps,
* longer than a dynamic node holds at 105 C (design notes, 3.24). Both lines'
* counters are the same, so the flops' slower edge adds no skew.
xb0 qb0 clk rst q0 qb0 vdd vss keep_flop
xb1 qb1 qb0 rst q1 qb1 vdd vss keep_flop
xb2 qb2 qb1 rst q2 qb2 vdd vss keep_flop
xb3 qb3 qb2 rst q3 qb3 vdd vss keep_flop
xb4 qb4 qb3 rst q4 qb4 vdd vss keep_flop
xb5 qb5 qb4 rst q5 qb5 vdd vss keep_flop
xb6 qb6 qb5 rst q6 qb6 vdd vss keep_flop

* ------------------------------------------------------------------ lap select
* Minimum devices: laps is static during a comparison, so the select path
* only has to pass one edge of q3 to q6 to the output buffer.
xmn_s0 laps0b laps0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmp_s0 laps0b laps0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmn_s1 laps1b laps1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmp_s1 laps1b laps1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

xmn_t3 low  laps0b q3   vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmp_t3 low  laps0  q3   vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmn_t4 low  laps0  q4   vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmp_t4 low  laps0b q4   vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmn_t5 high laps0b q5   vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmp_t5 high laps0  q5   vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmn_t6 high laps0  q6   vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmp_t6 high laps0b q6   vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmn_tl sel  laps1b low  vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmp_tl sel  laps1  low  vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmn_th sel  laps1  high vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmp_th sel  laps1b high vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* ------------------------------------------------------------------ output buffer
xmn_o1 selb sel vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmp_o1 selb sel vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmn_o2 out selb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmp_o2 out selb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends lap_counter
