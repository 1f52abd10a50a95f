v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -560 0 0 {name=p3 lab=d}
C {ipin.sym} 0 -540 0 0 {name=p4 lab=db}
C {ipin.sym} 0 -520 0 0 {name=p5 lab=en}
C {opin.sym} 0 -500 0 0 {name=p6 lab=outp}
C {opin.sym} 0 -480 0 0 {name=p7 lab=outn}
C {ipin.sym} 0 -460 0 0 {name=p8 lab=dbias}
C {sky130_fd_pr/nfet_01v8.sym} 200 -400 0 0 {name=M1 W=4.25 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {half tail, two in series carry half the unit current} 260 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -400 0 0 {name=M2 W=4.25 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {half tail, w=4.25 makes up for the stack body effect} 680 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -400 0 0 {name=M3 W=4.25 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {half tail, two in series carry half the unit current} 1100 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -400 0 0 {name=M4 W=4.25 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {half tail, w=4.25 makes up for the stack body effect} 1520 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 -400 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {lvt switch stays in triode at 0.9 v, so its source settles fast} 1940 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 -400 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {lvt switch stays in triode at 0.9 v, so its source settles fast} 2360 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -180 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {lvt switch stays in triode at 0.9 v, so its source settles fast} 260 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 -180 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {lvt switch stays in triode at 0.9 v, so its source settles fast} 680 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -180 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum, the cell is repeated up to 17 times} 1100 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -180 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum, data settles before en} 1520 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 -180 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum, the cell is repeated up to 17 times} 1940 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -180 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum, drives one switch gate} 2360 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 40 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum, drives one switch gate} 260 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 40 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum, drives one switch gate} 680 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 40 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum, the cell is repeated up to 17 times} 1100 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 40 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum, data settles before en} 1520 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 40 0 0 {name=M17 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum, the cell is repeated up to 17 times} 1940 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 40 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum, drives one switch gate} 2360 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 260 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum, drives one switch gate} 260 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 260 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum, drives one switch gate} 680 300 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -400 0 0 {name=l1 lab=dbias}
C {lab_pin.sym} 220 -430 0 1 {name=l2 lab=taila}
C {lab_pin.sym} 220 -370 0 1 {name=l3 lab=stacka}
C {lab_pin.sym} 220 -400 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 600 -400 0 0 {name=l5 lab=dbias}
C {lab_pin.sym} 640 -430 0 1 {name=l6 lab=stacka}
C {lab_pin.sym} 640 -370 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 640 -400 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 1020 -400 0 0 {name=l9 lab=dbias}
C {lab_pin.sym} 1060 -430 0 1 {name=l10 lab=tailb}
C {lab_pin.sym} 1060 -370 0 1 {name=l11 lab=stackb}
C {lab_pin.sym} 1060 -400 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 1440 -400 0 0 {name=l13 lab=dbias}
C {lab_pin.sym} 1480 -430 0 1 {name=l14 lab=stackb}
C {lab_pin.sym} 1480 -370 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1480 -400 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 1860 -400 0 0 {name=l17 lab=ap}
C {lab_pin.sym} 1900 -430 0 1 {name=l18 lab=outp}
C {lab_pin.sym} 1900 -370 0 1 {name=l19 lab=taila}
C {lab_pin.sym} 1900 -400 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 2280 -400 0 0 {name=l21 lab=an}
C {lab_pin.sym} 2320 -430 0 1 {name=l22 lab=outn}
C {lab_pin.sym} 2320 -370 0 1 {name=l23 lab=taila}
C {lab_pin.sym} 2320 -400 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 180 -180 0 0 {name=l25 lab=bp}
C {lab_pin.sym} 220 -210 0 1 {name=l26 lab=outp}
C {lab_pin.sym} 220 -150 0 1 {name=l27 lab=tailb}
C {lab_pin.sym} 220 -180 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 600 -180 0 0 {name=l29 lab=bn}
C {lab_pin.sym} 640 -210 0 1 {name=l30 lab=outn}
C {lab_pin.sym} 640 -150 0 1 {name=l31 lab=tailb}
C {lab_pin.sym} 640 -180 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 1020 -180 0 0 {name=l33 lab=en}
C {lab_pin.sym} 1060 -210 0 1 {name=l34 lab=ap}
C {lab_pin.sym} 1060 -150 0 1 {name=l35 lab=xa}
C {lab_pin.sym} 1060 -180 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 1440 -180 0 0 {name=l37 lab=db}
C {lab_pin.sym} 1480 -210 0 1 {name=l38 lab=xa}
C {lab_pin.sym} 1480 -150 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1480 -180 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 1860 -180 0 0 {name=l41 lab=en}
C {lab_pin.sym} 1900 -150 0 1 {name=l42 lab=ap}
C {lab_pin.sym} 1900 -210 0 1 {name=l43 lab=rail}
C {lab_pin.sym} 1900 -180 0 1 {name=l44 lab=rail}
C {lab_pin.sym} 2280 -180 0 0 {name=l45 lab=db}
C {lab_pin.sym} 2320 -150 0 1 {name=l46 lab=ap}
C {lab_pin.sym} 2320 -210 0 1 {name=l47 lab=rail}
C {lab_pin.sym} 2320 -180 0 1 {name=l48 lab=rail}
C {lab_pin.sym} 180 40 0 0 {name=l49 lab=ap}
C {lab_pin.sym} 220 10 0 1 {name=l50 lab=an}
C {lab_pin.sym} 220 70 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 220 40 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 600 40 0 0 {name=l53 lab=ap}
C {lab_pin.sym} 640 70 0 1 {name=l54 lab=an}
C {lab_pin.sym} 640 10 0 1 {name=l55 lab=rail}
C {lab_pin.sym} 640 40 0 1 {name=l56 lab=rail}
C {lab_pin.sym} 1020 40 0 0 {name=l57 lab=en}
C {lab_pin.sym} 1060 10 0 1 {name=l58 lab=bn}
C {lab_pin.sym} 1060 70 0 1 {name=l59 lab=xb}
C {lab_pin.sym} 1060 40 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 1440 40 0 0 {name=l61 lab=d}
C {lab_pin.sym} 1480 10 0 1 {name=l62 lab=xb}
C {lab_pin.sym} 1480 70 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1480 40 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 1860 40 0 0 {name=l65 lab=en}
C {lab_pin.sym} 1900 70 0 1 {name=l66 lab=bn}
C {lab_pin.sym} 1900 10 0 1 {name=l67 lab=rail}
C {lab_pin.sym} 1900 40 0 1 {name=l68 lab=rail}
C {lab_pin.sym} 2280 40 0 0 {name=l69 lab=d}
C {lab_pin.sym} 2320 70 0 1 {name=l70 lab=bn}
C {lab_pin.sym} 2320 10 0 1 {name=l71 lab=rail}
C {lab_pin.sym} 2320 40 0 1 {name=l72 lab=rail}
C {lab_pin.sym} 180 260 0 0 {name=l73 lab=bn}
C {lab_pin.sym} 220 230 0 1 {name=l74 lab=bp}
C {lab_pin.sym} 220 290 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 220 260 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 600 260 0 0 {name=l77 lab=bn}
C {lab_pin.sym} 640 290 0 1 {name=l78 lab=bp}
C {lab_pin.sym} 640 230 0 1 {name=l79 lab=rail}
C {lab_pin.sym} 640 260 0 1 {name=l80 lab=rail}
T {driver rail filter} 1000 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 560 0 0 {name=R1 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 530 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1040 590 0 1 {name=l82 lab=rail}
C {lab_pin.sym} 1020 560 0 0 {name=l83 lab=vss}
T {about 100k with C1, 2.5 MHz corner} 1090 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 560 0 0 {name=C1 model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
C {lab_pin.sym} 1460 530 0 1 {name=l84 lab=rail}
C {lab_pin.sym} 1460 590 0 1 {name=l85 lab=vss}
T {rail decoupling, 0.65 pF} 1510 530 0 0 0.2 0.2 {}
T {the switch gates sit at the driver rail in the split state, and vdd ripple on them reached the outputs through the tail nodes, so the rail is filtered} 1000 660 0 0 0.2 0.2 {}
