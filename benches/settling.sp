settling: split stage residues after full-scale steps, against double-length phases
.include ../design/split_stage.spice
.include stage_fixture.sp

* CLOCK
.param period=100n
VCLK CLK_SRC 0 pulse(0 {vdd} 0 200p 200p {period/2 - 200p} {period})
RCLK CLK_SRC CLK 50

* INPUT STEPS
* Conversions 2 to 9 swing one half's residue between about -280 mV and +280 mV each time:
* +-445 mV for A, then +-370 mV for B. Each step lands 10 ns into the amplify phase before.
.param skip=2
.func slot(t) {floor((t - period/2 - 10n)/period) + 1 - skip}
.func level(n) {n < 0 ? 0 : n == 0 ? 0.445 : n == 1 ? -0.445 : n == 2 ? 0.445 : n == 3 ? -0.445 : n == 4 ? 0.37 : n == 5 ? -0.37 : n == 6 ? 0.37 : -0.37}
BINP INP_SRC 0 V = {0.9 + 0.5*level(slot(time))}
BINN INN_SRC 0 V = {0.9 - 0.5*level(slot(time))}
RINP INP_SRC INP 50
RINN INN_SRC INN 50

.option klu

.control
save v(resp_a) v(resn_a) v(resp_b) v(resn_b) v(inp) v(inn)

* NORMAL PHASES
tran 1n 1.005u
linearize
let dt = time[1] - time[0]
let m = 2
while m < 10
  let ir = floor(((m + 1)*100n - 1n)/dt + 0.5)
  let is = floor((50n + m*100n)/dt + 0.5)
  let vin = v(inp)[is] - v(inn)[is]
  let ra = v(resp_a)[ir] - v(resn_a)[ir]
  let rb = v(resp_b)[ir] - v(resn_b)[ir]
  echo "normal $&m $&vin $&ra $&rb"
  let m = m + 1
end

* DOUBLE-LENGTH PHASES
alterparam period=200n
reset
tran 1n 2.01u
linearize
let dt = time[1] - time[0]
let m = 2
while m < 10
  let ir = floor(((m + 1)*200n - 1n)/dt + 0.5)
  let is = floor((100n + m*200n)/dt + 0.5)
  let vin = v(inp)[is] - v(inn)[is]
  let ra = v(resp_a)[ir] - v(resn_a)[ir]
  let rb = v(resp_b)[ir] - v(resn_b)[ir]
  echo "reference $&m $&vin $&ra $&rb"
  let m = m + 1
end
.endc
.end
