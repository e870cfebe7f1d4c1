* high while PH2, DEC and D are all high, low likewise with DB
.subckt dac_select PH2 DEC D DB high_n high low_n low VDD VSS
Xhigh_nand PH2 DEC D high_n VDD VSS dac_select_nand3
Xlow_nand PH2 DEC DB low_n VDD VSS dac_select_nand3
Xhigh_inv high_n high VDD VSS dac_select_inv
Xlow_inv low_n low VDD VSS dac_select_inv
.ends dac_select

.subckt dac_select_nand3 a b c out VDD VSS
XMNA out a mid_a VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; three in series
XMNB mid_a b mid_b VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNC mid_b c VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPA out a VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB out b VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPC out c VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dac_select_nand3

.subckt dac_select_inv in out VDD VSS
XMN out in VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP out in VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends dac_select_inv
