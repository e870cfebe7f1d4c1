.subckt comparator INP INN BSP BSN TP TN VPRE VBN PH1 PH1B PH1E LATCH Q QB DEC VDD VSS

* SAMPLING NETWORK
XM1 plate_p BSP INP VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small, one driver serves 15 comparators
XM2 plate_n BSN INN VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small, one driver serves 15 comparators
XC1 gate_p plate_p sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 $ 50 fF
XC2 gate_n plate_n sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 $ 50 fF

* tap switches
XM3 plate_p PH1B TP VSS sky130_fd_pr__nfet_01v8_lvt W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small, the preamp side floats
XM4 plate_p PH1 TP VDD sky130_fd_pr__pfet_01v8_lvt W=1.0 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5 plate_n PH1B TN VSS sky130_fd_pr__nfet_01v8_lvt W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 plate_n PH1 TN VDD sky130_fd_pr__pfet_01v8_lvt W=1.0 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* preamp input reset
XM7 gate_p PH1E VPRE VSS sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ tracking time constant 0.17 ns at tt, 0.39 ns at ss_cold
XM9 gate_n PH1E VPRE VSS sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* PREAMP
XM11 pre_p gate_p source VSS sky130_fd_pr__nfet_01v8_lvt W=10.0 L=0.6 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ area for a 3 mV pair sigma
XM12 pre_n gate_n source VSS sky130_fd_pr__nfet_01v8_lvt W=10.0 L=0.6 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ area for a 3 mV pair sigma
XR1 VDD pre_p VSS sky130_fd_pr__res_high_po W=0.69 L=42.0 $ gain about 8
XR2 VDD pre_n VSS sky130_fd_pr__res_high_po W=0.69 L=42.0
XM15 source VBN VSS VSS sky130_fd_pr__nfet_01v8 W=9 L=1 nf=9 ad=1.45 as=1.45 pd=12.9 ps=12.9  $ fingers as wide as the W=1 diode, so the ratio holds at every corner

* Miller neutralization
* Each device is held off with source and drain tied, so it adds twice its overlap, the pair's own Cgd.
XM13 pre_n gate_p pre_n VSS sky130_fd_pr__nfet_01v8_lvt W=6.0 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM14 pre_p gate_n pre_p VSS sky130_fd_pr__nfet_01v8_lvt W=6.0 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* LATCH
XA pre_p pre_n LATCH set_b reset_b VDD VSS comparator_strongarm
* Equal inverters isolate the StrongARM from the hold latch, whose input load depends on its state and would add hysteresis.
XI1 set_b set VDD VSS comparator_sense
XI2 reset_b reset VDD VSS comparator_sense

* HOLD LATCH
* The write devices overpower the keepers, which drive Q and QB directly.
XM16 QB set VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM17 Q reset VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI3 Q QB VDD VSS comparator_keeper
XI4 QB Q VDD VSS comparator_keeper

* DECIDED FLAG
XG1 set reset decided_b VDD VSS comparator_nor
XI5 decided_b DEC VDD VSS comparator_driver

.ends comparator

.subckt comparator_strongarm INP INN CLOCK OUTP OUTN VDD VSS
XM1 tail CLOCK VSS VSS sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 drain_p INP tail VSS sky130_fd_pr__nfet_01v8 W=2.0 L=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ preamp gain divides its offset
XM3 drain_n INN tail VSS sky130_fd_pr__nfet_01v8 W=2.0 L=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 OUTP OUTN drain_p VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5 OUTN OUTP drain_n VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.0 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lvt, to regenerate at 1.7 V and ss_cold
XM7 OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.0 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset
* The pair's drains need no reset devices. They charge through XM4 and XM5 to VDD less a
* threshold, whichever way the last decision went.
XM8 OUTP CLOCK VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM9 OUTN CLOCK VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends comparator_strongarm

.subckt comparator_sense A Y VDD VSS
XM1 Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ trips below the common-mode dip of the StrongARM
XM2 Y A VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends comparator_sense

.subckt comparator_keeper A Y VDD VSS
XM1 Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2 Y A VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives the output load, still weaker than a write device
.ends comparator_keeper

.subckt comparator_nor A B Y VDD VSS
XM1 Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM2 Y B VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM3 middle A VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 Y B middle VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends comparator_nor

.subckt comparator_driver A Y VDD VSS
XM1 Y A VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 Y A VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends comparator_driver
