v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
bootstrap.sch    boosted gate for the sampling switches
============================================================} -40 -260 0 0 0.35 0.35 {}
T {CB charges to vdd while smp is low. The n-wells of MCHG, MTOP and MXUP follow ctop,
which rises to vin + vdd while sampling, so no junction forward-biases.} -40 -120 0 0 0.25 0.25 {}
C {ipin.sym} -300 300 0 0 {name=p1 lab=vin}
C {opin.sym} -300 340 0 0 {name=p2 lab=vg}
C {ipin.sym} -300 380 0 0 {name=p3 lab=smp}
C {iopin.sym} -300 420 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 460 0 0 {name=p5 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=CB[1:0]
model=cap_cmim
w=7.6e-6
l=7.6e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 270 0 0 {name=l1 sig_type=std_logic lab=ctop}
C {lab_pin.sym} 0 330 0 0 {name=l2 sig_type=std_logic lab=cbot}
T {2 x 88 fF: 8x the 22 fF of switch gates on vg} 60 340 0 0 0.2 0.2 {}
C {lv_pmos.sym} 480 300 0 0 {name=MCHG
w=1u
l=0.13u
ng=1
ad=0.34p
as=0.34p
pd=2.68u
ps=2.68u
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 270 0 0 {name=l3 sig_type=std_logic lab=ctop}
C {lab_pin.sym} 460 300 0 0 {name=l4 sig_type=std_logic lab=vg}
C {lab_pin.sym} 500 330 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 300 0 0 {name=l6 sig_type=std_logic lab=ctop}
T {1u: recharges CB in hold, off once vg rises} 540 340 0 0 0.2 0.2 {}
C {lv_nmos.sym} 960 300 0 0 {name=MDIS
w=0.6u
l=0.13u
ng=1
ad=0.204p
as=0.204p
pd=1.88u
ps=1.88u
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 270 0 0 {name=l7 sig_type=std_logic lab=cbot}
C {lab_pin.sym} 940 300 0 0 {name=l8 sig_type=std_logic lab=smpb}
C {lab_pin.sym} 980 330 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 300 0 0 {name=l10 sig_type=std_logic lab=vss}
T {0.6u: bottom of CB to ground in hold} 1020 340 0 0 0.2 0.2 {}
C {lv_pmos.sym} 1440 300 0 0 {name=MTOP
w=1u
l=0.13u
ng=1
ad=0.34p
as=0.34p
pd=2.68u
ps=2.68u
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1460 270 0 0 {name=l11 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1420 300 0 0 {name=l12 sig_type=std_logic lab=gx}
C {lab_pin.sym} 1460 330 0 0 {name=l13 sig_type=std_logic lab=ctop}
C {lab_pin.sym} 1460 300 0 0 {name=l14 sig_type=std_logic lab=ctop}
T {1u: CB top onto vg, sets the rise time} 1500 340 0 0 0.2 0.2 {}
C {lv_nmos.sym} 1920 300 0 0 {name=MIN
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
C {lab_pin.sym} 1940 270 0 0 {name=l15 sig_type=std_logic lab=cbot}
C {lab_pin.sym} 1900 300 0 0 {name=l16 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1940 330 0 0 {name=l17 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1940 300 0 0 {name=l18 sig_type=std_logic lab=vss}
T {1u: puts vin under CB while sampling} 1980 340 0 0 0.2 0.2 {}
C {lv_pmos.sym} 0 560 0 0 {name=MXUP
w=0.3u
l=0.13u
ng=1
ad=0.102p
as=0.102p
pd=1.28u
ps=1.28u
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 530 0 0 {name=l19 sig_type=std_logic lab=gx}
C {lab_pin.sym} -20 560 0 0 {name=l20 sig_type=std_logic lab=vg}
C {lab_pin.sym} 20 590 0 0 {name=l21 sig_type=std_logic lab=ctop}
C {lab_pin.sym} 20 560 0 0 {name=l22 sig_type=std_logic lab=ctop}
T {minimum: holds MTOP off in hold} 60 600 0 0 0.2 0.2 {}
C {lv_nmos.sym} 480 560 0 0 {name=MXDN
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
C {lab_pin.sym} 500 530 0 0 {name=l23 sig_type=std_logic lab=gx}
C {lab_pin.sym} 460 560 0 0 {name=l24 sig_type=std_logic lab=smp}
C {lab_pin.sym} 500 590 0 0 {name=l25 sig_type=std_logic lab=cbot}
C {lab_pin.sym} 500 560 0 0 {name=l26 sig_type=std_logic lab=vss}
T {minimum: starts MTOP at the smp edge} 540 600 0 0 0.2 0.2 {}
C {lv_nmos.sym} 960 560 0 0 {name=MXHOLD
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
C {lab_pin.sym} 980 530 0 0 {name=l27 sig_type=std_logic lab=gx}
C {lab_pin.sym} 940 560 0 0 {name=l28 sig_type=std_logic lab=vg}
C {lab_pin.sym} 980 590 0 0 {name=l29 sig_type=std_logic lab=cbot}
C {lab_pin.sym} 980 560 0 0 {name=l30 sig_type=std_logic lab=vss}
T {minimum: keeps MTOP gate at vin, Vgs = -vdd} 1020 600 0 0 0.2 0.2 {}
C {lv_nmos.sym} 1440 560 0 0 {name=MPROT
w=0.6u
l=0.13u
ng=1
ad=0.204p
as=0.204p
pd=1.88u
ps=1.88u
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1460 530 0 0 {name=l31 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1420 560 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 590 0 0 {name=l33 sig_type=std_logic lab=gdis}
C {lab_pin.sym} 1460 560 0 0 {name=l34 sig_type=std_logic lab=vss}
T {0.6u: gate at vdd, shields MGDIS from vg} 1500 600 0 0 0.2 0.2 {}
C {lv_nmos.sym} 1920 560 0 0 {name=MGDIS
w=0.6u
l=0.13u
ng=1
ad=0.204p
as=0.204p
pd=1.88u
ps=1.88u
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1940 530 0 0 {name=l35 sig_type=std_logic lab=gdis}
C {lab_pin.sym} 1900 560 0 0 {name=l36 sig_type=std_logic lab=smpb}
C {lab_pin.sym} 1940 590 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 560 0 0 {name=l38 sig_type=std_logic lab=vss}
T {0.6u: pulls vg to ground in hold} 1980 600 0 0 0.2 0.2 {}
C {lv_pmos.sym} 0 820 0 0 {name=MGUP
w=0.3u
l=0.13u
ng=1
ad=0.102p
as=0.102p
pd=1.28u
ps=1.28u
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 790 0 0 {name=l39 sig_type=std_logic lab=gdis}
C {lab_pin.sym} -20 820 0 0 {name=l40 sig_type=std_logic lab=smpb}
C {lab_pin.sym} 20 850 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 820 0 0 {name=l42 sig_type=std_logic lab=vdd}
T {minimum: parks gdis at vdd so MPROT sees at most vin} 60 860 0 0 0.2 0.2 {}
C {lv_pmos.sym} 480 820 0 0 {name=MPSMP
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
C {lab_pin.sym} 500 790 0 0 {name=l43 sig_type=std_logic lab=smpb}
C {lab_pin.sym} 460 820 0 0 {name=l44 sig_type=std_logic lab=smp}
C {lab_pin.sym} 500 850 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 820 0 0 {name=l46 sig_type=std_logic lab=vdd}
T {local smp inverse} 540 860 0 0 0.2 0.2 {}
C {lv_nmos.sym} 960 820 0 0 {name=MNSMP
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
C {lab_pin.sym} 980 790 0 0 {name=l47 sig_type=std_logic lab=smpb}
C {lab_pin.sym} 940 820 0 0 {name=l48 sig_type=std_logic lab=smp}
C {lab_pin.sym} 980 850 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 820 0 0 {name=l50 sig_type=std_logic lab=vss}
T {0.3u: minimum logic, light load} 1020 860 0 0 0.2 0.2 {}
C {capa.sym} 1440 820 0 0 {name=CWVG
m=1
value=10f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 1440 790 0 0 {name=l51 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1440 850 0 0 {name=l52 sig_type=std_logic lab=vss}
T {wire estimate: vg across 11 switches} 1500 860 0 0 0.2 0.2 {}
