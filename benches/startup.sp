bias start-up from a fast and a slow supply ramp

.param fast_ramp=10n slow_ramp=20u

vfast supply_fast 0 pwl(0 0 {fast_ramp} {vdd})
vslow supply_slow 0 pwl(0 0 {slow_ramp} {vdd})

xfast supply_fast 0 vcm_fast nbias_fast dbias_fast bias
xslow supply_slow 0 vcm_slow nbias_slow dbias_slow bias

* consumers: 60 units on nbias, 45 on dbias, four cmfb pairs on vcm
vnbias_fast supply_fast nload_fast 0
xnbias_fast nload_fast nbias_fast 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=60 m=60
vdbias_fast supply_fast dload_fast 0
xdbias_fast dload_fast dbias_fast 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=45 m=45
xvcm_fast 0 vcm_fast 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=8 m=8

vnbias_slow supply_slow nload_slow 0
xnbias_slow nload_slow nbias_slow 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=60 m=60
vdbias_slow supply_slow dload_slow 0
xdbias_slow dload_slow dbias_slow 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=45 m=45
xvcm_slow 0 vcm_slow 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=8 m=8

.control
set num_threads=1
save v(xfast.degen) v(xfast.forced) i(vnbias_fast) i(vdbias_fast) v(xslow.degen) v(xslow.forced) i(vnbias_slow) i(vdbias_slow)
tran 2n 40u

* each current is proportional to its probe: the core to the drop across Rcore,
* the dac reference to the drop across Rdac, nbias and dbias to their consumers
let floor_core = 0.037
let floor_dac = 0.6
let floor_nbias = 300u
let floor_dbias = 110u

foreach ramp fast slow
  let final_core = 0
  let final_dac = 0
  let final_nbias = 0
  let final_dbias = 0
  meas tran final_core find v(x{$ramp}.degen) at=39.9u
  meas tran final_dac find v(x{$ramp}.forced) at=39.9u
  meas tran final_nbias find i(vnbias_{$ramp}) at=39.9u
  meas tran final_dbias find i(vdbias_{$ramp}) at=39.9u

  * a reference stuck near zero would meet 90% of its own final value
  let healthy = (final_core gt floor_core) & (final_dac gt floor_dac) & (final_nbias gt floor_nbias) & (final_dbias gt floor_dbias)

  let time_core = -1
  let time_dac = -1
  let time_nbias = -1
  let time_dbias = -1
  let level_core = 0.9*final_core
  let level_dac = 0.9*final_dac
  let level_nbias = 0.9*final_nbias
  let level_dbias = 0.9*final_dbias
  meas tran time_core when v(x{$ramp}.degen)=level_core cross=last
  meas tran time_dac when v(x{$ramp}.forced)=level_dac cross=last
  meas tran time_nbias when i(vnbias_{$ramp})=level_nbias cross=last
  meas tran time_dbias when i(vdbias_{$ramp})=level_dbias cross=last

  let slowest = time_core
  if time_dac gt slowest
    let slowest = time_dac
  end
  if time_nbias gt slowest
    let slowest = time_nbias
  end
  if time_dbias gt slowest
    let slowest = time_dbias
  end
  let reached = (time_core ge 0) & (time_dac ge 0) & (time_nbias ge 0) & (time_dbias ge 0)

  if healthy & reached
    let shape = @v{$ramp}[pwl]
    let ramp_end = shape[2]
    let settle = (slowest - ramp_end)*1e6
    if settle lt 0
      let settle = 0
    end
    echo "settle_us = $&settle"
  else
    echo "$ramp ramp: a reference never reached 90% of its design current"
    quit 1
  end
end
.endc

.end
