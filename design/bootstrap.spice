.subckt bootstrap IN GATE PH1 PH1B VDD VSS

* BOOST CAPACITOR
XCboost boost_top boost_bottom sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 ; 1 pF, about 8x the gate load

* PHASE ORDER
* enable and discharge never overlap. The capacitor is connected to GATE only after the discharge
* path has let go of it, and GATE is discharged only after the capacitor has been cut off. hold
* keeps the bottom plate at VSS until GATE is halfway up, because a floating plate pair is pulled
* below ground by the charge that GATE takes before XMinput holds the plate at IN. kill_mid follows
* GATE up to VDD through the cascode, so it serves as a GATE level that stays within the supply.
Xdischarge_nor PH1 enable discharge VDD VSS bootstrap_nor
Xenable_nor PH1B discharge enable VDD VSS bootstrap_nor
Xhold kill_mid hold VDD VSS bootstrap_inv

* PRECHARGE WHILE DISCHARGED
XMbottom boost_bottom hold VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; holds the plate while GATE draws its first charge
XMprecharge VDD GATE boost_top boost_top sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; well on boost_top, off once GATE is boosted

* CONNECT THE CAPACITOR ACROSS THE SWITCH
XMtop GATE pass_gate boost_top boost_top sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; sets the GATE rise, under 1 ns at ss
XMinput boost_bottom GATE IN VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMenable pass_gate enable boost_bottom VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfollow pass_gate GATE boost_bottom VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; passes IN above VDD - Vth, where XMenable cannot
XMrelease pass_gate enable VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* GATE DISCHARGE
* The cascode source is held at VDD while enabled. Left floating it settles near VDD - Vth, and
* the cascode then sees about 2 V from drain to source.
XMcascode GATE VDD kill_mid VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMkeep kill_mid discharge VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMkill kill_mid discharge VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; half the cascode, so its source follows GATE down

.ends bootstrap

.subckt bootstrap_nor a b out VDD VSS
XMNA out a VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB out b VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPA stack a VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; series pair drives the pull-down
XMPB out b stack VDD sky130_fd_pr__pfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends bootstrap_nor


.subckt bootstrap_inv in out VDD VSS
XMN out in VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP out in VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bootstrap_inv
