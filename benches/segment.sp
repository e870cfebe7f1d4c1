segment: half A with its code held, input swept 75 mV past both edges of its segment
.include ../design/mdac_a.spice
* Four units high put A's DAC at +75 mV, the middle of the segment from 0 to 150 mV. The input
* steps 10 mV a conversion from -75 mV to +225 mV, so the residue spans +-600 mV differential.

* SUPPLY AND REFERENCES
VDD VDD 0 {vdd}
VREFP REFP_SRC 0 {vrefp}
RREFP REFP_SRC VREFP 10
VREFN REFN_SRC 0 {vrefn}
RREFN REFN_SRC VREFN 10
VVCM VCM_SRC 0 {vcm}
RVCM VCM_SRC VCM 10
XCREFP VREFP 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=2
XCREFN VREFN 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=2

* CLOCK AND BIAS
VCLK CLK_SRC 0 pulse(0 {vdd} 0 200p 200p 49.8n 100n)
RCLK CLK_SRC CLK 50
XCLK CLK PH1 PH1B PH1E PH1EB PH2 PH2B LATCH VDD 0 clkgen
XBIAS IOTA_A IOTA_B IFLASH VCMI VPRE VDD 0 bias
XMB IOTA_B IOTA_B VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMF IFLASH IFLASH 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XCVCMI VCMI 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCVPRE VPRE 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1

* INPUT STEPS
.func slot(t) {max(0, min(30, floor((t - 60n)/100n) - 1))}
BINP INP_SRC 0 V = {0.9 + 0.5*(-0.075 + 10m*slot(time))}
BINN INN_SRC 0 V = {0.9 - 0.5*(-0.075 + 10m*slot(time))}
RINP INP_SRC INP 50
RINN INN_SRC INN 50

* HALF A, CODE HELD
XMDACA INP INN VREFP VREFN VCM VCMI IOTA_A PH1 PH1B PH1E PH2 PH2B
+ VDD VDD VDD VDD 0 0 0
+ 0 0 0 0 VDD VDD VDD
+ VDD VDD VDD VDD VDD VDD VDD
+ RESP RESN RESP RESN CMFB CMFB VDD 0 mdac_a
XLP RESP 0 sky130_fd_pr__cap_mim_m3_1 W=14.14 L=14.14 MF=1
XLN RESN 0 sky130_fd_pr__cap_mim_m3_1 W=14.14 L=14.14 MF=1

.option klu trtol=2

.control
save v(inp_src) v(inn_src) v(resp) v(resn)
tran 1n 3.305u
linearize v(inp_src) v(inn_src) v(resp) v(resn)
let dt = time[1] - time[0]
let m = 2
while m < 33
  let is = floor((45n + m*100n)/dt + 0.5)
  let ir = floor(((m + 1)*100n - 1n)/dt + 0.5)
  let vin = v(inp_src)[is] - v(inn_src)[is]
  let residue = v(resp)[ir] - v(resn)[ir]
  echo "point $&m $&vin $&residue"
  let m = m + 1
end
.endc
.end
