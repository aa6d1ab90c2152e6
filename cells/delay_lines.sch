v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {delay_lines: the comparator's two starved delay lines, matched pair} 0 -160 0 0 0.4 0.4 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=top1}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=act1}
C {devices/opin.sym} -300 80 0 0 {name=p3 lab=out1}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=top2}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=act2}
C {devices/opin.sym} -300 200 0 0 {name=p6 lab=out2}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -300 280 0 0 {name=p8 lab=vss}
T {line 1} 0 -80 0 0 0.3 0.3 {}
C {lv_nmos.sym} 0 0 0 0 {name=MLL_1 w=1u l=6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=tail_1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=top1}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {limiter half, the pair in parallel gives w=2u, long L for matching and 1/f} 30 45 0 0 0.18 0.18 {}
C {lv_nmos.sym} 420 0 0 0 {name=MLR_1 w=1u l=6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l5 sig_type=std_logic lab=tail_1}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=top1}
C {devices/lab_pin.sym} 440 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {limiter half, drawn apart so the layout can place the four halves ABBA} 450 45 0 0 0.18 0.18 {}
C {lv_pmos.sym} 840 0 0 0 {name=MPA_1 w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l9 sig_type=std_logic lab=n0_1}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=act1}
C {devices/lab_pin.sym} 860 30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {start gate, same pull-up as a ring stage} 870 45 0 0 0.18 0.18 {}
C {lv_pmos.sym} 0 220 0 0 {name=MPB_1 w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 0 {name=l13 sig_type=std_logic lab=n0_1}
C {devices/lab_pin.sym} -20 220 0 0 {name=l14 sig_type=std_logic lab=n4_1}
C {devices/lab_pin.sym} 20 250 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 220 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {start gate, same pull-up as a ring stage} 30 265 0 0 0.18 0.18 {}
C {lv_nmos.sym} 420 220 0 0 {name=MNB_1 w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 190 0 0 {name=l17 sig_type=std_logic lab=n0_1}
C {devices/lab_pin.sym} 400 220 0 0 {name=l18 sig_type=std_logic lab=n4_1}
C {devices/lab_pin.sym} 440 250 0 0 {name=l19 sig_type=std_logic lab=mid_1}
C {devices/lab_pin.sym} 440 220 0 0 {name=l20 sig_type=std_logic lab=vss}
T {start gate, feedback input nearest the output} 450 265 0 0 0.18 0.18 {}
C {lv_nmos.sym} 840 220 0 0 {name=MNA_1 w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 190 0 0 {name=l21 sig_type=std_logic lab=mid_1}
C {devices/lab_pin.sym} 820 220 0 0 {name=l22 sig_type=std_logic lab=act1}
C {devices/lab_pin.sym} 860 250 0 0 {name=l23 sig_type=std_logic lab=tail_1}
C {devices/lab_pin.sym} 860 220 0 0 {name=l24 sig_type=std_logic lab=vss}
T {start gate, act input on the starved side} 870 265 0 0 0.18 0.18 {}
C {lv_nmos.sym} 0 440 0 0 {name=MN1_1 w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 0 {name=l25 sig_type=std_logic lab=n1_1}
C {devices/lab_pin.sym} -20 440 0 0 {name=l26 sig_type=std_logic lab=n0_1}
C {devices/lab_pin.sym} 20 470 0 0 {name=l27 sig_type=std_logic lab=tail_1}
C {devices/lab_pin.sym} 20 440 0 0 {name=l28 sig_type=std_logic lab=vss}
T {ring stage, sized for about 5 fF a node, starved pull-down} 30 485 0 0 0.18 0.18 {}
C {lv_pmos.sym} 420 440 0 0 {name=MP1_1 w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 410 0 0 {name=l29 sig_type=std_logic lab=n1_1}
C {devices/lab_pin.sym} 400 440 0 0 {name=l30 sig_type=std_logic lab=n0_1}
C {devices/lab_pin.sym} 440 470 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 440 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {ring stage, sized for about 5 fF a node, pull-up kept fast} 450 485 0 0 0.18 0.18 {}
C {lv_nmos.sym} 840 440 0 0 {name=MN2_1 w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 410 0 0 {name=l33 sig_type=std_logic lab=n2_1}
C {devices/lab_pin.sym} 820 440 0 0 {name=l34 sig_type=std_logic lab=n1_1}
C {devices/lab_pin.sym} 860 470 0 0 {name=l35 sig_type=std_logic lab=tail_1}
C {devices/lab_pin.sym} 860 440 0 0 {name=l36 sig_type=std_logic lab=vss}
T {ring stage, sized for about 5 fF a node, starved pull-down} 870 485 0 0 0.18 0.18 {}
C {lv_pmos.sym} 0 660 0 0 {name=MP2_1 w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l37 sig_type=std_logic lab=n2_1}
C {devices/lab_pin.sym} -20 660 0 0 {name=l38 sig_type=std_logic lab=n1_1}
C {devices/lab_pin.sym} 20 690 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 660 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {ring stage, sized for about 5 fF a node, pull-up kept fast} 30 705 0 0 0.18 0.18 {}
C {lv_nmos.sym} 420 660 0 0 {name=MN3_1 w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 630 0 0 {name=l41 sig_type=std_logic lab=n3_1}
C {devices/lab_pin.sym} 400 660 0 0 {name=l42 sig_type=std_logic lab=n2_1}
C {devices/lab_pin.sym} 440 690 0 0 {name=l43 sig_type=std_logic lab=tail_1}
C {devices/lab_pin.sym} 440 660 0 0 {name=l44 sig_type=std_logic lab=vss}
T {ring stage, sized for about 5 fF a node, starved pull-down} 450 705 0 0 0.18 0.18 {}
C {lv_pmos.sym} 840 660 0 0 {name=MP3_1 w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 630 0 0 {name=l45 sig_type=std_logic lab=n3_1}
C {devices/lab_pin.sym} 820 660 0 0 {name=l46 sig_type=std_logic lab=n2_1}
C {devices/lab_pin.sym} 860 690 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 660 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {ring stage, sized for about 5 fF a node, pull-up kept fast} 870 705 0 0 0.18 0.18 {}
C {lv_nmos.sym} 0 880 0 0 {name=MN4_1 w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 850 0 0 {name=l49 sig_type=std_logic lab=n4_1}
C {devices/lab_pin.sym} -20 880 0 0 {name=l50 sig_type=std_logic lab=n3_1}
C {devices/lab_pin.sym} 20 910 0 0 {name=l51 sig_type=std_logic lab=tail_1}
C {devices/lab_pin.sym} 20 880 0 0 {name=l52 sig_type=std_logic lab=vss}
T {ring stage, sized for about 5 fF a node, starved pull-down} 30 925 0 0 0.18 0.18 {}
C {lv_pmos.sym} 420 880 0 0 {name=MP4_1 w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 850 0 0 {name=l53 sig_type=std_logic lab=n4_1}
C {devices/lab_pin.sym} 400 880 0 0 {name=l54 sig_type=std_logic lab=n3_1}
C {devices/lab_pin.sym} 440 910 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 880 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {ring stage, sized for about 5 fF a node, pull-up kept fast} 450 925 0 0 0.18 0.18 {}
C {lv_nmos.sym} 840 880 0 0 {name=MN5_1 w=0.15u l=2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 850 0 0 {name=l57 sig_type=std_logic lab=tapb_1}
C {devices/lab_pin.sym} 820 880 0 0 {name=l58 sig_type=std_logic lab=n3_1}
C {devices/lab_pin.sym} 860 910 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 880 0 0 {name=l60 sig_type=std_logic lab=vss}
T {weak pull-down, lifts the tap threshold above the tail level} 870 925 0 0 0.18 0.18 {}
C {lv_pmos.sym} 0 1100 0 0 {name=MP5_1 w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l61 sig_type=std_logic lab=tapb_1}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l62 sig_type=std_logic lab=n3_1}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {strong pull-up, ratioed against MN5} 30 1145 0 0 0.18 0.18 {}
C {lv_nmos.sym} 420 1100 0 0 {name=MN6_1 w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1070 0 0 {name=l65 sig_type=std_logic lab=out1}
C {devices/lab_pin.sym} 400 1100 0 0 {name=l66 sig_type=std_logic lab=tapb_1}
C {devices/lab_pin.sym} 440 1130 0 0 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 1100 0 0 {name=l68 sig_type=std_logic lab=vss}
T {output driver for the lap counter clock} 450 1145 0 0 0.18 0.18 {}
C {lv_pmos.sym} 840 1100 0 0 {name=MP6_1 w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1070 0 0 {name=l69 sig_type=std_logic lab=out1}
C {devices/lab_pin.sym} 820 1100 0 0 {name=l70 sig_type=std_logic lab=tapb_1}
C {devices/lab_pin.sym} 860 1130 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 1100 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {output driver for the lap counter clock} 870 1145 0 0 0.18 0.18 {}
C {lv_pmos.sym} 0 1320 0 0 {name=MPIDLE_1 w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1290 0 0 {name=l145 sig_type=std_logic lab=idle_1}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l146 sig_type=std_logic lab=act1}
C {devices/lab_pin.sym} 20 1350 0 0 {name=l147 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1320 0 0 {name=l148 sig_type=std_logic lab=vdd}
T {idle inverter, minimum length, twice the nmos width for a balanced edge} 30 1365 0 0 0.18 0.18 {}
C {lv_nmos.sym} 420 1320 0 0 {name=MNIDLE_1 w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1290 0 0 {name=l149 sig_type=std_logic lab=idle_1}
C {devices/lab_pin.sym} 400 1320 0 0 {name=l150 sig_type=std_logic lab=act1}
C {devices/lab_pin.sym} 440 1350 0 0 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 1320 0 0 {name=l152 sig_type=std_logic lab=vss}
T {idle inverter, minimum size, drives one minimum gate} 450 1365 0 0 0.18 0.18 {}
C {lv_nmos.sym} 840 1320 0 0 {name=MNCLAMP_1 w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1290 0 0 {name=l153 sig_type=std_logic lab=tail_1}
C {devices/lab_pin.sym} 820 1320 0 0 {name=l154 sig_type=std_logic lab=idle_1}
C {devices/lab_pin.sym} 860 1350 0 0 {name=l155 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 1320 0 0 {name=l156 sig_type=std_logic lab=vss}
T {idle clamp, holds tail at vss while act is low; minimum size keeps its drain load on tail small} 870 1365 0 0 0.18 0.18 {}
T {line 2} 0 2120 0 0 0.3 0.3 {}
C {lv_nmos.sym} 0 2200 0 0 {name=MLL_2 w=1u l=6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2170 0 0 {name=l73 sig_type=std_logic lab=tail_2}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l74 sig_type=std_logic lab=top2}
C {devices/lab_pin.sym} 20 2230 0 0 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2200 0 0 {name=l76 sig_type=std_logic lab=vss}
T {limiter half, the pair in parallel gives w=2u, long L for matching and 1/f} 30 2245 0 0 0.18 0.18 {}
C {lv_nmos.sym} 420 2200 0 0 {name=MLR_2 w=1u l=6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 2170 0 0 {name=l77 sig_type=std_logic lab=tail_2}
C {devices/lab_pin.sym} 400 2200 0 0 {name=l78 sig_type=std_logic lab=top2}
C {devices/lab_pin.sym} 440 2230 0 0 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 2200 0 0 {name=l80 sig_type=std_logic lab=vss}
T {limiter half, drawn apart so the layout can place the four halves ABBA} 450 2245 0 0 0.18 0.18 {}
C {lv_pmos.sym} 840 2200 0 0 {name=MPA_2 w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 2170 0 0 {name=l81 sig_type=std_logic lab=n0_2}
C {devices/lab_pin.sym} 820 2200 0 0 {name=l82 sig_type=std_logic lab=act2}
C {devices/lab_pin.sym} 860 2230 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 2200 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {start gate, same pull-up as a ring stage} 870 2245 0 0 0.18 0.18 {}
C {lv_pmos.sym} 0 2420 0 0 {name=MPB_2 w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2390 0 0 {name=l85 sig_type=std_logic lab=n0_2}
C {devices/lab_pin.sym} -20 2420 0 0 {name=l86 sig_type=std_logic lab=n4_2}
C {devices/lab_pin.sym} 20 2450 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2420 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {start gate, same pull-up as a ring stage} 30 2465 0 0 0.18 0.18 {}
C {lv_nmos.sym} 420 2420 0 0 {name=MNB_2 w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 2390 0 0 {name=l89 sig_type=std_logic lab=n0_2}
C {devices/lab_pin.sym} 400 2420 0 0 {name=l90 sig_type=std_logic lab=n4_2}
C {devices/lab_pin.sym} 440 2450 0 0 {name=l91 sig_type=std_logic lab=mid_2}
C {devices/lab_pin.sym} 440 2420 0 0 {name=l92 sig_type=std_logic lab=vss}
T {start gate, feedback input nearest the output} 450 2465 0 0 0.18 0.18 {}
C {lv_nmos.sym} 840 2420 0 0 {name=MNA_2 w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 2390 0 0 {name=l93 sig_type=std_logic lab=mid_2}
C {devices/lab_pin.sym} 820 2420 0 0 {name=l94 sig_type=std_logic lab=act2}
C {devices/lab_pin.sym} 860 2450 0 0 {name=l95 sig_type=std_logic lab=tail_2}
C {devices/lab_pin.sym} 860 2420 0 0 {name=l96 sig_type=std_logic lab=vss}
T {start gate, act input on the starved side} 870 2465 0 0 0.18 0.18 {}
C {lv_nmos.sym} 0 2640 0 0 {name=MN1_2 w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2610 0 0 {name=l97 sig_type=std_logic lab=n1_2}
C {devices/lab_pin.sym} -20 2640 0 0 {name=l98 sig_type=std_logic lab=n0_2}
C {devices/lab_pin.sym} 20 2670 0 0 {name=l99 sig_type=std_logic lab=tail_2}
C {devices/lab_pin.sym} 20 2640 0 0 {name=l100 sig_type=std_logic lab=vss}
T {ring stage, sized for about 5 fF a node, starved pull-down} 30 2685 0 0 0.18 0.18 {}
C {lv_pmos.sym} 420 2640 0 0 {name=MP1_2 w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 2610 0 0 {name=l101 sig_type=std_logic lab=n1_2}
C {devices/lab_pin.sym} 400 2640 0 0 {name=l102 sig_type=std_logic lab=n0_2}
C {devices/lab_pin.sym} 440 2670 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 2640 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {ring stage, sized for about 5 fF a node, pull-up kept fast} 450 2685 0 0 0.18 0.18 {}
C {lv_nmos.sym} 840 2640 0 0 {name=MN2_2 w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 2610 0 0 {name=l105 sig_type=std_logic lab=n2_2}
C {devices/lab_pin.sym} 820 2640 0 0 {name=l106 sig_type=std_logic lab=n1_2}
C {devices/lab_pin.sym} 860 2670 0 0 {name=l107 sig_type=std_logic lab=tail_2}
C {devices/lab_pin.sym} 860 2640 0 0 {name=l108 sig_type=std_logic lab=vss}
T {ring stage, sized for about 5 fF a node, starved pull-down} 870 2685 0 0 0.18 0.18 {}
C {lv_pmos.sym} 0 2860 0 0 {name=MP2_2 w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2830 0 0 {name=l109 sig_type=std_logic lab=n2_2}
C {devices/lab_pin.sym} -20 2860 0 0 {name=l110 sig_type=std_logic lab=n1_2}
C {devices/lab_pin.sym} 20 2890 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2860 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {ring stage, sized for about 5 fF a node, pull-up kept fast} 30 2905 0 0 0.18 0.18 {}
C {lv_nmos.sym} 420 2860 0 0 {name=MN3_2 w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 2830 0 0 {name=l113 sig_type=std_logic lab=n3_2}
C {devices/lab_pin.sym} 400 2860 0 0 {name=l114 sig_type=std_logic lab=n2_2}
C {devices/lab_pin.sym} 440 2890 0 0 {name=l115 sig_type=std_logic lab=tail_2}
C {devices/lab_pin.sym} 440 2860 0 0 {name=l116 sig_type=std_logic lab=vss}
T {ring stage, sized for about 5 fF a node, starved pull-down} 450 2905 0 0 0.18 0.18 {}
C {lv_pmos.sym} 840 2860 0 0 {name=MP3_2 w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 2830 0 0 {name=l117 sig_type=std_logic lab=n3_2}
C {devices/lab_pin.sym} 820 2860 0 0 {name=l118 sig_type=std_logic lab=n2_2}
C {devices/lab_pin.sym} 860 2890 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 2860 0 0 {name=l120 sig_type=std_logic lab=vdd}
T {ring stage, sized for about 5 fF a node, pull-up kept fast} 870 2905 0 0 0.18 0.18 {}
C {lv_nmos.sym} 0 3080 0 0 {name=MN4_2 w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3050 0 0 {name=l121 sig_type=std_logic lab=n4_2}
C {devices/lab_pin.sym} -20 3080 0 0 {name=l122 sig_type=std_logic lab=n3_2}
C {devices/lab_pin.sym} 20 3110 0 0 {name=l123 sig_type=std_logic lab=tail_2}
C {devices/lab_pin.sym} 20 3080 0 0 {name=l124 sig_type=std_logic lab=vss}
T {ring stage, sized for about 5 fF a node, starved pull-down} 30 3125 0 0 0.18 0.18 {}
C {lv_pmos.sym} 420 3080 0 0 {name=MP4_2 w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 3050 0 0 {name=l125 sig_type=std_logic lab=n4_2}
C {devices/lab_pin.sym} 400 3080 0 0 {name=l126 sig_type=std_logic lab=n3_2}
C {devices/lab_pin.sym} 440 3110 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 3080 0 0 {name=l128 sig_type=std_logic lab=vdd}
T {ring stage, sized for about 5 fF a node, pull-up kept fast} 450 3125 0 0 0.18 0.18 {}
C {lv_nmos.sym} 840 3080 0 0 {name=MN5_2 w=0.15u l=2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 3050 0 0 {name=l129 sig_type=std_logic lab=tapb_2}
C {devices/lab_pin.sym} 820 3080 0 0 {name=l130 sig_type=std_logic lab=n3_2}
C {devices/lab_pin.sym} 860 3110 0 0 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 3080 0 0 {name=l132 sig_type=std_logic lab=vss}
T {weak pull-down, lifts the tap threshold above the tail level} 870 3125 0 0 0.18 0.18 {}
C {lv_pmos.sym} 0 3300 0 0 {name=MP5_2 w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3270 0 0 {name=l133 sig_type=std_logic lab=tapb_2}
C {devices/lab_pin.sym} -20 3300 0 0 {name=l134 sig_type=std_logic lab=n3_2}
C {devices/lab_pin.sym} 20 3330 0 0 {name=l135 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 3300 0 0 {name=l136 sig_type=std_logic lab=vdd}
T {strong pull-up, ratioed against MN5} 30 3345 0 0 0.18 0.18 {}
C {lv_nmos.sym} 420 3300 0 0 {name=MN6_2 w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 3270 0 0 {name=l137 sig_type=std_logic lab=out2}
C {devices/lab_pin.sym} 400 3300 0 0 {name=l138 sig_type=std_logic lab=tapb_2}
C {devices/lab_pin.sym} 440 3330 0 0 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 3300 0 0 {name=l140 sig_type=std_logic lab=vss}
T {output driver for the lap counter clock} 450 3345 0 0 0.18 0.18 {}
C {lv_pmos.sym} 840 3300 0 0 {name=MP6_2 w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 3270 0 0 {name=l141 sig_type=std_logic lab=out2}
C {devices/lab_pin.sym} 820 3300 0 0 {name=l142 sig_type=std_logic lab=tapb_2}
C {devices/lab_pin.sym} 860 3330 0 0 {name=l143 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 3300 0 0 {name=l144 sig_type=std_logic lab=vdd}
T {output driver for the lap counter clock} 870 3345 0 0 0.18 0.18 {}
C {lv_pmos.sym} 0 3520 0 0 {name=MPIDLE_2 w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3490 0 0 {name=l157 sig_type=std_logic lab=idle_2}
C {devices/lab_pin.sym} -20 3520 0 0 {name=l158 sig_type=std_logic lab=act2}
C {devices/lab_pin.sym} 20 3550 0 0 {name=l159 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 3520 0 0 {name=l160 sig_type=std_logic lab=vdd}
T {idle inverter, minimum length, twice the nmos width for a balanced edge} 30 3565 0 0 0.18 0.18 {}
C {lv_nmos.sym} 420 3520 0 0 {name=MNIDLE_2 w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 3490 0 0 {name=l161 sig_type=std_logic lab=idle_2}
C {devices/lab_pin.sym} 400 3520 0 0 {name=l162 sig_type=std_logic lab=act2}
C {devices/lab_pin.sym} 440 3550 0 0 {name=l163 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 3520 0 0 {name=l164 sig_type=std_logic lab=vss}
T {idle inverter, minimum size, drives one minimum gate} 450 3565 0 0 0.18 0.18 {}
C {lv_nmos.sym} 840 3520 0 0 {name=MNCLAMP_2 w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 3490 0 0 {name=l165 sig_type=std_logic lab=tail_2}
C {devices/lab_pin.sym} 820 3520 0 0 {name=l166 sig_type=std_logic lab=idle_2}
C {devices/lab_pin.sym} 860 3550 0 0 {name=l167 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 3520 0 0 {name=l168 sig_type=std_logic lab=vss}
T {idle clamp, holds tail at vss while act is low; minimum size keeps its drain load on tail small} 870 3565 0 0 0.18 0.18 {}
