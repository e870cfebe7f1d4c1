thresholds_rig: every flash threshold on the shared ladder, each comparator with its own input
* SUPPLY AND REFERENCES
VDD VDD 0 {vdd}
VREFP REFP_SRC 0 {vrefp}
RREFP REFP_SRC VREFP 10
VREFN REFN_SRC 0 {vrefn}
RREFN REFN_SRC VREFN 10
XCREFP VREFP 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=2
XCREFN VREFN 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=2

* CLOCK AND BIAS
VCLK CLK_SRC 0 pulse(0 {vdd} 0 200p 200p 49.8n 100n)
RCLK CLK_SRC CLK 50
XCLK CLK PH1 PH1B PH1E PH1EB PH2 PH2B LATCH VDD 0 clkgen
XBIAS IOTA_A IOTA_B IFLASH VCMI VPRE VDD 0 bias
XMA IOTA_A IOTA_A VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMB IOTA_B IOTA_B VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMREF IFLASH IFLASH 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XCVCMI VCMI 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCVPRE VPRE 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XLAD VREFP VREFN T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 0 ladder

* INPUT STEPS
* Every comparator has its own input and bootstrap drivers, so all 15 walk through their windows
* in the same conversions, and no comparator's kickback reaches another's input. The first run
* steps 8 mV a conversion over +-32 mV around each nominal threshold; the second walks 12 steps of
* 1 mV from 5.5 mV below the middle of the step where the first one flipped.
* Conversion m samples slot m - 1, and conversion 0 only settles the circuit. Each step starts
* 10 ns into the amplify phase before it and ramps in 200 ps.
.param fine=0 c1=0 c2=0 c3=0 c4=0 c5=0 c6=0 c7=0 c8=0 c9=0 c10=0 c11=0 c12=0 c13=0 c14=0 c15=0
.func phase(t) {(t - 60n)/100n}
.func slot(t) {max(0, floor(phase(t)) + min(1, (phase(t) - floor(phase(t)))*100n/200p))}
.func center(k) {k == 1 ? c1 : k == 2 ? c2 : k == 3 ? c3 : k == 4 ? c4 : k == 5 ? c5 : k == 6 ? c6 : k == 7 ? c7 : k == 8 ? c8 : k == 9 ? c9 : k == 10 ? c10 : k == 11 ? c11 : k == 12 ? c12 : k == 13 ? c13 : k == 14 ? c14 : c15}
.func vin(k, t) {fine == 0 ? (k - 8)*75m - 32m + 8m*min(8, slot(t)) : center(k) - 5.5m + 1m*min(11, slot(t))}

* COMPARATORS, j = k - 8
BINP1 SRCP1 0 V = {vcm + 0.5*vin(1, time)}
BINN1 SRCN1 0 V = {vcm - 0.5*vin(1, time)}
RINP1 SRCP1 INP1 50
RINN1 SRCN1 INN1 50
XBOOTP1 INP1 BSP1 PH1 PH1B VDD 0 bootstrap
XBOOTN1 INN1 BSN1 PH1 PH1B VDD 0 bootstrap
XC1 INP1 INN1 BSP1 BSN1 T1 T15 VPRE IFLASH PH1 PH1B PH1E LATCH Q1 QB1 DEC1 VDD 0 comparator
XLQ1 Q1 0 sky130_fd_pr__cap_mim_m3_1 W=3.16 L=3.16 MF=1
BINP2 SRCP2 0 V = {vcm + 0.5*vin(2, time)}
BINN2 SRCN2 0 V = {vcm - 0.5*vin(2, time)}
RINP2 SRCP2 INP2 50
RINN2 SRCN2 INN2 50
XBOOTP2 INP2 BSP2 PH1 PH1B VDD 0 bootstrap
XBOOTN2 INN2 BSN2 PH1 PH1B VDD 0 bootstrap
XC2 INP2 INN2 BSP2 BSN2 T2 T14 VPRE IFLASH PH1 PH1B PH1E LATCH Q2 QB2 DEC2 VDD 0 comparator
XLQ2 Q2 0 sky130_fd_pr__cap_mim_m3_1 W=3.16 L=3.16 MF=1
BINP3 SRCP3 0 V = {vcm + 0.5*vin(3, time)}
BINN3 SRCN3 0 V = {vcm - 0.5*vin(3, time)}
RINP3 SRCP3 INP3 50
RINN3 SRCN3 INN3 50
XBOOTP3 INP3 BSP3 PH1 PH1B VDD 0 bootstrap
XBOOTN3 INN3 BSN3 PH1 PH1B VDD 0 bootstrap
XC3 INP3 INN3 BSP3 BSN3 T3 T13 VPRE IFLASH PH1 PH1B PH1E LATCH Q3 QB3 DEC3 VDD 0 comparator
XLQ3 Q3 0 sky130_fd_pr__cap_mim_m3_1 W=3.16 L=3.16 MF=1
BINP4 SRCP4 0 V = {vcm + 0.5*vin(4, time)}
BINN4 SRCN4 0 V = {vcm - 0.5*vin(4, time)}
RINP4 SRCP4 INP4 50
RINN4 SRCN4 INN4 50
XBOOTP4 INP4 BSP4 PH1 PH1B VDD 0 bootstrap
XBOOTN4 INN4 BSN4 PH1 PH1B VDD 0 bootstrap
XC4 INP4 INN4 BSP4 BSN4 T4 T12 VPRE IFLASH PH1 PH1B PH1E LATCH Q4 QB4 DEC4 VDD 0 comparator
XLQ4 Q4 0 sky130_fd_pr__cap_mim_m3_1 W=3.16 L=3.16 MF=1
BINP5 SRCP5 0 V = {vcm + 0.5*vin(5, time)}
BINN5 SRCN5 0 V = {vcm - 0.5*vin(5, time)}
RINP5 SRCP5 INP5 50
RINN5 SRCN5 INN5 50
XBOOTP5 INP5 BSP5 PH1 PH1B VDD 0 bootstrap
XBOOTN5 INN5 BSN5 PH1 PH1B VDD 0 bootstrap
XC5 INP5 INN5 BSP5 BSN5 T5 T11 VPRE IFLASH PH1 PH1B PH1E LATCH Q5 QB5 DEC5 VDD 0 comparator
XLQ5 Q5 0 sky130_fd_pr__cap_mim_m3_1 W=3.16 L=3.16 MF=1
BINP6 SRCP6 0 V = {vcm + 0.5*vin(6, time)}
BINN6 SRCN6 0 V = {vcm - 0.5*vin(6, time)}
RINP6 SRCP6 INP6 50
RINN6 SRCN6 INN6 50
XBOOTP6 INP6 BSP6 PH1 PH1B VDD 0 bootstrap
XBOOTN6 INN6 BSN6 PH1 PH1B VDD 0 bootstrap
XC6 INP6 INN6 BSP6 BSN6 T6 T10 VPRE IFLASH PH1 PH1B PH1E LATCH Q6 QB6 DEC6 VDD 0 comparator
XLQ6 Q6 0 sky130_fd_pr__cap_mim_m3_1 W=3.16 L=3.16 MF=1
BINP7 SRCP7 0 V = {vcm + 0.5*vin(7, time)}
BINN7 SRCN7 0 V = {vcm - 0.5*vin(7, time)}
RINP7 SRCP7 INP7 50
RINN7 SRCN7 INN7 50
XBOOTP7 INP7 BSP7 PH1 PH1B VDD 0 bootstrap
XBOOTN7 INN7 BSN7 PH1 PH1B VDD 0 bootstrap
XC7 INP7 INN7 BSP7 BSN7 T7 T9 VPRE IFLASH PH1 PH1B PH1E LATCH Q7 QB7 DEC7 VDD 0 comparator
XLQ7 Q7 0 sky130_fd_pr__cap_mim_m3_1 W=3.16 L=3.16 MF=1
BINP8 SRCP8 0 V = {vcm + 0.5*vin(8, time)}
BINN8 SRCN8 0 V = {vcm - 0.5*vin(8, time)}
RINP8 SRCP8 INP8 50
RINN8 SRCN8 INN8 50
XBOOTP8 INP8 BSP8 PH1 PH1B VDD 0 bootstrap
XBOOTN8 INN8 BSN8 PH1 PH1B VDD 0 bootstrap
XC8 INP8 INN8 BSP8 BSN8 T8 T8 VPRE IFLASH PH1 PH1B PH1E LATCH Q8 QB8 DEC8 VDD 0 comparator
XLQ8 Q8 0 sky130_fd_pr__cap_mim_m3_1 W=3.16 L=3.16 MF=1
BINP9 SRCP9 0 V = {vcm + 0.5*vin(9, time)}
BINN9 SRCN9 0 V = {vcm - 0.5*vin(9, time)}
RINP9 SRCP9 INP9 50
RINN9 SRCN9 INN9 50
XBOOTP9 INP9 BSP9 PH1 PH1B VDD 0 bootstrap
XBOOTN9 INN9 BSN9 PH1 PH1B VDD 0 bootstrap
XC9 INP9 INN9 BSP9 BSN9 T9 T7 VPRE IFLASH PH1 PH1B PH1E LATCH Q9 QB9 DEC9 VDD 0 comparator
XLQ9 Q9 0 sky130_fd_pr__cap_mim_m3_1 W=3.16 L=3.16 MF=1
BINP10 SRCP10 0 V = {vcm + 0.5*vin(10, time)}
BINN10 SRCN10 0 V = {vcm - 0.5*vin(10, time)}
RINP10 SRCP10 INP10 50
RINN10 SRCN10 INN10 50
XBOOTP10 INP10 BSP10 PH1 PH1B VDD 0 bootstrap
XBOOTN10 INN10 BSN10 PH1 PH1B VDD 0 bootstrap
XC10 INP10 INN10 BSP10 BSN10 T10 T6 VPRE IFLASH PH1 PH1B PH1E LATCH Q10 QB10 DEC10 VDD 0 comparator
XLQ10 Q10 0 sky130_fd_pr__cap_mim_m3_1 W=3.16 L=3.16 MF=1
BINP11 SRCP11 0 V = {vcm + 0.5*vin(11, time)}
BINN11 SRCN11 0 V = {vcm - 0.5*vin(11, time)}
RINP11 SRCP11 INP11 50
RINN11 SRCN11 INN11 50
XBOOTP11 INP11 BSP11 PH1 PH1B VDD 0 bootstrap
XBOOTN11 INN11 BSN11 PH1 PH1B VDD 0 bootstrap
XC11 INP11 INN11 BSP11 BSN11 T11 T5 VPRE IFLASH PH1 PH1B PH1E LATCH Q11 QB11 DEC11 VDD 0 comparator
XLQ11 Q11 0 sky130_fd_pr__cap_mim_m3_1 W=3.16 L=3.16 MF=1
BINP12 SRCP12 0 V = {vcm + 0.5*vin(12, time)}
BINN12 SRCN12 0 V = {vcm - 0.5*vin(12, time)}
RINP12 SRCP12 INP12 50
RINN12 SRCN12 INN12 50
XBOOTP12 INP12 BSP12 PH1 PH1B VDD 0 bootstrap
XBOOTN12 INN12 BSN12 PH1 PH1B VDD 0 bootstrap
XC12 INP12 INN12 BSP12 BSN12 T12 T4 VPRE IFLASH PH1 PH1B PH1E LATCH Q12 QB12 DEC12 VDD 0 comparator
XLQ12 Q12 0 sky130_fd_pr__cap_mim_m3_1 W=3.16 L=3.16 MF=1
BINP13 SRCP13 0 V = {vcm + 0.5*vin(13, time)}
BINN13 SRCN13 0 V = {vcm - 0.5*vin(13, time)}
RINP13 SRCP13 INP13 50
RINN13 SRCN13 INN13 50
XBOOTP13 INP13 BSP13 PH1 PH1B VDD 0 bootstrap
XBOOTN13 INN13 BSN13 PH1 PH1B VDD 0 bootstrap
XC13 INP13 INN13 BSP13 BSN13 T13 T3 VPRE IFLASH PH1 PH1B PH1E LATCH Q13 QB13 DEC13 VDD 0 comparator
XLQ13 Q13 0 sky130_fd_pr__cap_mim_m3_1 W=3.16 L=3.16 MF=1
BINP14 SRCP14 0 V = {vcm + 0.5*vin(14, time)}
BINN14 SRCN14 0 V = {vcm - 0.5*vin(14, time)}
RINP14 SRCP14 INP14 50
RINN14 SRCN14 INN14 50
XBOOTP14 INP14 BSP14 PH1 PH1B VDD 0 bootstrap
XBOOTN14 INN14 BSN14 PH1 PH1B VDD 0 bootstrap
XC14 INP14 INN14 BSP14 BSN14 T14 T2 VPRE IFLASH PH1 PH1B PH1E LATCH Q14 QB14 DEC14 VDD 0 comparator
XLQ14 Q14 0 sky130_fd_pr__cap_mim_m3_1 W=3.16 L=3.16 MF=1
BINP15 SRCP15 0 V = {vcm + 0.5*vin(15, time)}
BINN15 SRCN15 0 V = {vcm - 0.5*vin(15, time)}
RINP15 SRCP15 INP15 50
RINN15 SRCN15 INN15 50
XBOOTP15 INP15 BSP15 PH1 PH1B VDD 0 bootstrap
XBOOTN15 INN15 BSN15 PH1 PH1B VDD 0 bootstrap
XC15 INP15 INN15 BSP15 BSN15 T15 T1 VPRE IFLASH PH1 PH1B PH1E LATCH Q15 QB15 DEC15 VDD 0 comparator
XLQ15 Q15 0 sky130_fd_pr__cap_mim_m3_1 W=3.16 L=3.16 MF=1

.option klu trtol=2

.control
save v(vdd) v(srcp1) v(srcn1) v(q1) v(srcp2) v(srcn2) v(q2) v(srcp3) v(srcn3) v(q3) v(srcp4) v(srcn4) v(q4) v(srcp5) v(srcn5) v(q5) v(srcp6) v(srcn6) v(q6) v(srcp7) v(srcn7) v(q7) v(srcp8) v(srcn8) v(q8) v(srcp9) v(srcn9) v(q9) v(srcp10) v(srcn10) v(q10) v(srcp11) v(srcn11) v(q11) v(srcp12) v(srcn12) v(q12) v(srcp13) v(srcn13) v(q13) v(srcp14) v(srcn14) v(q14) v(srcp15) v(srcn15) v(q15)

* COARSE STEPS
tran 1n 1.005u
linearize v(vdd) v(srcp1) v(srcn1) v(q1) v(srcp2) v(srcn2) v(q2) v(srcp3) v(srcn3) v(q3) v(srcp4) v(srcn4) v(q4) v(srcp5) v(srcn5) v(q5) v(srcp6) v(srcn6) v(q6) v(srcp7) v(srcn7) v(q7) v(srcp8) v(srcn8) v(q8) v(srcp9) v(srcn9) v(q9) v(srcp10) v(srcn10) v(q10) v(srcp11) v(srcn11) v(q11) v(srcp12) v(srcn12) v(q12) v(srcp13) v(srcn13) v(q13) v(srcp14) v(srcn14) v(q14) v(srcp15) v(srcn15) v(q15)
let dt = time[1] - time[0]
let half = v(vdd)[0]/2
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let m = 1
  let found = 0
  while m < 10
    let ic = floor(((m + 1)*100n - 1n)/dt + 0.5)
    if v(q$k)[ic] > half
      let is = floor((45n + m*100n)/dt + 0.5)
      let found = v(srcp$k)[is] - v(srcn$k)[is] - 4m
      if m = 1
        echo "Error: comparator $k is high from the first coarse step"
      end
      break
    end
    let m = m + 1
  end
  if m = 10
    echo "Error: comparator $k never trips in its coarse window"
  end
  let center$k = found
  echo "coarse $k $&found"
end

* FINE STEPS
alterparam fine = 1
alterparam c1 = $&center1
alterparam c2 = $&center2
alterparam c3 = $&center3
alterparam c4 = $&center4
alterparam c5 = $&center5
alterparam c6 = $&center6
alterparam c7 = $&center7
alterparam c8 = $&center8
alterparam c9 = $&center9
alterparam c10 = $&center10
alterparam c11 = $&center11
alterparam c12 = $&center12
alterparam c13 = $&center13
alterparam c14 = $&center14
alterparam c15 = $&center15
reset
tran 1n 1.305u
linearize v(vdd) v(srcp1) v(srcn1) v(q1) v(srcp2) v(srcn2) v(q2) v(srcp3) v(srcn3) v(q3) v(srcp4) v(srcn4) v(q4) v(srcp5) v(srcn5) v(q5) v(srcp6) v(srcn6) v(q6) v(srcp7) v(srcn7) v(q7) v(srcp8) v(srcn8) v(q8) v(srcp9) v(srcn9) v(q9) v(srcp10) v(srcn10) v(q10) v(srcp11) v(srcn11) v(q11) v(srcp12) v(srcn12) v(q12) v(srcp13) v(srcn13) v(q13) v(srcp14) v(srcn14) v(q14) v(srcp15) v(srcn15) v(q15)
let dt = time[1] - time[0]
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let m = 1
  while m < 13
    let is = floor((45n + m*100n)/dt + 0.5)
    let ic = floor(((m + 1)*100n - 1n)/dt + 0.5)
    let vin = v(srcp$k)[is] - v(srcn$k)[is]
    let decided = v(q$k)[ic]
    let j = $k - 8
    echo "ramp $&j $&vin $&decided"
    let m = m + 1
  end
end
.endc
.end
