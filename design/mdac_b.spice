.subckt mdac_b INP INN VREFP VREFN VCM VCMI IBIAS PH1 PH1B PH1E PH2 PH2B
+ D1 D2 D3 D4 D5 D6 D7 D8
+ DB1 DB2 DB3 DB4 DB5 DB6 DB7 DB8
+ DEC1 DEC2 DEC3 DEC4 DEC5 DEC6 DEC7 DEC8
+ OUTP OUTN FBP FBN CMO CMI VDD VSS

* BOTTOM-PLATE SAMPLING DRIVERS
XBOOTP INP BSP PH1 PH1B VDD VSS bootstrap
XBOOTN INN BSN PH1 PH1B VDD VSS bootstrap

* DAC UNITS
XU1 INP INN BSP BSN BOTP1 BOTN1 SUMP SUMN VREFP VREFN D1 DB1 DEC1 PH2 VDD VSS dac_unit
XU2 INP INN BSP BSN BOTP2 BOTN2 SUMP SUMN VREFP VREFN D2 DB2 DEC2 PH2 VDD VSS dac_unit
XU3 INP INN BSP BSN BOTP3 BOTN3 SUMP SUMN VREFP VREFN D3 DB3 DEC3 PH2 VDD VSS dac_unit
XU4 INP INN BSP BSN BOTP4 BOTN4 SUMP SUMN VREFP VREFN D4 DB4 DEC4 PH2 VDD VSS dac_unit
XU5 INP INN BSP BSN BOTP5 BOTN5 SUMP SUMN VREFP VREFN D5 DB5 DEC5 PH2 VDD VSS dac_unit
XU6 INP INN BSP BSN BOTP6 BOTN6 SUMP SUMN VREFP VREFN D6 DB6 DEC6 PH2 VDD VSS dac_unit
XU7 INP INN BSP BSN BOTP7 BOTN7 SUMP SUMN VREFP VREFN D7 DB7 DEC7 PH2 VDD VSS dac_unit
XU8 INP INN BSP BSN BOTP8 BOTN8 SUMP SUMN VREFP VREFN D8 DB8 DEC8 PH2 VDD VSS dac_unit

* FEEDBACK CAPACITORS
XCFP1 SUMP FBP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 $ two units per side set the gain of 4
XCFP2 SUMP FBP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XCFN1 SUMN FBN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XCFN2 SUMN FBN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1

* SUMMING NODE RESET
XMTP SUMP PH1E VCMI VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ small, so its charge stays common mode
XMTN SUMN PH1E VCMI VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* OUTPUT HOLD AT VCM
XMHNP OUTP PH1 VCM VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ lvt pair passes 0.9 V at ss_cold
XMHPP OUTP PH1B VCM VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMHNN OUTN PH1 VCM VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMHPN OUTN PH1B VCM VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* AMPLIFIER
* SUMP drives the inverting input, so FBP and OUTP form one output once the pins are joined.
XOTA SUMN SUMP OUTP OUTN IBIAS PH1B CMO CMI VDD VSS ota

* ROUTING
* Estimated wire loads, from the extraction of half A's drawn MDAC. The amplifier's own inner
* nodes carry none here, because its cell is shared with the drawn half.
Cwire_sump SUMP VSS 35f $ top-plate buses to VSS and the other summing node
Cwire_sumn SUMN VSS 35f
Cwire_outp OUTP VSS 10f
Cwire_outn OUTN VSS 10f
Cwire_fbp FBP VSS 45f $ around the amplifier
Cwire_fbn FBN VSS 45f
Cwire_bsp BSP VSS 50f $ gate line across the units, beside the input bus
Cwire_bsn BSN VSS 50f
.ends mdac_b
