comparator: comparator j = +7 on the whole ladder, coarse then 1 mV steps through its threshold
* One comparator with its own flash-side input drivers, tail reference, clock and bias.

* SUPPLY AND REFERENCES
VDD VDD 0 {vdd}
VREFP REFP_SRC 0 {vrefp}
RREFP REFP_SRC VREFP 10
VREFN REFN_SRC 0 {vrefn}
RREFN REFN_SRC VREFN 10

* CLOCK AND BIAS
VCLK CLK_SRC 0 pulse(0 {vdd} 0 200p 200p 49.8n 100n)
RCLK CLK_SRC CLK 50
XCLK CLK PH1 PH1B PH1E PH1EB PH2 PH2B LATCH VDD 0 clkgen
XBIAS IOTA_A IOTA_B IFLASH VCMI VPRE VDD 0 bias
XMA IOTA_A IOTA_A VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMB IOTA_B IOTA_B VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XCVCMI VCMI 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCVPRE VPRE 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCREFP VREFP 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=2
XCREFN VREFN 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=2

* LADDER AND COMPARATOR
XLAD VREFP VREFN T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 0 ladder
XBOOTP INP BSP PH1 PH1B VDD 0 bootstrap
XBOOTN INN BSN PH1 PH1B VDD 0 bootstrap
XMREF IFLASH IFLASH 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XCMP INP INN BSP BSN T15 T1 VPRE IFLASH PH1 PH1B PH1E LATCH Q QB DEC VDD 0 comparator
XLQ Q 0 sky130_fd_pr__cap_mim_m3_1 W=3.16 L=3.16 MF=1
XLQB QB 0 sky130_fd_pr__cap_mim_m3_1 W=3.16 L=3.16 MF=1

* INPUT STEPS
* Conversion m samples slot m - 1, and conversion 0 only settles the circuit. Each step ramps in
* 200 ps, 10 ns into the amplify phase before. The first run steps 8 mV a conversion over +-32 mV
* around 525 mV; the second walks 12 steps of 1 mV from 5.5 mV below the middle of the step where
* the first one flipped.
.param fine=0 center=0.525
.func slot(t) {floor((t - 60n)/100n)}
.func level(n) {fine == 0 ? 0.525 - 32m + 8m*min(8, max(0, n)) : center - 5.5m + 1m*min(11, max(0, n))}
.func edge(t) {min(1, ((t - 60n)/100n - slot(t))*100n/200p)}
.func vin(t) {level(slot(t) - 1) + (level(slot(t)) - level(slot(t) - 1))*edge(t)}
BINP INP_SRC 0 V = {0.9 + 0.5*vin(time)}
BINN INN_SRC 0 V = {0.9 - 0.5*vin(time)}
RINP INP_SRC INP 50
RINN INN_SRC INN 50

.option klu trtol=2

.control
save v(inp_src) v(inn_src) v(q) v(vdd)

* COARSE STEPS
tran 1n 1.005u
linearize v(inp_src) v(inn_src) v(q) v(vdd)
let dt = time[1] - time[0]
let half = v(vdd)[0]/2
let m = 1
let found = 0
while m < 10
  let ic = floor(((m + 1)*100n - 1n)/dt + 0.5)
  if v(q)[ic] > half
    let is = floor((45n + m*100n)/dt + 0.5)
    let found = v(inp_src)[is] - v(inn_src)[is] - 4m
    if m = 1
      echo "Error: the comparator is high from the first coarse step"
    end
    break
  end
  let m = m + 1
end
if m = 10
  echo "Error: the comparator never trips in its coarse window"
end
echo "coarse $&found"

* FINE STEPS
alterparam fine = 1
alterparam center = $&found
reset
tran 1n 1.305u
linearize v(inp_src) v(inn_src) v(q)
let dt = time[1] - time[0]
let m = 1
while m < 13
  let is = floor((45n + m*100n)/dt + 0.5)
  let ic = floor(((m + 1)*100n - 1n)/dt + 0.5)
  let vin = v(inp_src)[is] - v(inn_src)[is]
  let decided = v(q)[ic]
  echo "decision $&m $&vin $&decided"
  let m = m + 1
end
.endc
.end
