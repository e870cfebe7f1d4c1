clkgen unit bench: phase delays, edges and simulation cost into the estimated loads

VDD vdd 0 {vdd}

* CLOCK
* Driven as in the stage, through 50 ohm with 200 ps edges. It rises at 5 ns and falls at 55 ns.
VCLK clk_src 0 pulse(0 {vdd} 5n 200p 200p 49.8n 100n)
RCLK clk_src clk 50

Xclkgen clk ph1 ph1b ph1e ph1eb ph2 ph2b latch vdd 0 clkgen

* LOADS
XCph1 ph1 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
XCph1b ph1b 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
XCph1e ph1e 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
XCph1eb ph1eb 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCph2 ph2 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
XCph2b ph2b 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XClatch latch 0 sky130_fd_pr__cap_mim_m3_1 W=17.17 L=17.17 MF=1

.option klu trtol=2

.control
set num_threads=1
save vdd vdd#branch clk ph1 ph1b ph1e ph1eb ph2 ph2b latch

* SIMULATION COST
* Same step settings as the whole-stage benches. Newton iterations of the ten periods
* after the first, so that the start-up from the operating point is left out.
stop when time > 105n
tran 1n 1.105u 0 4n
rusage traniter > iterations_start.txt
delete all
resume
rusage traniter > iterations_end.txt
set words_start = ( `cat iterations_start.txt` )
set words_end = ( `cat iterations_end.txt` )
let iterations_per_100ns = ($words_end[4] - $words_start[4])/10
echo "iterations_per_100ns = $&iterations_per_100ns"
destroy all

* FINE RUN FOR DELAYS AND EDGES
tran 10p 305n 0 10p
let half = 0.5*v(vdd)[0]
let low = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]

* DELAYS AFTER THE SECOND CLOCK EDGES
meas tran span trig v(clk) val=$&half fall=2 targ v(ph1e) val=$&half fall=2 > /dev/null
let t_clk_ph1e_ns = span*1e9
echo "t_clk_ph1e_ns = $&t_clk_ph1e_ns"
meas tran span trig v(ph1e) val=$&half fall=2 targ v(ph1) val=$&half fall=2 > /dev/null
let t_ph1_ns = span*1e9
echo "t_ph1_ns = $&t_ph1_ns"
meas tran span trig v(ph1e) val=$&half fall=2 targ v(latch) val=$&half rise=2 > /dev/null
let t_latch_ns = span*1e9
echo "t_latch_ns = $&t_latch_ns"
meas tran span trig v(ph1e) val=$&half fall=2 targ v(ph2) val=$&half rise=2 > /dev/null
let t_ph2_ns = span*1e9
echo "t_ph2_ns = $&t_ph2_ns"
meas tran span trig v(clk) val=$&half rise=2 targ v(ph2) val=$&half fall=2 > /dev/null
let t_clk_ph2_ns = span*1e9
echo "t_clk_ph2_ns = $&t_clk_ph2_ns"
meas tran span trig v(ph2) val=$&half fall=2 targ v(ph1e) val=$&half rise=2 > /dev/null
let t_nonoverlap_ns = span*1e9
echo "t_nonoverlap_ns = $&t_nonoverlap_ns"
meas tran span trig v(ph2) val=$&half fall=2 targ v(ph1) val=$&half rise=2 > /dev/null
let t_ph1_rise_ns = span*1e9
echo "t_ph1_rise_ns = $&t_ph1_rise_ns"
meas tran span trig v(clk) val=$&half rise=2 targ v(latch) val=$&half fall=2 > /dev/null
let t_latch_fall_ns = span*1e9
echo "t_latch_fall_ns = $&t_latch_fall_ns"

* SUPPLY POWER OVER THE SECOND PERIOD
meas tran supply avg i(vdd) from=105n to=205n > /dev/null
let power_mw = -supply*v(vdd)[0]*1e3
echo "power_mw = $&power_mw"

* EDGES, 10 TO 90 PERCENT
meas tran span trig v(ph1) val=$&low rise=2 targ v(ph1) val=$&high rise=2 > /dev/null
let ph1_rise_ns = span*1e9
echo "ph1_rise_ns = $&ph1_rise_ns"
meas tran span trig v(ph1) val=$&high fall=2 targ v(ph1) val=$&low fall=2 > /dev/null
let ph1_fall_ns = span*1e9
echo "ph1_fall_ns = $&ph1_fall_ns"
meas tran span trig v(ph1b) val=$&low rise=2 targ v(ph1b) val=$&high rise=2 > /dev/null
let ph1b_rise_ns = span*1e9
echo "ph1b_rise_ns = $&ph1b_rise_ns"
meas tran span trig v(ph1b) val=$&high fall=2 targ v(ph1b) val=$&low fall=2 > /dev/null
let ph1b_fall_ns = span*1e9
echo "ph1b_fall_ns = $&ph1b_fall_ns"
meas tran span trig v(ph1e) val=$&low rise=2 targ v(ph1e) val=$&high rise=2 > /dev/null
let ph1e_rise_ns = span*1e9
echo "ph1e_rise_ns = $&ph1e_rise_ns"
meas tran span trig v(ph1e) val=$&high fall=2 targ v(ph1e) val=$&low fall=2 > /dev/null
let ph1e_fall_ns = span*1e9
echo "ph1e_fall_ns = $&ph1e_fall_ns"
meas tran span trig v(ph1eb) val=$&low rise=2 targ v(ph1eb) val=$&high rise=2 > /dev/null
let ph1eb_rise_ns = span*1e9
echo "ph1eb_rise_ns = $&ph1eb_rise_ns"
meas tran span trig v(ph1eb) val=$&high fall=2 targ v(ph1eb) val=$&low fall=2 > /dev/null
let ph1eb_fall_ns = span*1e9
echo "ph1eb_fall_ns = $&ph1eb_fall_ns"
meas tran span trig v(ph2) val=$&low rise=2 targ v(ph2) val=$&high rise=2 > /dev/null
let ph2_rise_ns = span*1e9
echo "ph2_rise_ns = $&ph2_rise_ns"
meas tran span trig v(ph2) val=$&high fall=2 targ v(ph2) val=$&low fall=2 > /dev/null
let ph2_fall_ns = span*1e9
echo "ph2_fall_ns = $&ph2_fall_ns"
meas tran span trig v(ph2b) val=$&low rise=2 targ v(ph2b) val=$&high rise=2 > /dev/null
let ph2b_rise_ns = span*1e9
echo "ph2b_rise_ns = $&ph2b_rise_ns"
meas tran span trig v(ph2b) val=$&high fall=2 targ v(ph2b) val=$&low fall=2 > /dev/null
let ph2b_fall_ns = span*1e9
echo "ph2b_fall_ns = $&ph2b_fall_ns"
meas tran span trig v(latch) val=$&low rise=2 targ v(latch) val=$&high rise=2 > /dev/null
let latch_rise_ns = span*1e9
echo "latch_rise_ns = $&latch_rise_ns"
meas tran span trig v(latch) val=$&high fall=2 targ v(latch) val=$&low fall=2 > /dev/null
let latch_fall_ns = span*1e9
echo "latch_fall_ns = $&latch_fall_ns"
.endc

.end
