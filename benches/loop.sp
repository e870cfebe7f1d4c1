loop: amplify-loop and common-mode loop gain of both halves, by double injection
.include ../design/mdac_a.spice
.include ../design/mdac_b.spice
* Both MDACs sample once and are then held in amplify. Each differential loop is broken at its
* OUT/FB pins and each common-mode loop at its CMO/CMI pins. A first run injects a voltage in
* series at every break, a second one a current into the driving side; 13 tones from 5 MHz to
* 320 MHz run at once, all whole periods of the 400 ns window, so each is read without leakage.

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
VCLK CLK_SRC 0 pwl(0 {vdd} 50n {vdd} 50.2n 0)
RCLK CLK_SRC CLK 50
XCLK CLK PH1 PH1B PH1E PH1EB PH2 PH2B LATCH VDD 0 clkgen
XBIAS IOTA_A IOTA_B IFLASH VCMI VPRE VDD 0 bias
XMF IFLASH IFLASH 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XCVCMI VCMI 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCVPRE VPRE 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1

* INPUTS AT ZERO RESIDUE
* Four units high puts A's DAC at +75 mV and B's at 0 V, so each half amplifies from the middle of its range.
VINPA INPA_SRC 0 {0.9 + 0.0375}
VINNA INNA_SRC 0 {0.9 - 0.0375}
RINPA INPA_SRC INPA 50
RINNA INNA_SRC INNA 50
VINB INB_SRC 0 0.9
RINPB INB_SRC INPB 50
RINNB INB_SRC INNB 50

XMDACA INPA INNA VREFP VREFN VCM VCMI IOTA_A PH1 PH1B PH1E PH2 PH2B
+ VDD VDD VDD VDD 0 0 0
+ 0 0 0 0 VDD VDD VDD
+ VDD VDD VDD VDD VDD VDD VDD
+ OUTPA OUTNA FBPA FBNA CMOA CMIA VDD 0 mdac_a
XMDACB INPB INNB VREFP VREFN VCM VCMI IOTA_B PH1 PH1B PH1E PH2 PH2B
+ VDD VDD VDD VDD 0 0 0 0
+ 0 0 0 0 VDD VDD VDD VDD
+ VDD VDD VDD VDD VDD VDD VDD VDD
+ OUTPB OUTNB FBPB FBNB CMOB CMIB VDD 0 mdac_b

* NEXT-STAGE LOADS
XLPA OUTPA 0 sky130_fd_pr__cap_mim_m3_1 W=14.14 L=14.14 MF=1
XLNA OUTNA 0 sky130_fd_pr__cap_mim_m3_1 W=14.14 L=14.14 MF=1
XLPB OUTPB 0 sky130_fd_pr__cap_mim_m3_1 W=14.14 L=14.14 MF=1
XLNB OUTNB 0 sky130_fd_pr__cap_mim_m3_1 W=14.14 L=14.14 MF=1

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
VSPB OUTPB MIDPB 0
VSNB OUTNB MIDNB 0
BVPB FBPB MIDPB V = {volts*tones(time)}
BVNB FBNB MIDNB V = {-volts*tones(time)}
BIPB 0 JPB I = {amps*1m*tones(time)}
VJPB JPB OUTPB 0
BINB 0 JNB I = {-amps*1m*tones(time)}
VJNB JNB OUTNB 0

* common-mode breaks at CMO/CMI
VSCA CMOA MIDCA 0
BVCA CMIA MIDCA V = {volts*tones(time)}
BICA 0 JCA I = {amps*50u*tones(time)}
VJCA JCA CMOA 0
VSCB CMOB MIDCB 0
BVCB CMIB MIDCB V = {volts*tones(time)}
BICB 0 JCB I = {amps*50u*tones(time)}
VJCB JCB CMOB 0

.control
save v(outpa) v(outna) v(fbpa) v(fbna) v(midpa) v(midna) v(cmoa) v(cmia) v(midca)
+ v(outpb) v(outnb) v(fbpb) v(fbnb) v(midpb) v(midnb) v(cmob) v(cmib) v(midcb)
+ i(vspa) i(vsna) i(vjpa) i(vjna) i(vsca) i(vjca) i(vspb) i(vsnb) i(vjpb) i(vjnb) i(vscb) i(vjcb)
+ v(vdd) v(vcmi) v(xmdaca.xota_xcore_tail) v(xmdacb.xota.xcore.tail)

* TAIL HEADROOM IN AMPLIFY
* Half A is its extracted netlist, where the tail is the flat net xota_xcore_tail.
tran 50p 600n
let drop_a = v(vdd) - v(xmdaca.xota_xcore_tail)
let drop_b = v(vdd) - v(xmdacb.xota.xcore.tail)
meas tran headroom_a find drop_a at=95n
meas tran headroom_b find drop_b at=95n
let tail_headroom_v = headroom_a
if headroom_b < headroom_a
  let tail_headroom_v = headroom_b
end
echo "tail_headroom_v = $&tail_headroom_v"

* SERIES VOLTAGE INJECTION
linearize
let first = floor(200n/(time[1] - time[0]) + 0.5)
let last = first + floor(400n/(time[1] - time[0]) + 0.5) - 1
let window = time[first,last]
foreach half a b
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
foreach half a b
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
