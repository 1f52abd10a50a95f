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
T {half tails and switches} 200 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -400 0 0 {name=M1 W=4.25 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {half tail, two in series carry half the unit current} 260 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -400 0 0 {name=l1 lab=gate}
C {lab_pin.sym} 220 -430 0 1 {name=l2 lab=taila}
C {lab_pin.sym} 220 -370 0 1 {name=l3 lab=stacka}
C {lab_pin.sym} 220 -400 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 -400 0 0 {name=M2 W=4.25 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {half tail, w=4.25 makes up for the stack body effect} 680 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 -400 0 0 {name=l5 lab=gate}
C {lab_pin.sym} 640 -430 0 1 {name=l6 lab=stacka}
C {lab_pin.sym} 640 -370 0 1 {name=l7 lab=srca}
C {lab_pin.sym} 640 -400 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -400 0 0 {name=M3 W=4.25 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {half tail, two in series carry half the unit current} 1100 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -400 0 0 {name=l9 lab=gate}
C {lab_pin.sym} 1060 -430 0 1 {name=l10 lab=tailb}
C {lab_pin.sym} 1060 -370 0 1 {name=l11 lab=stackb}
C {lab_pin.sym} 1060 -400 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -400 0 0 {name=M4 W=4.25 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {half tail, w=4.25 makes up for the stack body effect} 1520 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1440 -400 0 0 {name=l13 lab=gate}
C {lab_pin.sym} 1480 -430 0 1 {name=l14 lab=stackb}
C {lab_pin.sym} 1480 -370 0 1 {name=l15 lab=srcb}
C {lab_pin.sym} 1480 -400 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 -400 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {lvt switch stays in triode at 0.9 v at tt and ff_hot} 1940 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1860 -400 0 0 {name=l17 lab=ap}
C {lab_pin.sym} 1900 -430 0 1 {name=l18 lab=outp}
C {lab_pin.sym} 1900 -370 0 1 {name=l19 lab=taila}
C {lab_pin.sym} 1900 -400 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 -400 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {lvt switch stays in triode at 0.9 v at tt and ff_hot} 2360 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 2280 -400 0 0 {name=l21 lab=an}
C {lab_pin.sym} 2320 -430 0 1 {name=l22 lab=outn}
C {lab_pin.sym} 2320 -370 0 1 {name=l23 lab=taila}
C {lab_pin.sym} 2320 -400 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2720 -400 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {lvt switch stays in triode at 0.9 v at tt and ff_hot} 2780 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 2700 -400 0 0 {name=l25 lab=bp}
C {lab_pin.sym} 2740 -430 0 1 {name=l26 lab=outp}
C {lab_pin.sym} 2740 -370 0 1 {name=l27 lab=tailb}
C {lab_pin.sym} 2740 -400 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3140 -400 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {lvt switch stays in triode at 0.9 v at tt and ff_hot} 3200 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 3120 -400 0 0 {name=l29 lab=bn}
C {lab_pin.sym} 3160 -430 0 1 {name=l30 lab=outn}
C {lab_pin.sym} 3160 -370 0 1 {name=l31 lab=tailb}
C {lab_pin.sym} 3160 -400 0 1 {name=l32 lab=vss}
T {dummies, each output always sees one switch on into a tail-like node} 200 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -160 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as the switch, takes back its channel charge and gate feedthrough} 260 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -160 0 0 {name=l33 lab=an}
C {lab_pin.sym} 220 -190 0 1 {name=l34 lab=outp}
C {lab_pin.sym} 220 -130 0 1 {name=l35 lab=dumma}
C {lab_pin.sym} 220 -160 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 -160 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as the switch, takes back its channel charge and gate feedthrough} 680 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 -160 0 0 {name=l37 lab=ap}
C {lab_pin.sym} 640 -190 0 1 {name=l38 lab=outn}
C {lab_pin.sym} 640 -130 0 1 {name=l39 lab=dumma}
C {lab_pin.sym} 640 -160 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 -160 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as the switch, takes back its channel charge and gate feedthrough} 1100 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -160 0 0 {name=l41 lab=bn}
C {lab_pin.sym} 1060 -190 0 1 {name=l42 lab=outp}
C {lab_pin.sym} 1060 -130 0 1 {name=l43 lab=dummb}
C {lab_pin.sym} 1060 -160 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 -160 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as the switch, takes back its channel charge and gate feedthrough} 1520 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1440 -160 0 0 {name=l45 lab=bp}
C {lab_pin.sym} 1480 -190 0 1 {name=l46 lab=outn}
C {lab_pin.sym} 1480 -130 0 1 {name=l47 lab=dummb}
C {lab_pin.sym} 1480 -160 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1880 -160 0 0 {name=M13 W=1.5 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {off, w=1.5 balances the on-side tail capacitance over the corners} 1940 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1860 -160 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1900 -190 0 1 {name=l50 lab=dumma}
C {lab_pin.sym} 1900 -130 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1900 -160 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -160 0 0 {name=M14 W=1.5 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {off, w=1.5 balances the on-side tail capacitance over the corners} 2360 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 2280 -160 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 2320 -190 0 1 {name=l54 lab=dummb}
C {lab_pin.sym} 2320 -130 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 2320 -160 0 1 {name=l56 lab=vss}
T {side a: va = nand(en, db), ua = not va, an = nand(va, ap), ap = nand(ua, an)} 200 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=Mga1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum, light load on the clock} 260 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 100 0 0 {name=l57 lab=en}
C {lab_pin.sym} 220 70 0 1 {name=l58 lab=va}
C {lab_pin.sym} 220 130 0 1 {name=l59 lab=xa}
C {lab_pin.sym} 220 100 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 100 0 0 {name=Mga2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum, light load on the latch output} 680 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 100 0 0 {name=l61 lab=db}
C {lab_pin.sym} 640 70 0 1 {name=l62 lab=xa}
C {lab_pin.sym} 640 130 0 1 {name=l63 lab=wa}
C {lab_pin.sym} 640 100 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 100 0 0 {name=Mga3 W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {always on, l=0.35 slows the opening edge to match the closing one} 1100 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 100 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1060 70 0 1 {name=l66 lab=wa}
C {lab_pin.sym} 1060 130 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1060 100 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1460 100 0 0 {name=Mga4 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum, light load on the clock} 1520 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1440 100 0 0 {name=l69 lab=en}
C {lab_pin.sym} 1480 130 0 1 {name=l70 lab=va}
C {lab_pin.sym} 1480 70 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1480 100 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1880 100 0 0 {name=Mga5 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum, light load on the latch output} 1940 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1860 100 0 0 {name=l73 lab=db}
C {lab_pin.sym} 1900 130 0 1 {name=l74 lab=va}
C {lab_pin.sym} 1900 70 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1900 100 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 100 0 0 {name=Mia1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {fast fall of the closing edge} 2360 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 2280 100 0 0 {name=l77 lab=va}
C {lab_pin.sym} 2320 70 0 1 {name=l78 lab=ua}
C {lab_pin.sym} 2320 130 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2320 100 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2720 100 0 0 {name=Mia2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum, its rising edge only lets the old switch break} 2780 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 2700 100 0 0 {name=l81 lab=va}
C {lab_pin.sym} 2740 130 0 1 {name=l82 lab=ua}
C {lab_pin.sym} 2740 70 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 2740 100 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 340 0 0 {name=Mla1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {weak pull-down, the rising output leads} 260 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 340 0 0 {name=l85 lab=va}
C {lab_pin.sym} 220 310 0 1 {name=l86 lab=an}
C {lab_pin.sym} 220 370 0 1 {name=l87 lab=ya}
C {lab_pin.sym} 220 340 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 340 0 0 {name=Mla2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {waits for the other output to rise} 680 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 340 0 0 {name=l89 lab=ap}
C {lab_pin.sym} 640 310 0 1 {name=l90 lab=ya}
C {lab_pin.sym} 640 370 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 640 340 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 340 0 0 {name=Mla3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {wide, the switch turning on rises first} 1100 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 340 0 0 {name=l93 lab=va}
C {lab_pin.sym} 1060 370 0 1 {name=l94 lab=an}
C {lab_pin.sym} 1060 310 0 1 {name=l95 lab=rail}
C {lab_pin.sym} 1060 340 0 1 {name=l96 lab=rail}
C {sky130_fd_pr/pfet_01v8.sym} 1460 340 0 0 {name=Mla4 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as its pair, keeps the latch symmetric} 1520 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 1440 340 0 0 {name=l97 lab=ap}
C {lab_pin.sym} 1480 370 0 1 {name=l98 lab=an}
C {lab_pin.sym} 1480 310 0 1 {name=l99 lab=rail}
C {lab_pin.sym} 1480 340 0 1 {name=l100 lab=rail}
C {sky130_fd_pr/nfet_01v8.sym} 1880 340 0 0 {name=Mka1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {weak pull-down, the rising output leads} 1940 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 1860 340 0 0 {name=l101 lab=ua}
C {lab_pin.sym} 1900 310 0 1 {name=l102 lab=ap}
C {lab_pin.sym} 1900 370 0 1 {name=l103 lab=za}
C {lab_pin.sym} 1900 340 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 340 0 0 {name=Mka2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {waits for the other output to rise} 2360 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 2280 340 0 0 {name=l105 lab=an}
C {lab_pin.sym} 2320 310 0 1 {name=l106 lab=za}
C {lab_pin.sym} 2320 370 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 2320 340 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2720 340 0 0 {name=Mka3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {wide, the switch turning on rises first} 2780 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 2700 340 0 0 {name=l109 lab=ua}
C {lab_pin.sym} 2740 370 0 1 {name=l110 lab=ap}
C {lab_pin.sym} 2740 310 0 1 {name=l111 lab=rail}
C {lab_pin.sym} 2740 340 0 1 {name=l112 lab=rail}
C {sky130_fd_pr/pfet_01v8.sym} 3140 340 0 0 {name=Mka4 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as its pair, keeps the latch symmetric} 3200 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 3120 340 0 0 {name=l113 lab=an}
C {lab_pin.sym} 3160 370 0 1 {name=l114 lab=ap}
C {lab_pin.sym} 3160 310 0 1 {name=l115 lab=rail}
C {lab_pin.sym} 3160 340 0 1 {name=l116 lab=rail}
T {side b: vb = nand(en, d), ub = not vb, bp = nand(vb, bn), bn = nand(ub, bp)} 200 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=Mgb1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum, light load on the clock} 260 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 600 0 0 {name=l117 lab=en}
C {lab_pin.sym} 220 570 0 1 {name=l118 lab=vb}
C {lab_pin.sym} 220 630 0 1 {name=l119 lab=xb}
C {lab_pin.sym} 220 600 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 600 0 0 {name=Mgb2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum, light load on the latch output} 680 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 600 0 0 {name=l121 lab=d}
C {lab_pin.sym} 640 570 0 1 {name=l122 lab=xb}
C {lab_pin.sym} 640 630 0 1 {name=l123 lab=wb}
C {lab_pin.sym} 640 600 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 600 0 0 {name=Mgb3 W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {always on, l=0.35 slows the opening edge to match the closing one} 1100 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 600 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 1060 570 0 1 {name=l126 lab=wb}
C {lab_pin.sym} 1060 630 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1060 600 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1460 600 0 0 {name=Mgb4 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum, light load on the clock} 1520 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1440 600 0 0 {name=l129 lab=en}
C {lab_pin.sym} 1480 630 0 1 {name=l130 lab=vb}
C {lab_pin.sym} 1480 570 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 1480 600 0 1 {name=l132 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1880 600 0 0 {name=Mgb5 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum, light load on the latch output} 1940 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1860 600 0 0 {name=l133 lab=d}
C {lab_pin.sym} 1900 630 0 1 {name=l134 lab=vb}
C {lab_pin.sym} 1900 570 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 1900 600 0 1 {name=l136 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 600 0 0 {name=Mib1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {fast fall of the closing edge} 2360 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 2280 600 0 0 {name=l137 lab=vb}
C {lab_pin.sym} 2320 570 0 1 {name=l138 lab=ub}
C {lab_pin.sym} 2320 630 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 2320 600 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2720 600 0 0 {name=Mib2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum, its rising edge only lets the old switch break} 2780 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 2700 600 0 0 {name=l141 lab=vb}
C {lab_pin.sym} 2740 630 0 1 {name=l142 lab=ub}
C {lab_pin.sym} 2740 570 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 2740 600 0 1 {name=l144 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 840 0 0 {name=Mlb1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {weak pull-down, the rising output leads} 260 880 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 840 0 0 {name=l145 lab=vb}
C {lab_pin.sym} 220 810 0 1 {name=l146 lab=bp}
C {lab_pin.sym} 220 870 0 1 {name=l147 lab=yb}
C {lab_pin.sym} 220 840 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 840 0 0 {name=Mlb2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {waits for the other output to rise} 680 880 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 840 0 0 {name=l149 lab=bn}
C {lab_pin.sym} 640 810 0 1 {name=l150 lab=yb}
C {lab_pin.sym} 640 870 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 640 840 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 840 0 0 {name=Mlb3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {wide, the switch turning on rises first} 1100 880 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 840 0 0 {name=l153 lab=vb}
C {lab_pin.sym} 1060 870 0 1 {name=l154 lab=bp}
C {lab_pin.sym} 1060 810 0 1 {name=l155 lab=rail}
C {lab_pin.sym} 1060 840 0 1 {name=l156 lab=rail}
C {sky130_fd_pr/pfet_01v8.sym} 1460 840 0 0 {name=Mlb4 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as its pair, keeps the latch symmetric} 1520 880 0 0 0.2 0.2 {}
C {lab_pin.sym} 1440 840 0 0 {name=l157 lab=bn}
C {lab_pin.sym} 1480 870 0 1 {name=l158 lab=bp}
C {lab_pin.sym} 1480 810 0 1 {name=l159 lab=rail}
C {lab_pin.sym} 1480 840 0 1 {name=l160 lab=rail}
C {sky130_fd_pr/nfet_01v8.sym} 1880 840 0 0 {name=Mkb1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {weak pull-down, the rising output leads} 1940 880 0 0 0.2 0.2 {}
C {lab_pin.sym} 1860 840 0 0 {name=l161 lab=ub}
C {lab_pin.sym} 1900 810 0 1 {name=l162 lab=bn}
C {lab_pin.sym} 1900 870 0 1 {name=l163 lab=zb}
C {lab_pin.sym} 1900 840 0 1 {name=l164 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 840 0 0 {name=Mkb2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {waits for the other output to rise} 2360 880 0 0 0.2 0.2 {}
C {lab_pin.sym} 2280 840 0 0 {name=l165 lab=bp}
C {lab_pin.sym} 2320 810 0 1 {name=l166 lab=zb}
C {lab_pin.sym} 2320 870 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 2320 840 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2720 840 0 0 {name=Mkb3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {wide, the switch turning on rises first} 2780 880 0 0 0.2 0.2 {}
C {lab_pin.sym} 2700 840 0 0 {name=l169 lab=ub}
C {lab_pin.sym} 2740 870 0 1 {name=l170 lab=bn}
C {lab_pin.sym} 2740 810 0 1 {name=l171 lab=rail}
C {lab_pin.sym} 2740 840 0 1 {name=l172 lab=rail}
C {sky130_fd_pr/pfet_01v8.sym} 3140 840 0 0 {name=Mkb4 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as its pair, keeps the latch symmetric} 3200 880 0 0 0.2 0.2 {}
C {lab_pin.sym} 3120 840 0 0 {name=l173 lab=bp}
C {lab_pin.sym} 3160 870 0 1 {name=l174 lab=bn}
C {lab_pin.sym} 3160 810 0 1 {name=l175 lab=rail}
C {lab_pin.sym} 3160 840 0 1 {name=l176 lab=rail}
T {driver rail and bias filters} 200 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1150 0 0 {name=R1 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
T {50k, two sections keep 25 MHz vdd ripple off the switch gates} 250 1120 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 1120 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 200 1180 0 1 {name=l178 lab=railmid}
C {lab_pin.sym} 180 1150 0 0 {name=l179 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 1150 0 0 {name=C1 model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
T {1.35 pF, a 2.4 MHz corner with R1} 670 1120 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1120 0 1 {name=l180 lab=railmid}
C {lab_pin.sym} 620 1180 0 1 {name=l181 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1040 1150 0 0 {name=R2 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
T {50k, the drop at the latch current stays near 0.1 v} 1090 1120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 1120 0 1 {name=l182 lab=railmid}
C {lab_pin.sym} 1040 1180 0 1 {name=l183 lab=rail}
C {lab_pin.sym} 1020 1150 0 0 {name=l184 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 1150 0 0 {name=C2 model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
T {1.35 pF, a 2.4 MHz corner with R2, and the charge for the gates} 1510 1120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 1120 0 1 {name=l185 lab=rail}
C {lab_pin.sym} 1460 1180 0 1 {name=l186 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 1350 0 0 {name=R3 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
T {300k, no dc current flows} 250 1320 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 1320 0 1 {name=l187 lab=dbias}
C {lab_pin.sym} 200 1380 0 1 {name=l188 lab=biasmid}
C {lab_pin.sym} 180 1350 0 0 {name=l189 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 1350 0 0 {name=C3 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
T {0.5 pF, a 1.1 MHz corner with R3} 670 1320 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1320 0 1 {name=l190 lab=biasmid}
C {lab_pin.sym} 620 1380 0 1 {name=l191 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1040 1350 0 0 {name=R4 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
T {300k, two sections keep the steered current within 0.5% per volt of vdd at 25 MHz, with low resistors} 1090 1320 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 1320 0 1 {name=l192 lab=biasmid}
C {lab_pin.sym} 1040 1380 0 1 {name=l193 lab=gate}
C {lab_pin.sym} 1020 1350 0 0 {name=l194 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 1350 0 0 {name=C4 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
T {0.5 pF, with the tail gates} 1510 1320 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 1320 0 1 {name=l195 lab=gate}
C {lab_pin.sym} 1460 1380 0 1 {name=l196 lab=vss}
T {the latch makes each switch pair make before it breaks, the dummies cancel the gate feedthrough and the} 200 1510 0 0 0.2 0.2 {}
T {on-side tail capacitance, and the filtered rail and gate bias keep the steered current off vdd at 25 MHz} 200 1540 0 0 0.2 0.2 {}
T {half tail degeneration} 200 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1750 0 0 {name=R5 W=0.35 L=115.5 model=res_high_po spiceprefix=X mult=1}
T {about 115k, drops 0.26 V and cuts the half tail's noise current about five-fold, 4% under the bias cell's copy to make up for its mirror's lower drain voltage} 250 1720 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 1720 0 1 {name=l197 lab=srca}
C {lab_pin.sym} 200 1780 0 1 {name=l198 lab=vss}
C {lab_pin.sym} 180 1750 0 0 {name=l199 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 620 1750 0 0 {name=R6 W=0.35 L=115.5 model=res_high_po spiceprefix=X mult=1}
T {matches R5} 670 1720 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1720 0 1 {name=l200 lab=srcb}
C {lab_pin.sym} 620 1780 0 1 {name=l201 lab=vss}
C {lab_pin.sym} 600 1750 0 0 {name=l202 lab=vss}
