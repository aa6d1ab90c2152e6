v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
bp_switch.sch    bottom-plate switch of one bit
============================================================} -40 -260 0 0 0.35 0.35 {}
T {Only mid is gated by smp. It rises at the hold edge while smp is still high, a few ns
after smpt. The controller keeps up and dn low through sampling and the hold edge,
so MSREF and MSGND need no gating.} -40 -120 0 0 0.25 0.25 {}
C {iopin.sym} -300 300 0 0 {name=p1 lab=bot}
C {iopin.sym} -300 340 0 0 {name=p2 lab=vin}
C {ipin.sym} -300 380 0 0 {name=p3 lab=vg}
C {iopin.sym} -300 420 0 0 {name=p4 lab=vref}
C {iopin.sym} -300 460 0 0 {name=p5 lab=vcm}
C {iopin.sym} -300 500 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 540 0 0 {name=p7 lab=vss}
C {ipin.sym} -300 580 0 0 {name=p8 lab=smp}
C {ipin.sym} -300 620 0 0 {name=p9 lab=up}
C {ipin.sym} -300 660 0 0 {name=p10 lab=dn}
C {ipin.sym} -300 700 0 0 {name=p11 lab=mid}
C {lv_nmos.sym} 0 300 0 0 {name=MSIN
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
C {lab_pin.sym} 20 270 0 0 {name=l1 sig_type=std_logic lab=bot}
C {lab_pin.sym} -20 300 0 0 {name=l2 sig_type=std_logic lab=vg}
C {lab_pin.sym} 20 330 0 0 {name=l3 sig_type=std_logic lab=vin}
C {lab_pin.sym} 20 300 0 0 {name=l4 sig_type=std_logic lab=vss}
T {0.3u: tau near 0.1 ns on 16 units, light load on vg} 60 340 0 0 0.2 0.2 {}
C {lv_pmos.sym} 480 300 0 0 {name=MSREF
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
C {lab_pin.sym} 500 270 0 0 {name=l5 sig_type=std_logic lab=bot}
C {lab_pin.sym} 460 300 0 0 {name=l6 sig_type=std_logic lab=upb}
C {lab_pin.sym} 500 330 0 0 {name=l7 sig_type=std_logic lab=vref}
C {lab_pin.sym} 500 300 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {0.6u: Vsg only vref, tau under 1 ns at slow} 540 340 0 0 0.2 0.2 {}
C {lv_nmos.sym} 960 300 0 0 {name=MSGND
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
C {lab_pin.sym} 980 270 0 0 {name=l9 sig_type=std_logic lab=bot}
C {lab_pin.sym} 940 300 0 0 {name=l10 sig_type=std_logic lab=dn}
C {lab_pin.sym} 980 330 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 300 0 0 {name=l12 sig_type=std_logic lab=vss}
T {0.3u: full vdd drive, matches MSREF, gate on dn} 1020 340 0 0 0.2 0.2 {}
C {lv_nmos.sym} 1440 300 0 0 {name=MSCMN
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
C {lab_pin.sym} 1460 270 0 0 {name=l13 sig_type=std_logic lab=bot}
C {lab_pin.sym} 1420 300 0 0 {name=l14 sig_type=std_logic lab=midg}
C {lab_pin.sym} 1460 330 0 0 {name=l15 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1460 300 0 0 {name=l16 sig_type=std_logic lab=vss}
T {0.6u: only 0.2 V of overdrive at vcm in the slow corner} 1500 340 0 0 0.2 0.2 {}
C {lv_pmos.sym} 1920 300 0 0 {name=MSCMP
w=1.2u
l=0.13u
ng=1
ad=0.408p
as=0.408p
pd=3.08u
ps=3.08u
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1940 270 0 0 {name=l17 sig_type=std_logic lab=bot}
C {lab_pin.sym} 1900 300 0 0 {name=l18 sig_type=std_logic lab=midb}
C {lab_pin.sym} 1940 330 0 0 {name=l19 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1940 300 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {1.2u: takes over when a kick lifts bot above vcm} 1980 340 0 0 0.2 0.2 {}
C {lv_pmos.sym} 0 560 0 0 {name=MPUP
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
C {lab_pin.sym} 20 530 0 0 {name=l21 sig_type=std_logic lab=upb}
C {lab_pin.sym} -20 560 0 0 {name=l22 sig_type=std_logic lab=up}
C {lab_pin.sym} 20 590 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 560 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {0.6u: MSREF gate, no smp gating needed} 60 600 0 0 0.2 0.2 {}
C {lv_nmos.sym} 480 560 0 0 {name=MNUP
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
C {lab_pin.sym} 500 530 0 0 {name=l25 sig_type=std_logic lab=upb}
C {lab_pin.sym} 460 560 0 0 {name=l26 sig_type=std_logic lab=up}
C {lab_pin.sym} 500 590 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 560 0 0 {name=l28 sig_type=std_logic lab=vss}
T {0.3u: minimum logic, light load} 540 600 0 0 0.2 0.2 {}
C {lv_pmos.sym} 960 560 0 0 {name=MPSMP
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
C {lab_pin.sym} 980 530 0 0 {name=l29 sig_type=std_logic lab=smpb}
C {lab_pin.sym} 940 560 0 0 {name=l30 sig_type=std_logic lab=smp}
C {lab_pin.sym} 980 590 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 560 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {0.6u: local smpb for the mid gate only} 1020 600 0 0 0.2 0.2 {}
C {lv_nmos.sym} 1440 560 0 0 {name=MNSMP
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
C {lab_pin.sym} 1460 530 0 0 {name=l33 sig_type=std_logic lab=smpb}
C {lab_pin.sym} 1420 560 0 0 {name=l34 sig_type=std_logic lab=smp}
C {lab_pin.sym} 1460 590 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 560 0 0 {name=l36 sig_type=std_logic lab=vss}
T {0.3u: minimum logic, light load} 1500 600 0 0 0.2 0.2 {}
C {lv_pmos.sym} 1920 560 0 0 {name=MPAMID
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
C {lab_pin.sym} 1940 530 0 0 {name=l37 sig_type=std_logic lab=midb}
C {lab_pin.sym} 1900 560 0 0 {name=l38 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1940 590 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 560 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {0.3u: mid held off until smp falls} 1980 600 0 0 0.2 0.2 {}
C {lv_pmos.sym} 0 820 0 0 {name=MPBMID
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
C {lab_pin.sym} 20 790 0 0 {name=l41 sig_type=std_logic lab=midb}
C {lab_pin.sym} -20 820 0 0 {name=l42 sig_type=std_logic lab=smpb}
C {lab_pin.sym} 20 850 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 820 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {0.3u: as MPAMID} 60 860 0 0 0.2 0.2 {}
C {lv_nmos.sym} 480 820 0 0 {name=MNAMID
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
C {lab_pin.sym} 500 790 0 0 {name=l45 sig_type=std_logic lab=midb}
C {lab_pin.sym} 460 820 0 0 {name=l46 sig_type=std_logic lab=mid}
C {lab_pin.sym} 500 850 0 0 {name=l47 sig_type=std_logic lab=n_mid}
C {lab_pin.sym} 500 820 0 0 {name=l48 sig_type=std_logic lab=vss}
T {0.3u: series pair, light load} 540 860 0 0 0.2 0.2 {}
C {lv_nmos.sym} 960 820 0 0 {name=MNBMID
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
C {lab_pin.sym} 980 790 0 0 {name=l49 sig_type=std_logic lab=n_mid}
C {lab_pin.sym} 940 820 0 0 {name=l50 sig_type=std_logic lab=smpb}
C {lab_pin.sym} 980 850 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 820 0 0 {name=l52 sig_type=std_logic lab=vss}
T {0.3u: as MNAMID} 1020 860 0 0 0.2 0.2 {}
C {lv_pmos.sym} 1440 820 0 0 {name=MPMID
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
C {lab_pin.sym} 1460 790 0 0 {name=l53 sig_type=std_logic lab=midg}
C {lab_pin.sym} 1420 820 0 0 {name=l54 sig_type=std_logic lab=midb}
C {lab_pin.sym} 1460 850 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 820 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {0.6u: twice the NMOS, switches near mid-rail} 1500 860 0 0 0.2 0.2 {}
C {lv_nmos.sym} 1920 820 0 0 {name=MNMID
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
C {lab_pin.sym} 1940 790 0 0 {name=l57 sig_type=std_logic lab=midg}
C {lab_pin.sym} 1900 820 0 0 {name=l58 sig_type=std_logic lab=midb}
C {lab_pin.sym} 1940 850 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 820 0 0 {name=l60 sig_type=std_logic lab=vss}
T {0.3u: minimum logic, light load} 1980 860 0 0 0.2 0.2 {}
