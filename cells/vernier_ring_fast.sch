v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vernier_ring_fast: Vernier ring with start gate, enabled while en is high} 0 -160 0 0 0.4 0.4 {}
T {en comes straight from the TDC's stop gate, one gate after met, so that met stops the ring within half a lap} 0 -110 0 0 0.25 0.25 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=start}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=en}
C {devices/opin.sym} -300 80 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=vss}
C {lv_pmos.sym} 840 0 0 0 {name=MPS w=2u l=0.615u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l9 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 860 30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {start gate, pull-up off while the ring runs, 2 um keeps the load on start and en small} 870 45 0 0 0.18 0.18 {}
C {lv_pmos.sym} 1260 0 0 0 {name=MPE w=2u l=0.615u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l13 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {start gate, pull-up off while the ring runs, 2 um keeps the load on start and en small} 1290 45 0 0 0.18 0.18 {}
C {lv_pmos.sym} 0 220 0 0 {name=MPF w=3.2u l=0.615u ng=1 ad=1.088p as=1.088p pd=7.08u ps=7.08u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 0 {name=l17 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} -20 220 0 0 {name=l18 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 20 250 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 220 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {start gate, pull-up as a ring stage, the slow ring's 1.6 um / 3.2 um for matching, 5 nm shorter} 30 265 0 0 0.18 0.18 {}
C {lv_nmos.sym} 420 220 0 0 {name=MNF w=1.6u l=0.615u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 190 0 0 {name=l21 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 400 220 0 0 {name=l22 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 440 250 0 0 {name=l23 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 440 220 0 0 {name=l24 sig_type=std_logic lab=vss}
T {start gate, feedback nearest the output, the slow ring's 1.6 um / 3.2 um for matching, 5 nm shorter} 450 265 0 0 0.18 0.18 {}
C {lv_nmos.sym} 840 220 0 0 {name=MNS w=1.6u l=0.615u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 190 0 0 {name=l25 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 820 220 0 0 {name=l26 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 860 250 0 0 {name=l27 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 860 220 0 0 {name=l28 sig_type=std_logic lab=vss}
T {start gate, start input, the slow ring's 1.6 um / 3.2 um for matching, 5 nm shorter} 870 265 0 0 0.18 0.18 {}
C {lv_nmos.sym} 1260 220 0 0 {name=MNE w=1.6u l=0.615u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 190 0 0 {name=l29 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 1240 220 0 0 {name=l30 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1280 250 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 220 0 0 {name=l32 sig_type=std_logic lab=vss}
T {start gate, reset at the foot, the slow ring's 1.6 um / 3.2 um for matching, 5 nm shorter} 1290 265 0 0 0.18 0.18 {}
C {lv_nmos.sym} 0 440 0 0 {name=MN1 w=1.6u l=0.615u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 0 {name=l33 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} -20 440 0 0 {name=l34 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 20 470 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 440 0 0 {name=l36 sig_type=std_logic lab=vss}
T {L 0.615 um, 5 nm under the slow ring, shortens T1 by about 0.5 %; 1.6 um / 3.2 um as the slow ring, 1.0 and 2.0 um2 for matching} 30 485 0 0 0.18 0.18 {}
C {lv_pmos.sym} 420 440 0 0 {name=MP1 w=3.2u l=0.615u ng=1 ad=1.088p as=1.088p pd=7.08u ps=7.08u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 410 0 0 {name=l37 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 400 440 0 0 {name=l38 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 440 470 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 440 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {L 0.615 um, 5 nm under the slow ring, shortens T1 by about 0.8 %; 1.6 um / 3.2 um as the slow ring, 1.0 and 2.0 um2 for matching} 450 485 0 0 0.18 0.18 {}
C {lv_nmos.sym} 840 440 0 0 {name=MN2 w=1.6u l=0.615u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 410 0 0 {name=l41 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 820 440 0 0 {name=l42 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 860 470 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 440 0 0 {name=l44 sig_type=std_logic lab=vss}
T {L 0.615 um, 5 nm under the slow ring, shortens T1 by about 0.5 %; 1.6 um / 3.2 um as the slow ring, 1.0 and 2.0 um2 for matching} 870 485 0 0 0.18 0.18 {}
C {lv_pmos.sym} 1260 440 0 0 {name=MP2 w=3.2u l=0.61u ng=1 ad=1.088p as=1.088p pd=7.08u ps=7.08u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 410 0 0 {name=l45 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1240 440 0 0 {name=l46 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1280 470 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 440 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {L 0.61 um, 10 nm under the slow ring in this one stage, trims T2 - T1 to about 40 ps; 1.6 um / 3.2 um as the slow ring, 1.0 and 2.0 um2 for matching} 1290 485 0 0 0.18 0.18 {}
C {lv_nmos.sym} 0 660 0 0 {name=MN3 w=1.6u l=0.615u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l49 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} -20 660 0 0 {name=l50 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 20 690 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 660 0 0 {name=l52 sig_type=std_logic lab=vss}
T {L 0.615 um, 5 nm under the slow ring, shortens T1 by about 0.5 %; 1.6 um / 3.2 um as the slow ring, 1.0 and 2.0 um2 for matching} 30 705 0 0 0.18 0.18 {}
C {lv_pmos.sym} 420 660 0 0 {name=MP3 w=3.2u l=0.615u ng=1 ad=1.088p as=1.088p pd=7.08u ps=7.08u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 630 0 0 {name=l53 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 400 660 0 0 {name=l54 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 440 690 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 660 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {L 0.615 um, 5 nm under the slow ring, shortens T1 by about 0.8 %; 1.6 um / 3.2 um as the slow ring, 1.0 and 2.0 um2 for matching} 450 705 0 0 0.18 0.18 {}
C {lv_nmos.sym} 840 660 0 0 {name=MN4 w=1.6u l=0.615u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 630 0 0 {name=l57 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 820 660 0 0 {name=l58 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 860 690 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 660 0 0 {name=l60 sig_type=std_logic lab=vss}
T {L 0.615 um, 5 nm under the slow ring, shortens T1 by about 0.5 %; 1.6 um / 3.2 um as the slow ring, 1.0 and 2.0 um2 for matching} 870 705 0 0 0.18 0.18 {}
C {lv_pmos.sym} 1260 660 0 0 {name=MP4 w=3.2u l=0.615u ng=1 ad=1.088p as=1.088p pd=7.08u ps=7.08u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 630 0 0 {name=l61 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 1240 660 0 0 {name=l62 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1280 690 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 660 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {L 0.615 um, 5 nm under the slow ring, shortens T1 by about 0.8 %; 1.6 um / 3.2 um as the slow ring, 1.0 and 2.0 um2 for matching} 1290 705 0 0 0.18 0.18 {}
C {lv_nmos.sym} 0 880 0 0 {name=MNT w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 850 0 0 {name=l65 sig_type=std_logic lab=tapb}
C {devices/lab_pin.sym} -20 880 0 0 {name=l66 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 910 0 0 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 880 0 0 {name=l68 sig_type=std_logic lab=vss}
T {tap buffer, small to load the ring little} 30 925 0 0 0.18 0.18 {}
C {lv_pmos.sym} 420 880 0 0 {name=MPT w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 850 0 0 {name=l69 sig_type=std_logic lab=tapb}
C {devices/lab_pin.sym} 400 880 0 0 {name=l70 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 440 910 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 880 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {tap buffer, small to load the ring little} 450 925 0 0 0.18 0.18 {}
C {lv_nmos.sym} 840 880 0 0 {name=MNO w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 850 0 0 {name=l73 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 820 880 0 0 {name=l74 sig_type=std_logic lab=tapb}
C {devices/lab_pin.sym} 860 910 0 0 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 880 0 0 {name=l76 sig_type=std_logic lab=vss}
T {output driver} 870 925 0 0 0.18 0.18 {}
C {lv_pmos.sym} 1260 880 0 0 {name=MPO w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 850 0 0 {name=l77 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1240 880 0 0 {name=l78 sig_type=std_logic lab=tapb}
C {devices/lab_pin.sym} 1280 910 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 880 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {output driver} 1290 925 0 0 0.18 0.18 {}
C {devices/capa.sym} 0 1320 0 0 {name=C1 m=1 value=1f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 0 1290 0 0 {name=l81 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 0 1350 0 0 {name=l82 sig_type=std_logic lab=vss}
T {wire estimate, signal node} 20 1360 0 0 0.18 0.18 {}
C {devices/capa.sym} 300 1320 0 0 {name=C2 m=1 value=1f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 300 1290 0 0 {name=l83 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 300 1350 0 0 {name=l84 sig_type=std_logic lab=vss}
T {wire estimate, signal node} 320 1360 0 0 0.18 0.18 {}
C {devices/capa.sym} 600 1320 0 0 {name=C3 m=1 value=1f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 600 1290 0 0 {name=l85 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 600 1350 0 0 {name=l86 sig_type=std_logic lab=vss}
T {wire estimate, signal node} 620 1360 0 0 0.18 0.18 {}
C {devices/capa.sym} 900 1320 0 0 {name=C4 m=1 value=1f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 900 1290 0 0 {name=l87 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 900 1350 0 0 {name=l88 sig_type=std_logic lab=vss}
T {wire estimate, signal node} 920 1360 0 0 0.18 0.18 {}
C {devices/capa.sym} 1200 1320 0 0 {name=C5 m=1 value=1f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1200 1290 0 0 {name=l89 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1200 1350 0 0 {name=l90 sig_type=std_logic lab=vss}
T {wire estimate, signal node} 1220 1360 0 0 0.18 0.18 {}
C {devices/capa.sym} 1500 1320 0 0 {name=C6 m=1 value=1f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1500 1290 0 0 {name=l91 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 1500 1350 0 0 {name=l92 sig_type=std_logic lab=vss}
T {wire estimate, signal node} 1520 1360 0 0 0.18 0.18 {}
C {devices/capa.sym} 1800 1320 0 0 {name=C7 m=1 value=1f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1800 1290 0 0 {name=l93 sig_type=std_logic lab=tapb}
C {devices/lab_pin.sym} 1800 1350 0 0 {name=l94 sig_type=std_logic lab=vss}
T {wire estimate, signal node} 1820 1360 0 0 0.18 0.18 {}
C {devices/capa.sym} 2100 1320 0 0 {name=C8 m=1 value=1f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 2100 1290 0 0 {name=l95 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2100 1350 0 0 {name=l96 sig_type=std_logic lab=vss}
T {wire estimate, signal node} 2120 1360 0 0 0.18 0.18 {}
C {devices/capa.sym} 2400 1320 0 0 {name=C9 m=1 value=0.5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 2400 1290 0 0 {name=l97 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 2400 1350 0 0 {name=l98 sig_type=std_logic lab=vss}
T {wire estimate, stack node} 2420 1360 0 0 0.18 0.18 {}
C {devices/capa.sym} 2700 1320 0 0 {name=C10 m=1 value=0.5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 2700 1290 0 0 {name=l99 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 2700 1350 0 0 {name=l100 sig_type=std_logic lab=vss}
T {wire estimate, stack node} 2720 1360 0 0 0.18 0.18 {}
