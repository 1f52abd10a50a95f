v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -560 0 0 {name=p3 lab=inp}
C {ipin.sym} 0 -540 0 0 {name=p4 lab=inn}
C {ipin.sym} 0 -520 0 0 {name=p5 lab=clk}
C {opin.sym} 0 -500 0 0 {name=p6 lab=outp}
C {opin.sym} 0 -480 0 0 {name=p7 lab=outn}
C {sky130_fd_pr/nfet_01v8.sym} 200 -400 0 0 {name=M1 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {clocked tail, as wide as the input pair} 260 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 -400 0 0 {name=M2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {lvt input pair keeps headroom at 0.85 v common mode} 680 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 -400 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {lvt input pair keeps headroom at 0.85 v common mode} 1100 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -400 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {regeneration, 1 um gives about 30 ps time constant at tt} 1520 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 -400 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {regeneration, 1 um gives about 30 ps time constant at tt} 1940 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -400 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {regeneration, 1 um gives about 30 ps time constant at tt} 2360 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -180 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {regeneration, 1 um gives about 30 ps time constant at tt} 260 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -180 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {reset, minimum, half a period to precharge} 680 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -180 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {reset, minimum, half a period to precharge} 1100 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -180 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {reset, minimum, half a period to precharge} 1520 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 -180 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {reset, minimum, half a period to precharge} 1940 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -180 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {buffer, a latch fed directly loads ap and an by its state and gives hysteresis} 2360 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 40 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {buffer, minimum load on the regeneration node} 260 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 40 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {buffer, a latch fed directly loads ap and an by its state and gives hysteresis} 680 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 40 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {buffer, minimum load on the regeneration node} 1100 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 40 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {nor latch, minimum, loads only the master latch} 1520 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 40 0 0 {name=M17 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {nor latch, minimum, loads only the master latch} 1940 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 40 0 0 {name=M18 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {nor latch, series pmos at twice the nmos} 2360 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 260 0 0 {name=M19 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {nor latch, series pmos at twice the nmos} 260 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 260 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {nor latch, minimum, loads only the master latch} 680 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 260 0 0 {name=M21 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {nor latch, minimum, loads only the master latch} 1100 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 260 0 0 {name=M22 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {nor latch, series pmos at twice the nmos} 1520 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 260 0 0 {name=M23 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {nor latch, series pmos at twice the nmos} 1940 300 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -400 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 220 -430 0 1 {name=l2 lab=tail}
C {lab_pin.sym} 220 -370 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 -400 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 600 -400 0 0 {name=l5 lab=inp}
C {lab_pin.sym} 640 -430 0 1 {name=l6 lab=xp}
C {lab_pin.sym} 640 -370 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 640 -400 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 1020 -400 0 0 {name=l9 lab=inn}
C {lab_pin.sym} 1060 -430 0 1 {name=l10 lab=xn}
C {lab_pin.sym} 1060 -370 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 1060 -400 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 1440 -400 0 0 {name=l13 lab=an}
C {lab_pin.sym} 1480 -430 0 1 {name=l14 lab=ap}
C {lab_pin.sym} 1480 -370 0 1 {name=l15 lab=xp}
C {lab_pin.sym} 1480 -400 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 1860 -400 0 0 {name=l17 lab=ap}
C {lab_pin.sym} 1900 -430 0 1 {name=l18 lab=an}
C {lab_pin.sym} 1900 -370 0 1 {name=l19 lab=xn}
C {lab_pin.sym} 1900 -400 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 2280 -400 0 0 {name=l21 lab=an}
C {lab_pin.sym} 2320 -370 0 1 {name=l22 lab=ap}
C {lab_pin.sym} 2320 -430 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 2320 -400 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 180 -180 0 0 {name=l25 lab=ap}
C {lab_pin.sym} 220 -150 0 1 {name=l26 lab=an}
C {lab_pin.sym} 220 -210 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 220 -180 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 600 -180 0 0 {name=l29 lab=clk}
C {lab_pin.sym} 640 -150 0 1 {name=l30 lab=ap}
C {lab_pin.sym} 640 -210 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 640 -180 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 1020 -180 0 0 {name=l33 lab=clk}
C {lab_pin.sym} 1060 -150 0 1 {name=l34 lab=an}
C {lab_pin.sym} 1060 -210 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1060 -180 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 1440 -180 0 0 {name=l37 lab=clk}
C {lab_pin.sym} 1480 -150 0 1 {name=l38 lab=xp}
C {lab_pin.sym} 1480 -210 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1480 -180 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 1860 -180 0 0 {name=l41 lab=clk}
C {lab_pin.sym} 1900 -150 0 1 {name=l42 lab=xn}
C {lab_pin.sym} 1900 -210 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1900 -180 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 2280 -180 0 0 {name=l45 lab=ap}
C {lab_pin.sym} 2320 -210 0 1 {name=l46 lab=bp}
C {lab_pin.sym} 2320 -150 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2320 -180 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 180 40 0 0 {name=l49 lab=ap}
C {lab_pin.sym} 220 70 0 1 {name=l50 lab=bp}
C {lab_pin.sym} 220 10 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 220 40 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 600 40 0 0 {name=l53 lab=an}
C {lab_pin.sym} 640 10 0 1 {name=l54 lab=bn}
C {lab_pin.sym} 640 70 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 640 40 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 1020 40 0 0 {name=l57 lab=an}
C {lab_pin.sym} 1060 70 0 1 {name=l58 lab=bn}
C {lab_pin.sym} 1060 10 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1060 40 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 1440 40 0 0 {name=l61 lab=bn}
C {lab_pin.sym} 1480 10 0 1 {name=l62 lab=outp}
C {lab_pin.sym} 1480 70 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1480 40 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 1860 40 0 0 {name=l65 lab=outn}
C {lab_pin.sym} 1900 10 0 1 {name=l66 lab=outp}
C {lab_pin.sym} 1900 70 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1900 40 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 2280 40 0 0 {name=l69 lab=bn}
C {lab_pin.sym} 2320 70 0 1 {name=l70 lab=zp}
C {lab_pin.sym} 2320 10 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 2320 40 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 180 260 0 0 {name=l73 lab=outn}
C {lab_pin.sym} 220 290 0 1 {name=l74 lab=outp}
C {lab_pin.sym} 220 230 0 1 {name=l75 lab=zp}
C {lab_pin.sym} 220 260 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 600 260 0 0 {name=l77 lab=bp}
C {lab_pin.sym} 640 230 0 1 {name=l78 lab=outn}
C {lab_pin.sym} 640 290 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 640 260 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 1020 260 0 0 {name=l81 lab=outp}
C {lab_pin.sym} 1060 230 0 1 {name=l82 lab=outn}
C {lab_pin.sym} 1060 290 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1060 260 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 1440 260 0 0 {name=l85 lab=bp}
C {lab_pin.sym} 1480 290 0 1 {name=l86 lab=zn}
C {lab_pin.sym} 1480 230 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1480 260 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 1860 260 0 0 {name=l89 lab=outp}
C {lab_pin.sym} 1900 290 0 1 {name=l90 lab=outn}
C {lab_pin.sym} 1900 230 0 1 {name=l91 lab=zn}
C {lab_pin.sym} 1900 260 0 1 {name=l92 lab=vdd}
