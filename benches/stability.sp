stability: ota common-mode loops in the resonator and the dac reference loop of the bias cell
.include $ROOT/spice/resonator.sp

vdd vdd 0 {vdd}
vss vss 0 0

* references, with the loads of the rest of the modulator on nbias and dbias
xbias vdd vss vcm nbias dbias bias
xnbias 0 nbias 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=20 m=20
xdbias 0 dbias 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=41 m=41

* the bias cell's rloop is opened by alter at the end and replaced by this
* copy in series with the injection sources, so the dc point is unchanged
xrloop injection xbias.sense 0 sky130_fd_pr__res_high_po W=1 L=30 mult=1 m=1
vinject injection xbias.forced dc 0 ac 0
iinject 0 injection dc 0 ac 0

* the bias cell's start-up defeats ngspice's gmin and source stepping at tt,
* and its transient fallback freezes the 1 kF loop-opening capacitors, so the
* operating point is guided to the running state
.nodeset v(xbias.start)=1.78 v(xbias.charged)=1.8 v(xbias.charging)=0 v(xbias.degen)=0.076
.nodeset v(xbias.ngate)=0.72 v(xbias.pgate)=1.02 v(xbias.mirror)=1.12 v(xbias.tail)=0.59
.nodeset v(xbias.drive)=1.15 v(xbias.comp)=1.15 v(xbias.ref)=1.2 v(xbias.forced)=1.2 v(xbias.sense)=1.2
.nodeset v(xbias.dref)=0.66 v(xbias.nref)=0.72 v(nbias)=0.72 v(dbias)=0.66 v(vcm)=0.9

* input transconductor as in the modulator
vinp sp 0 0.9
vinn sn 0 0.9
rinp sp inp 200
rinn sn inn 200
xgm vdd vss inp inn ap an nbias gm

* resonator at middle codes
xr vdd vss ap an bp bn vcm q0 q1 q2 f0 f1 f2 f3 f4 f5 nbias resonator
vq0 q0 0 {vdd}
vq1 q1 0 {vdd}
vq2 q2 0 0
vf0 f0 0 0
vf1 f1 0 0
vf2 f2 0 0
vf3 f3 0 0
vf4 f4 0 0
vf5 f5 0 {vdd}

* common-mode test currents
iap 0 ap dc 0 ac 0.5
ian 0 an dc 0 ac 0.5
ibp 0 bp dc 0 ac 0
ibn 0 bn dc 0 ac 0

* each loop is opened by holding both load gate nodes to vdd; the capacitors
* are open at dc, so the operating point is that of the closed loop
cfa1 xr.xa.pc vdd 1e-30
cfa2 xr.xa.pb vdd 1e-30
cfb1 xr.xb.pc vdd 1e-30
cfb2 xr.xb.pb vdd 1e-30

.control
set num_threads=1
op

* node a loop: closed, then open
ac dec 40 1e4 1e10
let zcl=(v(ap)+v(an))/2
alter cfa1 1e3
alter cfa2 1e3
ac dec 40 1e4 1e10
let zol=(v(ap)+v(an))/2
let t=zol/ac1.zcl-1
let tmag=abs(t)
let tph=cph(t)*180/pi
meas ac fu_a when tmag=1 fall=1
meas ac ph_a find tph at=fu_a
let unity_a=fu_a/1e6
let pm_a=180+ph_a-360*floor((ph_a+360)/360)
echo "unity_a_mhz = $&unity_a"
echo "pm_deg = $&pm_a"
alter cfa1 1e-30
alter cfa2 1e-30

* node b loop
alter @iap[acmag] = 0
alter @ian[acmag] = 0
alter @ibp[acmag] = 0.5
alter @ibn[acmag] = 0.5
ac dec 40 1e4 1e10
let zcl=(v(bp)+v(bn))/2
alter cfb1 1e3
alter cfb2 1e3
ac dec 40 1e4 1e10
let zol=(v(bp)+v(bn))/2
let t=zol/ac3.zcl-1
let tmag=abs(t)
let tph=cph(t)*180/pi
meas ac fu_b when tmag=1 fall=1
meas ac ph_b find tph at=fu_b
let unity_b=fu_b/1e6
let pm_b=180+ph_b-360*floor((ph_b+360)/360)
echo "unity_b_mhz = $&unity_b"
echo "pm_deg = $&pm_b"

* dac reference loop, middlebrook injection at rloop
alter @r.xbias.xrloop.rbody[resistance]=1e12
alter @ibp[acmag] = 0
alter @ibn[acmag] = 0
alter vinject ac=1

ac dec 40 10 1g
set voltage_run = $curplot
alter vinject ac=0
alter iinject ac=1
ac dec 40 10 1g
set current_run = $curplot

* voltage and current ratios combined as in Middlebrook's general method
let voltage_ratio = -{$voltage_run}.v(xbias.forced)/{$voltage_run}.v(injection)
let current_ratio = {$current_run}.i(vinject)/(1 - {$current_run}.i(vinject))
let loop = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
let loop_db = db(loop)
let loop_phase = 180*cph(loop)/pi

let crossover = -1
let phase_at_crossover = 0
meas ac crossover when loop_db=0 cross=1
meas ac phase_at_crossover find loop_phase when loop_db=0 cross=1
meas ac dc_gain find loop_db at=10
meas ac dc_phase find loop_phase at=10

if (crossover gt 0) & (abs(dc_phase) lt 90)
  let pm = 180 + phase_at_crossover
  echo "pm_deg = $&pm"
else
  echo "dac reference loop: no unity-gain crossing or not negative feedback"
  quit 1
end
.endc
.end
