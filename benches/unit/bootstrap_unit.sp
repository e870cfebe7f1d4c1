bootstrap unit bench: switch Vgs while tracking and GATE fall time

VDD vdd 0 {vdd}
VPH1 ph1 0 pulse(0 {vdd} 2n 0.2n 0.2n 46n 100n) ; ideal stand-in, unit bench only
VPH1B ph1b 0 pulse({vdd} 0 2n 0.2n 0.2n 46n 100n) ; ideal stand-in, unit bench only

* INPUT, FULL SCALE ON ONE SIDE
VIN source 0 sin(0.9 0.3 5e6 0)
RIN source in 50

Xboot in gate ph1 ph1b vdd 0 bootstrap

* SWITCH AND LOADS
XMswitch in gate bottom 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCsample bottom 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XCgates gate 0 sky130_fd_pr__cap_mim_m3_1 W=6.6 L=6.6 MF=1 ; rest of the 100 fF of switch gates

.tran 10p 300n

.control
set num_threads=1
save vdd ph1 in gate bottom xboot.boost_top xboot.boost_bottom xboot.pass_gate xboot.kill_mid
run
let vgs = v(gate) - v(in)
let half = 0.5*v(vdd)[0]

* VGS WHILE TRACKING, FROM 3 NS AFTER PH1 RISES
let vgs_min = 10
let vgs_max = -10
let fall_max = 0
let rise_max = 0
foreach start 5e-9 105e-9 205e-9
  let stop = $start + 43e-9
  meas tran low min vgs from=$start to=$&stop > /dev/null
  meas tran high max vgs from=$start to=$&stop > /dev/null
  let vgs_min = (vgs_min + low - abs(vgs_min - low))/2
  let vgs_max = (vgs_max + high + abs(vgs_max - high))/2
end
echo "vgs_min_v = $&vgs_min"
echo "vgs_max_v = $&vgs_max"

* GATE EDGES
foreach k 1 2 3
  let before = ($k - 1)*100e-9 + 47.9e-9
  meas tran top find v(gate) at=$&before > /dev/null
  let upper = 0.9*top
  let lower = 0.1*top
  meas tran span trig v(gate) val=$&upper fall=1 td=$&before targ v(gate) val=$&lower fall=1 td=$&before > /dev/null
  let fall_max = (fall_max + span + abs(fall_max - span))/2
  let edge = ($k - 1)*100e-9 + 2.1e-9
  let settled = edge + 10e-9
  meas tran final find vgs at=$&settled > /dev/null
  let near = 0.9*final
  meas tran reach when vgs=$&near rise=1 td=$&edge > /dev/null
  let span = reach - edge
  let rise_max = (rise_max + span + abs(rise_max - span))/2
end
let gate_fall_ns = fall_max*1e9
let gate_rise_ns = rise_max*1e9
echo "gate_fall_ns = $&gate_fall_ns"
echo "gate_rise_ns = $&gate_rise_ns"

* DEVICE STRESS
let stress_max_v = 0
let across = vecmax(abs(v(xboot.boost_top) - v(xboot.pass_gate)))
let stress_max_v = (stress_max_v + across + abs(stress_max_v - across))/2
let across = vecmax(abs(v(gate) - v(xboot.kill_mid)))
let stress_max_v = (stress_max_v + across + abs(stress_max_v - across))/2
let across = vecmax(abs(v(xboot.boost_top) - v(vdd)))
let stress_max_v = (stress_max_v + across + abs(stress_max_v - across))/2
let across = vecmax(abs(v(gate) - v(xboot.boost_bottom)))
let stress_max_v = (stress_max_v + across + abs(stress_max_v - across))/2
let across = vecmax(abs(v(gate) - v(vdd)))
let stress_max_v = (stress_max_v + across + abs(stress_max_v - across))/2
let across = vecmax(abs(v(xboot.boost_top) - v(gate)))
let stress_max_v = (stress_max_v + across + abs(stress_max_v - across))/2
let across = vecmax(abs(v(xboot.pass_gate) - v(xboot.boost_bottom)))
let stress_max_v = (stress_max_v + across + abs(stress_max_v - across))/2
echo "stress_max_v = $&stress_max_v"
.endc

.end
