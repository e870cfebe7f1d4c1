Bias start-up on a supply ramp, with its mirror loads

.param ramp=1e-6

* SUPPLY RAMP
Vdd vdd 0 pwl(0 0 {ramp} {vdd})

Xbias iota_a iota_b iflash vcmi vpre vdd 0 bias

* MIRROR LOADS
Vsensea vdd loada 0
XMLA iota_a iota_a loada vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
Vsenseb vdd loadb 0
XMLB iota_b iota_b loadb vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
Vsensef iflash flash 0
XMLF flash flash 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.tran 10n {ramp+20u} 0 20n

.control
set num_threads=1
run

* SETTLING AFTER 90 % OF THE SUPPLY
let iota_a = i(vsensea)
let last = length(iota_a) - 1
let final_current = iota_a[last]
let supply_final = v(vdd)[last]
let below = v(vdd) lt 0.9*supply_final
let t90 = vecmax(below*time)
let outside = abs(iota_a - final_current) gt 0.02*final_current
let after = time gt t90
let t_last = vecmax(outside*after*time)
let start_us = 1e6*(t_last - t90)
if start_us < 0
  let start_us = 0
end

* A reference that never left the zero-current state must not pass as settled.
if final_current < 5e-6
  let start_us = 1000
end

let iota_a_ua = 1e6*final_current
let iota_b_ua = 1e6*i(vsenseb)[last]
let iflash_ua = 1e6*i(vsensef)[last]
let vcmi_v = v(vcmi)[last]
let vpre_v = v(vpre)[last]
let supply_ua = -1e6*i(vdd)[last]
echo "start_us = $&start_us"
echo "iota_a_ua = $&iota_a_ua"
echo "iota_b_ua = $&iota_b_ua"
echo "iflash_ua = $&iflash_ua"
echo "vcmi_v = $&vcmi_v"
echo "vpre_v = $&vpre_v"
echo "supply_ua = $&supply_ua"
.endc

.end
