v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -180 0 0 {name=p2 lab=vss}
C {iopin.sym} 0 -160 0 0 {name=p3 lab=p}
C {iopin.sym} 0 -140 0 0 {name=p4 lab=n}
C {ipin.sym} 0 -120 0 0 {name=p5 lab=q0}
C {ipin.sym} 0 -100 0 0 {name=p6 lab=q1}
C {ipin.sym} 0 -80 0 0 {name=p7 lab=q2}
C {ipin.sym} 0 -60 0 0 {name=p8 lab=nbias}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 120 0 0 {name=M1 W=16 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 120 0 0 {name=l1 lab=n}
C {lab_pin.sym} 220 90 0 1 {name=l2 lab=p}
C {lab_pin.sym} 220 150 0 1 {name=l3 lab=s1}
C {lab_pin.sym} 220 120 0 1 {name=l4 lab=vss}
T {cross-coupled pair, always on} 260 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 120 0 0 {name=M2 W=16 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 600 120 0 0 {name=l5 lab=p}
C {lab_pin.sym} 640 90 0 1 {name=l6 lab=n}
C {lab_pin.sym} 640 150 0 1 {name=l7 lab=s2}
C {lab_pin.sym} 640 120 0 1 {name=l8 lab=vss}
T {matches M1} 680 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 120 0 0 {name=R1 W=0.5 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 90 0 0 {name=l9 lab=s1}
C {lab_pin.sym} 1040 150 0 0 {name=l10 lab=sm}
C {lab_pin.sym} 1020 120 0 0 {name=l11 lab=vss}
T {degeneration half, sets the negative conductance} 1100 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1460 120 0 0 {name=R2 W=0.5 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1460 90 0 0 {name=l12 lab=s2}
C {lab_pin.sym} 1460 150 0 0 {name=l13 lab=sm}
C {lab_pin.sym} 1440 120 0 0 {name=l14 lab=vss}
T {degeneration half} 1520 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 340 0 0 {name=M3 W=4 L=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 340 0 0 {name=l15 lab=nbias}
C {lab_pin.sym} 220 310 0 1 {name=l16 lab=s1}
C {lab_pin.sym} 220 370 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 220 340 0 1 {name=l18 lab=vss}
T {tail, 2 units} 260 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 340 0 0 {name=M4 W=4 L=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 600 340 0 0 {name=l19 lab=nbias}
C {lab_pin.sym} 640 310 0 1 {name=l20 lab=s2}
C {lab_pin.sym} 640 370 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 640 340 0 1 {name=l22 lab=vss}
T {tail, matches M3} 680 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 340 0 0 {name=M8 W=16 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 340 0 0 {name=l23 lab=pb}
C {lab_pin.sym} 1060 370 0 1 {name=l24 lab=p}
C {lab_pin.sym} 1060 310 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1060 340 0 1 {name=l26 lab=vdd}
T {returns the tail current, so the node sees no net dc} 1100 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 340 0 0 {name=M9 W=16 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1440 340 0 0 {name=l27 lab=pb}
C {lab_pin.sym} 1480 370 0 1 {name=l28 lab=n}
C {lab_pin.sym} 1480 310 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1480 340 0 1 {name=l30 lab=vdd}
T {matches M8} 1520 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 560 0 0 {name=M10 W=8 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 560 0 0 {name=l31 lab=pb}
C {lab_pin.sym} 220 590 0 1 {name=l32 lab=pb}
C {lab_pin.sym} 220 530 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 220 560 0 1 {name=l34 lab=vdd}
T {reference for M8 and M9} 260 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 560 0 0 {name=M11 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 600 560 0 0 {name=l35 lab=nbias}
C {lab_pin.sym} 640 530 0 1 {name=l36 lab=pb}
C {lab_pin.sym} 640 590 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 640 560 0 1 {name=l38 lab=vss}
T {one unit into M10} 680 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 560 0 0 {name=C1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 530 0 0 {name=l39 lab=pb}
C {lab_pin.sym} 1040 590 0 0 {name=l40 lab=vdd}
T {holds pb to vdd at high frequency} 1100 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1460 560 0 0 {name=R3 W=0.5 L=143 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1460 530 0 0 {name=l41 lab=p}
C {lab_pin.sym} 1460 590 0 0 {name=l42 lab=u0p}
C {lab_pin.sym} 1440 560 0 0 {name=l43 lab=vss}
T {1 loss unit, half} 1520 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 780 0 0 {name=M5 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 780 0 0 {name=l44 lab=q0}
C {lab_pin.sym} 220 810 0 1 {name=l45 lab=u0p}
C {lab_pin.sym} 220 750 0 1 {name=l46 lab=u0n}
C {lab_pin.sym} 220 780 0 1 {name=l47 lab=vdd}
T {switch at the unit midpoint, off when the bit is set} 260 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 780 0 0 {name=R4 W=0.5 L=143 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 620 750 0 0 {name=l48 lab=n}
C {lab_pin.sym} 620 810 0 0 {name=l49 lab=u0n}
C {lab_pin.sym} 600 780 0 0 {name=l50 lab=vss}
T {loss unit, other half} 680 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 780 0 0 {name=R5 W=0.5 L=143 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 1040 750 0 0 {name=l51 lab=p}
C {lab_pin.sym} 1040 810 0 0 {name=l52 lab=u1p}
C {lab_pin.sym} 1020 780 0 0 {name=l53 lab=vss}
T {2 loss units, half} 1100 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 780 0 0 {name=M6 W=2 L=0.35 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1440 780 0 0 {name=l54 lab=q1}
C {lab_pin.sym} 1480 810 0 1 {name=l55 lab=u1p}
C {lab_pin.sym} 1480 750 0 1 {name=l56 lab=u1n}
C {lab_pin.sym} 1480 780 0 1 {name=l57 lab=vdd}
T {switch at the unit midpoint, off when the bit is set} 1520 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1000 0 0 {name=R6 W=0.5 L=143 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 200 970 0 0 {name=l58 lab=n}
C {lab_pin.sym} 200 1030 0 0 {name=l59 lab=u1n}
C {lab_pin.sym} 180 1000 0 0 {name=l60 lab=vss}
T {loss unit, other half} 260 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 1000 0 0 {name=R7 W=0.5 L=143 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} 620 970 0 0 {name=l61 lab=p}
C {lab_pin.sym} 620 1030 0 0 {name=l62 lab=u2p}
C {lab_pin.sym} 600 1000 0 0 {name=l63 lab=vss}
T {4 loss units, half} 680 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 1000 0 0 {name=M7 W=2 L=0.35 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 1000 0 0 {name=l64 lab=q2}
C {lab_pin.sym} 1060 1030 0 1 {name=l65 lab=u2p}
C {lab_pin.sym} 1060 970 0 1 {name=l66 lab=u2n}
C {lab_pin.sym} 1060 1000 0 1 {name=l67 lab=vdd}
T {switch at the unit midpoint, off when the bit is set} 1100 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1460 1000 0 0 {name=R8 W=0.5 L=143 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} 1460 970 0 0 {name=l68 lab=n}
C {lab_pin.sym} 1460 1030 0 0 {name=l69 lab=u2n}
C {lab_pin.sym} 1440 1000 0 0 {name=l70 lab=vss}
T {loss unit, other half} 1520 1040 0 0 0.2 0.2 {}
