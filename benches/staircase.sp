staircase: split stage converting 16 of the 64 input steps across the full scale
.include ../design/split_stage.spice

.include stage_fixture.sp

* CLOCK
VCLK CLK_SRC 0 pulse(0 {vdd} 0 200p 200p 49.8n 100n)
RCLK CLK_SRC CLK 50

* INPUT STAIRCASE
* The 64 steps across the full scale run as four parts of 16. Conversion 0 of a part is a warm-up
* at the previous part's last input, and conversion m (1 to 16) samples step 16 part + m - 1. Each
* step starts 10 ns into the previous amplify phase and ramps in 200 ps, so the flash and both
* halves see a settled input.
.param part=0 period=100n first=-0.590625 step=18.75m
.param judged_part={part}
.param warmup_index={16*judged_part - 1}
.func phase(t) {(t - 60n)/period}
.func level(t) {max(0, min(16, floor(phase(t)) + min(1, (phase(t) - floor(phase(t)))*period/200p)))}
BINP INP_SRC 0 V = {0.9 + 0.5*(first + step*(warmup_index + level(time)))}
BINN INN_SRC 0 V = {0.9 - 0.5*(first + step*(warmup_index + level(time)))}
RINP INP_SRC INP 50
RINN INN_SRC INN 50

.option klu trtol=2

.control
save v(inp_src) v(inn_src) v(resp_a) v(resn_a) v(resp_b) v(resn_b)
+ v(ta0) v(ta1) v(ta2) v(ta3) v(ta4) v(ta5) v(ta6)
+ v(tb0) v(tb1) v(tb2) v(tb3) v(tb4) v(tb5) v(tb6) v(tb7)
+ i(vdd) i(vrefp) i(vrefn) i(vvcm)
tran 1n 1.705u 0 4n

* SUPPLY CURRENTS OVER THE CONVERSIONS
let refp_abs = abs(i(vrefp))
let refn_abs = abs(i(vrefn))
let vcm_abs = abs(i(vvcm))
let vdd_drawn = -i(vdd)
meas tran mean_vdd avg vdd_drawn from=100n to=1.7u
meas tran mean_refp avg refp_abs from=100n to=1.7u
meas tran mean_refn avg refn_abs from=100n to=1.7u
meas tran mean_vcm avg vcm_abs from=100n to=1.7u
echo "supply $&mean_vdd $&mean_refp $&mean_refn $&mean_vcm"

* ONE RECORD A CONVERSION
* Input at the sampling edge, codes and residues 1 ns before the clock edge that ends amplify.
linearize v(inp_src) v(inn_src) v(resp_a) v(resn_a) v(resp_b) v(resn_b) v(ta0) v(ta1) v(ta2) v(ta3) v(ta4) v(ta5) v(ta6)
+ v(tb0) v(tb1) v(tb2) v(tb3) v(tb4) v(tb5) v(tb6) v(tb7)
let dt = time[1] - time[0]
let m = 1
while m < 17
  let is = floor((45n + m*100n)/dt + 0.5)
  let ic = floor(((m + 1)*100n - 1n)/dt + 0.5)
  let ir = floor(((m + 1)*100n - 1n)/dt + 0.5)
  let vin = v(inp_src)[is] - v(inn_src)[is]
  let ra = v(resp_a)[ir] - v(resn_a)[ir]
  let rb = v(resp_b)[ir] - v(resn_b)[ir]
  let a0 = v(ta0)[ic]
  let a1 = v(ta1)[ic]
  let a2 = v(ta2)[ic]
  let a3 = v(ta3)[ic]
  let a4 = v(ta4)[ic]
  let a5 = v(ta5)[ic]
  let a6 = v(ta6)[ic]
  let b0 = v(tb0)[ic]
  let b1 = v(tb1)[ic]
  let b2 = v(tb2)[ic]
  let b3 = v(tb3)[ic]
  let b4 = v(tb4)[ic]
  let b5 = v(tb5)[ic]
  let b6 = v(tb6)[ic]
  let b7 = v(tb7)[ic]
  echo "conversion $&m $&vin $&ra $&rb A $&a0 $&a1 $&a2 $&a3 $&a4 $&a5 $&a6 B $&b0 $&b1 $&b2 $&b3 $&b4 $&b5 $&b6 $&b7"
  let m = m + 1
end
.endc
.end
