eld: excess loop delay of the quantizer and the feedback dacs

.include $ROOT/spice/quantizer.sp

* supplies, one per block for the power figure
vquantizer vddq 0 {vdd}
vclkgen vddc 0 {vdd}
vdrivers vddd 0 {vdd}
vbench vddb 0 {vdd}

* clock through 50 ohm with 0.2 ns edges
vclock clocksource 0 pulse(0 {vdd} 1.9n 0.2n 0.2n 4.8n 10n)
rclock clocksource clkin 50
xclkgen vddc 0 clkin clk clkb clkc clkgen

* resonator 2 node a, driven at fs/2 so that every decision flips
vsignalp signalp 0 pulse({vdd/2-0.05} {vdd/2+0.05} 6.9n 0.2n 0.2n 9.8n 20n)
vsignaln signaln 0 pulse({vdd/2+0.05} {vdd/2-0.05} 6.9n 0.2n 0.2n 9.8n 20n)
xrsignalp signalp inp 0 sky130_fd_pr__res_high_po w=1 l=2
xrsignaln signaln inn 0 sky130_fd_pr__res_high_po w=1 l=2
xcinp inp 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcinn inn 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

xquantizer vddq 0 inp inn clk clkb clkc rz rzb hz hzb out outb quantizer

* baseband flip-flops on the bitstream
vsample samplesource 0 pulse(0 {vdd} 6.9n 0.2n 0.2n 4.8n 10n)
rsample samplesource sample 50
xflopp sample out 0 0 vddb vddb flopp sky130_fd_sc_hd__dfxtp_1
xflopn sample outb 0 0 vddb vddb flopn sky130_fd_sc_hd__dfxtp_1
cout out 0 20f
coutb outb 0 20f

* dac unit bias from the reference
xbias vddb 0 vcm nbias dbias bias

* rz and hrz dacs into resonator 1, then into resonator 2, each through ammeters
xdac1 vddd 0 rz rzb clk dac1p dac1n dbias dac m=7
xdac2 vddd 0 hz hzb clkb dac2p dac2n dbias dac m=17
xdac3 vddd 0 rz rzb clk dac3p dac3n dbias dac m=3
xdac4 vddd 0 hz hzb clkb dac4p dac4n dbias dac m=14
vmeter1p node1p dac1p 0
vmeter1n node1n dac1n 0
vmeter2p node1p dac2p 0
vmeter2n node1n dac2n 0
vmeter3p node2p dac3p 0
vmeter3n node2n dac3n 0
vmeter4p node2p dac4p 0
vmeter4n node2n dac4n 0

* resonator nodes, 5 pf per side held near vdd/2
vcommon common 0 {vdd/2}
xcnode1p node1p 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcnode1n node1n 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcnode2p node2p 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcnode2n node2n 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xrnode1p common node1p 0 sky130_fd_pr__res_high_po w=1 l=2
xrnode1n common node1n 0 sky130_fd_pr__res_high_po w=1 l=2
xrnode2p common node2p 0 sky130_fd_pr__res_high_po w=1 l=2
xrnode2n common node2n 0 sky130_fd_pr__res_high_po w=1 l=2

* gear, because trapezoidal integration rings on the ammeter currents
.option method=gear

.control
tran 20p 56n
let half = v(vddq)[0] / 2
let signal = v(inp) - v(inn)

* differential sink current of each dac, positive when it sinks from outp
let dac1 = i(vmeter1p) - i(vmeter1n)
let dac2 = i(vmeter2p) - i(vmeter2n)
let dac3 = i(vmeter3p) - i(vmeter3n)
let dac4 = i(vmeter4p) - i(vmeter4n)

* decisions a and b, sampled near 22 ns and 32 ns
meas tran sample_a when v(clkc)=half rise=1 td=21n
meas tran sample_b when v(clkc)=half rise=1 td=31n
meas tran signal_a find signal when v(clkc)=half rise=1 td=21n
meas tran signal_b find signal when v(clkc)=half rise=1 td=31n

* slave-latch clock edges that open the rz and the hrz windows
meas tran rise_a when v(clk)=half rise=1 td=31n
meas tran rise_b when v(clk)=half rise=1 td=41n
meas tran fall_a when v(clk)=half fall=1 td=36n
meas tran fall_b when v(clk)=half fall=1 td=46n
meas tran close_a when v(clkb)=half fall=1 td=41n
meas tran close_b when v(clkb)=half fall=1 td=51n

* dac levels, split before each window and on inside it
meas tran split1 avg dac1 from=28n to=30.5n
meas tran split3 avg dac3 from=28n to=30.5n
meas tran split2 avg dac2 from=33n to=35.5n
meas tran split4 avg dac4 from=33n to=35.5n
meas tran on1_a avg dac1 from=33.5n to=35.5n
meas tran on1_b avg dac1 from=43.5n to=45.5n
meas tran on3_a avg dac3 from=33.5n to=35.5n
meas tran on3_b avg dac3 from=43.5n to=45.5n
meas tran on2_a avg dac2 from=38.5n to=40.5n
meas tran on2_b avg dac2 from=48.5n to=50.5n
meas tran on4_a avg dac4 from=38.5n to=40.5n
meas tran on4_b avg dac4 from=48.5n to=50.5n

* 50% of each step
let step1_a = (dac1 - split1) / (on1_a - split1)
let step1_b = (dac1 - split1) / (on1_b - split1)
let step3_a = (dac3 - split3) / (on3_a - split3)
let step3_b = (dac3 - split3) / (on3_b - split3)
let step2_a = (dac2 - split2) / (on2_a - split2)
let step2_b = (dac2 - split2) / (on2_b - split2)
let step4_a = (dac4 - split4) / (on4_a - split4)
let step4_b = (dac4 - split4) / (on4_b - split4)
meas tran switch1_a when step1_a=0.5 rise=1 td=31n
meas tran switch1_b when step1_b=0.5 rise=1 td=41n
meas tran switch3_a when step3_a=0.5 rise=1 td=31n
meas tran switch3_b when step3_b=0.5 rise=1 td=41n
meas tran switch2_a when step2_a=0.5 rise=1 td=36n
meas tran switch2_b when step2_b=0.5 rise=1 td=46n
meas tran switch4_a when step4_a=0.5 rise=1 td=36n
meas tran switch4_b when step4_b=0.5 rise=1 td=46n

* latch outputs at the dac inputs after each window closes
meas tran rz_a when v(rz)=half cross=1 td=36n
meas tran rzb_a when v(rzb)=half cross=1 td=36n
meas tran rz_b when v(rz)=half cross=1 td=46n
meas tran rzb_b when v(rzb)=half cross=1 td=46n
meas tran hz_a when v(hz)=half cross=1 td=41n
meas tran hzb_a when v(hzb)=half cross=1 td=41n
meas tran hz_b when v(hz)=half cross=1 td=51n
meas tran hzb_b when v(hzb)=half cross=1 td=51n

* supply current over three whole periods
meas tran quantizer_current avg i(vquantizer) from=20n to=50n
meas tran clkgen_current avg i(vclkgen) from=20n to=50n
meas tran drivers_current avg i(vdrivers) from=20n to=50n

* every dac must carry the decision sampled one period earlier
let right = (signal_a * signal_b lt 0) & (signal_a * on1_a gt 0) & (signal_a * on3_a gt 0)
let right = right & (signal_a * on2_a gt 0) & (signal_a * on4_a gt 0)
let right = right & (signal_b * on1_b gt 0) & (signal_b * on3_b gt 0)
let right = right & (signal_b * on2_b gt 0) & (signal_b * on4_b gt 0)

let delay = unitvec(8)
let delay[0] = switch1_a - rise_a
let delay[1] = switch1_b - rise_b
let delay[2] = switch3_a - rise_a
let delay[3] = switch3_b - rise_b
let delay[4] = switch2_a - fall_a
let delay[5] = switch2_b - fall_b
let delay[6] = switch4_a - fall_a
let delay[7] = switch4_b - fall_b

* the hrz windows open half a period after the rz windows
let period = unitvec(8)
let period[0] = switch1_a - sample_a
let period[1] = switch1_b - sample_b
let period[2] = switch3_a - sample_a
let period[3] = switch3_b - sample_b
let period[4] = switch2_a - sample_a - 5n
let period[5] = switch2_b - sample_b - 5n
let period[6] = switch4_a - sample_a - 5n
let period[7] = switch4_b - sample_b - 5n

let race = unitvec(8)
let race[0] = rz_a - fall_a
let race[1] = rzb_a - fall_a
let race[2] = rz_b - fall_b
let race[3] = rzb_b - fall_b
let race[4] = hz_a - close_a
let race[5] = hzb_a - close_a
let race[6] = hz_b - close_b
let race[7] = hzb_b - close_b

let eld_ns = vecmax(abs(delay)) * 1e9
let eld_rz_ns = vecmax(abs(delay[0,3])) * 1e9
let eld_hrz_ns = vecmax(abs(delay[4,7])) * 1e9
let late = (vecmax(period) - 10n) ge (10n - vecmin(period))
let loop_delay_ns = (vecmax(period) * late + vecmin(period) * (1 - late)) * 1e9
let margin_ns = vecmin(race) * 1e9
let power_uw = -(quantizer_current + clkgen_current + drivers_current) * v(vddq)[0] * 1e6

if right
  print eld_ns eld_rz_ns eld_hrz_ns loop_delay_ns margin_ns power_uw
else
  echo "a dac does not carry the decision sampled one period earlier"
end
.endc

.end
