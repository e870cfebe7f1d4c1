.subckt flash INP INN T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VPRE IFLASH PH1 PH1B PH1E LATCH
+ Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ QB1 QB2 QB3 QB4 QB5 QB6 QB7 QB8 QB9 QB10 QB11 QB12 QB13 QB14 QB15
+ DEC1 DEC2 DEC3 DEC4 DEC5 DEC6 DEC7 DEC8 DEC9 DEC10 DEC11 DEC12 DEC13 DEC14 DEC15
+ VDD VSS

* INPUT SAMPLING DRIVERS
XBOOTP INP BSP PH1 PH1B VDD VSS bootstrap
XBOOTN INN BSN PH1 PH1B VDD VSS bootstrap

* PREAMP TAIL REFERENCE
XMREF IFLASH IFLASH VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ unit of every preamp tail, 10 uA
Cwire_vbn IFLASH VSS 30f $ estimated wire load, tail gate line along the flash

* COMPARATORS, j = k - 8
XC1 INP INN BSP BSN T1 T15 VPRE IFLASH PH1 PH1B PH1E LATCH Q1 QB1 DEC1 VDD VSS comparator $ j = -7
XC2 INP INN BSP BSN T2 T14 VPRE IFLASH PH1 PH1B PH1E LATCH Q2 QB2 DEC2 VDD VSS comparator $ j = -6
XC3 INP INN BSP BSN T3 T13 VPRE IFLASH PH1 PH1B PH1E LATCH Q3 QB3 DEC3 VDD VSS comparator $ j = -5
XC4 INP INN BSP BSN T4 T12 VPRE IFLASH PH1 PH1B PH1E LATCH Q4 QB4 DEC4 VDD VSS comparator $ j = -4
XC5 INP INN BSP BSN T5 T11 VPRE IFLASH PH1 PH1B PH1E LATCH Q5 QB5 DEC5 VDD VSS comparator $ j = -3
XC6 INP INN BSP BSN T6 T10 VPRE IFLASH PH1 PH1B PH1E LATCH Q6 QB6 DEC6 VDD VSS comparator $ j = -2
XC7 INP INN BSP BSN T7 T9 VPRE IFLASH PH1 PH1B PH1E LATCH Q7 QB7 DEC7 VDD VSS comparator $ j = -1
XC8 INP INN BSP BSN T8 T8 VPRE IFLASH PH1 PH1B PH1E LATCH Q8 QB8 DEC8 VDD VSS comparator $ j = +0
XC9 INP INN BSP BSN T9 T7 VPRE IFLASH PH1 PH1B PH1E LATCH Q9 QB9 DEC9 VDD VSS comparator $ j = +1
XC10 INP INN BSP BSN T10 T6 VPRE IFLASH PH1 PH1B PH1E LATCH Q10 QB10 DEC10 VDD VSS comparator $ j = +2
XC11 INP INN BSP BSN T11 T5 VPRE IFLASH PH1 PH1B PH1E LATCH Q11 QB11 DEC11 VDD VSS comparator $ j = +3
XC12 INP INN BSP BSN T12 T4 VPRE IFLASH PH1 PH1B PH1E LATCH Q12 QB12 DEC12 VDD VSS comparator $ j = +4
XC13 INP INN BSP BSN T13 T3 VPRE IFLASH PH1 PH1B PH1E LATCH Q13 QB13 DEC13 VDD VSS comparator $ j = +5
XC14 INP INN BSP BSN T14 T2 VPRE IFLASH PH1 PH1B PH1E LATCH Q14 QB14 DEC14 VDD VSS comparator $ j = +6
XC15 INP INN BSP BSN T15 T1 VPRE IFLASH PH1 PH1B PH1E LATCH Q15 QB15 DEC15 VDD VSS comparator $ j = +7

* ROUTING
Cwire_bsp BSP VSS 15f $ estimated wire load
Cwire_bsn BSN VSS 15f $ estimated wire load
Cwire_inp INP VSS 40f $ estimated wire load, input bus along 15 comparators
Cwire_inn INN VSS 40f $ estimated wire load
.ends flash
