v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -220 0 0 {name=p1 lab=p}
C {iopin.sym} 0 -200 0 0 {name=p2 lab=n}
C {ipin.sym} 0 -180 0 0 {name=p3 lab=f0}
C {ipin.sym} 0 -160 0 0 {name=p4 lab=f1}
C {ipin.sym} 0 -140 0 0 {name=p5 lab=f2}
C {ipin.sym} 0 -120 0 0 {name=p6 lab=f3}
C {ipin.sym} 0 -100 0 0 {name=p7 lab=f4}
C {ipin.sym} 0 -80 0 0 {name=p8 lab=f5}
C {iopin.sym} 0 -60 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 120 0 0 {name=C1 model=cap_mim_m3_1 W=26.75 L=26.75 MF=2 spiceprefix=X}
C {lab_pin.sym} 200 90 0 0 {name=l1 lab=p}
C {lab_pin.sym} 200 150 0 0 {name=l2 lab=vss}
T {fixed part, leaves 6% of range beyond ss_cold and ff_hot} 260 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 120 0 0 {name=C2 model=cap_mim_m3_1 W=26.75 L=26.75 MF=2 spiceprefix=X}
C {lab_pin.sym} 620 90 0 0 {name=l3 lab=n}
C {lab_pin.sym} 620 150 0 0 {name=l4 lab=vss}
T {fixed part, matches C1} 680 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 120 0 0 {name=C3 model=cap_mim_m3_1 W=5.04 L=5.04 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 90 0 0 {name=l5 lab=p}
C {lab_pin.sym} 1040 150 0 0 {name=l6 lab=b0p}
T {1 unit cap, bottom plate to the switch} 1100 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 120 0 0 {name=C4 model=cap_mim_m3_1 W=5.04 L=5.04 MF=1 spiceprefix=X}
C {lab_pin.sym} 1460 90 0 0 {name=l7 lab=n}
C {lab_pin.sym} 1460 150 0 0 {name=l8 lab=b0n}
T {1 unit cap, bottom plate to the switch} 1520 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 340 0 0 {name=M1 W=2.8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 340 0 0 {name=l9 lab=f0}
C {lab_pin.sym} 220 310 0 1 {name=l10 lab=b0p}
C {lab_pin.sym} 220 370 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 220 340 0 1 {name=l12 lab=vss}
T {switch, on-resistance times unit cap about 13 ps} 260 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 340 0 0 {name=M2 W=2.8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 600 340 0 0 {name=l13 lab=f0}
C {lab_pin.sym} 640 310 0 1 {name=l14 lab=b0n}
C {lab_pin.sym} 640 370 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 640 340 0 1 {name=l16 lab=vss}
T {switch, on-resistance times unit cap about 13 ps} 680 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 340 0 0 {name=C5 model=cap_mim_m3_1 W=5.04 L=5.04 MF=2 spiceprefix=X}
C {lab_pin.sym} 1040 310 0 0 {name=l17 lab=p}
C {lab_pin.sym} 1040 370 0 0 {name=l18 lab=b1p}
T {2 unit caps, bottom plate to the switch} 1100 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 340 0 0 {name=C6 model=cap_mim_m3_1 W=5.04 L=5.04 MF=2 spiceprefix=X}
C {lab_pin.sym} 1460 310 0 0 {name=l19 lab=n}
C {lab_pin.sym} 1460 370 0 0 {name=l20 lab=b1n}
T {2 unit caps, bottom plate to the switch} 1520 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 560 0 0 {name=M3 W=2.8 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 560 0 0 {name=l21 lab=f1}
C {lab_pin.sym} 220 530 0 1 {name=l22 lab=b1p}
C {lab_pin.sym} 220 590 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 220 560 0 1 {name=l24 lab=vss}
T {switch, on-resistance times unit cap about 13 ps} 260 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 560 0 0 {name=M4 W=2.8 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 600 560 0 0 {name=l25 lab=f1}
C {lab_pin.sym} 640 530 0 1 {name=l26 lab=b1n}
C {lab_pin.sym} 640 590 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 640 560 0 1 {name=l28 lab=vss}
T {switch, on-resistance times unit cap about 13 ps} 680 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 560 0 0 {name=C7 model=cap_mim_m3_1 W=5.04 L=5.04 MF=4 spiceprefix=X}
C {lab_pin.sym} 1040 530 0 0 {name=l29 lab=p}
C {lab_pin.sym} 1040 590 0 0 {name=l30 lab=b2p}
T {4 unit caps, bottom plate to the switch} 1100 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 560 0 0 {name=C8 model=cap_mim_m3_1 W=5.04 L=5.04 MF=4 spiceprefix=X}
C {lab_pin.sym} 1460 530 0 0 {name=l31 lab=n}
C {lab_pin.sym} 1460 590 0 0 {name=l32 lab=b2n}
T {4 unit caps, bottom plate to the switch} 1520 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 780 0 0 {name=M5 W=2.8 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 780 0 0 {name=l33 lab=f2}
C {lab_pin.sym} 220 750 0 1 {name=l34 lab=b2p}
C {lab_pin.sym} 220 810 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 220 780 0 1 {name=l36 lab=vss}
T {switch, on-resistance times unit cap about 13 ps} 260 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 780 0 0 {name=M6 W=2.8 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 600 780 0 0 {name=l37 lab=f2}
C {lab_pin.sym} 640 750 0 1 {name=l38 lab=b2n}
C {lab_pin.sym} 640 810 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 640 780 0 1 {name=l40 lab=vss}
T {switch, on-resistance times unit cap about 13 ps} 680 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 780 0 0 {name=C9 model=cap_mim_m3_1 W=5.04 L=5.04 MF=8 spiceprefix=X}
C {lab_pin.sym} 1040 750 0 0 {name=l41 lab=p}
C {lab_pin.sym} 1040 810 0 0 {name=l42 lab=b3p}
T {8 unit caps, bottom plate to the switch} 1100 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 780 0 0 {name=C10 model=cap_mim_m3_1 W=5.04 L=5.04 MF=8 spiceprefix=X}
C {lab_pin.sym} 1460 750 0 0 {name=l43 lab=n}
C {lab_pin.sym} 1460 810 0 0 {name=l44 lab=b3n}
T {8 unit caps, bottom plate to the switch} 1520 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=M7 W=2.8 L=0.15 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 1000 0 0 {name=l45 lab=f3}
C {lab_pin.sym} 220 970 0 1 {name=l46 lab=b3p}
C {lab_pin.sym} 220 1030 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 220 1000 0 1 {name=l48 lab=vss}
T {switch, on-resistance times unit cap about 13 ps} 260 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1000 0 0 {name=M8 W=2.8 L=0.15 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 600 1000 0 0 {name=l49 lab=f3}
C {lab_pin.sym} 640 970 0 1 {name=l50 lab=b3n}
C {lab_pin.sym} 640 1030 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 640 1000 0 1 {name=l52 lab=vss}
T {switch, on-resistance times unit cap about 13 ps} 680 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1000 0 0 {name=C11 model=cap_mim_m3_1 W=5.04 L=5.04 MF=16 spiceprefix=X}
C {lab_pin.sym} 1040 970 0 0 {name=l53 lab=p}
C {lab_pin.sym} 1040 1030 0 0 {name=l54 lab=b4p}
T {16 unit caps, bottom plate to the switch} 1100 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 1000 0 0 {name=C12 model=cap_mim_m3_1 W=5.04 L=5.04 MF=16 spiceprefix=X}
C {lab_pin.sym} 1460 970 0 0 {name=l55 lab=n}
C {lab_pin.sym} 1460 1030 0 0 {name=l56 lab=b4n}
T {16 unit caps, bottom plate to the switch} 1520 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1220 0 0 {name=M9 W=2.8 L=0.15 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 1220 0 0 {name=l57 lab=f4}
C {lab_pin.sym} 220 1190 0 1 {name=l58 lab=b4p}
C {lab_pin.sym} 220 1250 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 220 1220 0 1 {name=l60 lab=vss}
T {switch, on-resistance times unit cap about 13 ps} 260 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1220 0 0 {name=M10 W=2.8 L=0.15 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 600 1220 0 0 {name=l61 lab=f4}
C {lab_pin.sym} 640 1190 0 1 {name=l62 lab=b4n}
C {lab_pin.sym} 640 1250 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 640 1220 0 1 {name=l64 lab=vss}
T {switch, on-resistance times unit cap about 13 ps} 680 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1220 0 0 {name=C13 model=cap_mim_m3_1 W=5.04 L=5.04 MF=32 spiceprefix=X}
C {lab_pin.sym} 1040 1190 0 0 {name=l65 lab=p}
C {lab_pin.sym} 1040 1250 0 0 {name=l66 lab=b5p}
T {32 unit caps, bottom plate to the switch} 1100 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 1220 0 0 {name=C14 model=cap_mim_m3_1 W=5.04 L=5.04 MF=32 spiceprefix=X}
C {lab_pin.sym} 1460 1190 0 0 {name=l67 lab=n}
C {lab_pin.sym} 1460 1250 0 0 {name=l68 lab=b5n}
T {32 unit caps, bottom plate to the switch} 1520 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1440 0 0 {name=M11 W=2.8 L=0.15 nf=1 mult=32 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 1440 0 0 {name=l69 lab=f5}
C {lab_pin.sym} 220 1410 0 1 {name=l70 lab=b5p}
C {lab_pin.sym} 220 1470 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 220 1440 0 1 {name=l72 lab=vss}
T {switch, on-resistance times unit cap about 13 ps} 260 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1440 0 0 {name=M12 W=2.8 L=0.15 nf=1 mult=32 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 600 1440 0 0 {name=l73 lab=f5}
C {lab_pin.sym} 640 1410 0 1 {name=l74 lab=b5n}
C {lab_pin.sym} 640 1470 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 640 1440 0 1 {name=l76 lab=vss}
T {switch, on-resistance times unit cap about 13 ps} 680 1480 0 0 0.2 0.2 {}
