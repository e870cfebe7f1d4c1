thresholds: one part of the flash thresholds on the flash and ladder, by successive approximation then a 1 mV ramp
.include ../design/flash.spice

* SUPPLY AND REFERENCES
VDD VDD 0 {vdd}
VREFP REFP_SRC 0 {vrefp}
RREFP REFP_SRC VREFP 10
VREFN REFN_SRC 0 {vrefn}
RREFN REFN_SRC VREFN 10
VVCM VCM_SRC 0 {vcm}
RVCM VCM_SRC VCM 10

* CLOCK AND BIAS
* The clock starts high, so that the operating point is taken while sampling, with the preamp
* inputs and the MDAC summing nodes switched to their bias. Started low, it left the first
* comparator of a part deciding 2 mV or more off its threshold in mismatch samples at tt.
VCLK CLK_SRC 0 pulse({vdd} 0 50n 200p 200p 49.8n 100n)
RCLK CLK_SRC CLK 50
XCLK CLK PH1 PH1B PH1E PH1EB PH2 PH2B LATCH VDD 0 clkgen
XBIAS IOTA_A IOTA_B IFLASH VCMI VPRE VDD 0 bias
XMA IOTA_A IOTA_A VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMB IOTA_B IOTA_B VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* FLASH ON THE LADDER
* Comparator k (threshold (k - 8) x 75 mV) gives TB for odd k and TA for even k, as in the stage.
XLAD VREFP VREFN T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 0 ladder
XFLASH INP INN T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VPRE IFLASH PH1 PH1B PH1E LATCH
+ TB0 TA0 TB1 TA1 TB2 TA2 TB3 TA3 TB4 TA4 TB5 TA5 TB6 TA6 TB7
+ QBB0 QBA0 QBB1 QBA1 QBB2 QBA2 QBB3 QBA3 QBB4 QBA4 QBB5 QBA5 QBB6 QBA6 QBB7
+ DECB0 DECA0 DECB1 DECA1 DECB2 DECA2 DECB3 DECA3 DECB4 DECA4 DECB5 DECA5 DECB6 DECA6 DECB7
+ VDD 0 flash

* DECOUPLING
XCDREFP VREFP 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=2
XCDREFN VREFN 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=2
XCDVCMI VCMI 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCDVPRE VPRE 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1

* MDAC INPUT LOADS
* Stand-ins for what each MDAC hangs on the shared input while it samples: its bootstrap drivers,
* its bottom-plate switches (one device of their total width) and capacitors, and its summing node
* with the reset switch, Cf to the held output and the OTA's input gate. The OTA, the hold and
* reference switches are left out, since they act only after the flash has decided.

* half A, 7 units and two halves, 800 fF a side
XBOOTPA INP BSPA PH1 PH1B VDD 0 bootstrap
XBOOTNA INN BSNA PH1 PH1B VDD 0 bootstrap
XMSPA BOTPA BSPA INP 0 sky130_fd_pr__nfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCUPA SUMPA BOTPA sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=7
XCHPA SUMPA BOTPA sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=2
XCFPA SUMPA VCM sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=2
XCGPA SUMPA 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 $ about the OTA's input gate
XMTPA SUMPA PH1E VCMI 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSNA BOTNA BSNA INN 0 sky130_fd_pr__nfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCUNA SUMNA BOTNA sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=7
XCHNA SUMNA BOTNA sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=2
XCFNA SUMNA VCM sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=2
XCGNA SUMNA 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 $ about the OTA's input gate
XMTNA SUMNA PH1E VCMI 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* half B, 8 units and two halves, 900 fF a side
XBOOTPB INP BSPB PH1 PH1B VDD 0 bootstrap
XBOOTNB INN BSNB PH1 PH1B VDD 0 bootstrap
XMSPB BOTPB BSPB INP 0 sky130_fd_pr__nfet_01v8 W=18 L=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
XCUPB SUMPB BOTPB sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=8
XCHPB SUMPB BOTPB sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=2
XCFPB SUMPB VCM sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=2
XCGPB SUMPB 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 $ about the OTA's input gate
XMTPB SUMPB PH1E VCMI 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSNB BOTNB BSNB INN 0 sky130_fd_pr__nfet_01v8 W=18 L=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
XCUNB SUMNB BOTNB sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=8
XCHNB SUMNB BOTNB sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=2
XCFNB SUMNB VCM sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=2
XCGNB SUMNB 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 $ about the OTA's input gate
XMTNB SUMNB PH1E VCMI 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DECISION LOADS
* Each code bit drives 20 fF of the next stage. Q and QB each drive one input of a select NAND in
* their DAC unit, about 5 fF of gate, and DEC two.
XLTA0 TA0 0 sky130_fd_pr__cap_mim_m3_1 W=3.16 L=3.16 MF=1
XLQA0 TA0 0 sky130_fd_pr__cap_mim_m3_1 W=1.43 L=1.43 MF=1
XLQBA0 QBA0 0 sky130_fd_pr__cap_mim_m3_1 W=1.43 L=1.43 MF=1
XLDECA0 DECA0 0 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 MF=1
XLTB0 TB0 0 sky130_fd_pr__cap_mim_m3_1 W=3.16 L=3.16 MF=1
XLQB0 TB0 0 sky130_fd_pr__cap_mim_m3_1 W=1.43 L=1.43 MF=1
XLQBB0 QBB0 0 sky130_fd_pr__cap_mim_m3_1 W=1.43 L=1.43 MF=1
XLDECB0 DECB0 0 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 MF=1
XLTA1 TA1 0 sky130_fd_pr__cap_mim_m3_1 W=3.16 L=3.16 MF=1
XLQA1 TA1 0 sky130_fd_pr__cap_mim_m3_1 W=1.43 L=1.43 MF=1
XLQBA1 QBA1 0 sky130_fd_pr__cap_mim_m3_1 W=1.43 L=1.43 MF=1
XLDECA1 DECA1 0 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 MF=1
XLTB1 TB1 0 sky130_fd_pr__cap_mim_m3_1 W=3.16 L=3.16 MF=1
XLQB1 TB1 0 sky130_fd_pr__cap_mim_m3_1 W=1.43 L=1.43 MF=1
XLQBB1 QBB1 0 sky130_fd_pr__cap_mim_m3_1 W=1.43 L=1.43 MF=1
XLDECB1 DECB1 0 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 MF=1
XLTA2 TA2 0 sky130_fd_pr__cap_mim_m3_1 W=3.16 L=3.16 MF=1
XLQA2 TA2 0 sky130_fd_pr__cap_mim_m3_1 W=1.43 L=1.43 MF=1
XLQBA2 QBA2 0 sky130_fd_pr__cap_mim_m3_1 W=1.43 L=1.43 MF=1
XLDECA2 DECA2 0 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 MF=1
XLTB2 TB2 0 sky130_fd_pr__cap_mim_m3_1 W=3.16 L=3.16 MF=1
XLQB2 TB2 0 sky130_fd_pr__cap_mim_m3_1 W=1.43 L=1.43 MF=1
XLQBB2 QBB2 0 sky130_fd_pr__cap_mim_m3_1 W=1.43 L=1.43 MF=1
XLDECB2 DECB2 0 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 MF=1
XLTA3 TA3 0 sky130_fd_pr__cap_mim_m3_1 W=3.16 L=3.16 MF=1
XLQA3 TA3 0 sky130_fd_pr__cap_mim_m3_1 W=1.43 L=1.43 MF=1
XLQBA3 QBA3 0 sky130_fd_pr__cap_mim_m3_1 W=1.43 L=1.43 MF=1
XLDECA3 DECA3 0 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 MF=1
XLTB3 TB3 0 sky130_fd_pr__cap_mim_m3_1 W=3.16 L=3.16 MF=1
XLQB3 TB3 0 sky130_fd_pr__cap_mim_m3_1 W=1.43 L=1.43 MF=1
XLQBB3 QBB3 0 sky130_fd_pr__cap_mim_m3_1 W=1.43 L=1.43 MF=1
XLDECB3 DECB3 0 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 MF=1
XLTA4 TA4 0 sky130_fd_pr__cap_mim_m3_1 W=3.16 L=3.16 MF=1
XLQA4 TA4 0 sky130_fd_pr__cap_mim_m3_1 W=1.43 L=1.43 MF=1
XLQBA4 QBA4 0 sky130_fd_pr__cap_mim_m3_1 W=1.43 L=1.43 MF=1
XLDECA4 DECA4 0 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 MF=1
XLTB4 TB4 0 sky130_fd_pr__cap_mim_m3_1 W=3.16 L=3.16 MF=1
XLQB4 TB4 0 sky130_fd_pr__cap_mim_m3_1 W=1.43 L=1.43 MF=1
XLQBB4 QBB4 0 sky130_fd_pr__cap_mim_m3_1 W=1.43 L=1.43 MF=1
XLDECB4 DECB4 0 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 MF=1
XLTA5 TA5 0 sky130_fd_pr__cap_mim_m3_1 W=3.16 L=3.16 MF=1
XLQA5 TA5 0 sky130_fd_pr__cap_mim_m3_1 W=1.43 L=1.43 MF=1
XLQBA5 QBA5 0 sky130_fd_pr__cap_mim_m3_1 W=1.43 L=1.43 MF=1
XLDECA5 DECA5 0 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 MF=1
XLTB5 TB5 0 sky130_fd_pr__cap_mim_m3_1 W=3.16 L=3.16 MF=1
XLQB5 TB5 0 sky130_fd_pr__cap_mim_m3_1 W=1.43 L=1.43 MF=1
XLQBB5 QBB5 0 sky130_fd_pr__cap_mim_m3_1 W=1.43 L=1.43 MF=1
XLDECB5 DECB5 0 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 MF=1
XLTA6 TA6 0 sky130_fd_pr__cap_mim_m3_1 W=3.16 L=3.16 MF=1
XLQA6 TA6 0 sky130_fd_pr__cap_mim_m3_1 W=1.43 L=1.43 MF=1
XLQBA6 QBA6 0 sky130_fd_pr__cap_mim_m3_1 W=1.43 L=1.43 MF=1
XLDECA6 DECA6 0 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 MF=1
XLTB6 TB6 0 sky130_fd_pr__cap_mim_m3_1 W=3.16 L=3.16 MF=1
XLQB6 TB6 0 sky130_fd_pr__cap_mim_m3_1 W=1.43 L=1.43 MF=1
XLQBB6 QBB6 0 sky130_fd_pr__cap_mim_m3_1 W=1.43 L=1.43 MF=1
XLDECB6 DECB6 0 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 MF=1
XLTB7 TB7 0 sky130_fd_pr__cap_mim_m3_1 W=3.16 L=3.16 MF=1
XLQB7 TB7 0 sky130_fd_pr__cap_mim_m3_1 W=1.43 L=1.43 MF=1
XLQBB7 QBB7 0 sky130_fd_pr__cap_mim_m3_1 W=1.43 L=1.43 MF=1
XLDECB7 DECB7 0 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 MF=1

* SHARED INPUT
* The control block rewrites VDIFF after every decision, so that each conversion's input ramps in
* 200 ps about 10 ns into the amplify phase before it. The warm-up conversion sits at the part's
* first nominal threshold.
.param part=0
VDIFF DIFF 0 pulse({-0.525*(1 - part)} {-0.525*(1 - part)} 0 200p 200p 1 2)
BINP INP_SRC 0 V = {vcm} + 0.5*v(DIFF)
BINN INN_SRC 0 V = {vcm} - 0.5*v(DIFF)
RINP INP_SRC INP 50
RINN INN_SRC INN 50
VPART PART_INDEX 0 {part} $ read by the control block

.option klu trtol=2

.control
save v(vdd) v(diff) v(inp_src) v(inn_src) v(part_index)
+ v(ta0) v(ta1) v(ta2) v(ta3) v(ta4) v(ta5) v(ta6)
+ v(tb0) v(tb1) v(tb2) v(tb3) v(tb4) v(tb5) v(tb6) v(tb7)

* SEARCH
* Conversion m samples at m x 100 ns + 50 ns and its decision is read 9 ns later, where the next
* input is set. Conversion 0 only settles the circuit. Each threshold takes 5 halvings of its
* nominal +-64 mV, which leave a 4 mV bracket, then 8 steps of 1 mV from 1.5 mV below it, so a
* decision that differs by up to 1.5 mV from the search's is still inside the ramp.
let m = 0
stop when time > 59n
tran 1n 10.7u 0 4n
let last = length(time) - 1
let half = v(vdd)[last]/2
let level = v(diff)[last]

* PART
* Part 0 holds comparators j = -7 to 0 and part 1 j = 0 to +7. Both search comparator 0, the A
* threshold between B's -1 and +1.
let part = v(part_index)[last]
if part = 0
  set outputs = ( tb0 ta0 tb1 ta1 tb2 ta2 tb3 ta3 )
  let j = -7
else
  set outputs = ( ta3 tb4 ta4 tb5 ta5 tb6 ta6 tb7 )
  let j = 0
end
echo "part $&part"
foreach out $outputs
  let low = j*75m - 64m
  let high = j*75m + 64m
  let step = 0
  while step < 13
    if step < 5
      let next = (low + high)/2
    else
      let next = low - 1.5m + (step - 5)*1m
    end

    * NEXT CONVERSION
    let last = length(time) - 1
    let edge = time[last] + 1n
    alter @vdiff[pulse] = [ $&level $&next $&edge 200p 200p 1 2 ]
    let level = next
    let m = m + 1
    let until = m*100n + 59n
    delete all
    stop when time > $&until
    resume

    * DECISION
    let last = length(time) - 1
    let vin = v(inp_src)[last] - v(inn_src)[last]
    let decided = v($out)[last]
    if step < 5
      if decided > half
        let high = next
      else
        let low = next
      end
      echo "search $&j $&vin $&decided"
    else
      echo "ramp $&j $&vin $&decided"
    end
    let step = step + 1
  end
  let j = j + 1
end
.endc
.end
