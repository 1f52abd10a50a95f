* slate_bandpass: fourth-order fs/4 bandpass modulator

.subckt slate_bandpass vdd vss inp inn clk q1_0 q1_1 q1_2 q2_0 q2_1 q2_2
+ f1_0 f1_1 f1_2 f1_3 f1_4 f1_5 f2_0 f2_1 f2_2 f2_3 f2_4 f2_5 out outb

* references and clocks
xbias vdd vss vcm nbias dbias bias
xclock vdd vss clk ck ckb ckc clkgen

* input transconductor into resonator 1
xgin vdd vss inp inn a1p a1n nbias gm

xres1 vdd vss a1p a1n b1p b1n vcm q1_0 q1_1 q1_2 f1_0 f1_1 f1_2 f1_3 f1_4 f1_5 nbias resonator

* coupling scaled with k2r, k2h so both resonators peak alike
xgc vdd vss a1p a1n a2p a2n nbias coupler

* each node a carries the other's transconductor ports, so both resonators trim alike
* the output copies are unbiased, because drain junctions and overlaps set their load
xgcd vdd vss a2p a2n vdd vdd nbias coupler
xgind vdd vss vss vss a2p a2n vss gm
xgcod vdd vss vss vss a1p a1n vss coupler

xres2 vdd vss a2p a2n b2p b2n vcm q2_0 q2_1 q2_2 f2_0 f2_1 f2_2 f2_3 f2_4 f2_5 nbias resonator

xquant vdd vss a2p a2n ck ckb ckc rz rzb hz hzb out outb quantizer

* feedback DACs, units of 4 uA
* a negative weight takes current from the p node on a one
xd4r vdd vss rz rzb ck a1p a1n dbias dac m=7
xd4h vdd vss hz hzb ckb a1n a1p dbias dac m=17
xd2r vdd vss rz rzb ck a2p a2n dbias dac m=3
xd2h vdd vss hz hzb ckb a2n a2p dbias dac m=14

* wire estimates between blocks
cw1 a1p vss 20f
cw2 a1n vss 20f
cw3 a2p vss 20f
cw4 a2n vss 20f
cw5 ck vss 30f
cw6 ckb vss 30f
.ends slate_bandpass
