.subckt dac_unit INP INN BSP BSN BOTP BOTN TOPP TOPN VREFP VREFN D DB DEC PH2 VDD VSS

* CAPACITORS
* The model grows each edge by 0.15 um, so 6.92 um squares give 100 fF.
XCp TOPP BOTP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XCn TOPN BOTN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1

* SAMPLING SWITCHES
XMsample_p BOTP BSP INP VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; about 40 ps with 100 fF
XMsample_n BOTN BSN INN VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* REFERENCE SELECT
Xselect PH2 DEC D DB high_n high low_n low VDD VSS dac_select

* REFERENCE SWITCHES
* The lvt PMOS bodies sit on VREFP so that body effect does not eat their 1.2 V of drive.
XMhigh_p BOTP high_n VREFP VREFP sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; about 2 kohm at ss_cold
XMlow_p BOTP low VREFN VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlow_n BOTN high VREFN VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMhigh_n BOTN low_n VREFP VREFP sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends dac_unit
