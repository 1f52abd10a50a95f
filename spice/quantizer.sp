.subckt quantizer vdd vss inp inn clk clkb clkc rz rzb hz hzb out outb

xcomparator vdd vss inp inn clkc decp decn comparator

* the master gets the clocks swapped, so it is transparent while clk is low
xmaster vdd vss decp decn clkb clk rz rzb latch
xslave vdd vss rz rzb clk clkb hz hzb latch

* bitstream buffer, first stage minimum to keep the load on hz small
xm1 bufb hz vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2 bufb hz vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm3 buf hzb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm4 buf hzb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* second stage sized for a flip-flop input and 20 ff of routing
xm5 out bufb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6 out bufb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm7 outb buf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm8 outb buf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimates, decisions routed to the four dacs
cw1 rz vss 30f
cw2 rzb vss 30f
cw3 hz vss 30f
cw4 hzb vss 30f

.ends
