.subckt clkgen CLK PH1 PH1B PH1E PH1EB PH2 PH2B LATCH VDD VSS

* Each output is one gate or two from CLK or from a ramp detector, so an edge of CLK and each
* delayed edge moves only a few nodes. The delays are res_high_po into an nfet gate
* capacitor, since a MIM capacitor's corner moves with the resistor's. CLK drives about
* 0.4 pF of gates directly, about 20 ps through the 50 ohm source.

* LATCH RAMP
* Held at VSS while CLK is high, charged through the resistor once CLK falls.
XMcharge_l latch_top CLK VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; well below the resistor
XRlatch latch_top latch_ramp VSS sky130_fd_pr__res_high_po W=1 L=63 ; LATCH 2 ns after PH1E falls
XMreset_l latch_ramp CLK VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; empties the ramp within 0.1 ns
XMcap_l VSS latch_ramp VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; about 100 fF
Xlatch_detect latch_ramp latch_detect VDD VSS clkgen_detect wn=4 wp=10

* PH2 RAMP
XMcharge_p ph2_top CLK VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRph2 ph2_top ph2_ramp VSS sky130_fd_pr__res_high_po W=1 L=80 ; PH2 3 ns after PH1E falls
XMreset_p ph2_ramp CLK VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcap_p VSS ph2_ramp VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xph2_detect ph2_ramp ph2_detect VDD VSS clkgen_detect wn=7 wp=17.5 ; the PH2 gate is 1.8 times the LATCH gate

* SAMPLING RAMP
* Held at VDD while CLK is low, discharged through the long resistor once CLK rises.
XMreset_b ramp_b_top CLK VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRreset_b ramp_b_top ramp_b VSS sky130_fd_pr__res_high_po W=1 L=20 ; detector falls after clock_late at every corner
XRamp_b ramp_b ramp_b_bottom VSS sky130_fd_pr__res_high_po W=1 L=45 ; PH1 and PH1E 2 ns after PH2 falls
XMdischarge_b ramp_b_bottom CLK VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcap_b VSS ramp_b VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsample_detect ramp_b sample_detect VDD VSS clkgen_detect wn=8 wp=20 ; drives both NAND finals

* LATE CLOCK
* The 0.3 ns from PH1E to PH1 is this resistor into the gates of the PH1B NAND.
XRlate CLK clock_late VSS sky130_fd_pr__res_high_po W=1 L=6

* OUTPUTS
* CLK is the series PMOS next to the output, so the inner node holds still at CLK edges.
Xlatch_final latch_detect CLK LATCH VDD VSS clkgen_nor2 wn=9.2 wp=72 ; 0.57 of the PH2 gate for 0.6 pF
Xph2_final ph2_detect CLK PH2 VDD VSS clkgen_nor2 wn=16 wp=130 ; series PMOS, rise under 0.5 ns at ss
Xph2b_final PH2 PH2B VDD VSS clkgen_inv wn=8 wp=20 ; 0.5 pF
Xph1eb_final CLK sample_detect PH1EB VDD VSS clkgen_nand2 wn=17.5 wp=26 ; 0.5 pF and the PH1E inverter
Xph1e_final PH1EB PH1E VDD VSS clkgen_inv wn=16 wp=40 ; 1 pF
Xph1b_final clock_late sample_detect PH1B VDD VSS clkgen_nand2 wn=32 wp=80 ; wide PMOS against the slow clock_late edge
Xph1_final PH1B PH1 VDD VSS clkgen_inv wn=16 wp=40

.ends clkgen

* The lvt PMOS trips earlier at the slow corners, which takes back part of the resistor's spread
.subckt clkgen_detect in out VDD VSS wn=1 wp=2.5
XMN out in VSS VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP out in VDD VDD sky130_fd_pr__pfet_01v8_lvt W={wp} L=0.35 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clkgen_detect

.subckt clkgen_inv in out VDD VSS wn=1 wp=2.5
XMN out in VSS VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP out in VDD VDD sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clkgen_inv

* Input a has its PMOS at VDD, input b at the output
.subckt clkgen_nor2 a b out VDD VSS wn=1 wp=4
XMNA out a VSS VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB out b VSS VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMPA stack a VDD VDD sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB out b stack VDD sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clkgen_nor2

* Input a has its NMOS at the output, input b at VSS
.subckt clkgen_nand2 a b out VDD VSS wn=2 wp=2.5
XMNA out a stack VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB stack b VSS VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMPA out a VDD VDD sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB out b VDD VDD sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clkgen_nand2
