v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -180 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -140 0 0 {name=p3 lab=inp}
C {ipin.sym} 0 -120 0 0 {name=p4 lab=inn}
C {opin.sym} 0 -100 0 0 {name=p5 lab=outp}
C {opin.sym} 0 -80 0 0 {name=p6 lab=outn}
C {ipin.sym} 0 -60 0 0 {name=p7 lab=nbias}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 120 0 0 {name=M1 W=320 L=0.5 nf=32 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 120 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 220 90 0 1 {name=l2 lab=outn}
C {lab_pin.sym} 220 150 0 1 {name=l3 lab=s1}
C {lab_pin.sym} 220 120 0 1 {name=l4 lab=vss}
T {input pair, lvt and wide for source swing headroom} 260 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 120 0 0 {name=M2 W=320 L=0.5 nf=32 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 600 120 0 0 {name=l5 lab=inn}
C {lab_pin.sym} 640 90 0 1 {name=l6 lab=outp}
C {lab_pin.sym} 640 150 0 1 {name=l7 lab=s2}
C {lab_pin.sym} 640 120 0 1 {name=l8 lab=vss}
T {matches M1} 680 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 120 0 0 {name=R1 W=1 L=42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 90 0 0 {name=l9 lab=s1}
C {lab_pin.sym} 1040 150 0 0 {name=l10 lab=sm}
C {lab_pin.sym} 1020 120 0 0 {name=l11 lab=vss}
T {degeneration half, sets the transconductance} 1100 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1460 120 0 0 {name=R2 W=1 L=42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1460 90 0 0 {name=l12 lab=s2}
C {lab_pin.sym} 1460 150 0 0 {name=l13 lab=sm}
C {lab_pin.sym} 1440 120 0 0 {name=l14 lab=vss}
T {degeneration half} 1520 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 340 0 0 {name=M3 W=4 L=1 nf=1 mult=3 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 340 0 0 {name=l15 lab=nbias}
C {lab_pin.sym} 220 310 0 1 {name=l16 lab=s1}
C {lab_pin.sym} 220 370 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 220 340 0 1 {name=l18 lab=vss}
T {tail, 3 units} 260 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 340 0 0 {name=M4 W=4 L=1 nf=1 mult=3 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 600 340 0 0 {name=l19 lab=nbias}
C {lab_pin.sym} 640 310 0 1 {name=l20 lab=s2}
C {lab_pin.sym} 640 370 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 640 340 0 1 {name=l22 lab=vss}
T {tail, matches M3} 680 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 340 0 0 {name=M5 W=12 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 340 0 0 {name=l23 lab=pb}
C {lab_pin.sym} 1060 370 0 1 {name=l24 lab=outn}
C {lab_pin.sym} 1060 310 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1060 340 0 1 {name=l26 lab=vdd}
T {returns the tail current, so the node sees no net dc} 1100 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 340 0 0 {name=M6 W=12 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1440 340 0 0 {name=l27 lab=pb}
C {lab_pin.sym} 1480 370 0 1 {name=l28 lab=outp}
C {lab_pin.sym} 1480 310 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1480 340 0 1 {name=l30 lab=vdd}
T {matches M5} 1520 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 560 0 0 {name=M7 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 560 0 0 {name=l31 lab=pb}
C {lab_pin.sym} 220 590 0 1 {name=l32 lab=pb}
C {lab_pin.sym} 220 530 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 220 560 0 1 {name=l34 lab=vdd}
T {reference for M5 and M6} 260 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 560 0 0 {name=M8 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 600 560 0 0 {name=l35 lab=nbias}
C {lab_pin.sym} 640 530 0 1 {name=l36 lab=pb}
C {lab_pin.sym} 640 590 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 640 560 0 1 {name=l38 lab=vss}
T {one unit into M7} 680 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 560 0 0 {name=C1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 530 0 0 {name=l39 lab=pb}
C {lab_pin.sym} 1040 590 0 0 {name=l40 lab=vdd}
T {holds pb to vdd at high frequency} 1100 600 0 0 0.2 0.2 {}
