settling: split stage residues after full-scale steps, against double-length phases
.include ../design/split_stage.spice
.include stage_fixture.sp

* CLOCK
.param period=100n
VCLK CLK_SRC 0 pulse(0 {vdd} 0 200p 200p {period/2 - 200p} {period})
RCLK CLK_SRC CLK 50

* INPUT STEPS
* Conversions 2 to 5 step the input between -597 and +597 mV, across the full scale, which swings
* A's residue between about -290 and +290 mV. Conversions 6 to 9 step it between -513 and +513 mV,
* which swings B's. Every input keeps 12 mV or more from the nearest threshold, so both runs take
* the same decisions. Each step starts 10 ns into the amplify phase before and ramps in 200 ps.
.param skip=2
.func phase(t) {(t - period/2 - 10n)/period + 1 - skip}
.func level(n) {n < 0 ? 0 : n == 0 ? 0.597 : n == 1 ? -0.597 : n == 2 ? 0.597 : n == 3 ? -0.597 : n == 4 ? 0.513 : n == 5 ? -0.513 : n == 6 ? 0.513 : -0.513}
.func edge(t) {min(1, (phase(t) - floor(phase(t)))*period/200p)}
.func input(t) {level(floor(phase(t)) - 1) + (level(floor(phase(t))) - level(floor(phase(t)) - 1))*edge(t)}
BINP INP_SRC 0 V = {0.9 + 0.5*input(time)}
BINN INN_SRC 0 V = {0.9 - 0.5*input(time)}
RINP INP_SRC INP 50
RINN INN_SRC INN 50

.option klu trtol=2

.control
save v(resp_a) v(resn_a) v(resp_b) v(resn_b) v(inp_src) v(inn_src)
+ v(ta0) v(ta1) v(ta2) v(ta3) v(ta4) v(ta5) v(ta6) v(tb0) v(tb1) v(tb2) v(tb3) v(tb4) v(tb5) v(tb6) v(tb7)

* NORMAL PHASES
tran 1n 1.005u 0 4n
linearize v(resp_a) v(resn_a) v(resp_b) v(resn_b) v(inp_src) v(inn_src) v(ta0) v(ta1) v(ta2) v(ta3) v(ta4) v(ta5) v(ta6)
+ v(tb0) v(tb1) v(tb2) v(tb3) v(tb4) v(tb5) v(tb6) v(tb7)
wrdata settling_wave.txt v(inp_src)-v(inn_src) v(resp_a)-v(resn_a) v(resp_b)-v(resn_b)
let dt = time[1] - time[0]
let m = 2
while m < 10
  let ir = floor(((m + 1)*100n - 1n)/dt + 0.5)
  let is = floor((45n + m*100n)/dt + 0.5)
  let vin = v(inp_src)[is] - v(inn_src)[is]
  let ra = v(resp_a)[ir] - v(resn_a)[ir]
  let rb = v(resp_b)[ir] - v(resn_b)[ir]
  let ka = 0
  let kb = 0
  foreach bit 0 1 2 3 4 5 6
    let ka = ka + (v(ta$bit)[ir] gt 0.9)
  end
  foreach bit 0 1 2 3 4 5 6 7
    let kb = kb + (v(tb$bit)[ir] gt 0.9)
  end
  set swung = A
  if m > 5
    set swung = B
  end
  echo "normal $&m $swung $&vin $&ra $&rb $&ka $&kb"
  let m = m + 1
end

* DOUBLE-LENGTH PHASES
alterparam period=200n
reset
tran 1n 2.01u 0 4n
linearize v(resp_a) v(resn_a) v(resp_b) v(resn_b) v(inp_src) v(inn_src) v(ta0) v(ta1) v(ta2) v(ta3) v(ta4) v(ta5) v(ta6)
+ v(tb0) v(tb1) v(tb2) v(tb3) v(tb4) v(tb5) v(tb6) v(tb7)
let dt = time[1] - time[0]
let m = 2
while m < 10
  let ir = floor(((m + 1)*200n - 1n)/dt + 0.5)
  let is = floor((95n + m*200n)/dt + 0.5)
  let vin = v(inp_src)[is] - v(inn_src)[is]
  let ra = v(resp_a)[ir] - v(resn_a)[ir]
  let rb = v(resp_b)[ir] - v(resn_b)[ir]
  let ka = 0
  let kb = 0
  foreach bit 0 1 2 3 4 5 6
    let ka = ka + (v(ta$bit)[ir] gt 0.9)
  end
  foreach bit 0 1 2 3 4 5 6 7
    let kb = kb + (v(tb$bit)[ir] gt 0.9)
  end
  set swung = A
  if m > 5
    set swung = B
  end
  echo "reference $&m $swung $&vin $&ra $&rb $&ka $&kb"
  let m = m + 1
end
.endc
.end
