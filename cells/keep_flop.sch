v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {keep_flop: true single-phase flop with reset and keepers for long clock-high phases} 0 -160 0 0 0.4 0.4 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=clk}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=rst}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=q}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=qb}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=vss}
C {lv_pmos.sym} 0 0 0 0 {name=MP1 w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {input latch, clock low transparent} 30 45 0 0 0.18 0.18 {}
C {lv_pmos.sym} 420 0 0 0 {name=MP2 w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l5 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 440 30 0 0 {name=l7 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {input latch clock switch} 450 45 0 0 0.18 0.18 {}
C {lv_nmos.sym} 840 0 0 0 {name=MN1 w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l9 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 860 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {input latch pull-down} 870 45 0 0 0.18 0.18 {}
C {lv_pmos.sym} 1260 0 0 0 {name=MPR w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l13 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {cuts the precharge while rst is high} 1290 45 0 0 0.18 0.18 {}
C {lv_pmos.sym} 0 220 0 0 {name=MP3 w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 0 {name=l17 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} -20 220 0 0 {name=l18 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 250 0 0 {name=l19 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 20 220 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {precharge of the evaluation node} 30 265 0 0 0.18 0.18 {}
C {lv_nmos.sym} 420 220 0 0 {name=MN2 w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 190 0 0 {name=l21 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 400 220 0 0 {name=l22 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 440 250 0 0 {name=l23 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 440 220 0 0 {name=l24 sig_type=std_logic lab=vss}
T {evaluation} 450 265 0 0 0.18 0.18 {}
C {lv_nmos.sym} 840 220 0 0 {name=MN3 w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 190 0 0 {name=l25 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 820 220 0 0 {name=l26 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 860 250 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 220 0 0 {name=l28 sig_type=std_logic lab=vss}
T {evaluation clock foot} 870 265 0 0 0.18 0.18 {}
C {lv_nmos.sym} 1260 220 0 0 {name=MNR w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 190 0 0 {name=l29 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1240 220 0 0 {name=l30 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1280 250 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 220 0 0 {name=l32 sig_type=std_logic lab=vss}
T {reset pulls the evaluation node low} 1290 265 0 0 0.18 0.18 {}
C {lv_pmos.sym} 0 440 0 0 {name=MP4 w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 0 {name=l33 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} -20 440 0 0 {name=l34 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 20 470 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 440 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {output stage pull-up} 30 485 0 0 0.18 0.18 {}
C {lv_nmos.sym} 420 440 0 0 {name=MN4 w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 410 0 0 {name=l37 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 400 440 0 0 {name=l38 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 440 470 0 0 {name=l39 sig_type=std_logic lab=w}
C {devices/lab_pin.sym} 440 440 0 0 {name=l40 sig_type=std_logic lab=vss}
T {output stage clock switch} 450 485 0 0 0.18 0.18 {}
C {lv_nmos.sym} 840 440 0 0 {name=MN5 w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 410 0 0 {name=l41 sig_type=std_logic lab=w}
C {devices/lab_pin.sym} 820 440 0 0 {name=l42 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 860 470 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 440 0 0 {name=l44 sig_type=std_logic lab=vss}
T {output stage pull-down} 870 485 0 0 0.18 0.18 {}
C {lv_nmos.sym} 1260 440 0 0 {name=MN6 w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 410 0 0 {name=l45 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1240 440 0 0 {name=l46 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 1280 470 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 440 0 0 {name=l48 sig_type=std_logic lab=vss}
T {q driver} 1290 485 0 0 0.18 0.18 {}
C {lv_pmos.sym} 0 660 0 0 {name=MP6 w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l49 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} -20 660 0 0 {name=l50 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 20 690 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 660 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {q driver} 30 705 0 0 0.18 0.18 {}
C {lv_nmos.sym} 420 660 0 0 {name=MNK w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 630 0 0 {name=l53 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 400 660 0 0 {name=l54 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 440 690 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 660 0 0 {name=l56 sig_type=std_logic lab=vss}
T {weak keeper, holds c through long clock phases} 450 705 0 0 0.18 0.18 {}
C {lv_pmos.sym} 840 660 0 0 {name=MPK w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 630 0 0 {name=l57 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 820 660 0 0 {name=l58 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 860 690 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 660 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {weak keeper, holds c through long clock phases} 870 705 0 0 0.18 0.18 {}
C {lv_nmos.sym} 1260 660 0 0 {name=MN7 w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 630 0 0 {name=l61 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1240 660 0 0 {name=l62 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1280 690 0 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 660 0 0 {name=l64 sig_type=std_logic lab=vss}
T {qb driver} 1290 705 0 0 0.18 0.18 {}
C {lv_pmos.sym} 0 880 0 0 {name=MP7 w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 850 0 0 {name=l65 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} -20 880 0 0 {name=l66 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 20 910 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 880 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {qb driver} 30 925 0 0 0.18 0.18 {}
C {devices/capa.sym} 0 1100 0 0 {name=C1 m=1 value=1f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l69 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 0 1130 0 0 {name=l70 sig_type=std_logic lab=vss}
T {wire estimate, signal node} 20 1140 0 0 0.18 0.18 {}
C {devices/capa.sym} 300 1100 0 0 {name=C2 m=1 value=1f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 300 1070 0 0 {name=l71 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 300 1130 0 0 {name=l72 sig_type=std_logic lab=vss}
T {wire estimate, signal node} 320 1140 0 0 0.18 0.18 {}
C {devices/capa.sym} 600 1100 0 0 {name=C3 m=1 value=1f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 600 1070 0 0 {name=l73 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 600 1130 0 0 {name=l74 sig_type=std_logic lab=vss}
T {wire estimate, signal node} 620 1140 0 0 0.18 0.18 {}
C {devices/capa.sym} 900 1100 0 0 {name=C4 m=1 value=1f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 900 1070 0 0 {name=l75 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 900 1130 0 0 {name=l76 sig_type=std_logic lab=vss}
T {wire estimate, signal node} 920 1140 0 0 0.18 0.18 {}
C {devices/capa.sym} 1200 1100 0 0 {name=C5 m=1 value=1f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1200 1070 0 0 {name=l77 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1200 1130 0 0 {name=l78 sig_type=std_logic lab=vss}
T {wire estimate, signal node} 1220 1140 0 0 0.18 0.18 {}
C {devices/capa.sym} 1500 1100 0 0 {name=C6 m=1 value=0.5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1500 1070 0 0 {name=l79 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1500 1130 0 0 {name=l80 sig_type=std_logic lab=vss}
T {wire estimate, stack node} 1520 1140 0 0 0.18 0.18 {}
C {devices/capa.sym} 1800 1100 0 0 {name=C7 m=1 value=0.5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1800 1070 0 0 {name=l81 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1800 1130 0 0 {name=l82 sig_type=std_logic lab=vss}
T {wire estimate, stack node} 1820 1140 0 0 0.18 0.18 {}
C {devices/capa.sym} 2100 1100 0 0 {name=C8 m=1 value=0.5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 2100 1070 0 0 {name=l83 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 2100 1130 0 0 {name=l84 sig_type=std_logic lab=vss}
T {wire estimate, stack node} 2120 1140 0 0 0.18 0.18 {}
C {devices/capa.sym} 2400 1100 0 0 {name=C9 m=1 value=0.5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 2400 1070 0 0 {name=l85 sig_type=std_logic lab=w}
C {devices/lab_pin.sym} 2400 1130 0 0 {name=l86 sig_type=std_logic lab=vss}
T {wire estimate, stack node} 2420 1140 0 0 0.18 0.18 {}
C {lv_nmos.sym} 420 880 0 0 {name=MKA1 w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 850 0 0 {name=l101 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 400 880 0 0 {name=l102 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 440 910 0 0 {name=l103 sig_type=std_logic lab=ka}
C {devices/lab_pin.sym} 440 880 0 0 {name=l104 sig_type=std_logic lab=vss}
T {weak keeper: holds a low while b is high, once d has fallen after the edge} 450 925 0 0 0.18 0.18 {}
C {lv_nmos.sym} 840 880 0 0 {name=MKA2 w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 850 0 0 {name=l105 sig_type=std_logic lab=ka}
C {devices/lab_pin.sym} 820 880 0 0 {name=l106 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 860 910 0 0 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 880 0 0 {name=l108 sig_type=std_logic lab=vss}
T {keeper foot, off while the clock is low, so the input latch is not fought} 870 925 0 0 0.18 0.18 {}
C {lv_pmos.sym} 1260 880 0 0 {name=MKBP w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 850 0 0 {name=l109 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1240 880 0 0 {name=l110 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 1280 910 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 880 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {weak keeper: holds b high through long clock-high phases at 105 C} 1290 925 0 0 0.18 0.18 {}
C {devices/capa.sym} 0 1540 0 0 {name=C10 m=1 value=0.5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 0 1510 0 0 {name=l121 sig_type=std_logic lab=ka}
C {devices/lab_pin.sym} 0 1570 0 0 {name=l122 sig_type=std_logic lab=vss}
T {wire estimate, stack node} 20 1580 0 0 0.18 0.18 {}
