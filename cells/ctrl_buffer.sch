v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
ctrl_buffer.sch    inverter on a controller output
============================================================} -40 -260 0 0 0.35 0.35 {}
T {One inverting stage. The controller bridge drives the complement of each output,
so the block sees the true level.} -40 -120 0 0 0.25 0.25 {}
C {ipin.sym} -300 300 0 0 {name=p1 lab=in}
C {opin.sym} -300 340 0 0 {name=p2 lab=out}
C {iopin.sym} -300 380 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 420 0 0 {name=p4 lab=vss}
C {lv_pmos.sym} 0 300 0 0 {name=MP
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
C {lab_pin.sym} 20 270 0 0 {name=l1 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 300 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 330 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {1.8u: twice the NMOS, even edges} 60 340 0 0 0.2 0.2 {}
C {lv_nmos.sym} 480 300 0 0 {name=MN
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
C {lab_pin.sym} 500 270 0 0 {name=l5 sig_type=std_logic lab=out}
C {lab_pin.sym} 460 300 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 500 330 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 300 0 0 {name=l8 sig_type=std_logic lab=vss}
T {0.9u: up inverters of 15 C10 switches plus wire} 540 340 0 0 0.2 0.2 {}
