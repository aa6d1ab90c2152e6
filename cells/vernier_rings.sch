v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vernier_rings: slow and fast Vernier rings in one cell, drawn interdigitated stage by stage} 0 -260 0 0 0.4 0.4 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=slow_start}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=slow_rst}
C {devices/opin.sym} -300 80 0 0 {name=p3 lab=slow_out}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=fast_start}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=fast_en}
C {devices/opin.sym} -300 200 0 0 {name=p6 lab=fast_out}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -300 280 0 0 {name=p8 lab=vss}
T {slow ring} 0 -140 0 0 0.3 0.3 {}
C {lv_nmos.sym} 0 0 0 0 {name=MNRS_slow w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=slow_en}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=slow_rst}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {reset inverter} 30 45 0 0 0.18 0.18 {}
C {lv_pmos.sym} 420 0 0 0 {name=MPRS_slow w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l5 sig_type=std_logic lab=slow_en}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=slow_rst}
C {devices/lab_pin.sym} 440 30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {reset inverter} 450 45 0 0 0.18 0.18 {}
C {lv_pmos.sym} 840 0 0 0 {name=MPS_slow w=2u l=0.62u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l9 sig_type=std_logic lab=slow_n0}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=slow_start}
C {devices/lab_pin.sym} 860 30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {start gate, pull-up off while the ring runs, 2 um keeps the load on start and en small} 870 45 0 0 0.18 0.18 {}
C {lv_pmos.sym} 1260 0 0 0 {name=MPE_slow w=2u l=0.62u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l13 sig_type=std_logic lab=slow_n0}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=slow_en}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {start gate, pull-up off while the ring runs, 2 um keeps the load on start and en small} 1290 45 0 0 0.18 0.18 {}
C {lv_pmos.sym} 0 220 0 0 {name=MPF_slow w=3.2u l=0.62u ng=1 ad=1.088p as=1.088p pd=7.08u ps=7.08u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 0 {name=l17 sig_type=std_logic lab=slow_n0}
C {devices/lab_pin.sym} -20 220 0 0 {name=l18 sig_type=std_logic lab=slow_n4}
C {devices/lab_pin.sym} 20 250 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 220 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {start gate, pull-up as a ring stage, ring-stage size} 30 265 0 0 0.18 0.18 {}
C {lv_nmos.sym} 420 220 0 0 {name=MNF_slow w=1.6u l=0.62u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 190 0 0 {name=l21 sig_type=std_logic lab=slow_n0}
C {devices/lab_pin.sym} 400 220 0 0 {name=l22 sig_type=std_logic lab=slow_n4}
C {devices/lab_pin.sym} 440 250 0 0 {name=l23 sig_type=std_logic lab=slow_m1}
C {devices/lab_pin.sym} 440 220 0 0 {name=l24 sig_type=std_logic lab=vss}
T {start gate, feedback nearest the output, ring-stage size} 450 265 0 0 0.18 0.18 {}
C {lv_nmos.sym} 840 220 0 0 {name=MNS_slow w=1.6u l=0.62u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 190 0 0 {name=l25 sig_type=std_logic lab=slow_m1}
C {devices/lab_pin.sym} 820 220 0 0 {name=l26 sig_type=std_logic lab=slow_start}
C {devices/lab_pin.sym} 860 250 0 0 {name=l27 sig_type=std_logic lab=slow_m2}
C {devices/lab_pin.sym} 860 220 0 0 {name=l28 sig_type=std_logic lab=vss}
T {start gate, start input, ring-stage size} 870 265 0 0 0.18 0.18 {}
C {lv_nmos.sym} 1260 220 0 0 {name=MNE_slow w=1.6u l=0.62u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 190 0 0 {name=l29 sig_type=std_logic lab=slow_m2}
C {devices/lab_pin.sym} 1240 220 0 0 {name=l30 sig_type=std_logic lab=slow_en}
C {devices/lab_pin.sym} 1280 250 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 220 0 0 {name=l32 sig_type=std_logic lab=vss}
T {start gate, reset at the foot, ring-stage size} 1290 265 0 0 0.18 0.18 {}
C {lv_nmos.sym} 0 440 0 0 {name=MN1_slow w=1.6u l=0.62u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 0 {name=l33 sig_type=std_logic lab=slow_n1}
C {devices/lab_pin.sym} -20 440 0 0 {name=l34 sig_type=std_logic lab=slow_n0}
C {devices/lab_pin.sym} 20 470 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 440 0 0 {name=l36 sig_type=std_logic lab=vss}
T {L 0.62 um sets the lap near 2.7 ns, 1.0 um2 for matching} 30 485 0 0 0.18 0.18 {}
C {lv_pmos.sym} 420 440 0 0 {name=MP1_slow w=3.2u l=0.62u ng=1 ad=1.088p as=1.088p pd=7.08u ps=7.08u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 410 0 0 {name=l37 sig_type=std_logic lab=slow_n1}
C {devices/lab_pin.sym} 400 440 0 0 {name=l38 sig_type=std_logic lab=slow_n0}
C {devices/lab_pin.sym} 440 470 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 440 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {L 0.62 um sets the lap near 2.7 ns, 2.0 um2 for matching} 450 485 0 0 0.18 0.18 {}
C {lv_nmos.sym} 840 440 0 0 {name=MN2_slow w=1.6u l=0.62u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 410 0 0 {name=l41 sig_type=std_logic lab=slow_n2}
C {devices/lab_pin.sym} 820 440 0 0 {name=l42 sig_type=std_logic lab=slow_n1}
C {devices/lab_pin.sym} 860 470 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 440 0 0 {name=l44 sig_type=std_logic lab=vss}
T {L 0.62 um sets the lap near 2.7 ns, 1.0 um2 for matching} 870 485 0 0 0.18 0.18 {}
C {lv_pmos.sym} 1260 440 0 0 {name=MP2_slow w=3.2u l=0.62u ng=1 ad=1.088p as=1.088p pd=7.08u ps=7.08u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 410 0 0 {name=l45 sig_type=std_logic lab=slow_n2}
C {devices/lab_pin.sym} 1240 440 0 0 {name=l46 sig_type=std_logic lab=slow_n1}
C {devices/lab_pin.sym} 1280 470 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 440 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {L 0.62 um sets the lap near 2.7 ns, 2.0 um2 for matching} 1290 485 0 0 0.18 0.18 {}
C {lv_nmos.sym} 0 660 0 0 {name=MN3_slow w=1.6u l=0.62u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l49 sig_type=std_logic lab=slow_n3}
C {devices/lab_pin.sym} -20 660 0 0 {name=l50 sig_type=std_logic lab=slow_n2}
C {devices/lab_pin.sym} 20 690 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 660 0 0 {name=l52 sig_type=std_logic lab=vss}
T {L 0.62 um sets the lap near 2.7 ns, 1.0 um2 for matching} 30 705 0 0 0.18 0.18 {}
C {lv_pmos.sym} 420 660 0 0 {name=MP3_slow w=3.2u l=0.62u ng=1 ad=1.088p as=1.088p pd=7.08u ps=7.08u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 630 0 0 {name=l53 sig_type=std_logic lab=slow_n3}
C {devices/lab_pin.sym} 400 660 0 0 {name=l54 sig_type=std_logic lab=slow_n2}
C {devices/lab_pin.sym} 440 690 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 660 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {L 0.62 um sets the lap near 2.7 ns, 2.0 um2 for matching} 450 705 0 0 0.18 0.18 {}
C {lv_nmos.sym} 840 660 0 0 {name=MN4_slow w=1.6u l=0.62u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 630 0 0 {name=l57 sig_type=std_logic lab=slow_n4}
C {devices/lab_pin.sym} 820 660 0 0 {name=l58 sig_type=std_logic lab=slow_n3}
C {devices/lab_pin.sym} 860 690 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 660 0 0 {name=l60 sig_type=std_logic lab=vss}
T {L 0.62 um sets the lap near 2.7 ns, 1.0 um2 for matching} 870 705 0 0 0.18 0.18 {}
C {lv_pmos.sym} 1260 660 0 0 {name=MP4_slow w=3.2u l=0.62u ng=1 ad=1.088p as=1.088p pd=7.08u ps=7.08u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 630 0 0 {name=l61 sig_type=std_logic lab=slow_n4}
C {devices/lab_pin.sym} 1240 660 0 0 {name=l62 sig_type=std_logic lab=slow_n3}
C {devices/lab_pin.sym} 1280 690 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 660 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {L 0.62 um sets the lap near 2.7 ns, 2.0 um2 for matching} 1290 705 0 0 0.18 0.18 {}
C {lv_nmos.sym} 0 880 0 0 {name=MNT_slow w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 850 0 0 {name=l65 sig_type=std_logic lab=slow_tapb}
C {devices/lab_pin.sym} -20 880 0 0 {name=l66 sig_type=std_logic lab=slow_n1}
C {devices/lab_pin.sym} 20 910 0 0 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 880 0 0 {name=l68 sig_type=std_logic lab=vss}
T {tap buffer, small to load the ring little} 30 925 0 0 0.18 0.18 {}
C {lv_pmos.sym} 420 880 0 0 {name=MPT_slow w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 850 0 0 {name=l69 sig_type=std_logic lab=slow_tapb}
C {devices/lab_pin.sym} 400 880 0 0 {name=l70 sig_type=std_logic lab=slow_n1}
C {devices/lab_pin.sym} 440 910 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 880 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {tap buffer, small to load the ring little} 450 925 0 0 0.18 0.18 {}
C {lv_nmos.sym} 840 880 0 0 {name=MNO_slow w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 850 0 0 {name=l73 sig_type=std_logic lab=slow_out}
C {devices/lab_pin.sym} 820 880 0 0 {name=l74 sig_type=std_logic lab=slow_tapb}
C {devices/lab_pin.sym} 860 910 0 0 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 880 0 0 {name=l76 sig_type=std_logic lab=vss}
T {output driver} 870 925 0 0 0.18 0.18 {}
C {lv_pmos.sym} 1260 880 0 0 {name=MPO_slow w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 850 0 0 {name=l77 sig_type=std_logic lab=slow_out}
C {devices/lab_pin.sym} 1240 880 0 0 {name=l78 sig_type=std_logic lab=slow_tapb}
C {devices/lab_pin.sym} 1280 910 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 880 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {output driver} 1290 925 0 0 0.18 0.18 {}
T {fast ring} 0 1160 0 0 0.3 0.3 {}
T {en comes straight from the TDC's stop gate, one gate after met, so that met stops the ring within half a lap} 0 1200 0 0 0.25 0.25 {}
C {lv_pmos.sym} 840 1300 0 0 {name=MPS_fast w=2u l=0.615u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1270 0 0 {name=l81 sig_type=std_logic lab=fast_n0}
C {devices/lab_pin.sym} 820 1300 0 0 {name=l82 sig_type=std_logic lab=fast_start}
C {devices/lab_pin.sym} 860 1330 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 1300 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {start gate, pull-up off while the ring runs, 2 um keeps the load on start and en small} 870 1345 0 0 0.18 0.18 {}
C {lv_pmos.sym} 1260 1300 0 0 {name=MPE_fast w=2u l=0.615u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 1270 0 0 {name=l85 sig_type=std_logic lab=fast_n0}
C {devices/lab_pin.sym} 1240 1300 0 0 {name=l86 sig_type=std_logic lab=fast_en}
C {devices/lab_pin.sym} 1280 1330 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 1300 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {start gate, pull-up off while the ring runs, 2 um keeps the load on start and en small} 1290 1345 0 0 0.18 0.18 {}
C {lv_pmos.sym} 0 1520 0 0 {name=MPF_fast w=3.2u l=0.615u ng=1 ad=1.088p as=1.088p pd=7.08u ps=7.08u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1490 0 0 {name=l89 sig_type=std_logic lab=fast_n0}
C {devices/lab_pin.sym} -20 1520 0 0 {name=l90 sig_type=std_logic lab=fast_n4}
C {devices/lab_pin.sym} 20 1550 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1520 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {start gate, pull-up as a ring stage, the slow ring's 1.6 um / 3.2 um for matching, 5 nm shorter} 30 1565 0 0 0.18 0.18 {}
C {lv_nmos.sym} 420 1520 0 0 {name=MNF_fast w=1.6u l=0.615u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1490 0 0 {name=l93 sig_type=std_logic lab=fast_n0}
C {devices/lab_pin.sym} 400 1520 0 0 {name=l94 sig_type=std_logic lab=fast_n4}
C {devices/lab_pin.sym} 440 1550 0 0 {name=l95 sig_type=std_logic lab=fast_m1}
C {devices/lab_pin.sym} 440 1520 0 0 {name=l96 sig_type=std_logic lab=vss}
T {start gate, feedback nearest the output, the slow ring's 1.6 um / 3.2 um for matching, 5 nm shorter} 450 1565 0 0 0.18 0.18 {}
C {lv_nmos.sym} 840 1520 0 0 {name=MNS_fast w=1.6u l=0.615u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1490 0 0 {name=l97 sig_type=std_logic lab=fast_m1}
C {devices/lab_pin.sym} 820 1520 0 0 {name=l98 sig_type=std_logic lab=fast_start}
C {devices/lab_pin.sym} 860 1550 0 0 {name=l99 sig_type=std_logic lab=fast_m2}
C {devices/lab_pin.sym} 860 1520 0 0 {name=l100 sig_type=std_logic lab=vss}
T {start gate, start input, the slow ring's 1.6 um / 3.2 um for matching, 5 nm shorter} 870 1565 0 0 0.18 0.18 {}
C {lv_nmos.sym} 1260 1520 0 0 {name=MNE_fast w=1.6u l=0.615u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 1490 0 0 {name=l101 sig_type=std_logic lab=fast_m2}
C {devices/lab_pin.sym} 1240 1520 0 0 {name=l102 sig_type=std_logic lab=fast_en}
C {devices/lab_pin.sym} 1280 1550 0 0 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 1520 0 0 {name=l104 sig_type=std_logic lab=vss}
T {start gate, reset at the foot, the slow ring's 1.6 um / 3.2 um for matching, 5 nm shorter} 1290 1565 0 0 0.18 0.18 {}
C {lv_nmos.sym} 0 1740 0 0 {name=MN1_fast w=1.6u l=0.615u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1710 0 0 {name=l105 sig_type=std_logic lab=fast_n1}
C {devices/lab_pin.sym} -20 1740 0 0 {name=l106 sig_type=std_logic lab=fast_n0}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1740 0 0 {name=l108 sig_type=std_logic lab=vss}
T {L 0.615 um, 5 nm under the slow ring, shortens T1 by about 0.5 %; 1.6 um / 3.2 um as the slow ring, 1.0 and 2.0 um2 for matching} 30 1785 0 0 0.18 0.18 {}
C {lv_pmos.sym} 420 1740 0 0 {name=MP1_fast w=3.2u l=0.615u ng=1 ad=1.088p as=1.088p pd=7.08u ps=7.08u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1710 0 0 {name=l109 sig_type=std_logic lab=fast_n1}
C {devices/lab_pin.sym} 400 1740 0 0 {name=l110 sig_type=std_logic lab=fast_n0}
C {devices/lab_pin.sym} 440 1770 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 1740 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {L 0.615 um, 5 nm under the slow ring, shortens T1 by about 0.8 %; 1.6 um / 3.2 um as the slow ring, 1.0 and 2.0 um2 for matching} 450 1785 0 0 0.18 0.18 {}
C {lv_nmos.sym} 840 1740 0 0 {name=MN2_fast w=1.6u l=0.615u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1710 0 0 {name=l113 sig_type=std_logic lab=fast_n2}
C {devices/lab_pin.sym} 820 1740 0 0 {name=l114 sig_type=std_logic lab=fast_n1}
C {devices/lab_pin.sym} 860 1770 0 0 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 1740 0 0 {name=l116 sig_type=std_logic lab=vss}
T {L 0.615 um, 5 nm under the slow ring, shortens T1 by about 0.5 %; 1.6 um / 3.2 um as the slow ring, 1.0 and 2.0 um2 for matching} 870 1785 0 0 0.18 0.18 {}
C {lv_pmos.sym} 1260 1740 0 0 {name=MP2_fast w=3.2u l=0.61u ng=1 ad=1.088p as=1.088p pd=7.08u ps=7.08u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 1710 0 0 {name=l117 sig_type=std_logic lab=fast_n2}
C {devices/lab_pin.sym} 1240 1740 0 0 {name=l118 sig_type=std_logic lab=fast_n1}
C {devices/lab_pin.sym} 1280 1770 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 1740 0 0 {name=l120 sig_type=std_logic lab=vdd}
T {L 0.61 um, 10 nm under the slow ring in this one stage, trims T2 - T1 to about 40 ps; 1.6 um / 3.2 um as the slow ring, 1.0 and 2.0 um2 for matching} 1290 1785 0 0 0.18 0.18 {}
C {lv_nmos.sym} 0 1960 0 0 {name=MN3_fast w=1.6u l=0.615u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1930 0 0 {name=l121 sig_type=std_logic lab=fast_n3}
C {devices/lab_pin.sym} -20 1960 0 0 {name=l122 sig_type=std_logic lab=fast_n2}
C {devices/lab_pin.sym} 20 1990 0 0 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1960 0 0 {name=l124 sig_type=std_logic lab=vss}
T {L 0.615 um, 5 nm under the slow ring, shortens T1 by about 0.5 %; 1.6 um / 3.2 um as the slow ring, 1.0 and 2.0 um2 for matching} 30 2005 0 0 0.18 0.18 {}
C {lv_pmos.sym} 420 1960 0 0 {name=MP3_fast w=3.2u l=0.615u ng=1 ad=1.088p as=1.088p pd=7.08u ps=7.08u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1930 0 0 {name=l125 sig_type=std_logic lab=fast_n3}
C {devices/lab_pin.sym} 400 1960 0 0 {name=l126 sig_type=std_logic lab=fast_n2}
C {devices/lab_pin.sym} 440 1990 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 1960 0 0 {name=l128 sig_type=std_logic lab=vdd}
T {L 0.615 um, 5 nm under the slow ring, shortens T1 by about 0.8 %; 1.6 um / 3.2 um as the slow ring, 1.0 and 2.0 um2 for matching} 450 2005 0 0 0.18 0.18 {}
C {lv_nmos.sym} 840 1960 0 0 {name=MN4_fast w=1.6u l=0.615u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1930 0 0 {name=l129 sig_type=std_logic lab=fast_n4}
C {devices/lab_pin.sym} 820 1960 0 0 {name=l130 sig_type=std_logic lab=fast_n3}
C {devices/lab_pin.sym} 860 1990 0 0 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 1960 0 0 {name=l132 sig_type=std_logic lab=vss}
T {L 0.615 um, 5 nm under the slow ring, shortens T1 by about 0.5 %; 1.6 um / 3.2 um as the slow ring, 1.0 and 2.0 um2 for matching} 870 2005 0 0 0.18 0.18 {}
C {lv_pmos.sym} 1260 1960 0 0 {name=MP4_fast w=3.2u l=0.615u ng=1 ad=1.088p as=1.088p pd=7.08u ps=7.08u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 1930 0 0 {name=l133 sig_type=std_logic lab=fast_n4}
C {devices/lab_pin.sym} 1240 1960 0 0 {name=l134 sig_type=std_logic lab=fast_n3}
C {devices/lab_pin.sym} 1280 1990 0 0 {name=l135 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 1960 0 0 {name=l136 sig_type=std_logic lab=vdd}
T {L 0.615 um, 5 nm under the slow ring, shortens T1 by about 0.8 %; 1.6 um / 3.2 um as the slow ring, 1.0 and 2.0 um2 for matching} 1290 2005 0 0 0.18 0.18 {}
C {lv_nmos.sym} 0 2180 0 0 {name=MNT_fast w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2150 0 0 {name=l137 sig_type=std_logic lab=fast_tapb}
C {devices/lab_pin.sym} -20 2180 0 0 {name=l138 sig_type=std_logic lab=fast_n1}
C {devices/lab_pin.sym} 20 2210 0 0 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2180 0 0 {name=l140 sig_type=std_logic lab=vss}
T {tap buffer, small to load the ring little} 30 2225 0 0 0.18 0.18 {}
C {lv_pmos.sym} 420 2180 0 0 {name=MPT_fast w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 2150 0 0 {name=l141 sig_type=std_logic lab=fast_tapb}
C {devices/lab_pin.sym} 400 2180 0 0 {name=l142 sig_type=std_logic lab=fast_n1}
C {devices/lab_pin.sym} 440 2210 0 0 {name=l143 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 2180 0 0 {name=l144 sig_type=std_logic lab=vdd}
T {tap buffer, small to load the ring little} 450 2225 0 0 0.18 0.18 {}
C {lv_nmos.sym} 840 2180 0 0 {name=MNO_fast w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 2150 0 0 {name=l145 sig_type=std_logic lab=fast_out}
C {devices/lab_pin.sym} 820 2180 0 0 {name=l146 sig_type=std_logic lab=fast_tapb}
C {devices/lab_pin.sym} 860 2210 0 0 {name=l147 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 2180 0 0 {name=l148 sig_type=std_logic lab=vss}
T {output driver} 870 2225 0 0 0.18 0.18 {}
C {lv_pmos.sym} 1260 2180 0 0 {name=MPO_fast w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 2150 0 0 {name=l149 sig_type=std_logic lab=fast_out}
C {devices/lab_pin.sym} 1240 2180 0 0 {name=l150 sig_type=std_logic lab=fast_tapb}
C {devices/lab_pin.sym} 1280 2210 0 0 {name=l151 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 2180 0 0 {name=l152 sig_type=std_logic lab=vdd}
T {output driver} 1290 2225 0 0 0.18 0.18 {}
