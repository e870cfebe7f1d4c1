.subckt clkgen CLK PH1 PH1B PH1E PH1EB PH2 PH2B LATCH VDD VSS

* INPUT BUFFER
Xinput_inv CLK clock_bar VDD VSS clkgen_inv wn=1 wp=2.5
Xclock_inv clock_bar clock VDD VSS clkgen_inv wn=1 wp=2.5

* NON-OVERLAP CORE
* sample_n is low while PH1 is high, amplify_n while PH2 is high, strobe_n while LATCH is high
Xsample_nand clock amplify_done sample_n VDD VSS clkgen_nand2
Xamplify_nand clock_bar sample_done_late amplify_n VDD VSS clkgen_nand2
Xstrobe_nand clock_bar sample_done strobe_n VDD VSS clkgen_nand2

* DELAY LINES
Xsample_delay sample_n sample_done VDD VSS clkgen_delay length=80 ; LATCH 2 ns after PH1E
Xamplify_delay sample_n sample_done_late VDD VSS clkgen_delay length=120 ; PH2 3 ns after PH1E
Xoverlap_delay amplify_n amplify_done VDD VSS clkgen_delay length=74 ; PH1 2 ns after PH2
Xswitch_delay sample_n sample_n_late VDD VSS clkgen_delay length=6 ; PH1 falls 0.3 ns after PH1E

* PHASE DECODE
Xph1e_nand sample_n sample_n ph1e_core VDD VSS clkgen_nand2
Xph1_nand sample_n sample_n_late ph1_core VDD VSS clkgen_nand2
Xph2_nand amplify_n amplify_n ph2_core VDD VSS clkgen_nand2
Xlatch_nand strobe_n strobe_n latch_core VDD VSS clkgen_nand2
Xph1e_inv ph1e_core ph1e_core_bar VDD VSS clkgen_inv wn=1 wp=2.5
Xph1_inv ph1_core ph1_core_bar VDD VSS clkgen_inv wn=1 wp=2.5
Xph2_inv ph2_core ph2_core_bar VDD VSS clkgen_inv wn=1 wp=2.5
Xlatch_inv latch_core latch_core_bar VDD VSS clkgen_inv wn=1 wp=2.5

* OUTPUT DRIVERS
Xph1_driver ph1_core_bar PH1 VDD VSS clkgen_driver
Xph1b_driver ph1_core PH1B VDD VSS clkgen_driver
Xph1e_driver ph1e_core_bar PH1E VDD VSS clkgen_driver
Xph1eb_driver ph1e_core PH1EB VDD VSS clkgen_driver
Xph2_driver ph2_core_bar PH2 VDD VSS clkgen_driver
Xph2b_driver ph2_core PH2B VDD VSS clkgen_driver
Xlatch_driver latch_core_bar LATCH VDD VSS clkgen_driver

.ends clkgen

.subckt clkgen_inv in out VDD VSS wn=1 wp=2.5
XMN out in VSS VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP out in VDD VDD sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clkgen_inv

.subckt clkgen_nand2 a b out VDD VSS
XMNA out a stack VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair, twice the inverter width
XMNB stack b VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPA out a VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMPB out b VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
.ends clkgen_nand2

* Fanout of about five a stage into 1 pF
.subckt clkgen_driver in out VDD VSS
Xstage1 in stage1 VDD VSS clkgen_inv wn=1 wp=2.5
Xstage2 stage1 stage2 VDD VSS clkgen_inv wn=5 wp=12.5
Xstage3 stage2 out VDD VSS clkgen_inv wn=20 wp=50
.ends clkgen_driver

* Only the rising edge matters. It is set by res_high_po into an nfet gate capacitor
* rather than MIM, because the MIM corner moves the same way as the resistor's and the
* two together spread the delay by more than 30 %. The lvt detector trips earlier at
* the slow corners, which takes back part of the resistor's spread.
.subckt clkgen_delay in out VDD VSS length=88
XMdrive_n ramp_drive in VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; well below the resistor
XMdrive_p ramp_drive in VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR1 ramp_drive ramp VSS sky130_fd_pr__res_high_po W=1 L={length}
XMcap VSS ramp VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; about 100 fF, inverted over the whole ramp
XMdetect_n out ramp VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdetect_p out ramp VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends clkgen_delay
