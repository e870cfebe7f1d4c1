Ladder taps and recovery from a comparator kick

* SUPPLIES AND REFERENCES
Vhalf half 0 {vdd/2}
Vrefp refp_source 0 {vrefp}
Vrefn refn_source 0 {vrefn}
Rrefp refp_source refp 10
Rrefn refn_source refn 10

* KICK
* Two comparator plates of about 20 fF each swing 0.6 V onto the middle tap, where the ladder is weakest.
Vkick kick 0 PULSE(0 0.6 20n 0.2n 0.2n 50n 100n)
XCkick t8 kick sky130_fd_pr__cap_mim_m3_1 W=6.2 L=6.2 MF=1

* DEVICE UNDER TEST
Xladder refp refn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 0 ladder

.control
set num_threads=1

* TAP ACCURACY
op
let span = v(refp) - v(refn)
let error = vector(15)
let i = 1
while i < 16
  let ideal = v(refn) + span*i/16
  let tap = v(t$&i)
  let error[i - 1] = abs(tap - ideal)
  let i = i + 1
end
let tap_error_mv = 1000*vecmax(error)
let ladder_ua = -1e6*i(vrefp)
echo "tap_error_mv = $&tap_error_mv"
echo "ladder_ua = $&ladder_ua"

* RECOVERY
tran 5p 40n 0 50p
let final = v(t8)[length(v(t8)) - 1]
let band = abs(v(t8) - final) - 0.5m
meas tran settle when band=0 fall=last
let recovery_ns = 1e9*(settle - 20.1n)
echo "recovery_ns = $&recovery_ns"
.endc

.end
