v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -560 0 0 {name=p3 lab=clkin}
C {opin.sym} 0 -540 0 0 {name=p4 lab=clk}
C {opin.sym} 0 -520 0 0 {name=p5 lab=clkb}
C {opin.sym} 0 -500 0 0 {name=p6 lab=clkc}
C {sky130_fd_pr/nfet_01v8.sym} 200 -400 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {input, small load on the 50 ohm source} 260 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -400 0 0 {name=M2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {twice the nmos for equal edges} 680 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -400 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {clk branch, same delay as the pass gate} 1100 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -400 0 0 {name=M4 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {twice the nmos for equal edges} 1520 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 -400 0 0 {name=M5 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pass gate, matches the inverter of the clk branch} 1940 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -400 0 0 {name=M6 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pass gate, matches the inverter of the clk branch} 2360 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -180 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {clkb branch, fanout about 5 into the driver} 260 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -180 0 0 {name=M8 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {twice the nmos for equal edges} 680 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -180 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {clk branch, fanout about 5 into the driver} 1100 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -180 0 0 {name=M10 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {twice the nmos for equal edges} 1520 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 -180 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {weak cross pair, aligns the two branches} 1940 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -180 0 0 {name=M12 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {twice the nmos for equal edges} 2360 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 40 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {weak cross pair, aligns the two branches} 260 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 40 0 0 {name=M14 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {twice the nmos for equal edges} 680 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 40 0 0 {name=M15 W=3.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {driver, 31 dac enables, two latches and wire} 1100 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 40 0 0 {name=M16 W=14 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {wide so that clkb rises as clk falls} 1520 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 40 0 0 {name=M17 W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {driver, 10 dac enables, two latches and wire} 1940 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 40 0 0 {name=M18 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {sized with the nmos for a 50 percent duty cycle} 2360 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 260 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {replica of the clk driver, scaled down} 260 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 260 0 0 {name=M20 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {twice the nmos for equal edges} 680 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 260 0 0 {name=M21 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {dummy load, minimum, trims the loop delay to 10 ns} 1100 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 260 0 0 {name=M22 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {dummy load, minimum, trims the loop delay to 10 ns} 1520 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 260 0 0 {name=M23 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {replica of the dac nand} 1940 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 260 0 0 {name=M24 W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {replica of the dac nand, l=0.35 as there} 2360 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 480 0 0 {name=M25 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {replica of the dac nand} 260 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 480 0 0 {name=M26 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {replica of the dac nand, input held on} 680 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=M27 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {replica of the dac inverter} 260 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 700 0 0 {name=M28 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {replica of the dac inverter} 680 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 700 0 0 {name=M29 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {replica of the dac latch, weak pull-down} 1100 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 700 0 0 {name=M30 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {replica of the dac latch} 1520 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 700 0 0 {name=M31 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {replica of the dac latch, the switch turning on} 1940 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 700 0 0 {name=M32 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {replica of the dac latch} 2360 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 920 0 0 {name=M33 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {replica of the dac latch, weak pull-down} 260 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 920 0 0 {name=M34 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {replica of the dac latch} 680 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 920 0 0 {name=M35 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {replica of the dac latch} 1100 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 920 0 0 {name=M36 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {replica of the dac latch} 1520 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 920 0 0 {name=M37 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {replica of a dac switch gate} 1940 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 920 0 0 {name=M38 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {replica of a dummy switch gate} 2360 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1140 0 0 {name=M39 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {replica of a dac switch gate} 260 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 1140 0 0 {name=M40 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {replica of a dummy switch gate} 680 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1140 0 0 {name=M41 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {buffer, minimum load on the replica latch} 1100 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1140 0 0 {name=M42 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {twice the nmos for equal edges} 1520 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1140 0 0 {name=M43 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {comparator clock, twice minimum for a sharp edge, its delay is part of the replica} 1940 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1140 0 0 {name=M44 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {twice the nmos for equal edges} 2360 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1360 0 0 {name=R1 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
T {100k as a dac unit's rail, so the replica latch sees the same drop} 260 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 1360 0 0 {name=C1 model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
T {1.35 pF as a dac unit's rail capacitor} 680 1400 0 0 0.2 0.2 {}
C {capa.sym} 1040 1360 0 0 {name=cw1 m=1 value=40f footprint=1206 device="wire estimate"}
T {wire estimate} 1100 1400 0 0 0.2 0.2 {}
C {capa.sym} 1460 1360 0 0 {name=cw2 m=1 value=40f footprint=1206 device="wire estimate"}
T {wire estimate} 1520 1400 0 0 0.2 0.2 {}
C {capa.sym} 1880 1360 0 0 {name=cw3 m=1 value=10f footprint=1206 device="wire estimate"}
T {wire estimate} 1940 1400 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -400 0 0 {name=l1 lab=clkin}
C {lab_pin.sym} 220 -430 0 1 {name=l2 lab=u}
C {lab_pin.sym} 220 -370 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 -400 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 600 -400 0 0 {name=l5 lab=clkin}
C {lab_pin.sym} 640 -370 0 1 {name=l6 lab=u}
C {lab_pin.sym} 640 -430 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 640 -400 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 1020 -400 0 0 {name=l9 lab=u}
C {lab_pin.sym} 1060 -430 0 1 {name=l10 lab=w}
C {lab_pin.sym} 1060 -370 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1060 -400 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 1440 -400 0 0 {name=l13 lab=u}
C {lab_pin.sym} 1480 -370 0 1 {name=l14 lab=w}
C {lab_pin.sym} 1480 -430 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1480 -400 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 1860 -400 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1900 -430 0 1 {name=l18 lab=ud}
C {lab_pin.sym} 1900 -370 0 1 {name=l19 lab=u}
C {lab_pin.sym} 1900 -400 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 2280 -400 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 2320 -370 0 1 {name=l22 lab=ud}
C {lab_pin.sym} 2320 -430 0 1 {name=l23 lab=u}
C {lab_pin.sym} 2320 -400 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 180 -180 0 0 {name=l25 lab=ud}
C {lab_pin.sym} 220 -210 0 1 {name=l26 lab=pa}
C {lab_pin.sym} 220 -150 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 220 -180 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 600 -180 0 0 {name=l29 lab=ud}
C {lab_pin.sym} 640 -150 0 1 {name=l30 lab=pa}
C {lab_pin.sym} 640 -210 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 640 -180 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 1020 -180 0 0 {name=l33 lab=w}
C {lab_pin.sym} 1060 -210 0 1 {name=l34 lab=qa}
C {lab_pin.sym} 1060 -150 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1060 -180 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 1440 -180 0 0 {name=l37 lab=w}
C {lab_pin.sym} 1480 -150 0 1 {name=l38 lab=qa}
C {lab_pin.sym} 1480 -210 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1480 -180 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 1860 -180 0 0 {name=l41 lab=pa}
C {lab_pin.sym} 1900 -210 0 1 {name=l42 lab=qa}
C {lab_pin.sym} 1900 -150 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1900 -180 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 2280 -180 0 0 {name=l45 lab=pa}
C {lab_pin.sym} 2320 -150 0 1 {name=l46 lab=qa}
C {lab_pin.sym} 2320 -210 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 2320 -180 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 180 40 0 0 {name=l49 lab=qa}
C {lab_pin.sym} 220 10 0 1 {name=l50 lab=pa}
C {lab_pin.sym} 220 70 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 220 40 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 600 40 0 0 {name=l53 lab=qa}
C {lab_pin.sym} 640 70 0 1 {name=l54 lab=pa}
C {lab_pin.sym} 640 10 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 640 40 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 1020 40 0 0 {name=l57 lab=pa}
C {lab_pin.sym} 1060 10 0 1 {name=l58 lab=clkb}
C {lab_pin.sym} 1060 70 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1060 40 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 1440 40 0 0 {name=l61 lab=pa}
C {lab_pin.sym} 1480 70 0 1 {name=l62 lab=clkb}
C {lab_pin.sym} 1480 10 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1480 40 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 1860 40 0 0 {name=l65 lab=qa}
C {lab_pin.sym} 1900 10 0 1 {name=l66 lab=clk}
C {lab_pin.sym} 1900 70 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1900 40 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 2280 40 0 0 {name=l69 lab=qa}
C {lab_pin.sym} 2320 70 0 1 {name=l70 lab=clk}
C {lab_pin.sym} 2320 10 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 2320 40 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 180 260 0 0 {name=l73 lab=qa}
C {lab_pin.sym} 220 230 0 1 {name=l74 lab=rclk}
C {lab_pin.sym} 220 290 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 220 260 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 600 260 0 0 {name=l77 lab=qa}
C {lab_pin.sym} 640 290 0 1 {name=l78 lab=rclk}
C {lab_pin.sym} 640 230 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 640 260 0 1 {name=l80 lab=vdd}
C {lab_pin.sym} 1020 260 0 0 {name=l81 lab=rclk}
C {lab_pin.sym} 1060 230 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 1060 290 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1060 260 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 1440 260 0 0 {name=l85 lab=rclk}
C {lab_pin.sym} 1480 290 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 1480 230 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1480 260 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 1860 260 0 0 {name=l89 lab=rclk}
C {lab_pin.sym} 1900 230 0 1 {name=l90 lab=rsw}
C {lab_pin.sym} 1900 290 0 1 {name=l91 lab=rx}
C {lab_pin.sym} 1900 260 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 2280 260 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 2320 230 0 1 {name=l94 lab=rx}
C {lab_pin.sym} 2320 290 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2320 260 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 180 480 0 0 {name=l97 lab=rclk}
C {lab_pin.sym} 220 510 0 1 {name=l98 lab=rsw}
C {lab_pin.sym} 220 450 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 220 480 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} 600 480 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 640 510 0 1 {name=l102 lab=rsw}
C {lab_pin.sym} 640 450 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 640 480 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} 180 700 0 0 {name=l201 lab=rsw}
C {lab_pin.sym} 220 670 0 1 {name=l202 lab=ru}
C {lab_pin.sym} 220 730 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 220 700 0 1 {name=l204 lab=vss}
C {lab_pin.sym} 600 700 0 0 {name=l205 lab=rsw}
C {lab_pin.sym} 640 670 0 1 {name=l206 lab=vdd}
C {lab_pin.sym} 640 730 0 1 {name=l207 lab=ru}
C {lab_pin.sym} 640 700 0 1 {name=l208 lab=vdd}
C {lab_pin.sym} 1020 700 0 0 {name=l209 lab=rsw}
C {lab_pin.sym} 1060 670 0 1 {name=l210 lab=rp}
C {lab_pin.sym} 1060 730 0 1 {name=l211 lab=ry}
C {lab_pin.sym} 1060 700 0 1 {name=l212 lab=vss}
C {lab_pin.sym} 1440 700 0 0 {name=l213 lab=rn}
C {lab_pin.sym} 1480 670 0 1 {name=l214 lab=ry}
C {lab_pin.sym} 1480 730 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 1480 700 0 1 {name=l216 lab=vss}
C {lab_pin.sym} 1860 700 0 0 {name=l217 lab=rsw}
C {lab_pin.sym} 1900 670 0 1 {name=l218 lab=rrail}
C {lab_pin.sym} 1900 730 0 1 {name=l219 lab=rp}
C {lab_pin.sym} 1900 700 0 1 {name=l220 lab=rrail}
C {lab_pin.sym} 2280 700 0 0 {name=l221 lab=rn}
C {lab_pin.sym} 2320 670 0 1 {name=l222 lab=rrail}
C {lab_pin.sym} 2320 730 0 1 {name=l223 lab=rp}
C {lab_pin.sym} 2320 700 0 1 {name=l224 lab=rrail}
C {lab_pin.sym} 180 920 0 0 {name=l225 lab=ru}
C {lab_pin.sym} 220 890 0 1 {name=l226 lab=rn}
C {lab_pin.sym} 220 950 0 1 {name=l227 lab=rw}
C {lab_pin.sym} 220 920 0 1 {name=l228 lab=vss}
C {lab_pin.sym} 600 920 0 0 {name=l229 lab=rp}
C {lab_pin.sym} 640 890 0 1 {name=l230 lab=rw}
C {lab_pin.sym} 640 950 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 640 920 0 1 {name=l232 lab=vss}
C {lab_pin.sym} 1020 920 0 0 {name=l233 lab=ru}
C {lab_pin.sym} 1060 890 0 1 {name=l234 lab=rrail}
C {lab_pin.sym} 1060 950 0 1 {name=l235 lab=rn}
C {lab_pin.sym} 1060 920 0 1 {name=l236 lab=rrail}
C {lab_pin.sym} 1440 920 0 0 {name=l237 lab=rp}
C {lab_pin.sym} 1480 890 0 1 {name=l238 lab=rrail}
C {lab_pin.sym} 1480 950 0 1 {name=l239 lab=rn}
C {lab_pin.sym} 1480 920 0 1 {name=l240 lab=rrail}
C {lab_pin.sym} 1860 920 0 0 {name=l241 lab=rp}
C {lab_pin.sym} 1900 890 0 1 {name=l242 lab=vss}
C {lab_pin.sym} 1900 950 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 1900 920 0 1 {name=l244 lab=vss}
C {lab_pin.sym} 2280 920 0 0 {name=l245 lab=rp}
C {lab_pin.sym} 2320 890 0 1 {name=l246 lab=vss}
C {lab_pin.sym} 2320 950 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 2320 920 0 1 {name=l248 lab=vss}
C {lab_pin.sym} 180 1140 0 0 {name=l249 lab=rn}
C {lab_pin.sym} 220 1110 0 1 {name=l250 lab=vss}
C {lab_pin.sym} 220 1170 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 220 1140 0 1 {name=l252 lab=vss}
C {lab_pin.sym} 600 1140 0 0 {name=l253 lab=rn}
C {lab_pin.sym} 640 1110 0 1 {name=l254 lab=vss}
C {lab_pin.sym} 640 1170 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 640 1140 0 1 {name=l256 lab=vss}
C {lab_pin.sym} 1020 1140 0 0 {name=l257 lab=rp}
C {lab_pin.sym} 1060 1110 0 1 {name=l258 lab=rq}
C {lab_pin.sym} 1060 1170 0 1 {name=l259 lab=vss}
C {lab_pin.sym} 1060 1140 0 1 {name=l260 lab=vss}
C {lab_pin.sym} 1440 1140 0 0 {name=l261 lab=rp}
C {lab_pin.sym} 1480 1110 0 1 {name=l262 lab=vdd}
C {lab_pin.sym} 1480 1170 0 1 {name=l263 lab=rq}
C {lab_pin.sym} 1480 1140 0 1 {name=l264 lab=vdd}
C {lab_pin.sym} 1860 1140 0 0 {name=l265 lab=rq}
C {lab_pin.sym} 1900 1110 0 1 {name=l266 lab=clkc}
C {lab_pin.sym} 1900 1170 0 1 {name=l267 lab=vss}
C {lab_pin.sym} 1900 1140 0 1 {name=l268 lab=vss}
C {lab_pin.sym} 2280 1140 0 0 {name=l269 lab=rq}
C {lab_pin.sym} 2320 1110 0 1 {name=l270 lab=vdd}
C {lab_pin.sym} 2320 1170 0 1 {name=l271 lab=clkc}
C {lab_pin.sym} 2320 1140 0 1 {name=l272 lab=vdd}
C {lab_pin.sym} 200 1330 0 1 {name=l273 lab=vdd}
C {lab_pin.sym} 200 1390 0 1 {name=l274 lab=rrail}
C {lab_pin.sym} 180 1360 0 0 {name=l275 lab=vss}
C {lab_pin.sym} 620 1330 0 1 {name=l276 lab=rrail}
C {lab_pin.sym} 620 1390 0 1 {name=l277 lab=vss}
C {lab_pin.sym} 1040 1330 0 1 {name=l278 lab=clk}
C {lab_pin.sym} 1040 1390 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 1460 1330 0 1 {name=l280 lab=clkb}
C {lab_pin.sym} 1460 1390 0 1 {name=l281 lab=vss}
C {lab_pin.sym} 1880 1330 0 1 {name=l282 lab=clkc}
C {lab_pin.sym} 1880 1390 0 1 {name=l283 lab=vss}
