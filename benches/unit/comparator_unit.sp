Comparator at j = +7 on the whole ladder

.param period=100n first=20n
.param far=-0.6 start=0.485 stop=0.565 count=21
.csparam period=period
.csparam first=first
.csparam start=start
.csparam stop=stop
.csparam count=count

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vhalf half 0 {vdd/2}
Vrefp refp_source 0 {vrefp}
Vrefn refn_source 0 {vrefn}
Rrefp refp_source refp 10
Rrefn refn_source refn 10
Vpre vpre 0 0.85 $ ideal stand-in, unit bench only

* flash bias diode
XRbias vdd vbn 0 sky130_fd_pr__res_high_po W=0.69 L=220
XMbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PHASES
* ideal stand-in, unit bench only
Vph1e ph1e 0 PULSE({vdd} 0 {first} 0.2n 0.2n 51.8n {period})
Vph1 ph1 0 PULSE({vdd} 0 {first+0.3n} 0.2n 0.2n 51.5n {period})
Vph1b ph1b 0 PULSE(0 {vdd} {first+0.3n} 0.2n 0.2n 51.5n {period})
Vlatch latch 0 PULSE(0 {vdd} {first+2n} 0.2n 0.2n 47.8n {period})
Vbsp bsp 0 PULSE({0.9+vdd} 0 {first+0.3n} 0.2n 0.2n 51.5n {period})
Vbsn bsn 0 PULSE({0.9+vdd} 0 {first+0.3n} 0.2n 0.2n 51.5n {period})

* INPUT
* The first conversion is far below threshold, so the latch starts from a known state and the taps take their largest kick.
Vdiff difference 0 PWL(0 {far} {first+24.8n} {far} {first+25n} {start-0.75*(stop-start)/(count-1)} {first+(count+0.25)*period} {stop+0.25*(stop-start)/(count-1)})
Binp inp_source 0 V = {vcm} + v(difference)/2
Binn inn_source 0 V = {vcm} - v(difference)/2
Rinp inp_source inp 50
Rinn inn_source inn 50

* DEVICE UNDER TEST
Xladder refp refn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 0 ladder
Xdut inp inn bsp bsn t15 t1 vpre vbn ph1 ph1b ph1e latch q qb dec vdd 0 comparator
Cq q 0 20f
Cqb qb 0 20f

.option trtol=2

.control
set num_threads=1
save v(q) v(qb) v(dec) v(latch) v(half) v(t15) v(t1)

* COARSE RAMP
* Each transient opens a new plot, so values carried between passes are kept in shell variables.
let stop_time = first + count*period + 5n
tran 50p $&stop_time 0 1n
let strobe = first + 2.1n
let settled = first + 49n
meas tran top_strobe find v(t15) at=$&strobe
meas tran top_settled find v(t15) at=$&settled
meas tran bottom_strobe find v(t1) at=$&strobe
meas tran bottom_settled find v(t1) at=$&settled
let tap_mv = 1000*max(abs(top_strobe - top_settled), abs(bottom_strobe - bottom_settled))
echo "tap_mv = $&tap_mv"
let after_first = first + period - 10n
meas tran flip when v(q)=v(qb) cross=1 from=$&after_first
let step = (stop - start)/(count - 1)
let index = floor((flip - first)/period)
let below = start + (index - 2)*step - 1m
let above = start + (index - 1)*step + 1m
set below = $&below
set above = $&above

* FINE RAMP
* The bracket is widened by 1 mV each way because a decision within a few microvolts of threshold can differ between passes.
alterparam count=25
alterparam start=$below
alterparam stop=$above
reset
let stop_time = first + 25*period + 5n
tran 50p $&stop_time 0 1n
let after_first = first + period - 10n
meas tran flip when v(q)=v(qb) cross=1 from=$&after_first
let step = ($above - $below)/24
let index = floor((flip - first)/period)
let threshold = $below + (index - 1)*step - step/2
let offset_mv = 1000*(threshold - 0.525)
echo "offset_mv = $&offset_mv"
set rising = $&threshold

* FALLING RAMP
* The same search from above on the same grid, with the latch starting high, so the held
* state is the opposite one.
let high = threshold + 12.5*step
let low = threshold - 11.5*step
set high = $&high
set low = $&low
alterparam far=0.6
alterparam start=$high
alterparam stop=$low
reset
let stop_time = first + 25*period + 5n
tran 50p $&stop_time 0 1n
let after_first = first + period - 10n
meas tran flip when v(q)=v(qb) cross=1 from=$&after_first
let step = ($low - $high)/24
let index = floor((flip - first)/period)
let falling = $high + (index - 1)*step - step/2
let hysteresis_mv = 1000*abs(step)*floor(abs($rising - falling)/abs(step) + 0.5)
echo "hysteresis_mv = $&hysteresis_mv"
let below = $rising - 1m
let above = $rising + 1m
set below = $&below
set above = $&above

* DECISION AT 1 MV
alterparam far=-0.6
alterparam count=2
alterparam start=$below
alterparam stop=$above
reset
let stop_time = first + 2*period + 5n
tran 50p $&stop_time 0 1n
let window = first + period - 10n
meas tran strobe_below when v(latch)=v(half) rise=1 from=$&window
meas tran decide_below when v(dec)=v(half) rise=1 from=$&window
let window = first + 2*period - 10n
meas tran strobe_above when v(latch)=v(half) rise=1 from=$&window
meas tran decide_above when v(dec)=v(half) rise=1 from=$&window
let decide_ns = 1e9*max(decide_below - strobe_below, decide_above - strobe_above)
echo "decide_ns = $&decide_ns"
.endc

.end
