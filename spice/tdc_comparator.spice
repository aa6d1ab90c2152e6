* ==============================================================================
* tdc_comparator.spice           time-domain comparator, two starved lines
* ==============================================================================

.subckt tdc_comparator topp topn act laps1 laps0 lead done out_fast out_slow vdd vss

* ------------------------------------------------------------------ run control
* Each line runs while act is high and its own lap count is not yet reached.
* Minimum devices: these gates switch once a comparison.
xmn_a actb act vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmp_a actb act vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

xmn_r1a run1 actb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmn_r1b run1 end1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmp_r1a r1m  actb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp_r1b run1 end1 r1m vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

xmn_r2a run2 actb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmn_r2b run2 end2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmp_r2a r2m  actb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp_r2b run2 end2 r2m vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ------------------------------------------------------------------ delay lines
xlines topp run1 ring1 topn run2 ring2 vdd vss delay_lines

* ------------------------------------------------------------------ lap counters
xlaps1 ring1 actb laps1 laps0 end1 vdd vss lap_counter
xlaps2 ring2 actb laps1 laps0 end2 vdd vss lap_counter

* ------------------------------------------------------------------ arbiter
xarb end1 end2 actb lead done out_fast out_slow vdd vss arbiter

.ends tdc_comparator
