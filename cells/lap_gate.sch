v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lap_gate: ring edges to a lap counter, first edge held back} 0 -160 0 0 0.4 0.4 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=ring}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=armed}
C {devices/opin.sym} -300 80 0 0 {name=p3 lab=out}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=ringb}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=vss}
C {lv_nmos.sym} 0 0 0 0 {name=MNI w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ringb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ring}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {ring inverter, minimum load on the ring} 30 45 0 0 0.18 0.18 {}
C {lv_pmos.sym} 420 0 0 0 {name=MPI w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l5 sig_type=std_logic lab=ringb}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=ring}
C {devices/lab_pin.sym} 440 30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {ring inverter, minimum load on the ring} 450 45 0 0 0.18 0.18 {}
C {lv_nmos.sym} 840 0 0 0 {name=MNG0 w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l9 sig_type=std_logic lab=gateb}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=ring}
C {devices/lab_pin.sym} 860 30 0 0 {name=l11 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {NAND2 series pull-down} 870 45 0 0 0.18 0.18 {}
C {lv_nmos.sym} 1260 0 0 0 {name=MNG1 w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l13 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=armed}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {NAND2 series pull-down} 1290 45 0 0 0.18 0.18 {}
C {lv_pmos.sym} 0 220 0 0 {name=MPG0 w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 0 {name=l17 sig_type=std_logic lab=gateb}
C {devices/lab_pin.sym} -20 220 0 0 {name=l18 sig_type=std_logic lab=ring}
C {devices/lab_pin.sym} 20 250 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 220 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {NAND2 pull-up, minimum} 30 265 0 0 0.18 0.18 {}
C {lv_pmos.sym} 420 220 0 0 {name=MPG1 w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 190 0 0 {name=l21 sig_type=std_logic lab=gateb}
C {devices/lab_pin.sym} 400 220 0 0 {name=l22 sig_type=std_logic lab=armed}
C {devices/lab_pin.sym} 440 250 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 220 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {NAND2 pull-up, minimum} 450 265 0 0 0.18 0.18 {}
C {lv_nmos.sym} 840 220 0 0 {name=MNO w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 190 0 0 {name=l25 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 820 220 0 0 {name=l26 sig_type=std_logic lab=gateb}
C {devices/lab_pin.sym} 860 250 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 220 0 0 {name=l28 sig_type=std_logic lab=vss}
T {clock driver for the first counter flop} 870 265 0 0 0.18 0.18 {}
C {lv_pmos.sym} 1260 220 0 0 {name=MPO w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 190 0 0 {name=l29 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1240 220 0 0 {name=l30 sig_type=std_logic lab=gateb}
C {devices/lab_pin.sym} 1280 250 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 220 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {clock driver for the first counter flop} 1290 265 0 0 0.18 0.18 {}
C {devices/capa.sym} 0 660 0 0 {name=C1 m=1 value=1f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 0 630 0 0 {name=l33 sig_type=std_logic lab=ringb}
C {devices/lab_pin.sym} 0 690 0 0 {name=l34 sig_type=std_logic lab=vss}
T {wire estimate, signal node} 20 700 0 0 0.18 0.18 {}
C {devices/capa.sym} 300 660 0 0 {name=C2 m=1 value=1f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 300 630 0 0 {name=l35 sig_type=std_logic lab=gateb}
C {devices/lab_pin.sym} 300 690 0 0 {name=l36 sig_type=std_logic lab=vss}
T {wire estimate, signal node} 320 700 0 0 0.18 0.18 {}
C {devices/capa.sym} 600 660 0 0 {name=C3 m=1 value=1f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 600 630 0 0 {name=l37 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 600 690 0 0 {name=l38 sig_type=std_logic lab=vss}
T {wire estimate, signal node} 620 700 0 0 0.18 0.18 {}
C {devices/capa.sym} 900 660 0 0 {name=C4 m=1 value=0.5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 900 630 0 0 {name=l39 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 900 690 0 0 {name=l40 sig_type=std_logic lab=vss}
T {wire estimate, stack node} 920 700 0 0 0.18 0.18 {}
