v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
ctrl_buffer.sch    buffer on a controller output
============================================================} -40 -260 0 0 0.35 0.35 {}
C {ipin.sym} -300 300 0 0 {name=p1 lab=in}
C {opin.sym} -300 340 0 0 {name=p2 lab=out}
C {iopin.sym} -300 380 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 420 0 0 {name=p4 lab=vss}
C {lv_pmos.sym} 0 300 0 0 {name=MP1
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
C {lab_pin.sym} 20 270 0 0 {name=l1 sig_type=std_logic lab=mid}
C {lab_pin.sym} -20 300 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 330 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {small: light load on the bridge} 60 340 0 0 0.2 0.2 {}
C {lv_nmos.sym} 480 300 0 0 {name=MN1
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
C {lab_pin.sym} 500 270 0 0 {name=l5 sig_type=std_logic lab=mid}
C {lab_pin.sym} 460 300 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 500 330 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 300 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lv_pmos.sym} 960 300 0 0 {name=MP2
w=1.8u
l=0.13u
ng=1
ad=0.612p
as=0.612p
pd=4.28u
ps=4.28u
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 270 0 0 {name=l9 sig_type=std_logic lab=out}
C {lab_pin.sym} 940 300 0 0 {name=l10 sig_type=std_logic lab=mid}
C {lab_pin.sym} 980 330 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 300 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {drives 15 gating NANDs of C10 plus wire} 1020 340 0 0 0.2 0.2 {}
C {lv_nmos.sym} 1440 300 0 0 {name=MN2
w=0.9u
l=0.13u
ng=1
ad=0.306p
as=0.306p
pd=2.48u
ps=2.48u
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1460 270 0 0 {name=l13 sig_type=std_logic lab=out}
C {lab_pin.sym} 1420 300 0 0 {name=l14 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1460 330 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 300 0 0 {name=l16 sig_type=std_logic lab=vss}
