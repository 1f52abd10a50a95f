v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {opin.sym} -400 -360 0 0 {name=p3 lab=vcm}
C {opin.sym} -400 -340 0 0 {name=p4 lab=nbias}
C {opin.sym} -400 -320 0 0 {name=p5 lab=dbias}
T {constant-gm core and start-up} -40 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1
W=4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=pgate}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=ngate}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {core mirror, lvt for headroom at 1.7 V} 70 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=M2
W=4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -20 200 0 0 {name=l5 lab=pgate}
C {lab_pin.sym} 20 230 0 1 {name=l6 lab=pgate}
C {lab_pin.sym} 20 170 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vdd}
T {core mirror diode} 70 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M3
W=2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -20 400 0 0 {name=l9 lab=ngate}
C {lab_pin.sym} 20 370 0 1 {name=l10 lab=ngate}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=vss}
T {half unit at 5 uA, same density as nbias} 70 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M4
W=2
L=1
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -20 600 0 0 {name=l13 lab=ngate}
C {lab_pin.sym} 20 570 0 1 {name=l14 lab=pgate}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=degen}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=vss}
T {four times M3 for the gm loop} 70 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 800 0 0 {name=Rcore
W=1
L=46
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 770 0 1 {name=l17 lab=degen}
C {lab_pin.sym} 0 830 0 1 {name=l18 lab=vss}
C {lab_pin.sym} -20 800 0 0 {name=l19 lab=vss}
T {15k, sets 5 uA at tt} 50 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M5
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -20 1000 0 0 {name=l20 lab=start}
C {lab_pin.sym} 20 1030 0 1 {name=l21 lab=ngate}
C {lab_pin.sym} 20 970 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 20 1000 0 1 {name=l23 lab=vdd}
T {kicks the core while start is low} 70 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=M6
W=4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -20 1200 0 0 {name=l24 lab=pgate}
C {lab_pin.sym} 20 1230 0 1 {name=l25 lab=start}
C {lab_pin.sym} 20 1170 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 20 1200 0 1 {name=l27 lab=vdd}
T {core copy raises start once running} 70 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=M7
W=1
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -20 1400 0 0 {name=l28 lab=div3}
C {lab_pin.sym} 20 1370 0 1 {name=l29 lab=start}
C {lab_pin.sym} 20 1430 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 20 1400 0 1 {name=l31 lab=vss}
T {weak pull-down, under 1 uA} 70 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1400 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 1370 0 1 {name=l32 lab=start}
C {lab_pin.sym} 400 1430 0 1 {name=l33 lab=vss}
T {holds start low on a fast ramp} 450 1370 0 0 0.2 0.2 {}
T {nbias and precharge timer} 660 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 0 0 0 {name=M8
W=3.6
L=2
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 680 0 0 0 {name=l34 lab=drive}
C {lab_pin.sym} 720 30 0 1 {name=l35 lab=nref}
C {lab_pin.sym} 720 -30 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 720 0 0 1 {name=l37 lab=vdd}
T {five narrowed copies of the dac pass device, 10 uA at tt, so every nbias tail follows the dac current over the corners} 770 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=M9
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 680 200 0 0 {name=l38 lab=nref}
C {lab_pin.sym} 720 170 0 1 {name=l39 lab=nref}
C {lab_pin.sym} 720 230 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 720 200 0 1 {name=l41 lab=vss}
T {unit device, 10 uA at tt} 770 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 600 0 0 {name=M10
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 680 600 0 0 {name=l42 lab=pgate}
C {lab_pin.sym} 720 630 0 1 {name=l43 lab=charged}
C {lab_pin.sym} 720 570 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 720 600 0 1 {name=l45 lab=vdd}
T {about 0.7 uA into C2, holds the precharge switches on for 2 to 3.5 us} 770 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 800 0 0 {name=M11
W=1
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 680 800 0 0 {name=l46 lab=div1}
C {lab_pin.sym} 720 770 0 1 {name=l47 lab=charged}
C {lab_pin.sym} 720 830 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 720 800 0 1 {name=l49 lab=vss}
T {leakage-level pull-down} 770 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 800 0 0 {name=C2 model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 770 0 1 {name=l50 lab=charged}
C {lab_pin.sym} 1100 830 0 1 {name=l51 lab=vss}
T {precharge timing, 2 pF} 1150 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1000 0 0 {name=M12
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 680 1000 0 0 {name=l52 lab=charged}
C {lab_pin.sym} 720 1030 0 1 {name=l53 lab=charging}
C {lab_pin.sym} 720 970 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 720 1000 0 1 {name=l55 lab=vdd}
T {small inverter for the nmos switch} 770 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 1200 0 0 {name=M13
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 680 1200 0 0 {name=l56 lab=charged}
C {lab_pin.sym} 720 1170 0 1 {name=l57 lab=charging}
C {lab_pin.sym} 720 1230 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 720 1200 0 1 {name=l59 lab=vss}
T {small inverter for the nmos switch} 770 1170 0 0 0.2 0.2 {}
T {divider, reference filter and vcm} 1360 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 0 0 0 {name=R1
W=1
L=91
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 -30 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 1400 30 0 1 {name=l61 lab=div5}
C {lab_pin.sym} 1380 0 0 0 {name=l62 lab=vss}
T {six 30k units, 10 uA, the third split for the vcm tap} 1450 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 200 0 0 {name=R2
W=1
L=91
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 170 0 1 {name=l63 lab=div5}
C {lab_pin.sym} 1400 230 0 1 {name=l64 lab=div4}
C {lab_pin.sym} 1380 200 0 0 {name=l65 lab=vss}
T {unit} 1450 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 400 0 0 {name=R3
W=1
L=68
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 370 0 1 {name=l66 lab=div4}
C {lab_pin.sym} 1400 430 0 1 {name=l67 lab=tap}
C {lab_pin.sym} 1380 400 0 0 {name=l68 lab=vss}
T {three quarters of a unit} 1450 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 1200 0 0 {name=R9
W=1
L=23
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 1170 0 1 {name=l178 lab=tap}
C {lab_pin.sym} 1400 1230 0 1 {name=l179 lab=div3}
C {lab_pin.sym} 1380 1200 0 0 {name=l180 lab=vss}
T {quarter unit, so tap and vcm sit at 0.54 vdd, which gives the ota tails 70 mV more at ss_cold} 1450 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 600 0 0 {name=R4
W=1
L=91
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 570 0 1 {name=l69 lab=div3}
C {lab_pin.sym} 1400 630 0 1 {name=l70 lab=div2}
C {lab_pin.sym} 1380 600 0 0 {name=l71 lab=vss}
T {unit} 1450 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 800 0 0 {name=R5
W=1
L=91
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 770 0 1 {name=l72 lab=div2}
C {lab_pin.sym} 1400 830 0 1 {name=l73 lab=div1}
C {lab_pin.sym} 1380 800 0 0 {name=l74 lab=vss}
T {unit} 1450 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 1000 0 0 {name=R6
W=1
L=91
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 970 0 1 {name=l75 lab=div1}
C {lab_pin.sym} 1400 1030 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 1380 1000 0 0 {name=l77 lab=vss}
T {unit} 1450 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 0 0 0 {name=Rfilter
W=0.35
L=1200
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 -30 0 1 {name=l78 lab=ngate}
C {lab_pin.sym} 1800 30 0 1 {name=l79 lab=ref}
C {lab_pin.sym} 1780 0 0 0 {name=l80 lab=vss}
T {1.2M with C3, 66 kHz corner, filters the core diode's vgs into ref} 1850 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 200 0 0 {name=C3 model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 170 0 1 {name=l81 lab=ref}
C {lab_pin.sym} 1800 230 0 1 {name=l82 lab=vss}
T {reference filter, 2 pF} 1850 170 0 0 0.2 0.2 {}
T {the 66 kHz filter alone needs 3.5 us to reach 90%, so M14 and M15 bypass Rfilter until C2 has charged, and M24 to M27 bypass the other filters} 1360 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 400 0 0 {name=M14
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1780 400 0 0 {name=l83 lab=charging}
C {lab_pin.sym} 1820 370 0 1 {name=l84 lab=ref}
C {lab_pin.sym} 1820 430 0 1 {name=l85 lab=ngate}
C {lab_pin.sym} 1820 400 0 1 {name=l86 lab=vss}
T {precharge switch, conducts while ref is low} 1870 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 600 0 0 {name=M15
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1780 600 0 0 {name=l87 lab=charged}
C {lab_pin.sym} 1820 630 0 1 {name=l88 lab=ref}
C {lab_pin.sym} 1820 570 0 1 {name=l89 lab=ngate}
C {lab_pin.sym} 1820 600 0 1 {name=l90 lab=vdd}
T {precharge switch, as M14 with the other polarity} 1870 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 800 0 0 {name=R7
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 770 0 1 {name=l91 lab=tap}
C {lab_pin.sym} 1800 830 0 1 {name=l92 lab=vcm}
C {lab_pin.sym} 1780 800 0 0 {name=l93 lab=vss}
T {100k with C4, 0.7 MHz corner} 1850 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1000 0 0 {name=C4 model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 970 0 1 {name=l94 lab=vcm}
C {lab_pin.sym} 1800 1030 0 1 {name=l95 lab=vss}
T {vcm filter, 2 pF} 1850 970 0 0 0.2 0.2 {}
C {capa.sym} 1800 1200 0 0 {name=CW1 m=1 value=200f footprint=1206 device=capacitor}
C {lab_pin.sym} 1800 1170 0 1 {name=l96 lab=vcm}
C {lab_pin.sym} 1800 1230 0 1 {name=l97 lab=vss}
T {wire estimate} 1850 1170 0 0 0.2 0.2 {}
T {dac reference, the core diode's vgs forced across Rdac} 2060 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 0 0 0 {name=M16
W=4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2080 0 0 0 {name=l98 lab=mirror}
C {lab_pin.sym} 2120 30 0 1 {name=l99 lab=mirror}
C {lab_pin.sym} 2120 -30 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} 2120 0 0 1 {name=l101 lab=vdd}
T {load, same density as M21} 2170 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 200 0 0 {name=M17
W=4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2080 200 0 0 {name=l102 lab=mirror}
C {lab_pin.sym} 2120 230 0 1 {name=l103 lab=drive}
C {lab_pin.sym} 2120 170 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} 2120 200 0 1 {name=l105 lab=vdd}
T {load, same density as M21} 2170 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 400 0 0 {name=M18
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2080 400 0 0 {name=l106 lab=sense}
C {lab_pin.sym} 2120 370 0 1 {name=l107 lab=mirror}
C {lab_pin.sym} 2120 430 0 1 {name=l108 lab=tail}
C {lab_pin.sym} 2120 400 0 1 {name=l109 lab=vss}
T {lvt pair, 0.71 to 0.75 V input over the corners} 2170 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 600 0 0 {name=M19
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2080 600 0 0 {name=l110 lab=ref}
C {lab_pin.sym} 2120 570 0 1 {name=l111 lab=drive}
C {lab_pin.sym} 2120 630 0 1 {name=l112 lab=tail}
C {lab_pin.sym} 2120 600 0 1 {name=l113 lab=vss}
T {lvt pair, 0.71 to 0.75 V input over the corners} 2170 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 800 0 0 {name=M20
W=2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2080 800 0 0 {name=l114 lab=ngate}
C {lab_pin.sym} 2120 770 0 1 {name=l115 lab=tail}
C {lab_pin.sym} 2120 830 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 2120 800 0 1 {name=l117 lab=vss}
T {tail, copy of the core, 5 uA} 2170 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 1000 0 0 {name=Rzero
W=1
L=120
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2100 970 0 1 {name=l118 lab=drive}
C {lab_pin.sym} 2100 1030 0 1 {name=l119 lab=comp}
C {lab_pin.sym} 2080 1000 0 0 {name=l120 lab=vss}
T {40k, moves the miller zero left} 2150 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1200 0 0 {name=C5 model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 1170 0 1 {name=l121 lab=comp}
C {lab_pin.sym} 2100 1230 0 1 {name=l122 lab=forced}
T {miller capacitor, 2 pF} 2150 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 1400 0 0 {name=Rloop
W=1
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2100 1370 0 1 {name=l123 lab=forced}
C {lab_pin.sym} 2100 1430 0 1 {name=l124 lab=sense}
C {lab_pin.sym} 2080 1400 0 0 {name=l125 lab=vss}
T {10k loop-break point for the stability bench} 2150 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 0 0 0 {name=M21
W=4
L=2
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2780 0 0 0 {name=l126 lab=drive}
C {lab_pin.sym} 2820 30 0 1 {name=l127 lab=forced}
C {lab_pin.sym} 2820 -30 0 1 {name=l128 lab=vdd}
C {lab_pin.sym} 2820 0 0 1 {name=l129 lab=vdd}
T {pass device, 4.44 uA at tt} 2870 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 200 0 0 {name=Rdac1
W=1
L=124.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2800 170 0 1 {name=l130 lab=forced}
C {lab_pin.sym} 2800 230 0 1 {name=l131 lab=leg1}
C {lab_pin.sym} 2780 200 0 0 {name=l132 lab=vss}
T {four 41k units set Iu = 4.44 uA at tt, full scale 0.5 V within 0.4 dB over the corners} 2850 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 400 0 0 {name=Rdac2
W=1
L=124.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2800 370 0 1 {name=l133 lab=leg1}
C {lab_pin.sym} 2800 430 0 1 {name=l134 lab=leg2}
C {lab_pin.sym} 2780 400 0 0 {name=l135 lab=vss}
T {unit} 2850 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 600 0 0 {name=Rdac3
W=1
L=124.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2800 570 0 1 {name=l136 lab=leg2}
C {lab_pin.sym} 2800 630 0 1 {name=l137 lab=leg3}
C {lab_pin.sym} 2780 600 0 0 {name=l138 lab=vss}
T {unit} 2850 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 800 0 0 {name=Rdac4
W=1
L=124.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2800 770 0 1 {name=l139 lab=leg3}
C {lab_pin.sym} 2800 830 0 1 {name=l140 lab=vss}
C {lab_pin.sym} 2780 800 0 0 {name=l141 lab=vss}
T {unit} 2850 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 0 0 0 {name=M22
W=4
L=2
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3180 0 0 0 {name=l142 lab=drive}
C {lab_pin.sym} 3220 30 0 1 {name=l143 lab=dref}
C {lab_pin.sym} 3220 -30 0 1 {name=l144 lab=vdd}
C {lab_pin.sym} 3220 0 0 1 {name=l145 lab=vdd}
T {eight copies of M21, 34 uA, so dref charges the dac units filter capacitors fast and the degenerated diode settles them within about 0.4 us} 3270 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 200 0 0 {name=M23
W=4.25
L=1
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3180 200 0 0 {name=l146 lab=dref}
C {lab_pin.sym} 3220 170 0 1 {name=l147 lab=dref}
C {lab_pin.sym} 3220 230 0 1 {name=l148 lab=dstack}
C {lab_pin.sym} 3220 200 0 1 {name=l149 lab=vss}
T {sixteen copies of the dac half tail, stack top} 3270 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 400 0 0 {name=C6 model=cap_mim_m3_1 W=44 L=44 MF=1 spiceprefix=X}
C {lab_pin.sym} 3200 370 0 1 {name=l150 lab=dbias}
C {lab_pin.sym} 3200 430 0 1 {name=l151 lab=vss}
T {dbias decoupling, 4 pF, with Rdf and the dac units own filter capacitors a 400 kHz low-pass} 3250 370 0 0 0.2 0.2 {}
C {capa.sym} 3200 600 0 0 {name=CW2 m=1 value=200f footprint=1206 device=capacitor}
C {lab_pin.sym} 3200 570 0 1 {name=l152 lab=nbias}
C {lab_pin.sym} 3200 630 0 1 {name=l153 lab=vss}
T {wire estimate} 3250 570 0 0 0.2 0.2 {}
C {capa.sym} 3200 800 0 0 {name=CW3 m=1 value=200f footprint=1206 device=capacitor}
C {lab_pin.sym} 3200 770 0 1 {name=l154 lab=dbias}
C {lab_pin.sym} 3200 830 0 1 {name=l155 lab=vss}
T {wire estimate} 3250 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3600 200 0 0 {name=Rdf W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3600 170 0 1 {name=l156 lab=dref}
C {lab_pin.sym} 3600 230 0 1 {name=l157 lab=dbias}
C {lab_pin.sym} 3580 200 0 0 {name=l158 lab=vss}
T {dbias filter, about 9k, the 41 pF of the dac units own filters make the pole, and 100k held them uncharged for 10 us} 3650 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3600 600 0 0 {name=Rnf W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3600 570 0 1 {name=l159 lab=nref}
C {lab_pin.sym} 3600 630 0 1 {name=l160 lab=nbias}
C {lab_pin.sym} 3580 600 0 0 {name=l161 lab=vss}
T {nbias filter, about 100k, with Cnf} 3650 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 800 0 0 {name=Cnf model=cap_mim_m3_1 W=44 L=44 MF=1 spiceprefix=X}
C {lab_pin.sym} 3600 770 0 1 {name=l162 lab=nbias}
C {lab_pin.sym} 3600 830 0 1 {name=l163 lab=vss}
T {nbias decoupling, 4 pF} 3650 770 0 0 0.2 0.2 {}
T {consumer precharge} 4260 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4300 0 0 0 {name=M24
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 4280 0 0 0 {name=l164 lab=charging}
C {lab_pin.sym} 4320 -30 0 1 {name=l165 lab=dbias}
C {lab_pin.sym} 4320 30 0 1 {name=l166 lab=dref}
C {lab_pin.sym} 4320 0 0 1 {name=l167 lab=vss}
T {bypasses Rdf while charging, so the dac tails' gates charge from the dref diode} 4370 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4300 200 0 0 {name=M25
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 4280 200 0 0 {name=l168 lab=charging}
C {lab_pin.sym} 4320 170 0 1 {name=l169 lab=nbias}
C {lab_pin.sym} 4320 230 0 1 {name=l170 lab=nref}
C {lab_pin.sym} 4320 200 0 1 {name=l171 lab=vss}
T {bypasses Rnf while charging, so the 205 unit gates charge from the nref diode} 4370 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4300 400 0 0 {name=M26
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 4280 400 0 0 {name=l172 lab=charging}
C {lab_pin.sym} 4320 370 0 1 {name=l173 lab=vcm}
C {lab_pin.sym} 4320 430 0 1 {name=l174 lab=tap}
C {lab_pin.sym} 4320 400 0 1 {name=l175 lab=vss}
T {bypasses R7 while charging, so the ota common modes start near vcm} 4370 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4300 600 0 0 {name=M27
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 4280 600 0 0 {name=l176 lab=charged}
C {lab_pin.sym} 4320 570 0 1 {name=l177 lab=tap}
C {lab_pin.sym} 4320 630 0 1 {name=l178 lab=vcm}
C {lab_pin.sym} 4320 600 0 1 {name=l179 lab=vdd}
T {with M26, passes vcm near the tap voltage at ss_cold} 4370 570 0 0 0.2 0.2 {}
T {the switches are off in operation with their gates at vss or near vdd, so the filters keep their supply rejection} 4260 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4300 1000 0 0 {name=M28
W=2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 4280 1000 0 0 {name=l200 lab=charged}
C {lab_pin.sym} 4320 970 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 4320 1030 0 1 {name=l202 lab=dref}
C {lab_pin.sym} 4320 1000 0 1 {name=l203 lab=vdd}
T {adds about 15 uA into dref while the timer runs, because the 4 uA reference alone took 7 us to charge the dac units filter capacitors} 4370 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1000 0 0 {name=M29
W=4.25
L=1
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3180 1000 0 0 {name=l204 lab=dref}
C {lab_pin.sym} 3220 970 0 1 {name=l205 lab=dstack}
C {lab_pin.sym} 3220 1030 0 1 {name=l206 lab=dsrc}
C {lab_pin.sym} 3220 1000 0 1 {name=l207 lab=vss}
T {stack bottom, as the dac half tail} 3270 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3200 1200 0 0 {name=Rdeg W=0.35 L=120 model=res_high_po spiceprefix=X mult=16}
C {lab_pin.sym} 3200 1170 0 1 {name=l208 lab=dsrc}
C {lab_pin.sym} 3200 1230 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 3180 1200 0 0 {name=l210 lab=vss}
T {sixteen copies of the half tail degeneration, so dbias carries its 0.26 V drop} 3250 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4300 1200 0 0 {name=M30
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 4280 1200 0 0 {name=l211 lab=chargingb}
C {lab_pin.sym} 4320 1170 0 1 {name=l212 lab=dref}
C {lab_pin.sym} 4320 1230 0 1 {name=l213 lab=dbias}
C {lab_pin.sym} 4320 1200 0 1 {name=l214 lab=vdd}
T {with M24, passes dbias at 1 V, where the nmos alone barely conducts at ss_cold, so its gate needs a full low} 4370 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4300 1400 0 0 {name=M31
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 4280 1400 0 0 {name=l215 lab=charging}
C {lab_pin.sym} 4320 1370 0 1 {name=l216 lab=vdd}
C {lab_pin.sym} 4320 1430 0 1 {name=l217 lab=chargingb}
C {lab_pin.sym} 4320 1400 0 1 {name=l218 lab=vdd}
T {small inverter, a clean low for M30 while charging} 4370 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4300 1600 0 0 {name=M32
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 4280 1600 0 0 {name=l219 lab=charging}
C {lab_pin.sym} 4320 1570 0 1 {name=l220 lab=chargingb}
C {lab_pin.sym} 4320 1630 0 1 {name=l221 lab=vss}
C {lab_pin.sym} 4320 1600 0 1 {name=l222 lab=vss}
T {small inverter} 4370 1570 0 0 0.2 0.2 {}
