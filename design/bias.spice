* CONSTANT-GM BIAS

.subckt bias IOTA_A IOTA_B IFLASH VCMI VPRE VDD VSS

* beta multiplier
XMN1 GATEN GATEN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long for mirror accuracy
XMN2 GATEP GATEN SOURCE VSS sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 $ four times MN1
XRB SOURCE VSS VSS sky130_fd_pr__res_high_po W=1 L=26 $ about 9 kohm for 10 uA
XMP3 GATEP GATEP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP4 GATEN GATEP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* start-up
* The pull-up stays on and costs a fraction of a microampere. The kick device is off once
* GATEN rises, so the loop settles on its own.
XMS1 KICK VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up
XMS2 KICK GATEN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3 GATEP KICK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls the PMOS gates down from zero current

* output mirrors
XMA IOTA_A GATEN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 $ sinks 20 uA
XMB IOTA_B GATEN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 $ sinks 20 uA
XMF IFLASH GATEP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sources 10 uA

* VCMI and VPRE taps
* Both levels are fixed fractions of VDD (10/36 and 17/36) from one string of equal units, so
* the tail headroom of the OTA and the preamp bias follow the supply rather than the process.
XRS1 STRING1 VSS VSS sky130_fd_pr__res_high_po W=1 L=14
XRS2 STRING2 STRING1 VSS sky130_fd_pr__res_high_po W=1 L=14
XRS3 STRING3 STRING2 VSS sky130_fd_pr__res_high_po W=1 L=14
XRS4 STRING4 STRING3 VSS sky130_fd_pr__res_high_po W=1 L=14
XRS5 STRING5 STRING4 VSS sky130_fd_pr__res_high_po W=1 L=14
XRS6 STRING6 STRING5 VSS sky130_fd_pr__res_high_po W=1 L=14
XRS7 STRING7 STRING6 VSS sky130_fd_pr__res_high_po W=1 L=14
XRS8 STRING8 STRING7 VSS sky130_fd_pr__res_high_po W=1 L=14
XRS9 STRING9 STRING8 VSS sky130_fd_pr__res_high_po W=1 L=14
XRS10 VCMI STRING9 VSS sky130_fd_pr__res_high_po W=1 L=14
XRS11 STRING11 VCMI VSS sky130_fd_pr__res_high_po W=1 L=14
XRS12 STRING12 STRING11 VSS sky130_fd_pr__res_high_po W=1 L=14
XRS13 STRING13 STRING12 VSS sky130_fd_pr__res_high_po W=1 L=14
XRS14 STRING14 STRING13 VSS sky130_fd_pr__res_high_po W=1 L=14
XRS15 STRING15 STRING14 VSS sky130_fd_pr__res_high_po W=1 L=14
XRS16 STRING16 STRING15 VSS sky130_fd_pr__res_high_po W=1 L=14
XRS17 VPRE STRING16 VSS sky130_fd_pr__res_high_po W=1 L=14
XRS18 STRING18 VPRE VSS sky130_fd_pr__res_high_po W=1 L=14
XRS19 STRING19 STRING18 VSS sky130_fd_pr__res_high_po W=1 L=14
XRS20 STRING20 STRING19 VSS sky130_fd_pr__res_high_po W=1 L=14
XRS21 STRING21 STRING20 VSS sky130_fd_pr__res_high_po W=1 L=14
XRS22 STRING22 STRING21 VSS sky130_fd_pr__res_high_po W=1 L=14
XRS23 STRING23 STRING22 VSS sky130_fd_pr__res_high_po W=1 L=14
XRS24 STRING24 STRING23 VSS sky130_fd_pr__res_high_po W=1 L=14
XRS25 STRING25 STRING24 VSS sky130_fd_pr__res_high_po W=1 L=14
XRS26 STRING26 STRING25 VSS sky130_fd_pr__res_high_po W=1 L=14
XRS27 STRING27 STRING26 VSS sky130_fd_pr__res_high_po W=1 L=14
XRS28 STRING28 STRING27 VSS sky130_fd_pr__res_high_po W=1 L=14
XRS29 STRING29 STRING28 VSS sky130_fd_pr__res_high_po W=1 L=14
XRS30 STRING30 STRING29 VSS sky130_fd_pr__res_high_po W=1 L=14
XRS31 STRING31 STRING30 VSS sky130_fd_pr__res_high_po W=1 L=14
XRS32 STRING32 STRING31 VSS sky130_fd_pr__res_high_po W=1 L=14
XRS33 STRING33 STRING32 VSS sky130_fd_pr__res_high_po W=1 L=14
XRS34 STRING34 STRING33 VSS sky130_fd_pr__res_high_po W=1 L=14
XRS35 STRING35 STRING34 VSS sky130_fd_pr__res_high_po W=1 L=14
XRS36 VDD STRING35 VSS sky130_fd_pr__res_high_po W=1 L=14

.ends bias
