v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
top_switch.sch    top-plate reset to vcmt
============================================================} -40 -260 0 0 0.35 0.35 {}
C {iopin.sym} -300 300 0 0 {name=p1 lab=topp}
C {iopin.sym} -300 340 0 0 {name=p2 lab=topn}
C {iopin.sym} -300 380 0 0 {name=p3 lab=vcmt}
C {ipin.sym} -300 420 0 0 {name=p4 lab=smpt}
C {iopin.sym} -300 460 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 500 0 0 {name=p6 lab=vss}
C {lv_nmos.sym} 0 300 0 0 {name=MNP
w=1u
l=0.13u
ng=1
ad=0.34p
as=0.34p
pd=2.68u
ps=2.68u
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 270 0 0 {name=l1 sig_type=std_logic lab=topp}
C {lab_pin.sym} -20 300 0 0 {name=l2 sig_type=std_logic lab=smpt}
C {lab_pin.sym} 20 330 0 0 {name=l3 sig_type=std_logic lab=vcmt}
C {lab_pin.sym} 20 300 0 0 {name=l4 sig_type=std_logic lab=vss}
T {1u: tau of 1.2 pF well under 50 ns at slow} 60 340 0 0 0.2 0.2 {}
C {lv_pmos.sym} 480 300 0 0 {name=MPP
w=2u
l=0.13u
ng=1
ad=0.68p
as=0.68p
pd=4.68u
ps=4.68u
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 270 0 0 {name=l5 sig_type=std_logic lab=topp}
C {lab_pin.sym} 460 300 0 0 {name=l6 sig_type=std_logic lab=smptb}
C {lab_pin.sym} 500 330 0 0 {name=l7 sig_type=std_logic lab=vcmt}
C {lab_pin.sym} 500 300 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {2u: carries vcmt when the NMOS is weak} 540 340 0 0 0.2 0.2 {}
C {lv_nmos.sym} 960 300 0 0 {name=MNN
w=1u
l=0.13u
ng=1
ad=0.34p
as=0.34p
pd=2.68u
ps=2.68u
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 270 0 0 {name=l9 sig_type=std_logic lab=topn}
C {lab_pin.sym} 940 300 0 0 {name=l10 sig_type=std_logic lab=smpt}
C {lab_pin.sym} 980 330 0 0 {name=l11 sig_type=std_logic lab=vcmt}
C {lab_pin.sym} 980 300 0 0 {name=l12 sig_type=std_logic lab=vss}
T {same as MNP} 1020 340 0 0 0.2 0.2 {}
C {lv_pmos.sym} 1440 300 0 0 {name=MPN
w=2u
l=0.13u
ng=1
ad=0.68p
as=0.68p
pd=4.68u
ps=4.68u
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1460 270 0 0 {name=l13 sig_type=std_logic lab=topn}
C {lab_pin.sym} 1420 300 0 0 {name=l14 sig_type=std_logic lab=smptb}
C {lab_pin.sym} 1460 330 0 0 {name=l15 sig_type=std_logic lab=vcmt}
C {lab_pin.sym} 1460 300 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {same as MPP} 1500 340 0 0 0.2 0.2 {}
C {lv_pmos.sym} 1920 300 0 0 {name=MPSMPT
w=0.6u
l=0.13u
ng=1
ad=0.204p
as=0.204p
pd=1.88u
ps=1.88u
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1940 270 0 0 {name=l17 sig_type=std_logic lab=smptb}
C {lab_pin.sym} 1900 300 0 0 {name=l18 sig_type=std_logic lab=smpt}
C {lab_pin.sym} 1940 330 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 300 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {minimum: PMOS opens just after NMOS} 1980 340 0 0 0.2 0.2 {}
C {lv_nmos.sym} 0 560 0 0 {name=MNSMPT
w=0.3u
l=0.13u
ng=1
ad=0.102p
as=0.102p
pd=1.28u
ps=1.28u
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 530 0 0 {name=l21 sig_type=std_logic lab=smptb}
C {lab_pin.sym} -20 560 0 0 {name=l22 sig_type=std_logic lab=smpt}
C {lab_pin.sym} 20 590 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 560 0 0 {name=l24 sig_type=std_logic lab=vss}
T {0.3u: minimum logic, light load} 60 600 0 0 0.2 0.2 {}
