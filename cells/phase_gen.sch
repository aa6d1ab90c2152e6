v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
phase_gen.sch    sampling and comparator phases
============================================================} -40 -260 0 0 0.35 0.35 {}
T {Delays are rppd with MIM loads. rppd has a low temperature coefficient,
so the RC moves mostly with the sheet and MIM corners.} -40 -120 0 0 0.25 0.25 {}
T {MRST recharges the settling node cd2 once the short clock cks falls, so every rising
clk edge starts from a full node whatever the clock duty, and cdb falls only after cks.} -40 -60 0 0 0.25 0.25 {}
T {act_req gates clk into both RCs, so the settling delay runs from the later of the clk
edge and the act_req edge. The armed latch keeps act low from the act_req edge until
cdb first falls, because the not-clk half of the window would otherwise pass a pulse
before cks rises. act_req must stay low for at least 10 ns so that both RCs reset.} -40 0 0 0 0.25 0.25 {}
T {While act_hold is high, act_req keeps clkb low after the clk edge where it rises, and
win is set by cdb alone. act then rises one settling delay after that edge and stays
up across later clk edges until act_req falls. act_req must rise at a rising clk edge
and act_hold must move only while act_req is low.} -40 110 0 0 0.25 0.25 {}
C {ipin.sym} -300 300 0 0 {name=p1 lab=clk}
C {ipin.sym} -300 340 0 0 {name=p2 lab=smp_req}
C {ipin.sym} -300 380 0 0 {name=p3 lab=top_req}
C {ipin.sym} -300 420 0 0 {name=p4 lab=act_req}
C {ipin.sym} -300 460 0 0 {name=p5 lab=act_hold}
C {opin.sym} -300 500 0 0 {name=p6 lab=smp}
C {opin.sym} -300 540 0 0 {name=p7 lab=smpt}
C {opin.sym} -300 580 0 0 {name=p8 lab=act}
C {iopin.sym} -300 620 0 0 {name=p9 lab=vdd}
C {iopin.sym} -300 660 0 0 {name=p10 lab=vss}
C {lv_pmos.sym} 0 300 0 0 {name=MPAT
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
C {lab_pin.sym} 20 270 0 0 {name=l1 sig_type=std_logic lab=p_t}
C {lab_pin.sym} -20 300 0 0 {name=l2 sig_type=std_logic lab=smp_req}
C {lab_pin.sym} 20 330 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {smpt = smp_req or top_req} 60 340 0 0 0.2 0.2 {}
C {lv_pmos.sym} 480 300 0 0 {name=MPBT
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
C {lab_pin.sym} 500 270 0 0 {name=l5 sig_type=std_logic lab=smptb}
C {lab_pin.sym} 460 300 0 0 {name=l6 sig_type=std_logic lab=top_req}
C {lab_pin.sym} 500 330 0 0 {name=l7 sig_type=std_logic lab=p_t}
C {lab_pin.sym} 500 300 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {0.6u: as MPAT} 540 340 0 0 0.2 0.2 {}
C {lv_nmos.sym} 960 300 0 0 {name=MNAT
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
C {lab_pin.sym} 980 270 0 0 {name=l9 sig_type=std_logic lab=smptb}
C {lab_pin.sym} 940 300 0 0 {name=l10 sig_type=std_logic lab=smp_req}
C {lab_pin.sym} 980 330 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 300 0 0 {name=l12 sig_type=std_logic lab=vss}
T {0.3u: minimum logic} 1020 340 0 0 0.2 0.2 {}
C {lv_nmos.sym} 1440 300 0 0 {name=MNBT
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
C {lab_pin.sym} 1460 270 0 0 {name=l13 sig_type=std_logic lab=smptb}
C {lab_pin.sym} 1420 300 0 0 {name=l14 sig_type=std_logic lab=top_req}
C {lab_pin.sym} 1460 330 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 300 0 0 {name=l16 sig_type=std_logic lab=vss}
T {0.3u: as MNAT} 1500 340 0 0 0.2 0.2 {}
C {lv_pmos.sym} 1920 300 0 0 {name=MPT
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
C {lab_pin.sym} 1940 270 0 0 {name=l17 sig_type=std_logic lab=smpt}
C {lab_pin.sym} 1900 300 0 0 {name=l18 sig_type=std_logic lab=smptb}
C {lab_pin.sym} 1940 330 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 300 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {drives two top-switch TGs} 1980 340 0 0 0.2 0.2 {}
C {lv_nmos.sym} 0 560 0 0 {name=MNT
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
C {lab_pin.sym} 20 530 0 0 {name=l21 sig_type=std_logic lab=smpt}
C {lab_pin.sym} -20 560 0 0 {name=l22 sig_type=std_logic lab=smptb}
C {lab_pin.sym} 20 590 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 560 0 0 {name=l24 sig_type=std_logic lab=vss}
T {0.6u: sized for its load} 60 600 0 0 0.2 0.2 {}
C {lv_pmos.sym} 480 560 0 0 {name=MPS1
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
C {lab_pin.sym} 500 530 0 0 {name=l25 sig_type=std_logic lab=sr1}
C {lab_pin.sym} 460 560 0 0 {name=l26 sig_type=std_logic lab=smp_req}
C {lab_pin.sym} 500 590 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 560 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {drives the smp RC} 540 600 0 0 0.2 0.2 {}
C {lv_nmos.sym} 960 560 0 0 {name=MNS1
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
C {lab_pin.sym} 980 530 0 0 {name=l29 sig_type=std_logic lab=sr1}
C {lab_pin.sym} 940 560 0 0 {name=l30 sig_type=std_logic lab=smp_req}
C {lab_pin.sym} 980 590 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 560 0 0 {name=l32 sig_type=std_logic lab=vss}
T {0.3u: minimum logic, light load} 1020 600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 560 0 0 {name=RS
w=0.5e-6
l=75e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1440 530 0 0 {name=l33 sig_type=std_logic lab=sr1}
C {lab_pin.sym} 1440 590 0 0 {name=l34 sig_type=std_logic lab=sr2}
T {38 kohm: smp lags smpt by about 3 ns} 1500 600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1920 560 0 0 {name=CS
model=cap_cmim
w=7e-6
l=7e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1920 530 0 0 {name=l35 sig_type=std_logic lab=sr2}
C {lab_pin.sym} 1920 590 0 0 {name=l36 sig_type=std_logic lab=vss}
T {75 fF: RS x CS about 2.9 ns} 1980 600 0 0 0.2 0.2 {}
C {lv_pmos.sym} 0 820 0 0 {name=MPS2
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
C {lab_pin.sym} 20 790 0 0 {name=l37 sig_type=std_logic lab=sr3}
C {lab_pin.sym} -20 820 0 0 {name=l38 sig_type=std_logic lab=sr2}
C {lab_pin.sym} 20 850 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 820 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {0.6u: twice the NMOS, switches near mid-rail} 60 860 0 0 0.2 0.2 {}
C {lv_nmos.sym} 480 820 0 0 {name=MNS2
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
C {lab_pin.sym} 500 790 0 0 {name=l41 sig_type=std_logic lab=sr3}
C {lab_pin.sym} 460 820 0 0 {name=l42 sig_type=std_logic lab=sr2}
C {lab_pin.sym} 500 850 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 820 0 0 {name=l44 sig_type=std_logic lab=vss}
T {0.3u: minimum logic, light load} 540 860 0 0 0.2 0.2 {}
C {lv_pmos.sym} 960 820 0 0 {name=MPS3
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
C {lab_pin.sym} 980 790 0 0 {name=l45 sig_type=std_logic lab=sr4}
C {lab_pin.sym} 940 820 0 0 {name=l46 sig_type=std_logic lab=sr3}
C {lab_pin.sym} 980 850 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 820 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {1.2u: twice the NMOS, switches near mid-rail} 1020 860 0 0 0.2 0.2 {}
C {lv_nmos.sym} 1440 820 0 0 {name=MNS3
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
C {lab_pin.sym} 1460 790 0 0 {name=l49 sig_type=std_logic lab=sr4}
C {lab_pin.sym} 1420 820 0 0 {name=l50 sig_type=std_logic lab=sr3}
C {lab_pin.sym} 1460 850 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 820 0 0 {name=l52 sig_type=std_logic lab=vss}
T {0.6u: sized for its load} 1500 860 0 0 0.2 0.2 {}
C {lv_pmos.sym} 1920 820 0 0 {name=MPS4
w=4u
l=0.13u
ng=1
ad=1.36p
as=1.36p
pd=8.68u
ps=8.68u
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1940 790 0 0 {name=l53 sig_type=std_logic lab=smp}
C {lab_pin.sym} 1900 820 0 0 {name=l54 sig_type=std_logic lab=sr4}
C {lab_pin.sym} 1940 850 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 820 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {drives 72 switch cells and 2 bootstraps} 1980 860 0 0 0.2 0.2 {}
C {lv_nmos.sym} 0 1080 0 0 {name=MNS4
w=2u
l=0.13u
ng=1
ad=0.68p
as=0.68p
pd=4.68u
ps=4.68u
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1050 0 0 {name=l57 sig_type=std_logic lab=smp}
C {lab_pin.sym} -20 1080 0 0 {name=l58 sig_type=std_logic lab=sr4}
C {lab_pin.sym} 20 1110 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1080 0 0 {name=l60 sig_type=std_logic lab=vss}
T {2u: sized for its load} 60 1120 0 0 0.2 0.2 {}
C {lv_pmos.sym} 480 1080 0 0 {name=MPHI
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
C {lab_pin.sym} 500 1050 0 0 {name=l61 sig_type=std_logic lab=p_in}
C {lab_pin.sym} 460 1080 0 0 {name=l62 sig_type=std_logic lab=act_hold}
C {lab_pin.sym} 500 1110 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 1080 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {1.2u: in series with MPCI} 540 1120 0 0 0.2 0.2 {}
C {lv_pmos.sym} 960 1080 0 0 {name=MPCI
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
C {lab_pin.sym} 980 1050 0 0 {name=l65 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 940 1080 0 0 {name=l66 sig_type=std_logic lab=clk}
C {lab_pin.sym} 980 1110 0 0 {name=l67 sig_type=std_logic lab=p_in}
C {lab_pin.sym} 980 1080 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {1.2u: series pair, as strong as a 0.6u inverter} 1020 1120 0 0 0.2 0.2 {}
C {lv_pmos.sym} 1440 1080 0 0 {name=MPRI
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
C {lab_pin.sym} 1460 1050 0 0 {name=l69 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1420 1080 0 0 {name=l70 sig_type=std_logic lab=act_req}
C {lab_pin.sym} 1460 1110 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 1080 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {0.6u: resets both RCs while act_req is low, not timed} 1500 1120 0 0 0.2 0.2 {}
C {lv_nmos.sym} 1920 1080 0 0 {name=MNCI
w=1.2u
l=0.13u
ng=1
ad=0.408p
as=0.408p
pd=3.08u
ps=3.08u
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1940 1050 0 0 {name=l73 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1900 1080 0 0 {name=l74 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1940 1110 0 0 {name=l75 sig_type=std_logic lab=n_in}
C {lab_pin.sym} 1940 1080 0 0 {name=l76 sig_type=std_logic lab=vss}
T {1.2u: on top, so the clk edge finds n_in low} 1980 1120 0 0 0.2 0.2 {}
C {lv_nmos.sym} 0 1340 0 0 {name=MNHI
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
C {lab_pin.sym} 20 1310 0 0 {name=l77 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -20 1340 0 0 {name=l78 sig_type=std_logic lab=act_hold}
C {lab_pin.sym} 20 1370 0 0 {name=l79 sig_type=std_logic lab=n_in}
C {lab_pin.sym} 20 1340 0 0 {name=l80 sig_type=std_logic lab=vss}
T {0.3u: only holds clkb low while act is held} 60 1380 0 0 0.2 0.2 {}
C {lv_nmos.sym} 480 1340 0 0 {name=MNRI
w=1.2u
l=0.13u
ng=1
ad=0.408p
as=0.408p
pd=3.08u
ps=3.08u
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 1310 0 0 {name=l81 sig_type=std_logic lab=n_in}
C {lab_pin.sym} 460 1340 0 0 {name=l82 sig_type=std_logic lab=act_req}
C {lab_pin.sym} 500 1370 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 1340 0 0 {name=l84 sig_type=std_logic lab=vss}
T {1.2u: series pair, as strong as a 0.6u inverter} 540 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 1340 0 0 {name=RK
w=0.5e-6
l=40e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 960 1310 0 0 {name=l85 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 960 1370 0 0 {name=l86 sig_type=std_logic lab=ck2}
T {21 kohm: act falls 1.4 to 2.8 ns after clk} 1020 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 1340 0 0 {name=CK
model=cap_cmim
w=7e-6
l=7e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1440 1310 0 0 {name=l87 sig_type=std_logic lab=ck2}
C {lab_pin.sym} 1440 1370 0 0 {name=l88 sig_type=std_logic lab=vss}
T {75 fF: RK x CK about 1.5 ns} 1500 1380 0 0 0.2 0.2 {}
C {lv_pmos.sym} 1920 1340 0 0 {name=MPK2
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
C {lab_pin.sym} 1940 1310 0 0 {name=l89 sig_type=std_logic lab=ck3}
C {lab_pin.sym} 1900 1340 0 0 {name=l90 sig_type=std_logic lab=ck2}
C {lab_pin.sym} 1940 1370 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 1340 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {0.6u: twice the NMOS, switches near mid-rail} 1980 1380 0 0 0.2 0.2 {}
C {lv_nmos.sym} 0 1600 0 0 {name=MNK2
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
C {lab_pin.sym} 20 1570 0 0 {name=l93 sig_type=std_logic lab=ck3}
C {lab_pin.sym} -20 1600 0 0 {name=l94 sig_type=std_logic lab=ck2}
C {lab_pin.sym} 20 1630 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1600 0 0 {name=l96 sig_type=std_logic lab=vss}
T {0.3u: minimum logic, light load} 60 1640 0 0 0.2 0.2 {}
C {lv_pmos.sym} 480 1600 0 0 {name=MPK3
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
C {lab_pin.sym} 500 1570 0 0 {name=l97 sig_type=std_logic lab=ck4}
C {lab_pin.sym} 460 1600 0 0 {name=l98 sig_type=std_logic lab=ck3}
C {lab_pin.sym} 500 1630 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 1600 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {0.6u: twice the NMOS, switches near mid-rail} 540 1640 0 0 0.2 0.2 {}
C {lv_nmos.sym} 960 1600 0 0 {name=MNK3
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
C {lab_pin.sym} 980 1570 0 0 {name=l101 sig_type=std_logic lab=ck4}
C {lab_pin.sym} 940 1600 0 0 {name=l102 sig_type=std_logic lab=ck3}
C {lab_pin.sym} 980 1630 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 1600 0 0 {name=l104 sig_type=std_logic lab=vss}
T {0.3u: minimum logic, light load} 1020 1640 0 0 0.2 0.2 {}
C {lv_pmos.sym} 1440 1600 0 0 {name=MPK4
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
C {lab_pin.sym} 1460 1570 0 0 {name=l105 sig_type=std_logic lab=cks}
C {lab_pin.sym} 1420 1600 0 0 {name=l106 sig_type=std_logic lab=ck4}
C {lab_pin.sym} 1460 1630 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 1600 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {0.6u: twice the NMOS, switches near mid-rail} 1500 1640 0 0 0.2 0.2 {}
C {lv_nmos.sym} 1920 1600 0 0 {name=MNK4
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
C {lab_pin.sym} 1940 1570 0 0 {name=l109 sig_type=std_logic lab=cks}
C {lab_pin.sym} 1900 1600 0 0 {name=l110 sig_type=std_logic lab=ck4}
C {lab_pin.sym} 1940 1630 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 1600 0 0 {name=l112 sig_type=std_logic lab=vss}
T {0.3u: minimum logic, light load} 1980 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1860 0 0 {name=RD
w=0.5e-6
l=170e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 1830 0 0 {name=l113 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 0 1890 0 0 {name=l114 sig_type=std_logic lab=cd2}
T {86 kohm: act rises 20.3 ns after clk, 26.9 ns at slow} 60 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 1860 0 0 {name=CD[1:0]
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 480 1830 0 0 {name=l115 sig_type=std_logic lab=cd2}
C {lab_pin.sym} 480 1890 0 0 {name=l116 sig_type=std_logic lab=vss}
T {2 x 152 fF: RD x CD about 26 ns} 540 1900 0 0 0.2 0.2 {}
C {lv_pmos.sym} 960 1860 0 0 {name=MRST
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
C {lab_pin.sym} 980 1830 0 0 {name=l117 sig_type=std_logic lab=cd2}
C {lab_pin.sym} 940 1860 0 0 {name=l118 sig_type=std_logic lab=cks}
C {lab_pin.sym} 980 1890 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 1860 0 0 {name=l120 sig_type=std_logic lab=vdd}
T {1u: resets the RC once the short clock falls} 1020 1900 0 0 0.2 0.2 {}
C {lv_pmos.sym} 1440 1860 0 0 {name=MPD2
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
C {lab_pin.sym} 1460 1830 0 0 {name=l121 sig_type=std_logic lab=cd3}
C {lab_pin.sym} 1420 1860 0 0 {name=l122 sig_type=std_logic lab=cd2}
C {lab_pin.sym} 1460 1890 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 1860 0 0 {name=l124 sig_type=std_logic lab=vdd}
T {0.6u: twice the NMOS, switches near mid-rail} 1500 1900 0 0 0.2 0.2 {}
C {lv_nmos.sym} 1920 1860 0 0 {name=MND2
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
C {lab_pin.sym} 1940 1830 0 0 {name=l125 sig_type=std_logic lab=cd3}
C {lab_pin.sym} 1900 1860 0 0 {name=l126 sig_type=std_logic lab=cd2}
C {lab_pin.sym} 1940 1890 0 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 1860 0 0 {name=l128 sig_type=std_logic lab=vss}
T {0.3u: minimum logic, light load} 1980 1900 0 0 0.2 0.2 {}
C {lv_pmos.sym} 0 2120 0 0 {name=MPD3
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
C {lab_pin.sym} 20 2090 0 0 {name=l129 sig_type=std_logic lab=cdb}
C {lab_pin.sym} -20 2120 0 0 {name=l130 sig_type=std_logic lab=cd3}
C {lab_pin.sym} 20 2150 0 0 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2120 0 0 {name=l132 sig_type=std_logic lab=vdd}
T {0.6u: twice the NMOS, switches near mid-rail} 60 2160 0 0 0.2 0.2 {}
C {lv_nmos.sym} 480 2120 0 0 {name=MND3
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
C {lab_pin.sym} 500 2090 0 0 {name=l133 sig_type=std_logic lab=cdb}
C {lab_pin.sym} 460 2120 0 0 {name=l134 sig_type=std_logic lab=cd3}
C {lab_pin.sym} 500 2150 0 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 2120 0 0 {name=l136 sig_type=std_logic lab=vss}
T {0.3u: minimum logic, light load} 540 2160 0 0 0.2 0.2 {}
C {lv_pmos.sym} 960 2120 0 0 {name=MPAX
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
C {lab_pin.sym} 980 2090 0 0 {name=l137 sig_type=std_logic lab=win}
C {lab_pin.sym} 940 2120 0 0 {name=l138 sig_type=std_logic lab=cdb}
C {lab_pin.sym} 980 2150 0 0 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 2120 0 0 {name=l140 sig_type=std_logic lab=vdd}
T {0.6u: act rise at the end of the settling delay} 1020 2160 0 0 0.2 0.2 {}
C {lv_pmos.sym} 1440 2120 0 0 {name=MPBX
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
C {lab_pin.sym} 1460 2090 0 0 {name=l141 sig_type=std_logic lab=p_x}
C {lab_pin.sym} 1420 2120 0 0 {name=l142 sig_type=std_logic lab=cks}
C {lab_pin.sym} 1460 2150 0 0 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 2120 0 0 {name=l144 sig_type=std_logic lab=vdd}
T {0.6u: series pair, edge not timed} 1500 2160 0 0 0.2 0.2 {}
C {lv_pmos.sym} 1920 2120 0 0 {name=MPCX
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
C {lab_pin.sym} 1940 2090 0 0 {name=l145 sig_type=std_logic lab=win}
C {lab_pin.sym} 1900 2120 0 0 {name=l146 sig_type=std_logic lab=act_hold}
C {lab_pin.sym} 1940 2150 0 0 {name=l147 sig_type=std_logic lab=p_x}
C {lab_pin.sym} 1940 2120 0 0 {name=l148 sig_type=std_logic lab=vdd}
T {0.6u: as MPBX} 1980 2160 0 0 0.2 0.2 {}
C {lv_nmos.sym} 0 2380 0 0 {name=MNAX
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
C {lab_pin.sym} 20 2350 0 0 {name=l149 sig_type=std_logic lab=win}
C {lab_pin.sym} -20 2380 0 0 {name=l150 sig_type=std_logic lab=cdb}
C {lab_pin.sym} 20 2410 0 0 {name=l151 sig_type=std_logic lab=n_x}
C {lab_pin.sym} 20 2380 0 0 {name=l152 sig_type=std_logic lab=vss}
T {0.3u: series pair, light load} 60 2420 0 0 0.2 0.2 {}
C {lv_nmos.sym} 480 2380 0 0 {name=MNBX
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
C {lab_pin.sym} 500 2350 0 0 {name=l153 sig_type=std_logic lab=n_x}
C {lab_pin.sym} 460 2380 0 0 {name=l154 sig_type=std_logic lab=cks}
C {lab_pin.sym} 500 2410 0 0 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 2380 0 0 {name=l156 sig_type=std_logic lab=vss}
T {0.3u: as MNAX} 540 2420 0 0 0.2 0.2 {}
C {lv_nmos.sym} 960 2380 0 0 {name=MNCX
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
C {lab_pin.sym} 980 2350 0 0 {name=l157 sig_type=std_logic lab=n_x}
C {lab_pin.sym} 940 2380 0 0 {name=l158 sig_type=std_logic lab=act_hold}
C {lab_pin.sym} 980 2410 0 0 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 2380 0 0 {name=l160 sig_type=std_logic lab=vss}
T {0.3u: as MNAX} 1020 2420 0 0 0.2 0.2 {}
C {lv_pmos.sym} 1440 2380 0 0 {name=MPAARM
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
C {lab_pin.sym} 1460 2350 0 0 {name=l161 sig_type=std_logic lab=armed}
C {lab_pin.sym} 1420 2380 0 0 {name=l162 sig_type=std_logic lab=cdb}
C {lab_pin.sym} 1460 2410 0 0 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 2380 0 0 {name=l164 sig_type=std_logic lab=vdd}
T {0.6u: minimum logic, sets as win rises} 1500 2420 0 0 0.2 0.2 {}
C {lv_pmos.sym} 1920 2380 0 0 {name=MPBARM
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
C {lab_pin.sym} 1940 2350 0 0 {name=l165 sig_type=std_logic lab=armed}
C {lab_pin.sym} 1900 2380 0 0 {name=l166 sig_type=std_logic lab=armedb}
C {lab_pin.sym} 1940 2410 0 0 {name=l167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 2380 0 0 {name=l168 sig_type=std_logic lab=vdd}
T {0.6u: as MPAARM} 1980 2420 0 0 0.2 0.2 {}
C {lv_nmos.sym} 0 2640 0 0 {name=MNAARM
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
C {lab_pin.sym} 20 2610 0 0 {name=l169 sig_type=std_logic lab=armed}
C {lab_pin.sym} -20 2640 0 0 {name=l170 sig_type=std_logic lab=cdb}
C {lab_pin.sym} 20 2670 0 0 {name=l171 sig_type=std_logic lab=n_arm}
C {lab_pin.sym} 20 2640 0 0 {name=l172 sig_type=std_logic lab=vss}
T {0.3u: series pair, light load} 60 2680 0 0 0.2 0.2 {}
C {lv_nmos.sym} 480 2640 0 0 {name=MNBARM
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
C {lab_pin.sym} 500 2610 0 0 {name=l173 sig_type=std_logic lab=n_arm}
C {lab_pin.sym} 460 2640 0 0 {name=l174 sig_type=std_logic lab=armedb}
C {lab_pin.sym} 500 2670 0 0 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 2640 0 0 {name=l176 sig_type=std_logic lab=vss}
T {0.3u: as MNAARM} 540 2680 0 0 0.2 0.2 {}
C {lv_pmos.sym} 960 2640 0 0 {name=MPACLR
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
C {lab_pin.sym} 980 2610 0 0 {name=l177 sig_type=std_logic lab=armedb}
C {lab_pin.sym} 940 2640 0 0 {name=l178 sig_type=std_logic lab=act_req}
C {lab_pin.sym} 980 2670 0 0 {name=l179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 2640 0 0 {name=l180 sig_type=std_logic lab=vdd}
T {0.6u: minimum logic, not timed} 1020 2680 0 0 0.2 0.2 {}
C {lv_pmos.sym} 1440 2640 0 0 {name=MPBCLR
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
C {lab_pin.sym} 1460 2610 0 0 {name=l181 sig_type=std_logic lab=armedb}
C {lab_pin.sym} 1420 2640 0 0 {name=l182 sig_type=std_logic lab=armed}
C {lab_pin.sym} 1460 2670 0 0 {name=l183 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 2640 0 0 {name=l184 sig_type=std_logic lab=vdd}
T {0.6u: as MPACLR} 1500 2680 0 0 0.2 0.2 {}
C {lv_nmos.sym} 1920 2640 0 0 {name=MNACLR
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
C {lab_pin.sym} 1940 2610 0 0 {name=l185 sig_type=std_logic lab=armedb}
C {lab_pin.sym} 1900 2640 0 0 {name=l186 sig_type=std_logic lab=act_req}
C {lab_pin.sym} 1940 2670 0 0 {name=l187 sig_type=std_logic lab=n_clr}
C {lab_pin.sym} 1940 2640 0 0 {name=l188 sig_type=std_logic lab=vss}
T {0.3u: series pair, light load} 1980 2680 0 0 0.2 0.2 {}
C {lv_nmos.sym} 0 2900 0 0 {name=MNBCLR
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
C {lab_pin.sym} 20 2870 0 0 {name=l189 sig_type=std_logic lab=n_clr}
C {lab_pin.sym} -20 2900 0 0 {name=l190 sig_type=std_logic lab=armed}
C {lab_pin.sym} 20 2930 0 0 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2900 0 0 {name=l192 sig_type=std_logic lab=vss}
T {0.3u: as MNACLR} 60 2940 0 0 0.2 0.2 {}
C {lv_pmos.sym} 480 2900 0 0 {name=MPAA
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
C {lab_pin.sym} 500 2870 0 0 {name=l193 sig_type=std_logic lab=actb}
C {lab_pin.sym} 460 2900 0 0 {name=l194 sig_type=std_logic lab=win}
C {lab_pin.sym} 500 2930 0 0 {name=l195 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 2900 0 0 {name=l196 sig_type=std_logic lab=vdd}
T {0.6u: minimum logic} 540 2940 0 0 0.2 0.2 {}
C {lv_pmos.sym} 960 2900 0 0 {name=MPBA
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
C {lab_pin.sym} 980 2870 0 0 {name=l197 sig_type=std_logic lab=actb}
C {lab_pin.sym} 940 2900 0 0 {name=l198 sig_type=std_logic lab=armed}
C {lab_pin.sym} 980 2930 0 0 {name=l199 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 2900 0 0 {name=l200 sig_type=std_logic lab=vdd}
T {0.6u: as MPAA} 1020 2940 0 0 0.2 0.2 {}
C {lv_pmos.sym} 1440 2900 0 0 {name=MPCA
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
C {lab_pin.sym} 1460 2870 0 0 {name=l201 sig_type=std_logic lab=actb}
C {lab_pin.sym} 1420 2900 0 0 {name=l202 sig_type=std_logic lab=act_req}
C {lab_pin.sym} 1460 2930 0 0 {name=l203 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 2900 0 0 {name=l204 sig_type=std_logic lab=vdd}
T {0.6u: as MPAA} 1500 2940 0 0 0.2 0.2 {}
C {lv_nmos.sym} 1920 2900 0 0 {name=MNAA
w=0.45u
l=0.13u
ng=1
ad=0.153p
as=0.153p
pd=1.58u
ps=1.58u
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1940 2870 0 0 {name=l205 sig_type=std_logic lab=actb}
C {lab_pin.sym} 1900 2900 0 0 {name=l206 sig_type=std_logic lab=win}
C {lab_pin.sym} 1940 2930 0 0 {name=l207 sig_type=std_logic lab=n_a}
C {lab_pin.sym} 1940 2900 0 0 {name=l208 sig_type=std_logic lab=vss}
T {0.45u: stack of three, as a 0.3u pair} 1980 2940 0 0 0.2 0.2 {}
C {lv_nmos.sym} 0 3160 0 0 {name=MNBA
w=0.45u
l=0.13u
ng=1
ad=0.153p
as=0.153p
pd=1.58u
ps=1.58u
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 3130 0 0 {name=l209 sig_type=std_logic lab=n_a}
C {lab_pin.sym} -20 3160 0 0 {name=l210 sig_type=std_logic lab=armed}
C {lab_pin.sym} 20 3190 0 0 {name=l211 sig_type=std_logic lab=n_b}
C {lab_pin.sym} 20 3160 0 0 {name=l212 sig_type=std_logic lab=vss}
T {0.45u: as MNAA} 60 3200 0 0 0.2 0.2 {}
C {lv_nmos.sym} 480 3160 0 0 {name=MNCA
w=0.45u
l=0.13u
ng=1
ad=0.153p
as=0.153p
pd=1.58u
ps=1.58u
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 3130 0 0 {name=l213 sig_type=std_logic lab=n_b}
C {lab_pin.sym} 460 3160 0 0 {name=l214 sig_type=std_logic lab=act_req}
C {lab_pin.sym} 500 3190 0 0 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 3160 0 0 {name=l216 sig_type=std_logic lab=vss}
T {0.45u: as MNAA} 540 3200 0 0 0.2 0.2 {}
C {lv_pmos.sym} 960 3160 0 0 {name=MPA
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
C {lab_pin.sym} 980 3130 0 0 {name=l217 sig_type=std_logic lab=act}
C {lab_pin.sym} 940 3160 0 0 {name=l218 sig_type=std_logic lab=actb}
C {lab_pin.sym} 980 3190 0 0 {name=l219 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 3160 0 0 {name=l220 sig_type=std_logic lab=vdd}
T {drives both delay-line NANDs} 1020 3200 0 0 0.2 0.2 {}
C {lv_nmos.sym} 1440 3160 0 0 {name=MNA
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
C {lab_pin.sym} 1460 3130 0 0 {name=l221 sig_type=std_logic lab=act}
C {lab_pin.sym} 1420 3160 0 0 {name=l222 sig_type=std_logic lab=actb}
C {lab_pin.sym} 1460 3190 0 0 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 3160 0 0 {name=l224 sig_type=std_logic lab=vss}
T {0.6u: sized for its load} 1500 3200 0 0 0.2 0.2 {}
C {capa.sym} 1920 3160 0 0 {name=CWSMP
m=1
value=30f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 1920 3130 0 0 {name=l225 sig_type=std_logic lab=smp}
C {lab_pin.sym} 1920 3190 0 0 {name=l226 sig_type=std_logic lab=vss}
T {wire estimate: smp to both sides} 1980 3200 0 0 0.2 0.2 {}
C {capa.sym} 0 3420 0 0 {name=CWSMPT
m=1
value=10f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 0 3390 0 0 {name=l227 sig_type=std_logic lab=smpt}
C {lab_pin.sym} 0 3450 0 0 {name=l228 sig_type=std_logic lab=vss}
T {wire estimate: smpt to the top switch} 60 3460 0 0 0.2 0.2 {}
C {capa.sym} 480 3420 0 0 {name=CWACT
m=1
value=10f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 480 3390 0 0 {name=l229 sig_type=std_logic lab=act}
C {lab_pin.sym} 480 3450 0 0 {name=l230 sig_type=std_logic lab=vss}
T {wire estimate: act to the comparator} 540 3460 0 0 0.2 0.2 {}
