v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {arbiter: mutual exclusion with metastability filter} 0 -160 0 0 0.4 0.4 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=in1}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=in2}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=rst}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=lead}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=done}
C {devices/opin.sym} -300 200 0 0 {name=p6 lab=out_fast}
C {devices/opin.sym} -300 240 0 0 {name=p7 lab=out_slow}
C {devices/iopin.sym} -300 280 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -300 320 0 0 {name=p9 lab=vss}
C {lv_nmos.sym} 0 0 0 0 {name=MNRS w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {reset inverter} 30 45 0 0 0.18 0.18 {}
C {lv_pmos.sym} 420 0 0 0 {name=MPRS w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l5 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 440 30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {reset inverter} 450 45 0 0 0.18 0.18 {}
C {lv_pmos.sym} 840 0 0 0 {name=MPI1 w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l9 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=in1}
C {devices/lab_pin.sym} 860 30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {mutex NAND, input} 870 45 0 0 0.18 0.18 {}
C {lv_pmos.sym} 1260 0 0 0 {name=MPF1 w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l13 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {mutex NAND, cross feedback} 1290 45 0 0 0.18 0.18 {}
C {lv_pmos.sym} 0 220 0 0 {name=MPS1 w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 0 {name=l17 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -20 220 0 0 {name=l18 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 20 250 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 220 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {mutex NAND, reset} 30 265 0 0 0.18 0.18 {}
C {lv_nmos.sym} 420 220 0 0 {name=MNF1 w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 190 0 0 {name=l21 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 400 220 0 0 {name=l22 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 440 250 0 0 {name=l23 sig_type=std_logic lab=s11}
C {devices/lab_pin.sym} 440 220 0 0 {name=l24 sig_type=std_logic lab=vss}
T {mutex NAND, cross feedback on top} 450 265 0 0 0.18 0.18 {}
C {lv_nmos.sym} 840 220 0 0 {name=MNI1 w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 190 0 0 {name=l25 sig_type=std_logic lab=s11}
C {devices/lab_pin.sym} 820 220 0 0 {name=l26 sig_type=std_logic lab=in1}
C {devices/lab_pin.sym} 860 250 0 0 {name=l27 sig_type=std_logic lab=s12}
C {devices/lab_pin.sym} 860 220 0 0 {name=l28 sig_type=std_logic lab=vss}
T {mutex NAND, input} 870 265 0 0 0.18 0.18 {}
C {lv_nmos.sym} 1260 220 0 0 {name=MNS1 w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 190 0 0 {name=l29 sig_type=std_logic lab=s12}
C {devices/lab_pin.sym} 1240 220 0 0 {name=l30 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 1280 250 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 220 0 0 {name=l32 sig_type=std_logic lab=vss}
T {mutex NAND, reset at the foot} 1290 265 0 0 0.18 0.18 {}
C {lv_pmos.sym} 0 440 0 0 {name=MPI2 w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 0 {name=l33 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} -20 440 0 0 {name=l34 sig_type=std_logic lab=in2}
C {devices/lab_pin.sym} 20 470 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 440 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {mutex NAND, input} 30 485 0 0 0.18 0.18 {}
C {lv_pmos.sym} 420 440 0 0 {name=MPF2 w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 410 0 0 {name=l37 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 400 440 0 0 {name=l38 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 440 470 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 440 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {mutex NAND, cross feedback} 450 485 0 0 0.18 0.18 {}
C {lv_pmos.sym} 840 440 0 0 {name=MPS2 w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 410 0 0 {name=l41 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 820 440 0 0 {name=l42 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 860 470 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 440 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {mutex NAND, reset} 870 485 0 0 0.18 0.18 {}
C {lv_nmos.sym} 1260 440 0 0 {name=MNF2 w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 410 0 0 {name=l45 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1240 440 0 0 {name=l46 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1280 470 0 0 {name=l47 sig_type=std_logic lab=s21}
C {devices/lab_pin.sym} 1280 440 0 0 {name=l48 sig_type=std_logic lab=vss}
T {mutex NAND, cross feedback on top} 1290 485 0 0 0.18 0.18 {}
C {lv_nmos.sym} 0 660 0 0 {name=MNI2 w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l49 sig_type=std_logic lab=s21}
C {devices/lab_pin.sym} -20 660 0 0 {name=l50 sig_type=std_logic lab=in2}
C {devices/lab_pin.sym} 20 690 0 0 {name=l51 sig_type=std_logic lab=s22}
C {devices/lab_pin.sym} 20 660 0 0 {name=l52 sig_type=std_logic lab=vss}
T {mutex NAND, input} 30 705 0 0 0.18 0.18 {}
C {lv_nmos.sym} 420 660 0 0 {name=MNS2 w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 630 0 0 {name=l53 sig_type=std_logic lab=s22}
C {devices/lab_pin.sym} 400 660 0 0 {name=l54 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 440 690 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 660 0 0 {name=l56 sig_type=std_logic lab=vss}
T {mutex NAND, reset at the foot} 450 705 0 0 0.18 0.18 {}
C {lv_pmos.sym} 840 660 0 0 {name=MPG1 w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 630 0 0 {name=l57 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 820 660 0 0 {name=l58 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 860 690 0 0 {name=l59 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 860 660 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {filter, passes only once a and b part by a threshold} 870 705 0 0 0.18 0.18 {}
C {lv_nmos.sym} 1260 660 0 0 {name=MNG1 w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 630 0 0 {name=l61 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1240 660 0 0 {name=l62 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1280 690 0 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 660 0 0 {name=l64 sig_type=std_logic lab=vss}
T {filter pull-down} 1290 705 0 0 0.18 0.18 {}
C {lv_pmos.sym} 0 880 0 0 {name=MPG2 w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 850 0 0 {name=l65 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} -20 880 0 0 {name=l66 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 20 910 0 0 {name=l67 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 20 880 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {filter, passes only once a and b part by a threshold} 30 925 0 0 0.18 0.18 {}
C {lv_nmos.sym} 420 880 0 0 {name=MNG2 w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 850 0 0 {name=l69 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 400 880 0 0 {name=l70 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 440 910 0 0 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 880 0 0 {name=l72 sig_type=std_logic lab=vss}
T {filter pull-down} 450 925 0 0 0.18 0.18 {}
C {lv_nmos.sym} 840 880 0 0 {name=MNR1 w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 850 0 0 {name=l73 sig_type=std_logic lab=g1b}
C {devices/lab_pin.sym} 820 880 0 0 {name=l74 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 860 910 0 0 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 880 0 0 {name=l76 sig_type=std_logic lab=vss}
T {restores the filter output} 870 925 0 0 0.18 0.18 {}
C {lv_pmos.sym} 1260 880 0 0 {name=MPR1 w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 850 0 0 {name=l77 sig_type=std_logic lab=g1b}
C {devices/lab_pin.sym} 1240 880 0 0 {name=l78 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1280 910 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 880 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {restores the filter output} 1290 925 0 0 0.18 0.18 {}
C {lv_nmos.sym} 0 1100 0 0 {name=MNR2 w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l81 sig_type=std_logic lab=g2b}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l82 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l84 sig_type=std_logic lab=vss}
T {restores the filter output} 30 1145 0 0 0.18 0.18 {}
C {lv_pmos.sym} 420 1100 0 0 {name=MPR2 w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1070 0 0 {name=l85 sig_type=std_logic lab=g2b}
C {devices/lab_pin.sym} 400 1100 0 0 {name=l86 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 440 1130 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 1100 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {restores the filter output} 450 1145 0 0 0.18 0.18 {}
C {lv_nmos.sym} 840 1100 0 0 {name=MNLD w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1070 0 0 {name=l89 sig_type=std_logic lab=lead}
C {devices/lab_pin.sym} 820 1100 0 0 {name=l90 sig_type=std_logic lab=g1b}
C {devices/lab_pin.sym} 860 1130 0 0 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 1100 0 0 {name=l92 sig_type=std_logic lab=vss}
T {lead driver} 870 1145 0 0 0.18 0.18 {}
C {lv_pmos.sym} 1260 1100 0 0 {name=MPLD w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 1070 0 0 {name=l93 sig_type=std_logic lab=lead}
C {devices/lab_pin.sym} 1240 1100 0 0 {name=l94 sig_type=std_logic lab=g1b}
C {devices/lab_pin.sym} 1280 1130 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 1100 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {lead driver} 1290 1145 0 0 0.18 0.18 {}
C {lv_pmos.sym} 0 1320 0 0 {name=MPD1 w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1290 0 0 {name=l97 sig_type=std_logic lab=dec}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l98 sig_type=std_logic lab=g1b}
C {devices/lab_pin.sym} 20 1350 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1320 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {decided, NAND of both grants} 30 1365 0 0 0.18 0.18 {}
C {lv_pmos.sym} 420 1320 0 0 {name=MPD2 w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1290 0 0 {name=l101 sig_type=std_logic lab=dec}
C {devices/lab_pin.sym} 400 1320 0 0 {name=l102 sig_type=std_logic lab=g2b}
C {devices/lab_pin.sym} 440 1350 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 1320 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {decided, NAND of both grants} 450 1365 0 0 0.18 0.18 {}
C {lv_nmos.sym} 840 1320 0 0 {name=MND1 w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1290 0 0 {name=l105 sig_type=std_logic lab=dec}
C {devices/lab_pin.sym} 820 1320 0 0 {name=l106 sig_type=std_logic lab=g1b}
C {devices/lab_pin.sym} 860 1350 0 0 {name=l107 sig_type=std_logic lab=dm}
C {devices/lab_pin.sym} 860 1320 0 0 {name=l108 sig_type=std_logic lab=vss}
T {decided, NAND of both grants} 870 1365 0 0 0.18 0.18 {}
C {lv_nmos.sym} 1260 1320 0 0 {name=MND2 w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 1290 0 0 {name=l109 sig_type=std_logic lab=dm}
C {devices/lab_pin.sym} 1240 1320 0 0 {name=l110 sig_type=std_logic lab=g2b}
C {devices/lab_pin.sym} 1280 1350 0 0 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 1320 0 0 {name=l112 sig_type=std_logic lab=vss}
T {decided, NAND of both grants} 1290 1365 0 0 0.18 0.18 {}
C {lv_nmos.sym} 0 1540 0 0 {name=MNDB w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1510 0 0 {name=l113 sig_type=std_logic lab=decb}
C {devices/lab_pin.sym} -20 1540 0 0 {name=l114 sig_type=std_logic lab=dec}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1540 0 0 {name=l116 sig_type=std_logic lab=vss}
T {decided, inverted} 30 1585 0 0 0.18 0.18 {}
C {lv_pmos.sym} 420 1540 0 0 {name=MPDB w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1510 0 0 {name=l117 sig_type=std_logic lab=decb}
C {devices/lab_pin.sym} 400 1540 0 0 {name=l118 sig_type=std_logic lab=dec}
C {devices/lab_pin.sym} 440 1570 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 1540 0 0 {name=l120 sig_type=std_logic lab=vdd}
T {decided, inverted} 450 1585 0 0 0.18 0.18 {}
C {lv_nmos.sym} 840 1540 0 0 {name=MNDN w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1510 0 0 {name=l121 sig_type=std_logic lab=done}
C {devices/lab_pin.sym} 820 1540 0 0 {name=l122 sig_type=std_logic lab=decb}
C {devices/lab_pin.sym} 860 1570 0 0 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 1540 0 0 {name=l124 sig_type=std_logic lab=vss}
T {done driver} 870 1585 0 0 0.18 0.18 {}
C {lv_pmos.sym} 1260 1540 0 0 {name=MPDN w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 1510 0 0 {name=l125 sig_type=std_logic lab=done}
C {devices/lab_pin.sym} 1240 1540 0 0 {name=l126 sig_type=std_logic lab=decb}
C {devices/lab_pin.sym} 1280 1570 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 1540 0 0 {name=l128 sig_type=std_logic lab=vdd}
T {done driver} 1290 1585 0 0 0.18 0.18 {}
C {lv_nmos.sym} 0 1760 0 0 {name=MNOF w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1730 0 0 {name=l129 sig_type=std_logic lab=out_fast}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l130 sig_type=std_logic lab=orb}
C {devices/lab_pin.sym} 20 1790 0 0 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1760 0 0 {name=l132 sig_type=std_logic lab=vss}
T {leading edge driver, rises with the first input edge} 30 1805 0 0 0.18 0.18 {}
C {lv_pmos.sym} 420 1760 0 0 {name=MPOF w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1730 0 0 {name=l133 sig_type=std_logic lab=out_fast}
C {devices/lab_pin.sym} 400 1760 0 0 {name=l134 sig_type=std_logic lab=orb}
C {devices/lab_pin.sym} 440 1790 0 0 {name=l135 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 1760 0 0 {name=l136 sig_type=std_logic lab=vdd}
T {leading edge driver} 450 1805 0 0 0.18 0.18 {}
C {lv_pmos.sym} 840 1760 0 0 {name=MPL1 w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1730 0 0 {name=l137 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 820 1760 0 0 {name=l138 sig_type=std_logic lab=in1}
C {devices/lab_pin.sym} 860 1790 0 0 {name=l139 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 1760 0 0 {name=l140 sig_type=std_logic lab=vdd}
T {lagging edge, NAND of both inputs: falls with the second input edge} 870 1805 0 0 0.18 0.18 {}
C {lv_pmos.sym} 1260 1760 0 0 {name=MPL2 w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 1730 0 0 {name=l141 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1240 1760 0 0 {name=l142 sig_type=std_logic lab=in2}
C {devices/lab_pin.sym} 1280 1790 0 0 {name=l143 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 1760 0 0 {name=l144 sig_type=std_logic lab=vdd}
T {lagging edge, NAND of both inputs: falls with the second input edge} 1290 1805 0 0 0.18 0.18 {}
C {lv_nmos.sym} 840 1980 0 0 {name=MNL1 w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1950 0 0 {name=l153 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 820 1980 0 0 {name=l154 sig_type=std_logic lab=in1}
C {devices/lab_pin.sym} 860 2010 0 0 {name=l155 sig_type=std_logic lab=sl2}
C {devices/lab_pin.sym} 860 1980 0 0 {name=l156 sig_type=std_logic lab=vss}
T {lagging edge, NAND of both inputs: falls with the second input edge} 870 2025 0 0 0.18 0.18 {}
C {lv_nmos.sym} 1260 1980 0 0 {name=MNL2 w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 1950 0 0 {name=l157 sig_type=std_logic lab=sl2}
C {devices/lab_pin.sym} 1240 1980 0 0 {name=l158 sig_type=std_logic lab=in2}
C {devices/lab_pin.sym} 1280 2010 0 0 {name=l159 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 1980 0 0 {name=l160 sig_type=std_logic lab=vss}
T {lagging edge, NAND of both inputs: falls with the second input edge} 1290 2025 0 0 0.18 0.18 {}
C {lv_nmos.sym} 0 2200 0 0 {name=MNOS w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2170 0 0 {name=l161 sig_type=std_logic lab=out_slow}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l162 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 20 2230 0 0 {name=l163 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2200 0 0 {name=l164 sig_type=std_logic lab=vss}
T {lagging edge driver} 30 2245 0 0 0.18 0.18 {}
C {lv_pmos.sym} 420 2200 0 0 {name=MPOS w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 2170 0 0 {name=l165 sig_type=std_logic lab=out_slow}
C {devices/lab_pin.sym} 400 2200 0 0 {name=l166 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 440 2230 0 0 {name=l167 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 2200 0 0 {name=l168 sig_type=std_logic lab=vdd}
T {lagging edge driver} 450 2245 0 0 0.18 0.18 {}
C {devices/capa.sym} 0 2420 0 0 {name=C1 m=1 value=1f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 0 2390 0 0 {name=l169 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 0 2450 0 0 {name=l170 sig_type=std_logic lab=vss}
T {wire estimate, signal node} 20 2460 0 0 0.18 0.18 {}
C {devices/capa.sym} 300 2420 0 0 {name=C2 m=1 value=1f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 300 2390 0 0 {name=l171 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 300 2450 0 0 {name=l172 sig_type=std_logic lab=vss}
T {wire estimate, signal node} 320 2460 0 0 0.18 0.18 {}
C {devices/capa.sym} 600 2420 0 0 {name=C3 m=1 value=1f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 600 2390 0 0 {name=l173 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 600 2450 0 0 {name=l174 sig_type=std_logic lab=vss}
T {wire estimate, signal node} 620 2460 0 0 0.18 0.18 {}
C {devices/capa.sym} 900 2420 0 0 {name=C4 m=1 value=1f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 900 2390 0 0 {name=l175 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 900 2450 0 0 {name=l176 sig_type=std_logic lab=vss}
T {wire estimate, signal node} 920 2460 0 0 0.18 0.18 {}
C {devices/capa.sym} 1200 2420 0 0 {name=C5 m=1 value=1f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1200 2390 0 0 {name=l177 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 1200 2450 0 0 {name=l178 sig_type=std_logic lab=vss}
T {wire estimate, signal node} 1220 2460 0 0 0.18 0.18 {}
C {devices/capa.sym} 1500 2420 0 0 {name=C6 m=1 value=1f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1500 2390 0 0 {name=l179 sig_type=std_logic lab=g1b}
C {devices/lab_pin.sym} 1500 2450 0 0 {name=l180 sig_type=std_logic lab=vss}
T {wire estimate, signal node} 1520 2460 0 0 0.18 0.18 {}
C {devices/capa.sym} 1800 2420 0 0 {name=C7 m=1 value=1f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1800 2390 0 0 {name=l181 sig_type=std_logic lab=g2b}
C {devices/lab_pin.sym} 1800 2450 0 0 {name=l182 sig_type=std_logic lab=vss}
T {wire estimate, signal node} 1820 2460 0 0 0.18 0.18 {}
C {devices/capa.sym} 2100 2420 0 0 {name=C8 m=1 value=1f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 2100 2390 0 0 {name=l183 sig_type=std_logic lab=lead}
C {devices/lab_pin.sym} 2100 2450 0 0 {name=l184 sig_type=std_logic lab=vss}
T {wire estimate, signal node} 2120 2460 0 0 0.18 0.18 {}
C {devices/capa.sym} 2400 2420 0 0 {name=C9 m=1 value=1f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 2400 2390 0 0 {name=l185 sig_type=std_logic lab=dec}
C {devices/lab_pin.sym} 2400 2450 0 0 {name=l186 sig_type=std_logic lab=vss}
T {wire estimate, signal node} 2420 2460 0 0 0.18 0.18 {}
C {devices/capa.sym} 2700 2420 0 0 {name=C10 m=1 value=1f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 2700 2390 0 0 {name=l187 sig_type=std_logic lab=decb}
C {devices/lab_pin.sym} 2700 2450 0 0 {name=l188 sig_type=std_logic lab=vss}
T {wire estimate, signal node} 2720 2460 0 0 0.18 0.18 {}
C {devices/capa.sym} 3000 2420 0 0 {name=C11 m=1 value=1f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 3000 2390 0 0 {name=l189 sig_type=std_logic lab=done}
C {devices/lab_pin.sym} 3000 2450 0 0 {name=l190 sig_type=std_logic lab=vss}
T {wire estimate, signal node} 3020 2460 0 0 0.18 0.18 {}
C {devices/capa.sym} 3300 2420 0 0 {name=C12 m=1 value=1f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 3300 2390 0 0 {name=l191 sig_type=std_logic lab=out_fast}
C {devices/lab_pin.sym} 3300 2450 0 0 {name=l192 sig_type=std_logic lab=vss}
T {wire estimate, signal node} 3320 2460 0 0 0.18 0.18 {}
C {devices/capa.sym} 3600 2420 0 0 {name=C13 m=1 value=1f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 3600 2390 0 0 {name=l193 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 3600 2450 0 0 {name=l194 sig_type=std_logic lab=vss}
T {wire estimate, signal node} 3620 2460 0 0 0.18 0.18 {}
C {devices/capa.sym} 3900 2420 0 0 {name=C14 m=1 value=1f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 3900 2390 0 0 {name=l195 sig_type=std_logic lab=out_slow}
C {devices/lab_pin.sym} 3900 2450 0 0 {name=l196 sig_type=std_logic lab=vss}
T {wire estimate, signal node} 3920 2460 0 0 0.18 0.18 {}
C {devices/capa.sym} 4200 2420 0 0 {name=C15 m=1 value=0.5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 4200 2390 0 0 {name=l197 sig_type=std_logic lab=s11}
C {devices/lab_pin.sym} 4200 2450 0 0 {name=l198 sig_type=std_logic lab=vss}
T {wire estimate, stack node} 4220 2460 0 0 0.18 0.18 {}
C {devices/capa.sym} 4500 2420 0 0 {name=C16 m=1 value=0.5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 4500 2390 0 0 {name=l199 sig_type=std_logic lab=s12}
C {devices/lab_pin.sym} 4500 2450 0 0 {name=l200 sig_type=std_logic lab=vss}
T {wire estimate, stack node} 4520 2460 0 0 0.18 0.18 {}
C {devices/capa.sym} 4800 2420 0 0 {name=C17 m=1 value=0.5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 4800 2390 0 0 {name=l201 sig_type=std_logic lab=s21}
C {devices/lab_pin.sym} 4800 2450 0 0 {name=l202 sig_type=std_logic lab=vss}
T {wire estimate, stack node} 4820 2460 0 0 0.18 0.18 {}
C {devices/capa.sym} 5100 2420 0 0 {name=C18 m=1 value=0.5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 5100 2390 0 0 {name=l203 sig_type=std_logic lab=s22}
C {devices/lab_pin.sym} 5100 2450 0 0 {name=l204 sig_type=std_logic lab=vss}
T {wire estimate, stack node} 5120 2460 0 0 0.18 0.18 {}
C {devices/capa.sym} 5400 2420 0 0 {name=C19 m=1 value=0.5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 5400 2390 0 0 {name=l205 sig_type=std_logic lab=dm}
C {devices/lab_pin.sym} 5400 2450 0 0 {name=l206 sig_type=std_logic lab=vss}
T {wire estimate, stack node} 5420 2460 0 0 0.18 0.18 {}
C {devices/capa.sym} 6000 2420 0 0 {name=C21 m=1 value=0.5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 6000 2390 0 0 {name=l209 sig_type=std_logic lab=sl2}
C {devices/lab_pin.sym} 6000 2450 0 0 {name=l210 sig_type=std_logic lab=vss}
T {wire estimate, stack node} 6020 2460 0 0 0.18 0.18 {}
C {lv_pmos.sym} 0 2640 0 0 {name=MPO1 w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2610 0 0 {name=l201 sig_type=std_logic lab=po}
C {devices/lab_pin.sym} -20 2640 0 0 {name=l202 sig_type=std_logic lab=in1}
C {devices/lab_pin.sym} 20 2670 0 0 {name=l203 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2640 0 0 {name=l204 sig_type=std_logic lab=vdd}
T {leading edge NOR, pull-up only resets, minimum} 30 2685 0 0 0.18 0.18 {}
C {lv_pmos.sym} 420 2640 0 0 {name=MPO2 w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 2610 0 0 {name=l205 sig_type=std_logic lab=orb}
C {devices/lab_pin.sym} 400 2640 0 0 {name=l206 sig_type=std_logic lab=in2}
C {devices/lab_pin.sym} 440 2670 0 0 {name=l207 sig_type=std_logic lab=po}
C {devices/lab_pin.sym} 440 2640 0 0 {name=l208 sig_type=std_logic lab=vdd}
T {leading edge NOR, pull-up only resets, minimum} 450 2685 0 0 0.18 0.18 {}
C {lv_nmos.sym} 840 2640 0 0 {name=MNO1 w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 2610 0 0 {name=l209 sig_type=std_logic lab=orb}
C {devices/lab_pin.sym} 820 2640 0 0 {name=l210 sig_type=std_logic lab=in1}
C {devices/lab_pin.sym} 860 2670 0 0 {name=l211 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 2640 0 0 {name=l212 sig_type=std_logic lab=vss}
T {leading edge, NOR of both inputs: falls with the first input edge, without waiting for the mutex, so the phase is the input skew at every size} 870 2685 0 0 0.18 0.18 {}
C {lv_nmos.sym} 1260 2640 0 0 {name=MNO2 w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 2610 0 0 {name=l213 sig_type=std_logic lab=orb}
C {devices/lab_pin.sym} 1240 2640 0 0 {name=l214 sig_type=std_logic lab=in2}
C {devices/lab_pin.sym} 1280 2670 0 0 {name=l215 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 2640 0 0 {name=l216 sig_type=std_logic lab=vss}
T {as MNO1, the same input load as the NAND} 1290 2685 0 0 0.18 0.18 {}
C {devices/capa.sym} 0 2860 0 0 {name=C22 m=1 value=1f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 0 2830 0 0 {name=l217 sig_type=std_logic lab=orb}
C {devices/lab_pin.sym} 0 2890 0 0 {name=l218 sig_type=std_logic lab=vss}
T {wire estimate, signal node} 20 2900 0 0 0.18 0.18 {}
C {devices/capa.sym} 300 2860 0 0 {name=C23 m=1 value=0.5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 300 2830 0 0 {name=l219 sig_type=std_logic lab=po}
C {devices/lab_pin.sym} 300 2890 0 0 {name=l220 sig_type=std_logic lab=vss}
T {wire estimate, stack node} 320 2900 0 0 0.18 0.18 {}
