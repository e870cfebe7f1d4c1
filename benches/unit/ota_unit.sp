OTA in the MDAC amplify loop: loop gain, common-mode loop and full-scale step

* AMPLIFY NETWORK OF ONE MDAC

.subckt amplify_network SUMP SUMN OUTP OUTN FBP FBN BOTP BOTN VCM VCMI PH1 PH1B VDD VSS
XCSP SUMP BOTP sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
XCSN SUMN BOTN sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
XCFP SUMP FBN sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCFN SUMN FBP sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCPP SUMP VSS sky130_fd_pr__cap_mim_m3_1 W=5.9 L=5.9 MF=1 $ with the input pair, about 0.15 pF
XCPN SUMN VSS sky130_fd_pr__cap_mim_m3_1 W=5.9 L=5.9 MF=1
XCLP OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=14.14 L=14.14 MF=1
XCLN OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=14.14 L=14.14 MF=1

* top-plate reset
XMTP SUMP PH1 VCMI VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTN SUMN PH1 VCMI VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output hold at VCM
XMHNP OUTP PH1 VCM VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMHPP OUTP PH1B VCM VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMHNN OUTN PH1 VCM VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMHPN OUTN PH1B VCM VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends amplify_network

* SUPPLIES AND REFERENCES

Vdd vdd 0 {vdd}
Vddloop vddloop 0 {vdd}
Vcm vcmsource 0 {vcm}
Rcm vcmsource vcm 10
Vcmi vcmi 0 0.5 $ ideal stand-in, unit bench only

* STEP RESPONSE

Vph1 ph1 0 pwl(0 {vdd} 60n {vdd} 60.2n 0) $ ideal stand-in, unit bench only
Vph1b ph1b 0 pwl(0 0 60n 0 60.2n {vdd}) $ ideal stand-in, unit bench only
Vph2 ph2 0 pwl(0 0 63n 0 63.2n {vdd}) $ ideal stand-in, unit bench only
Vph2b ph2b 0 pwl(0 {vdd} 63n {vdd} 63.2n 0) $ ideal stand-in, unit bench only
Ibias ibias 0 20u $ ideal stand-in, unit bench only

* Bottom plates step by 75 mV each way, a 0.6 V differential residue.
Vbotp botpsource 0 pwl(0 {vcm} 63n {vcm} 63.2n {vcm+0.075}) $ ideal stand-in, unit bench only
Vbotn botnsource 0 pwl(0 {vcm} 63n {vcm} 63.2n {vcm-0.075}) $ ideal stand-in, unit bench only
Rbotp botpsource botp 10
Rbotn botnsource botn 10

Xota sump sumn outp outn ibias ph1b cmfb cmfb vdd 0 ota
Xnetwork sump sumn outp outn outp outn botp botn vcm vcmi ph1 ph1b vdd 0 amplify_network

* LOOP GAIN

* This copy sits in amplify with its loops broken for double injection. Its CMFB is cut
* between the sense capacitors and the loads, where a DC servo holds the outputs at VCM
* because the operating point cannot see the charge on the sense capacitors.
Vloopph1 loopph1 0 0 $ ideal stand-in, unit bench only
Vloopph1b loopph1b 0 {vdd} $ ideal stand-in, unit bench only
Iloopbias loopbias 0 20u $ ideal stand-in, unit bench only

Xloopcore lsump lsumn loutp loutn lctrl loopbias vddloop 0 ota_core
Xloopcmfb loutp loutn lsense loopbias loopph1b vddloop 0 ota_cmfb
Xloopnetwork lsump lsumn loutp loutn lfbp lfbn vcm vcm vcm vcmi loopph1 loopph1b vddloop 0 amplify_network
Rsump lsump vcmi 1e9 $ summing-node DC against junction leakage
Rsumn lsumn vcmi 1e9

* differential break at the feedback pins
Vsenseoutp loutp_break loutp 0
Vinjectp lfbp_break loutp_break dc 0 ac 0
Vsensefbp lfbp_break lfbp 0
Iinjectp 0 loutp_break dc 0 ac 0
Vsenseoutn loutn_break loutn 0
Vinjectn lfbn_break loutn_break dc 0 ac 0 180
Vsensefbn lfbn_break lfbn 0
Iinjectn 0 loutn_break dc 0 ac 0 180

* common-mode break at CTRL
Vsensecmfb lsense_break lsense 0
Vinjectcm lctrl_servo lsense_break dc 0 ac 0
Eservo lctrl_break lctrl_servo outputcm_slow vcm 20
Vsensectrl lctrl_break lctrl 0
Iinjectcm 0 lsense_break dc 0 ac 0
Boutputcm outputcm 0 v=(v(loutp)+v(loutn))/2
Rservo outputcm outputcm_slow 1e9
Cservo outputcm_slow 0 1

.control
set num_threads=1

* OPERATING POINT
op
let tail_headroom_v = v(vddloop) - v(xloopcore.tail)
let supply_ma = -i(vddloop)*1000

* DIFFERENTIAL LOOP
alter vinjectp acmag=0.5
alter vinjectn acmag=0.5
ac dec 40 1k 10g
let tv = -(v(loutp)-v(loutn))/(v(lfbp)-v(lfbn))
let gain = (v(loutp)-v(loutn))/(v(lsump)-v(lsumn))
let gain_mag = mag(gain)
let gain_dbv = db(gain)
meas ac gain_db find gain_dbv at=1e3
* Cf bridges OUT and FB, so the gain-bandwidth is read well below crossover.
meas ac gain_20mhz find gain_mag at=20e6

alter vinjectp acmag=0
alter vinjectn acmag=0
alter iinjectp acmag=0.5
alter iinjectn acmag=0.5
ac dec 40 1k 10g
let ti = (i(vsenseoutp)-i(vsenseoutn))/(i(vsensefbp)-i(vsensefbn))
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
meas ac loop_ugf when loop_mag=1
meas ac loop_phase_ugf find loop_phase at=loop_ugf
let pm_deg = 180 + loop_phase_ugf
let ugf_mhz = loop_ugf/1e6
let ota_gbw_mhz = 20*ac1.gain_20mhz

* COMMON-MODE LOOP
alter iinjectp acmag=0
alter iinjectn acmag=0
alter vinjectcm acmag=1
ac dec 40 1k 10g
let tv = -v(lsense)/v(lctrl)

alter vinjectcm acmag=0
alter iinjectcm acmag=1
ac dec 40 1k 10g
let ti = i(vsensecmfb)/i(vsensectrl)
let loop = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
meas ac cmfb_ugf when loop_mag=1
meas ac cmfb_phase_ugf find loop_phase at=cmfb_ugf
let cmfb_pm_deg = 180 + cmfb_phase_ugf
let cmfb_ugf_mhz = cmfb_ugf/1e6

* FULL-SCALE STEP
alter eservo gain=0
alter vddloop dc=0
tran 20p 220n
let residue = v(outp)-v(outn)
meas tran residue_45ns find residue at=108n
meas tran residue_final find residue at=215n
let settle_err_mv = 1000*abs(residue_45ns - residue_final)
let residue_mv = 1000*residue_final

echo "pm_deg = $&ac2.pm_deg"
echo "ugf_mhz = $&ac2.ugf_mhz"
echo "ota_gbw_mhz = $&ac2.ota_gbw_mhz"
echo "gain_db = $&ac1.gain_db"
echo "cmfb_pm_deg = $&ac4.cmfb_pm_deg"
echo "cmfb_ugf_mhz = $&ac4.cmfb_ugf_mhz"
echo "tail_headroom_v = $&op1.tail_headroom_v"
echo "supply_ma = $&op1.supply_ma"
echo "settle_err_mv = $&settle_err_mv"
echo "residue_mv = $&residue_mv"
.endc

.end
