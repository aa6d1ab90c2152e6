v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {catch_gate: overtaking of the slow edge with equal laps} 0 -160 0 0 0.4 0.4 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=caught}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=held}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=eq}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=level}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=hit}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=vss}
C {lv_nmos.sym} 0 0 0 0 {name=MNL w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=level}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=caught}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {sample inverter, minimum} 30 45 0 0 0.18 0.18 {}
C {lv_pmos.sym} 420 0 0 0 {name=MPL w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l5 sig_type=std_logic lab=level}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=caught}
C {devices/lab_pin.sym} 440 30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {sample inverter, minimum} 450 45 0 0 0.18 0.18 {}
C {lv_nmos.sym} 840 0 0 0 {name=MNT0 w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l9 sig_type=std_logic lab=hitb}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=held}
C {devices/lab_pin.sym} 860 30 0 0 {name=l11 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {NAND3 series pull-down} 870 45 0 0 0.18 0.18 {}
C {lv_nmos.sym} 1260 0 0 0 {name=MNT1 w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l13 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=caught}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l15 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {NAND3 series pull-down} 1290 45 0 0 0.18 0.18 {}
C {lv_nmos.sym} 0 220 0 0 {name=MNT2 w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 0 {name=l17 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} -20 220 0 0 {name=l18 sig_type=std_logic lab=eq}
C {devices/lab_pin.sym} 20 250 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 220 0 0 {name=l20 sig_type=std_logic lab=vss}
T {NAND3 series pull-down} 30 265 0 0 0.18 0.18 {}
C {lv_pmos.sym} 420 220 0 0 {name=MPT0 w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 190 0 0 {name=l21 sig_type=std_logic lab=hitb}
C {devices/lab_pin.sym} 400 220 0 0 {name=l22 sig_type=std_logic lab=held}
C {devices/lab_pin.sym} 440 250 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 220 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {NAND3 pull-up, minimum} 450 265 0 0 0.18 0.18 {}
C {lv_pmos.sym} 840 220 0 0 {name=MPT1 w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 190 0 0 {name=l25 sig_type=std_logic lab=hitb}
C {devices/lab_pin.sym} 820 220 0 0 {name=l26 sig_type=std_logic lab=caught}
C {devices/lab_pin.sym} 860 250 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 220 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {NAND3 pull-up, minimum} 870 265 0 0 0.18 0.18 {}
C {lv_pmos.sym} 1260 220 0 0 {name=MPT2 w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 190 0 0 {name=l29 sig_type=std_logic lab=hitb}
C {devices/lab_pin.sym} 1240 220 0 0 {name=l30 sig_type=std_logic lab=eq}
C {devices/lab_pin.sym} 1280 250 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 220 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {NAND3 pull-up, minimum} 1290 265 0 0 0.18 0.18 {}
C {lv_nmos.sym} 0 440 0 0 {name=MNO w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 0 {name=l33 sig_type=std_logic lab=hit}
C {devices/lab_pin.sym} -20 440 0 0 {name=l34 sig_type=std_logic lab=hitb}
C {devices/lab_pin.sym} 20 470 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 440 0 0 {name=l36 sig_type=std_logic lab=vss}
T {output inverter, minimum} 30 485 0 0 0.18 0.18 {}
C {lv_pmos.sym} 420 440 0 0 {name=MPO w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 410 0 0 {name=l37 sig_type=std_logic lab=hit}
C {devices/lab_pin.sym} 400 440 0 0 {name=l38 sig_type=std_logic lab=hitb}
C {devices/lab_pin.sym} 440 470 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 440 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {output inverter, minimum} 450 485 0 0 0.18 0.18 {}
C {devices/capa.sym} 0 880 0 0 {name=C1 m=1 value=1f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 0 850 0 0 {name=l41 sig_type=std_logic lab=level}
C {devices/lab_pin.sym} 0 910 0 0 {name=l42 sig_type=std_logic lab=vss}
T {wire estimate, signal node} 20 920 0 0 0.18 0.18 {}
C {devices/capa.sym} 300 880 0 0 {name=C2 m=1 value=1f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 300 850 0 0 {name=l43 sig_type=std_logic lab=hitb}
C {devices/lab_pin.sym} 300 910 0 0 {name=l44 sig_type=std_logic lab=vss}
T {wire estimate, signal node} 320 920 0 0 0.18 0.18 {}
C {devices/capa.sym} 600 880 0 0 {name=C3 m=1 value=1f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 600 850 0 0 {name=l45 sig_type=std_logic lab=hit}
C {devices/lab_pin.sym} 600 910 0 0 {name=l46 sig_type=std_logic lab=vss}
T {wire estimate, signal node} 620 920 0 0 0.18 0.18 {}
C {devices/capa.sym} 900 880 0 0 {name=C4 m=1 value=0.5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 900 850 0 0 {name=l47 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} 900 910 0 0 {name=l48 sig_type=std_logic lab=vss}
T {wire estimate, stack node} 920 920 0 0 0.18 0.18 {}
C {devices/capa.sym} 1200 880 0 0 {name=C5 m=1 value=0.5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1200 850 0 0 {name=l49 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 1200 910 0 0 {name=l50 sig_type=std_logic lab=vss}
T {wire estimate, stack node} 1220 920 0 0 0.18 0.18 {}
