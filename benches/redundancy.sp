redundancy: each MDAC with its code held, residue swept over the redundancy range
.include ../design/mdac_a.spice
.include ../design/mdac_b.spice
* Each half holds its lowest, a middle and its highest code while its input sweeps past both edges
* of that code's segment, nine points from a residue of -reach to +reach. reach is the 472 mV that
* the redundancy budget allows plus three sigma of the OTA's input offset over the feedback factor:
* 3 x 3.7 mV / 0.174 = 64 mV, with the sigma from 30 mismatch samples of the ota_gain unit bench at
* tt. Every code runs again at double-length phases.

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
.param period=100n
VCLK CLK_SRC 0 pulse(0 {vdd} 0 200p 200p {period/2 - 200p} {period})
RCLK CLK_SRC CLK 50
XCLK CLK PH1 PH1B PH1E PH1EB PH2 PH2B LATCH VDD 0 clkgen
XBIAS IOTA_A IOTA_B IFLASH VCMI VPRE VDD 0 bias
XMF IFLASH IFLASH 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XCVCMI VCMI 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCVPRE VPRE 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1

* HELD CODES
.param code_a=0 code_b=0
VDA1 DA1 0 {code_a >= 1 ? vdd : 0}
VDA2 DA2 0 {code_a >= 2 ? vdd : 0}
VDA3 DA3 0 {code_a >= 3 ? vdd : 0}
VDA4 DA4 0 {code_a >= 4 ? vdd : 0}
VDA5 DA5 0 {code_a >= 5 ? vdd : 0}
VDA6 DA6 0 {code_a >= 6 ? vdd : 0}
VDA7 DA7 0 {code_a >= 7 ? vdd : 0}
VDBA1 DBA1 0 {code_a >= 1 ? 0 : vdd}
VDBA2 DBA2 0 {code_a >= 2 ? 0 : vdd}
VDBA3 DBA3 0 {code_a >= 3 ? 0 : vdd}
VDBA4 DBA4 0 {code_a >= 4 ? 0 : vdd}
VDBA5 DBA5 0 {code_a >= 5 ? 0 : vdd}
VDBA6 DBA6 0 {code_a >= 6 ? 0 : vdd}
VDBA7 DBA7 0 {code_a >= 7 ? 0 : vdd}
VDB1 DB1 0 {code_b >= 1 ? vdd : 0}
VDB2 DB2 0 {code_b >= 2 ? vdd : 0}
VDB3 DB3 0 {code_b >= 3 ? vdd : 0}
VDB4 DB4 0 {code_b >= 4 ? vdd : 0}
VDB5 DB5 0 {code_b >= 5 ? vdd : 0}
VDB6 DB6 0 {code_b >= 6 ? vdd : 0}
VDB7 DB7 0 {code_b >= 7 ? vdd : 0}
VDB8 DB8 0 {code_b >= 8 ? vdd : 0}
VDBB1 DBB1 0 {code_b >= 1 ? 0 : vdd}
VDBB2 DBB2 0 {code_b >= 2 ? 0 : vdd}
VDBB3 DBB3 0 {code_b >= 3 ? 0 : vdd}
VDBB4 DBB4 0 {code_b >= 4 ? 0 : vdd}
VDBB5 DBB5 0 {code_b >= 5 ? 0 : vdd}
VDBB6 DBB6 0 {code_b >= 6 ? 0 : vdd}
VDBB7 DBB7 0 {code_b >= 7 ? 0 : vdd}
VDBB8 DBB8 0 {code_b >= 8 ? 0 : vdd}

* INPUT SWEEPS
* Conversion 0 settles at the first point; conversion m (1 to 9) samples point m - 1. Each step
* starts 10 ns into the amplify phase before and ramps in 200 ps.
.param reach=0.536
.func phase(t) {(t - period/2 - 10n)/period}
.func point(t) {max(0, min(8, floor(phase(t)) - 1 + min(1, (phase(t) - floor(phase(t)))*period/200p)))}
.func sweep(dac, t) {dac + reach/4*(point(t)/4 - 1)}
BINPA INPA_SRC 0 V = {0.9 + 0.5*sweep((2*code_a - 7)*75m, time)}
BINNA INNA_SRC 0 V = {0.9 - 0.5*sweep((2*code_a - 7)*75m, time)}
BINPB INPB_SRC 0 V = {0.9 + 0.5*sweep((2*code_b - 8)*75m, time)}
BINNB INNB_SRC 0 V = {0.9 - 0.5*sweep((2*code_b - 8)*75m, time)}
RINPA INPA_SRC INPA 50
RINNA INNA_SRC INNA 50
RINPB INPB_SRC INPB 50
RINNB INNB_SRC INNB 50

* HALVES
XMDACA INPA INNA VREFP VREFN VCM VCMI IOTA_A PH1 PH1B PH1E PH2 PH2B
+ DA1 DA2 DA3 DA4 DA5 DA6 DA7
+ DBA1 DBA2 DBA3 DBA4 DBA5 DBA6 DBA7
+ VDD VDD VDD VDD VDD VDD VDD
+ RESPA RESNA RESPA RESNA CMFBA CMFBA VDD 0 mdac_a
XMDACB INPB INNB VREFP VREFN VCM VCMI IOTA_B PH1 PH1B PH1E PH2 PH2B
+ DB1 DB2 DB3 DB4 DB5 DB6 DB7 DB8
+ DBB1 DBB2 DBB3 DBB4 DBB5 DBB6 DBB7 DBB8
+ VDD VDD VDD VDD VDD VDD VDD VDD
+ RESPB RESNB RESPB RESNB CMFBB CMFBB VDD 0 mdac_b
XLPA RESPA 0 sky130_fd_pr__cap_mim_m3_1 W=14.14 L=14.14 MF=1
XLNA RESNA 0 sky130_fd_pr__cap_mim_m3_1 W=14.14 L=14.14 MF=1
XLPB RESPB 0 sky130_fd_pr__cap_mim_m3_1 W=14.14 L=14.14 MF=1
XLNB RESNB 0 sky130_fd_pr__cap_mim_m3_1 W=14.14 L=14.14 MF=1

.option klu trtol=2

.control
save v(inpa_src) v(inna_src) v(inpb_src) v(innb_src) v(respa) v(resna) v(respb) v(resnb)
foreach code_a 0 4 7
  let code_b = $code_a + ($code_a eq 7)
  foreach length 100 200
    alterparam code_a = $code_a
    alterparam code_b = $&code_b
    let period_value = $length*1n
    alterparam period = $&period_value
    reset
    let stop = (10*$length + 5)*1n
    tran 1n $&stop 0 4n
    linearize v(inpa_src) v(inna_src) v(inpb_src) v(innb_src) v(respa) v(resna) v(respb) v(resnb)
    let dt = time[1] - time[0]
    let m = 1
    while m < 10
      let is = floor((m + 0.45)*$length*1n/dt + 0.5)
      let ir = floor(((m + 1)*$length - 1)*1n/dt + 0.5)
      let vin_a = v(inpa_src)[is] - v(inna_src)[is]
      let vin_b = v(inpb_src)[is] - v(innb_src)[is]
      let res_a = v(respa)[ir] - v(resna)[ir]
      let res_b = v(respb)[ir] - v(resnb)[ir]
      echo "point A $code_a $length $&m $&vin_a $&res_a"
      echo "point B $&code_b $length $&m $&vin_b $&res_b"
      let m = m + 1
    end
  end
end
.endc
.end
