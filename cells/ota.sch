v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -160 0 0 {name=p3 lab=inp}
C {ipin.sym} 0 -140 0 0 {name=p4 lab=inn}
C {opin.sym} 0 -120 0 0 {name=p5 lab=outp}
C {opin.sym} 0 -100 0 0 {name=p6 lab=outn}
C {ipin.sym} 0 -80 0 0 {name=p7 lab=vcm}
C {ipin.sym} 0 -60 0 0 {name=p8 lab=nbias}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 120 0 0 {name=M1 W=256 L=0.5 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 120 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 220 90 0 1 {name=l2 lab=outn}
C {lab_pin.sym} 220 150 0 1 {name=l3 lab=s1}
C {lab_pin.sym} 220 120 0 1 {name=l4 lab=vss}
T {input pair, lvt and W=256 so s1 and s2 sit high enough for the tail below the degeneration drop at the larger ss_cold tail current} 260 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 120 0 0 {name=M2 W=256 L=0.5 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 600 120 0 0 {name=l5 lab=inn}
C {lab_pin.sym} 640 90 0 1 {name=l6 lab=outp}
C {lab_pin.sym} 640 150 0 1 {name=l7 lab=s2}
C {lab_pin.sym} 640 120 0 1 {name=l8 lab=vss}
T {matches M1} 680 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 340 0 0 {name=M3 W=4 L=1 nf=1 mult=19 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 340 0 0 {name=l9 lab=nbias}
C {lab_pin.sym} 220 310 0 1 {name=l10 lab=sm}
C {lab_pin.sym} 220 370 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 220 340 0 1 {name=l12 lab=vss}
T {tail half on sm, so its noise splits evenly into both sides and stays common mode, 19 units for the 0.25 V linear range} 260 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 340 0 0 {name=M4 W=4 L=1 nf=1 mult=19 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 600 340 0 0 {name=l13 lab=nbias}
C {lab_pin.sym} 640 310 0 1 {name=l14 lab=sm}
C {lab_pin.sym} 640 370 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 640 340 0 1 {name=l16 lab=vss}
T {tail half, matches M3} 680 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 340 0 0 {name=M5 W=48 L=8 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 340 0 0 {name=l17 lab=pb}
C {lab_pin.sym} 1060 370 0 1 {name=l18 lab=outn}
C {lab_pin.sym} 1060 310 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1060 340 0 1 {name=l20 lab=vdd}
T {trim load on pb, carries only the 1 to 8 units that M20 and M9 leave, so windup can remove no more than the fast path holds in reserve} 1100 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 340 0 0 {name=M6 W=48 L=8 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1440 340 0 0 {name=l21 lab=pb}
C {lab_pin.sym} 1480 370 0 1 {name=l22 lab=outp}
C {lab_pin.sym} 1480 310 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1480 340 0 1 {name=l24 lab=vdd}
T {trim load, matches M5} 1520 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 560 0 0 {name=M9 W=36 L=1.5 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 600 560 0 0 {name=l25 lab=pc}
C {lab_pin.sym} 640 590 0 1 {name=l26 lab=outn}
C {lab_pin.sym} 640 530 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 640 560 0 1 {name=l28 lab=vdd}
T {fast cmfb load, 6 x M15, lvt so pc sits near 0.8 V at ss_cold and the cmfb pair stays saturated at full steer} 680 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 560 0 0 {name=M10 W=36 L=1.5 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 560 0 0 {name=l29 lab=pc}
C {lab_pin.sym} 1060 590 0 1 {name=l30 lab=outp}
C {lab_pin.sym} 1060 530 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1060 560 0 1 {name=l32 lab=vdd}
T {fast cmfb load, matches M9} 1100 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 780 0 0 {name=M11 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1440 780 0 0 {name=l33 lab=cms}
C {lab_pin.sym} 1480 750 0 1 {name=l34 lab=dc}
C {lab_pin.sym} 1480 810 0 1 {name=l35 lab=sc}
C {lab_pin.sym} 1480 780 0 1 {name=l36 lab=vss}
T {cmfb pair, sense side} 1520 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1000 0 0 {name=M12 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 1000 0 0 {name=l37 lab=vr}
C {lab_pin.sym} 220 970 0 1 {name=l38 lab=pc}
C {lab_pin.sym} 220 1030 0 1 {name=l39 lab=sc}
C {lab_pin.sym} 220 1000 0 1 {name=l40 lab=vss}
T {cmfb pair, reference side} 260 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1000 0 0 {name=M13 W=4 L=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1440 1000 0 0 {name=l41 lab=nbias}
C {lab_pin.sym} 1480 970 0 1 {name=l42 lab=sc}
C {lab_pin.sym} 1480 1030 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1480 1000 0 1 {name=l44 lab=vss}
T {cmfb tail, 2 units} 1520 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1220 0 0 {name=M14 W=6 L=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 1220 0 0 {name=l45 lab=dc}
C {lab_pin.sym} 220 1250 0 1 {name=l46 lab=dc}
C {lab_pin.sym} 220 1190 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 220 1220 0 1 {name=l48 lab=vdd}
T {balances the drain of M11, lvt like M15} 260 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 1220 0 0 {name=M15 W=6 L=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 600 1220 0 0 {name=l49 lab=pc}
C {lab_pin.sym} 640 1250 0 1 {name=l50 lab=pc}
C {lab_pin.sym} 640 1190 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 640 1220 0 1 {name=l52 lab=vdd}
T {cmfb mirror input, lvt for headroom at 1.7 V and -40 C} 680 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1220 0 0 {name=M16 W=8 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 1220 0 0 {name=l53 lab=cms}
C {lab_pin.sym} 1060 1190 0 1 {name=l54 lab=dn}
C {lab_pin.sym} 1060 1250 0 1 {name=l55 lab=t1}
C {lab_pin.sym} 1060 1220 0 1 {name=l56 lab=vss}
T {slow pair, sense side, wide for source headroom} 1100 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 1220 0 0 {name=M17 W=8 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1440 1220 0 0 {name=l57 lab=vr}
C {lab_pin.sym} 1480 1190 0 1 {name=l58 lab=pb}
C {lab_pin.sym} 1480 1250 0 1 {name=l59 lab=t2}
C {lab_pin.sym} 1480 1220 0 1 {name=l60 lab=vss}
T {slow pair, reference side} 1520 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1440 0 0 {name=M7 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 1440 0 0 {name=l61 lab=nbias}
C {lab_pin.sym} 1060 1410 0 1 {name=l62 lab=tm}
C {lab_pin.sym} 1060 1470 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1060 1440 0 1 {name=l64 lab=vss}
T {slow pair tail, one unit shared through R6 and R7} 1100 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1660 0 0 {name=M18 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 1660 0 0 {name=l65 lab=dn}
C {lab_pin.sym} 220 1690 0 1 {name=l66 lab=dn}
C {lab_pin.sym} 220 1630 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 220 1660 0 1 {name=l68 lab=vdd}
T {slow pair mirror input} 260 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 1660 0 0 {name=M19 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 600 1660 0 0 {name=l69 lab=dn}
C {lab_pin.sym} 640 1690 0 1 {name=l70 lab=pb}
C {lab_pin.sym} 640 1630 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 640 1660 0 1 {name=l72 lab=vdd}
T {slow pair mirror output, integrates on pb} 680 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1880 0 0 {name=M20 W=80 L=8 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 1880 0 0 {name=l73 lab=pf}
C {lab_pin.sym} 220 1910 0 1 {name=l74 lab=outn}
C {lab_pin.sym} 220 1850 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 220 1880 0 1 {name=l76 lab=vdd}
T {fixed load, 10 units mirrored from M22 outside any loop, so most of the load current cannot wind up, long for low gds} 260 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 1880 0 0 {name=M21 W=80 L=8 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 600 1880 0 0 {name=l77 lab=pf}
C {lab_pin.sym} 640 1910 0 1 {name=l78 lab=outp}
C {lab_pin.sym} 640 1850 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 640 1880 0 1 {name=l80 lab=vdd}
T {fixed load, matches M20} 680 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 1880 0 0 {name=M22 W=8 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 1880 0 0 {name=l81 lab=pf}
C {lab_pin.sym} 1060 1910 0 1 {name=l82 lab=pf}
C {lab_pin.sym} 1060 1850 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1060 1880 0 1 {name=l84 lab=vdd}
T {fixed load reference, one tenth of M20} 1100 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1880 0 0 {name=M23 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1440 1880 0 0 {name=l85 lab=nbias}
C {lab_pin.sym} 1480 1850 0 1 {name=l86 lab=pr}
C {lab_pin.sym} 1480 1910 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1480 1880 0 1 {name=l88 lab=vss}
T {one unit for M22} 1520 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 120 0 0 {name=R1 W=2 L=3.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 90 0 0 {name=l89 lab=s1}
C {lab_pin.sym} 1040 150 0 0 {name=l90 lab=sm}
C {lab_pin.sym} 1020 120 0 0 {name=l91 lab=vss}
T {degeneration half, sets G with M1} 1100 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1460 120 0 0 {name=R2 W=2 L=3.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1460 90 0 0 {name=l92 lab=s2}
C {lab_pin.sym} 1460 150 0 0 {name=l93 lab=sm}
C {lab_pin.sym} 1440 120 0 0 {name=l94 lab=vss}
T {degeneration half} 1520 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1460 560 0 0 {name=R3 W=0.35 L=700 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1460 530 0 0 {name=l95 lab=outp}
C {lab_pin.sym} 1460 590 0 0 {name=l96 lab=cms}
C {lab_pin.sym} 1440 560 0 0 {name=l97 lab=vss}
T {common-mode sense and part of the node loss, sized together with the lvt fast loads for code-0 q near 14, narrow to keep its capacitance off the node} 1520 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 780 0 0 {name=R4 W=0.35 L=700 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 750 0 0 {name=l98 lab=outn}
C {lab_pin.sym} 200 810 0 0 {name=l99 lab=cms}
C {lab_pin.sym} 180 780 0 0 {name=l100 lab=vss}
T {common-mode sense, matches R3} 260 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 1000 0 0 {name=R5 W=0.5 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 620 970 0 0 {name=l101 lab=vcm}
C {lab_pin.sym} 620 1030 0 0 {name=l102 lab=vr}
C {lab_pin.sym} 600 1000 0 0 {name=l103 lab=vss}
T {vcm filter, keeps supply ripple on vcm out of the node} 680 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1440 0 0 {name=R6 W=0.5 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1410 0 0 {name=l104 lab=t1}
C {lab_pin.sym} 200 1470 0 0 {name=l105 lab=tm}
C {lab_pin.sym} 180 1440 0 0 {name=l106 lab=vss}
T {slow pair degeneration, short so M7 keeps about 0.19 V at ss_cold} 260 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 1440 0 0 {name=R7 W=0.5 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 620 1410 0 0 {name=l107 lab=t2}
C {lab_pin.sym} 620 1470 0 0 {name=l108 lab=tm}
C {lab_pin.sym} 600 1440 0 0 {name=l109 lab=vss}
T {matches R6} 680 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1460 1660 0 0 {name=R8 W=0.35 L=45 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1460 1630 0 0 {name=l110 lab=pf}
C {lab_pin.sym} 1460 1690 0 0 {name=l111 lab=pr}
C {lab_pin.sym} 1440 1660 0 0 {name=l112 lab=vss}
T {drops about 0.45 V so M23 sees the same drain voltage as the tails and its unit current tracks theirs} 1520 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 560 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 530 0 0 {name=l113 lab=pb}
C {lab_pin.sym} 200 590 0 0 {name=l114 lab=vdd}
T {holds pb to vdd at high frequency} 260 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 780 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 620 750 0 0 {name=l115 lab=outp}
C {lab_pin.sym} 620 810 0 0 {name=l116 lab=cms}
T {sense bypass against the gate pole} 680 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 780 0 0 {name=C3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 750 0 0 {name=l117 lab=outn}
C {lab_pin.sym} 1040 810 0 0 {name=l118 lab=cms}
T {sense bypass, matches C2} 1100 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1000 0 0 {name=C4 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 970 0 0 {name=l119 lab=vr}
C {lab_pin.sym} 1040 1030 0 0 {name=l120 lab=vss}
T {vcm filter, pole near 0.7 MHz} 1100 1040 0 0 0.2 0.2 {}
