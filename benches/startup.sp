startup: bias start-up on a supply ramp
* The bias sees its real loads: a diode PMOS like each OTA's bias input and the flash's tail reference.

.param ramp=1e-6
VDD VDD 0 dc {vdd} pwl(0 0 {ramp} {vdd})
* carries the ramp time into the control block
VRAMP RAMP_TIME 0 {ramp}
RRAMP RAMP_TIME 0 1meg
XBIAS IOTA_A IOTA_B IFLASH VCMI VPRE VDD 0 bias

* LOADS
VSENSE IOTA_A_LOAD IOTA_A 0
XMA IOTA_A_LOAD IOTA_A_LOAD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMB IOTA_B IOTA_B VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMF IFLASH IFLASH 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XCVCMI VCMI 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCVPRE VPRE 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1

.control
save i(vsense) v(vdd) v(vcmi) v(vpre) v(ramp_time)

* CONDUCTING STATE
* The operating point at full supply gives the current to settle to. A solver can also land on
* the zero-current state, so the point must carry the design current (20 uA) within 50 %. A point
* that does not shows no conducting state to reach, and the run counts as never settled.
op
let conducting = i(vsense)
let ramp = v(ramp_time)
let conducting_ua = conducting*1e6
echo "conducting_ua = $&conducting_ua"
let reference = 1
if abs(conducting) < 10e-6
  let reference = 0
end
if abs(conducting) > 30e-6
  let reference = 0
end
if reference = 0
  echo "the operating point carries $&conducting_ua uA, outside 10 to 30 uA"
end
set conducting_a = $&conducting
set ramp_s = $&ramp
set reference_found = $&reference

* RAMP
let stop = ramp + 15e-6
tran 5n $&stop
let stop = $ramp_s + 15e-6
let check = $ramp_s + 14.9e-6
let band = abs(i(vsense) - $conducting_a)/abs($conducting_a)
meas tran last_out when band=0.02 cross=last
meas tran final_band find band at=$&check
let t90 = 0.9*$ramp_s
let settled = (final_band lt 0.02) * $reference_found
if settled = 0
  * Never settled: the time from 90 % to the end of the run is a lower bound.
  let start_us = (stop - t90)*1e6
else
  let start_us = (last_out - t90)*1e6
  if start_us < 0
    let start_us = 0
  end
end
echo "start_us = $&start_us"
.endc
.end
