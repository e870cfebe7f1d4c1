stress: device voltages in half A's bootstraps, sampling and DAC switches on both clock edges
.include ../design/mdac_a.spice
* The inputs sit at the ends of the full scale (INP at 1.2 V, INN at 0.6 V), where the boosted gates
* reach IN + VDD. Every unit is high, the code this input takes, so the reference switches close in
* amplify. The flash and half B use the same bootstrap and units, on the same phases.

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
* PH1 and PH1B also carry 1 pF each, for the flash and half B.
VCLK CLK_SRC 0 pulse(0 {vdd} 0 200p 200p 49.8n 100n)
RCLK CLK_SRC CLK 50
XCLK CLK PH1 PH1B PH1E PH1EB PH2 PH2B LATCH VDD 0 clkgen
XLPH1 PH1 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
XLPH1B PH1B 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
XBIAS IOTA_A IOTA_B IFLASH VCMI VPRE VDD 0 bias
XMB IOTA_B IOTA_B VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMF IFLASH IFLASH 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XCVCMI VCMI 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCVPRE VPRE 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1

* INPUTS AT THE ENDS OF THE RANGE
VINP INP_SRC 0 1.2
VINN INN_SRC 0 0.6
RINP INP_SRC INP 50
RINN INN_SRC INN 50

* HALF A, ALL UNITS HIGH
XMDACA INP INN VREFP VREFN VCM VCMI IOTA_A PH1 PH1B PH1E PH2 PH2B
+ VDD VDD VDD VDD VDD VDD VDD
+ 0 0 0 0 0 0 0
+ VDD VDD VDD VDD VDD VDD VDD
+ RESP RESN RESP RESN CMFB CMFB VDD 0 mdac_a
XLP RESP 0 sky130_fd_pr__cap_mim_m3_1 W=14.14 L=14.14 MF=1
XLN RESN 0 sky130_fd_pr__cap_mim_m3_1 W=14.14 L=14.14 MF=1

.option klu trtol=2

.control
* The first conversion starts from the operating point and is left out. Every accepted time point
* goes to the raw file, so short edges are seen as the solver saw them.
tran 0.1n 300n 100n 0.5n
write stress.raw
.endc
.end
