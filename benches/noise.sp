noise: input-referred noise of each half, an estimate from .noise in sampling and in amplify
.include ../design/mdac_a.spice
.include ../design/mdac_b.spice
* ngspice has no periodic noise analysis, so each phase is taken as a still circuit. Sampling
* gives the noise that the summing node holds when PH1E opens, amplify the amplifier's own noise
* at the residue. Both halves are held with four units high, at zero residue.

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

* CLOCK HELD IN ONE PHASE
.param sampling=1
VCLK CLK_SRC 0 {sampling*vdd}
RCLK CLK_SRC CLK 50
XCLK CLK PH1 PH1B PH1E PH1EB PH2 PH2B LATCH VDD 0 clkgen
XBIAS IOTA_A IOTA_B IFLASH VCMI VPRE VDD 0 bias
XMF IFLASH IFLASH 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XCVCMI VCMI 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCVPRE VPRE 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1

* INPUTS AT ZERO RESIDUE
VINA INPA_SRC INNA_SRC dc 0.075 ac 1
VINCMA INNA_SRC 0 {0.9 - 0.0375}
RINPA INPA_SRC INPA 50
RINNA INNA_SRC INNA 50
VINB INPB_SRC INNB_SRC dc 0 ac 1
VINCMB INNB_SRC 0 0.9
RINPB INPB_SRC INPB 50
RINNB INNB_SRC INNB 50

* HALVES
* In amplify a source in series with each common-mode loop sets the output common mode, because
* the operating point cannot see the charge on the sense capacitors.
.param trim_a=0 trim_b=0
XMDACA INPA INNA VREFP VREFN VCM VCMI IOTA_A PH1 PH1B PH1E PH2 PH2B
+ VDD VDD VDD VDD 0 0 0
+ 0 0 0 0 VDD VDD VDD
+ VDD VDD VDD VDD VDD VDD VDD
+ OUTPA OUTNA OUTPA OUTNA CMOA CMIA VDD 0 mdac_a
VTRIMA CMIA CMOA {trim_a}
XMDACB INPB INNB VREFP VREFN VCM VCMI IOTA_B PH1 PH1B PH1E PH2 PH2B
+ VDD VDD VDD VDD 0 0 0 0
+ 0 0 0 0 VDD VDD VDD VDD
+ VDD VDD VDD VDD VDD VDD VDD VDD
+ OUTPB OUTNB OUTPB OUTNB CMOB CMIB VDD 0 mdac_b
VTRIMB CMIB CMOB {trim_b}
XLPA OUTPA 0 sky130_fd_pr__cap_mim_m3_1 W=14.14 L=14.14 MF=1
XLNA OUTNA 0 sky130_fd_pr__cap_mim_m3_1 W=14.14 L=14.14 MF=1
XLPB OUTPB 0 sky130_fd_pr__cap_mim_m3_1 W=14.14 L=14.14 MF=1
XLNB OUTNB 0 sky130_fd_pr__cap_mim_m3_1 W=14.14 L=14.14 MF=1

* DC PATHS FOR THE FLOATING SUMMING NODES
* Noiseless, and far above the summing nodes' impedance over the band that is integrated.
RDCPA XMDACA.SUMP VCMI 1g noisy=0
RDCNA XMDACA.SUMN VCMI 1g noisy=0
RDCPB XMDACB.SUMP VCMI 1g noisy=0
RDCNB XMDACB.SUMN VCMI 1g noisy=0

* UNIT CAPACITOR AT THIS CORNER
VUNIT UNIT 0 dc 0 ac 1
XUNIT UNIT 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1

* SUMMING-NODE CAPACITANCE
* A test current pushed into one summing node and pulled from the other while sampling sees, on
* each side, the reset switch in parallel with Cs + Cf + Cp, the amplifier's input and every wire
* included. It leaves VCMI at rest. At 100 kHz the switches in series with the plates are far
* below the plates' reactance, so each side's capacitance is Im(2 I/Vdiff)/w.
.param probe=0
IPROBEA XMDACA.SUMN XMDACA.SUMP dc 0 ac {probe}
IPROBEB XMDACB.SUMN XMDACB.SUMP dc 0 ac {probe}

.control
* SAMPLING
op
ac lin 1 1meg 1meg
let unit_f = mag(i(vunit))/(2*pi*1meg)
echo "unit_capacitor $&unit_f"
alterparam probe = 1
reset
op
ac lin 1 100k 100k
let node_a = imag(2/(v(xmdaca.sump) - v(xmdaca.sumn)))/(2*pi*100k)
let node_b = imag(2/(v(xmdacb.sump) - v(xmdacb.sumn)))/(2*pi*100k)
echo "summing_node a $&node_a"
echo "summing_node b $&node_b"
alterparam probe = 0
reset
op
noise v(xmdaca.sump, xmdaca.sumn) vina dec 20 1k 10g
let held = onoise_total
echo "sampling a $&held"
noise v(xmdacb.sump, xmdacb.sumn) vinb dec 20 1k 10g
let held = onoise_total
echo "sampling b $&held"

* AMPLIFY
* Bisect each common-mode trim until the outputs sit at VCM. The bounds live in shell variables
* because every operating point opens a new plot. The trim reaches -0.76 V at ss_cold, so the
* bracket spans the supply either way; a search that still ends on a bound leaves the outputs off
* VCM, and the post fails it.
alterparam sampling = 0
reset
let bound = @vdd[dc]
set high_a = "$&bound"
set high_b = "$&bound"
let bound = -@vdd[dc]
set low_a = "$&bound"
set low_b = "$&bound"
repeat 26
  let trim = ($low_a + $high_a)/2
  set trim_a = "$&trim"
  let trim = ($low_b + $high_b)/2
  set trim_b = "$&trim"
  alter vtrima dc = $trim_a
  alter vtrimb dc = $trim_b
  op
  let cm_a = (v(outpa) + v(outna))/2 - v(vcm)
  let cm_b = (v(outpb) + v(outnb))/2 - v(vcm)
  if cm_a > 0
    set low_a = "$trim_a"
  else
    set high_a = "$trim_a"
  end
  if cm_b > 0
    set low_b = "$trim_b"
  else
    set high_b = "$trim_b"
  end
end
echo "common_mode $&cm_a $&cm_b"
noise v(outpa, outna) vina dec 20 1k 10g
let residue = onoise_total
echo "amplify a $&residue"
noise v(outpb, outnb) vinb dec 20 1k 10g
let residue = onoise_total
echo "amplify b $&residue"
.endc
.end
