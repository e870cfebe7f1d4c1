mdac_loop: amplify-loop and common-mode loop gain of half A alone, by double injection
.include ../design/mdac_a.spice
* The MDAC samples once and is then held in amplify. Its differential loop is broken at the OUT/FB
* pins and its common-mode loop at the CMO/CMI pins. A first run injects a voltage in series at each
* break, a second one a current into the driving side; 13 tones from 5 MHz to 320 MHz run at once,
* all whole periods of the 400 ns window, so each is read without leakage.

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

* ONE SAMPLE, THEN AMPLIFY HELD
* The block is judged alone, so its phases come from sources through 50 ohm with 200 ps edges, in
* the clock generator's order: PH1E falls at 50 ns, PH1 0.3 ns later, PH2 rises 3 ns after PH1E.
VPH1E PH1E_SRC 0 pwl(0 {vdd} 50n {vdd} 50.2n 0)
RPH1E PH1E_SRC PH1E 50
VPH1 PH1_SRC 0 pwl(0 {vdd} 50.3n {vdd} 50.5n 0)
RPH1 PH1_SRC PH1 50
VPH1B PH1B_SRC 0 pwl(0 0 50.3n 0 50.5n {vdd})
RPH1B PH1B_SRC PH1B 50
VPH2 PH2_SRC 0 pwl(0 0 53n 0 53.2n {vdd})
RPH2 PH2_SRC PH2 50
VPH2B PH2B_SRC 0 pwl(0 {vdd} 53n {vdd} 53.2n 0)
RPH2B PH2B_SRC PH2B 50

* BIAS
* 20 uA into IBIAS from a source with the output resistance of a mirror, and VCMI at the bias
* divider's level through its Thevenin resistance, with the stage's decoupling.
IBIAS_A IOTA_A 0 20u
RBIAS_A IOTA_A 0 5meg
VVCMI VCMI_SRC 0 {0.5*vdd*10/18}
RVCMI VCMI_SRC VCMI 35k
XCVCMI VCMI 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1

* INPUTS AT ZERO RESIDUE
* Four units high puts A's DAC at +75 mV, so the half amplifies from the middle of its range.
VINPA INPA_SRC 0 {0.9 + 0.0375}
VINNA INNA_SRC 0 {0.9 - 0.0375}
RINPA INPA_SRC INPA 50
RINNA INNA_SRC INNA 50

XMDACA INPA INNA VREFP VREFN VCM VCMI IOTA_A PH1 PH1B PH1E PH2 PH2B
+ VDD VDD VDD VDD 0 0 0
+ 0 0 0 0 VDD VDD VDD
+ VDD VDD VDD VDD VDD VDD VDD
+ OUTPA OUTNA FBPA FBNA CMOA CMIA VDD 0 mdac_a

* NEXT-STAGE LOADS
XLPA OUTPA 0 sky130_fd_pr__cap_mim_m3_1 W=14.14 L=14.14 MF=1
XLNA OUTNA 0 sky130_fd_pr__cap_mim_m3_1 W=14.14 L=14.14 MF=1

* INJECTION
* volts and amps scale the series voltages and the shunt currents; one of them is zero in each run.
.param volts=1 amps=0 start=100n
.func tone(t, n) {sin(2*pi*n*2.5meg*(t - start))}
.func tones(t) {t < start ? 0 : 1m*(tone(t,2) + tone(t,3) + tone(t,4) + tone(t,6) + tone(t,8) + tone(t,12) + tone(t,16)
+ + tone(t,24) + tone(t,32) + tone(t,48) + tone(t,64) + tone(t,96) + tone(t,128))}

* differential breaks at OUT/FB, with the current sensed on the driving side
VSPA OUTPA MIDPA 0
VSNA OUTNA MIDNA 0
BVPA FBPA MIDPA V = {volts*tones(time)}
BVNA FBNA MIDNA V = {-volts*tones(time)}
BIPA 0 JPA I = {amps*1m*tones(time)}
VJPA JPA OUTPA 0
BINA 0 JNA I = {-amps*1m*tones(time)}
VJNA JNA OUTNA 0

* common-mode breaks at CMO/CMI
VSCA CMOA MIDCA 0
BVCA CMIA MIDCA V = {volts*tones(time)}
BICA 0 JCA I = {amps*50u*tones(time)}
VJCA JCA CMOA 0

.control
save v(outpa) v(outna) v(fbpa) v(fbna) v(midpa) v(midna) v(cmoa) v(cmia) v(midca)
+ i(vspa) i(vsna) i(vjpa) i(vjna) i(vsca) i(vjca)

tran 50p 600n

* SERIES VOLTAGE INJECTION
linearize
let first = floor(200n/(time[1] - time[0]) + 0.5)
let last = first + floor(400n/(time[1] - time[0]) + 0.5) - 1
let window = time[first,last]
foreach half a
  let vy = (v(fbp$half)[first,last] - v(fbn$half)[first,last])/2
  let ix = (i(vsp$half)[first,last] - i(vsn$half)[first,last])/2
  let vs = (v(fbp$half)[first,last] - v(midp$half)[first,last] - v(fbn$half)[first,last] + v(midn$half)[first,last])/2
  let cy = v(cmi$half)[first,last]
  let cx = i(vsc$half)[first,last]
  let cs = v(cmi$half)[first,last] - v(midc$half)[first,last]
  foreach n 2 3 4 6 8 12 16 24 32 48 64 96 128
    let c = cos(2*pi*$n*2.5meg*window)
    let s = sin(2*pi*$n*2.5meg*window)
    let a1 = mean(vy*c)
    let a2 = -mean(vy*s)
    let a3 = mean(ix*c)
    let a4 = -mean(ix*s)
    let a5 = mean(vs*c)
    let a6 = -mean(vs*s)
    echo "voltage $half dm $n $&a1 $&a2 $&a3 $&a4 $&a5 $&a6"
    let a1 = mean(cy*c)
    let a2 = -mean(cy*s)
    let a3 = mean(cx*c)
    let a4 = -mean(cx*s)
    let a5 = mean(cs*c)
    let a6 = -mean(cs*s)
    echo "voltage $half cm $n $&a1 $&a2 $&a3 $&a4 $&a5 $&a6"
  end
end

* SHUNT CURRENT INJECTION
alterparam volts = 0
alterparam amps = 1
reset
tran 50p 600n
linearize
let first = floor(200n/(time[1] - time[0]) + 0.5)
let last = first + floor(400n/(time[1] - time[0]) + 0.5) - 1
let window = time[first,last]
foreach half a
  let vx = (v(outp$half)[first,last] - v(outn$half)[first,last])/2
  let is = (i(vjp$half)[first,last] - i(vjn$half)[first,last])/2
  let cx = v(cmo$half)[first,last]
  let cs = i(vjc$half)[first,last]
  foreach n 2 3 4 6 8 12 16 24 32 48 64 96 128
    let c = cos(2*pi*$n*2.5meg*window)
    let s = sin(2*pi*$n*2.5meg*window)
    let a1 = mean(vx*c)
    let a2 = -mean(vx*s)
    let a3 = mean(is*c)
    let a4 = -mean(is*s)
    echo "current $half dm $n $&a1 $&a2 $&a3 $&a4"
    let a1 = mean(cx*c)
    let a2 = -mean(cx*s)
    let a3 = mean(cs*c)
    let a4 = -mean(cs*s)
    echo "current $half cm $n $&a1 $&a2 $&a3 $&a4"
  end
end
.endc
.end
