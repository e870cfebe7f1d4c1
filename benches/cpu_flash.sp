cpu_flash: CPU time of flash conversions, over conversions 1 to 4 of five
.include ../design/flash.spice
* The flash on its ladder with the clock generator and the bias, as in the stage, and no MDAC.

* SUPPLY AND REFERENCES
VDD VDD 0 {vdd}
VREFP REFP_SRC 0 {vrefp}
RREFP REFP_SRC VREFP 10
VREFN REFN_SRC 0 {vrefn}
RREFN REFN_SRC VREFN 10
XCREFP VREFP 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=2
XCREFN VREFN 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=2
XCLK CLK PH1 PH1B PH1E PH1EB PH2 PH2B LATCH VDD 0 clkgen
XBIAS IOTA_A IOTA_B IFLASH VCMI VPRE VDD 0 bias
XMA IOTA_A IOTA_A VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMB IOTA_B IOTA_B VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XCVCMI VCMI 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCVPRE VPRE 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XLAD VREFP VREFN T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 0 ladder
XFLASH INP INN T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VPRE IFLASH PH1 PH1B PH1E LATCH
+ Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ QB1 QB2 QB3 QB4 QB5 QB6 QB7 QB8 QB9 QB10 QB11 QB12 QB13 QB14 QB15
+ DEC1 DEC2 DEC3 DEC4 DEC5 DEC6 DEC7 DEC8 DEC9 DEC10 DEC11 DEC12 DEC13 DEC14 DEC15
+ VDD 0 flash

* CLOCK
VCLK CLK_SRC 0 pulse(0 {vdd} 0 200p 200p 49.8n 100n)
RCLK CLK_SRC CLK 50

* INPUT
* A slow ramp across two segments of each half, so the flash decisions and the DAC switches move.
BINP INP_SRC 0 V = {0.9 + 0.5*(-0.2 + 0.4*time/500n)}
BINN INN_SRC 0 V = {0.9 - 0.5*(-0.2 + 0.4*time/500n)}
RINP INP_SRC INP 50
RINN INN_SRC INN 50

.option klu trtol=2

.control
save v(q1) v(q8) v(q15)
* The timers are read after conversion 0, which starts from the operating point, and at the end.
stop when time > 100n
tran 1n 500n 0 4n
rusage trantime > cpu_start.txt
rusage traniter > iterations_start.txt
delete all
resume
rusage trantime > cpu_end.txt
rusage traniter > iterations_end.txt
set cpu_start = ( `cat cpu_start.txt` )
set cpu_end = ( `cat cpu_end.txt` )
set iterations_start = ( `cat iterations_start.txt` )
set iterations_end = ( `cat iterations_end.txt` )
let conversion_s = ($cpu_end[5] - $cpu_start[5])/4
let conversion_iterations = ($iterations_end[4] - $iterations_start[4])/4
echo "conversion_s = $&conversion_s"
echo "conversion_iterations = $&conversion_iterations"
.endc
.end
