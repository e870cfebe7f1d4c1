.subckt dac_unit INP INN BSP BSN BOTP BOTN TOPP TOPN VREFP VREFN D DB DEC PH2 VDD VSS

* CAPACITORS
* The model grows each edge by 0.15 um, so 6.92 um squares give 100 fF.
XCp TOPP BOTP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XCn TOPN BOTN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1

* SAMPLING SWITCHES
XMsample_p BOTP BSP INP VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; about 40 ps with 100 fF
XMsample_n BOTN BSN INN VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* REFERENCE SELECT
Xselect PH2 DEC D DB high_n high low_n low VDD VSS dac_unit_select

* REFERENCE SWITCHES
* The lvt PMOS bodies sit on VREFP so that body effect does not eat their 1.2 V of drive.
XMhigh_p BOTP high_n VREFP VREFP sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; about 2 kohm at ss_cold
XMlow_p BOTP low VREFN VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlow_n BOTN high VREFN VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMhigh_n BOTN low_n VREFP VREFP sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends dac_unit

* Half capacitor with half-width switches, so that its time constants match dac_unit
.subckt dac_half INP INN BSP BSN BOTP BOTN TOPP TOPN VREFP VREFN D DB DEC PH2 VDD VSS

* CAPACITORS
XCp TOPP BOTP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 ; 50 fF
XCn TOPN BOTN sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1

* SAMPLING SWITCHES
XMsample_p BOTP BSP INP VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsample_n BOTN BSN INN VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* REFERENCE SELECT
Xselect PH2 DEC D DB high_n high low_n low VDD VSS dac_unit_select

* REFERENCE SWITCHES
XMhigh_p BOTP high_n VREFP VREFP sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlow_p BOTP low VREFN VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlow_n BOTN high VREFN VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhigh_n BOTN low_n VREFP VREFP sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends dac_half

* high while PH2, DEC and D are all high, low likewise with DB
.subckt dac_unit_select PH2 DEC D DB high_n high low_n low VDD VSS
Xhigh_nand PH2 DEC D high_n VDD VSS dac_unit_nand3
Xlow_nand PH2 DEC DB low_n VDD VSS dac_unit_nand3
Xhigh_inv high_n high VDD VSS dac_unit_inv
Xlow_inv low_n low VDD VSS dac_unit_inv
.ends dac_unit_select

.subckt dac_unit_nand3 a b c out VDD VSS
XMNA out a mid_a VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; three in series
XMNB mid_a b mid_b VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNC mid_b c VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPA out a VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB out b VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPC out c VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dac_unit_nand3

.subckt dac_unit_inv in out VDD VSS
XMN out in VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP out in VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends dac_unit_inv
