* Half capacitor with half-width switches, so that its time constants match dac_unit
.subckt dac_half INP INN BSP BSN BOTP BOTN TOPP TOPN VREFP VREFN D DB DEC PH2 VDD VSS

* CAPACITORS
XCp TOPP BOTP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 ; 50 fF
XCn TOPN BOTN sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1

* SAMPLING SWITCHES
XMsample_p BOTP BSP INP VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsample_n BOTN BSN INN VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* REFERENCE SELECT
Xselect PH2 DEC D DB high_n high low_n low VDD VSS dac_select

* REFERENCE SWITCHES
XMhigh_p BOTP high_n VREFP VREFP sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlow_p BOTP low VREFN VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlow_n BOTN high VREFN VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhigh_n BOTN low_n VREFP VREFP sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends dac_half
