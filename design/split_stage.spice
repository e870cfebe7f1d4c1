.include flash.spice
.include mdac_a.spice
.include mdac_b.spice

.subckt split_stage INP INN VREFP VREFN VCM CLK RESP_A RESN_A RESP_B RESN_B
+ TA0 TA1 TA2 TA3 TA4 TA5 TA6 TB0 TB1 TB2 TB3 TB4 TB5 TB6 TB7 VDD VSS

* CLOCK AND BIAS
XCLK CLK PH1 PH1B PH1E PH1EB PH2 PH2B LATCH VDD VSS clkgen
XBIAS IOTA_A IOTA_B IFLASH VCMI VPRE VDD VSS bias

* FLASH ON THE LADDER
* Comparator k (threshold (k - 8) x 75 mV) gives TB for odd k and TA for even k.
XLAD VREFP VREFN T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VSS ladder
XFLASH INP INN T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VPRE IFLASH PH1 PH1B PH1E LATCH
+ TB0 TA0 TB1 TA1 TB2 TA2 TB3 TA3 TB4 TA4 TB5 TA5 TB6 TA6 TB7
+ QBB0 QBA0 QBB1 QBA1 QBB2 QBA2 QBB3 QBA3 QBB4 QBA4 QBB5 QBA5 QBB6 QBA6 QBB7
+ DECB0 DECA0 DECB1 DECA1 DECB2 DECA2 DECB3 DECA3 DECB4 DECA4 DECB5 DECA5 DECB6 DECA6 DECB7
+ VDD VSS flash

* HALF A, EVEN THRESHOLDS
XMDACA INP INN VREFP VREFN VCM VCMI IOTA_A PH1 PH1B PH1E PH2 PH2B
+ TA0 TA1 TA2 TA3 TA4 TA5 TA6
+ QBA0 QBA1 QBA2 QBA3 QBA4 QBA5 QBA6
+ DECA0 DECA1 DECA2 DECA3 DECA4 DECA5 DECA6
+ RESP_A RESN_A RESP_A RESN_A CMFB_A CMFB_A VDD VSS mdac_a

* HALF B, ODD THRESHOLDS
XMDACB INP INN VREFP VREFN VCM VCMI IOTA_B PH1 PH1B PH1E PH2 PH2B
+ TB0 TB1 TB2 TB3 TB4 TB5 TB6 TB7
+ QBB0 QBB1 QBB2 QBB3 QBB4 QBB5 QBB6 QBB7
+ DECB0 DECB1 DECB2 DECB3 DECB4 DECB5 DECB6 DECB7
+ RESP_B RESN_B RESP_B RESN_B CMFB_B CMFB_B VDD VSS mdac_b

* DECOUPLING
XCDREFP VREFP VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=2 $ 10 pF holds VREFP through the DAC kicks
XCDREFN VREFN VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=2
XCDVCM VCM VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCDVCMI VCMI VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 $ 1.8 pF against top-plate reset charge
XCDVPRE VPRE VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
.ends split_stage
