v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
cdac_array.sch    one side of the capacitor array
============================================================} -40 -260 0 0 0.35 0.35 {}
T {The MIM top plate (c0) is the comparator side. The bottom plate (c1) is on Metal5,
nearer the substrate, and carries most of the plate parasitic, which only
slows the driven bottom nodes and leaves the charge-sharing gain alone.} -40 -120 0 0 0.25 0.25 {}
T {Every unit is its own instance, so each draws its own mismatch.} -40 -35 0 0 0.25 0.25 {}
C {iopin.sym} -300 300 0 0 {name=p1 lab=top}
C {iopin.sym} -300 340 0 0 {name=p2 lab=bot10}
C {iopin.sym} -300 380 0 0 {name=p3 lab=bot9}
C {iopin.sym} -300 420 0 0 {name=p4 lab=bot8}
C {iopin.sym} -300 460 0 0 {name=p5 lab=bot7}
C {iopin.sym} -300 500 0 0 {name=p6 lab=bot6}
C {iopin.sym} -300 540 0 0 {name=p7 lab=bot5}
C {iopin.sym} -300 580 0 0 {name=p8 lab=bot4}
C {iopin.sym} -300 620 0 0 {name=p9 lab=bot3}
C {iopin.sym} -300 660 0 0 {name=p10 lab=bot2}
C {iopin.sym} -300 700 0 0 {name=p11 lab=bot1}
C {iopin.sym} -300 740 0 0 {name=p12 lab=bot0}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=C10[239:0]
model=cap_cmim
w=1.2e-6
l=1.2e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 270 0 0 {name=l1 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 330 0 0 {name=l2 sig_type=std_logic lab=bot10}
T {240 units} 60 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 300 0 0 {name=C9[127:0]
model=cap_cmim
w=1.2e-6
l=1.2e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 480 270 0 0 {name=l3 sig_type=std_logic lab=top}
C {lab_pin.sym} 480 330 0 0 {name=l4 sig_type=std_logic lab=bot9}
T {128 units} 540 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 300 0 0 {name=C8[63:0]
model=cap_cmim
w=1.2e-6
l=1.2e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 960 270 0 0 {name=l5 sig_type=std_logic lab=top}
C {lab_pin.sym} 960 330 0 0 {name=l6 sig_type=std_logic lab=bot8}
T {64 units} 1020 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 300 0 0 {name=C7[35:0]
model=cap_cmim
w=1.2e-6
l=1.2e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1440 270 0 0 {name=l7 sig_type=std_logic lab=top}
C {lab_pin.sym} 1440 330 0 0 {name=l8 sig_type=std_logic lab=bot7}
T {36 units} 1500 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 560 0 0 {name=C6[19:0]
model=cap_cmim
w=1.2e-6
l=1.2e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 530 0 0 {name=l9 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 590 0 0 {name=l10 sig_type=std_logic lab=bot6}
T {20 units} 60 600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 560 0 0 {name=C5[10:0]
model=cap_cmim
w=1.2e-6
l=1.2e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 480 530 0 0 {name=l11 sig_type=std_logic lab=top}
C {lab_pin.sym} 480 590 0 0 {name=l12 sig_type=std_logic lab=bot5}
T {11 units} 540 600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 560 0 0 {name=C4[5:0]
model=cap_cmim
w=1.2e-6
l=1.2e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 960 530 0 0 {name=l13 sig_type=std_logic lab=top}
C {lab_pin.sym} 960 590 0 0 {name=l14 sig_type=std_logic lab=bot4}
T {6 units} 1020 600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 560 0 0 {name=C3[2:0]
model=cap_cmim
w=1.2e-6
l=1.2e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1440 530 0 0 {name=l15 sig_type=std_logic lab=top}
C {lab_pin.sym} 1440 590 0 0 {name=l16 sig_type=std_logic lab=bot3}
T {3 units} 1500 600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 820 0 0 {name=C2[1:0]
model=cap_cmim
w=1.2e-6
l=1.2e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 790 0 0 {name=l17 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 850 0 0 {name=l18 sig_type=std_logic lab=bot2}
T {2 units} 60 860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 820 0 0 {name=C1
model=cap_cmim
w=1.2e-6
l=1.2e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 480 790 0 0 {name=l19 sig_type=std_logic lab=top}
C {lab_pin.sym} 480 850 0 0 {name=l20 sig_type=std_logic lab=bot1}
T {1 units} 540 860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 820 0 0 {name=C0
model=cap_cmim
w=1.2e-6
l=1.2e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 960 790 0 0 {name=l21 sig_type=std_logic lab=top}
C {lab_pin.sym} 960 850 0 0 {name=l22 sig_type=std_logic lab=bot0}
T {1 units} 1020 860 0 0 0.2 0.2 {}
C {capa.sym} 1440 820 0 0 {name=CWTOP
m=1
value=30f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 1440 790 0 0 {name=l23 sig_type=std_logic lab=top}
C {lab_pin.sym} 1440 850 0 0 {name=l24 sig_type=std_logic lab=0}
T {wire estimate: top mesh and route to the comparator} 1500 860 0 0 0.2 0.2 {}
C {capa.sym} 0 1080 0 0 {name=CWB10
m=1
value=39f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 0 1050 0 0 {name=l25 sig_type=std_logic lab=bot10}
C {lab_pin.sym} 0 1110 0 0 {name=l26 sig_type=std_logic lab=0}
T {wire estimate: bottom plates and route to the switch} 60 1120 0 0 0.2 0.2 {}
C {capa.sym} 480 1080 0 0 {name=CWB9
m=1
value=22.2f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 480 1050 0 0 {name=l27 sig_type=std_logic lab=bot9}
C {lab_pin.sym} 480 1110 0 0 {name=l28 sig_type=std_logic lab=0}
T {wire estimate: bottom plates and route to the switch} 540 1120 0 0 0.2 0.2 {}
C {capa.sym} 960 1080 0 0 {name=CWB8
m=1
value=12.6f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 960 1050 0 0 {name=l29 sig_type=std_logic lab=bot8}
C {lab_pin.sym} 960 1110 0 0 {name=l30 sig_type=std_logic lab=0}
T {wire estimate: bottom plates and route to the switch} 1020 1120 0 0 0.2 0.2 {}
C {capa.sym} 1440 1080 0 0 {name=CWB7
m=1
value=8.4f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 1440 1050 0 0 {name=l31 sig_type=std_logic lab=bot7}
C {lab_pin.sym} 1440 1110 0 0 {name=l32 sig_type=std_logic lab=0}
T {wire estimate: bottom plates and route to the switch} 1500 1120 0 0 0.2 0.2 {}
C {capa.sym} 0 1340 0 0 {name=CWB6
m=1
value=6f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 0 1310 0 0 {name=l33 sig_type=std_logic lab=bot6}
C {lab_pin.sym} 0 1370 0 0 {name=l34 sig_type=std_logic lab=0}
T {wire estimate: bottom plates and route to the switch} 60 1380 0 0 0.2 0.2 {}
C {capa.sym} 480 1340 0 0 {name=CWB5
m=1
value=4.7f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 480 1310 0 0 {name=l35 sig_type=std_logic lab=bot5}
C {lab_pin.sym} 480 1370 0 0 {name=l36 sig_type=std_logic lab=0}
T {wire estimate: bottom plates and route to the switch} 540 1380 0 0 0.2 0.2 {}
C {capa.sym} 960 1340 0 0 {name=CWB4
m=1
value=3.9f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 960 1310 0 0 {name=l37 sig_type=std_logic lab=bot4}
C {lab_pin.sym} 960 1370 0 0 {name=l38 sig_type=std_logic lab=0}
T {wire estimate: bottom plates and route to the switch} 1020 1380 0 0 0.2 0.2 {}
C {capa.sym} 1440 1340 0 0 {name=CWB3
m=1
value=3.5f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 1440 1310 0 0 {name=l39 sig_type=std_logic lab=bot3}
C {lab_pin.sym} 1440 1370 0 0 {name=l40 sig_type=std_logic lab=0}
T {wire estimate: bottom plates and route to the switch} 1500 1380 0 0 0.2 0.2 {}
C {capa.sym} 0 1600 0 0 {name=CWB2
m=1
value=3.3f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 0 1570 0 0 {name=l41 sig_type=std_logic lab=bot2}
C {lab_pin.sym} 0 1630 0 0 {name=l42 sig_type=std_logic lab=0}
T {wire estimate: bottom plates and route to the switch} 60 1640 0 0 0.2 0.2 {}
C {capa.sym} 480 1600 0 0 {name=CWB1
m=1
value=3.1f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 480 1570 0 0 {name=l43 sig_type=std_logic lab=bot1}
C {lab_pin.sym} 480 1630 0 0 {name=l44 sig_type=std_logic lab=0}
T {wire estimate: bottom plates and route to the switch} 540 1640 0 0 0.2 0.2 {}
C {capa.sym} 960 1600 0 0 {name=CWB0
m=1
value=3.1f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 960 1570 0 0 {name=l45 sig_type=std_logic lab=bot0}
C {lab_pin.sym} 960 1630 0 0 {name=l46 sig_type=std_logic lab=0}
T {wire estimate: bottom plates and route to the switch} 1020 1640 0 0 0.2 0.2 {}
