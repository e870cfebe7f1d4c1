.subckt bootstrap IN GATE PH1 PH1B VDD VSS

* BOOST CAPACITOR
XCboost boost_top boost_bottom sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 ; 1 pF, about 8x the gate load

* PRECHARGE WHILE PH1 IS LOW
XMbottom boost_bottom PH1B VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMprecharge VDD GATE boost_top boost_top sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; well on boost_top, off once GATE is boosted

* CONNECT THE CAPACITOR ACROSS THE SWITCH
XMtop GATE pass_gate boost_top boost_top sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; sets the GATE rise, under 1 ns at ss
XMinput boost_bottom GATE IN VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMenable pass_gate PH1 boost_bottom VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfollow pass_gate GATE boost_bottom VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; passes IN above VDD - Vth, where XMenable cannot
XMrelease pass_gate PH1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* GATE DISCHARGE
* The cascode source is held at VDD while PH1 is high. Left floating it settles near
* VDD - Vth, and the cascode then sees about 2 V from drain to source.
Xkill_inv PH1 kill VDD VSS bootstrap_inv
XMcascode GATE VDD kill_mid VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; twice the pull-down, so its source follows GATE down
XMkeep kill_mid kill VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMkill kill_mid kill VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; fall under 0.2 ns into 100 fF

.ends bootstrap

* Local inverter so that the pull-down sees a sharp edge rather than the loaded PH1B line
.subckt bootstrap_inv in out VDD VSS
XMN out in VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP out in VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends bootstrap_inv
