sine: split stage on a near-Nyquist full-scale sine, 32 conversions of 15 cycles
.include ../design/split_stage.spice
.include stage_fixture.sp

* CLOCK
VCLK CLK_SRC 0 pulse(0 {vdd} 0 200p 200p 49.8n 100n)
RCLK CLK_SRC CLK 50

* INPUT SINE
* 15 cycles in 32 conversions, 4.6875 MHz at 10 MS/s, 1.18 Vpp differential.
.param amplitude=0.59 frequency=4.6875meg
BINP INP_SRC 0 V = {0.9 + 0.5*amplitude*sin(2*pi*frequency*(time - 250n))}
BINN INN_SRC 0 V = {0.9 - 0.5*amplitude*sin(2*pi*frequency*(time - 250n))}
RINP INP_SRC INP 50
RINN INN_SRC INN 50

.option klu trtol=2

.control
save v(resp_a) v(resn_a) v(resp_b) v(resn_b)
+ v(ta0) v(ta1) v(ta2) v(ta3) v(ta4) v(ta5) v(ta6)
+ v(tb0) v(tb1) v(tb2) v(tb3) v(tb4) v(tb5) v(tb6) v(tb7)
tran 1n 3.405u 0 4n
linearize v(resp_a) v(resn_a) v(resp_b) v(resn_b) v(ta0) v(ta1) v(ta2) v(ta3) v(ta4) v(ta5) v(ta6)
+ v(tb0) v(tb1) v(tb2) v(tb3) v(tb4) v(tb5) v(tb6) v(tb7)
let dt = time[1] - time[0]
let m = 2
while m < 34
  let ir = floor(((m + 1)*100n - 1n)/dt + 0.5)
  let ra = v(resp_a)[ir] - v(resn_a)[ir]
  let rb = v(resp_b)[ir] - v(resn_b)[ir]
  let a0 = v(ta0)[ir]
  let a1 = v(ta1)[ir]
  let a2 = v(ta2)[ir]
  let a3 = v(ta3)[ir]
  let a4 = v(ta4)[ir]
  let a5 = v(ta5)[ir]
  let a6 = v(ta6)[ir]
  let b0 = v(tb0)[ir]
  let b1 = v(tb1)[ir]
  let b2 = v(tb2)[ir]
  let b3 = v(tb3)[ir]
  let b4 = v(tb4)[ir]
  let b5 = v(tb5)[ir]
  let b6 = v(tb6)[ir]
  let b7 = v(tb7)[ir]
  echo "sample $&m $&ra $&rb A $&a0 $&a1 $&a2 $&a3 $&a4 $&a5 $&a6 B $&b0 $&b1 $&b2 $&b3 $&b4 $&b5 $&b6 $&b7"
  let m = m + 1
end
.endc
.end
