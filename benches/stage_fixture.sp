* SUPPLY AND REFERENCES
VDD VDD 0 {vdd}
VREFP REFP_SRC 0 {vrefp}
RREFP REFP_SRC VREFP 10
VREFN REFN_SRC 0 {vrefn}
RREFN REFN_SRC VREFN 10
VVCM VCM_SRC 0 {vcm}
RVCM VCM_SRC VCM 10

* DEVICE UNDER TEST
XDUT INP INN VREFP VREFN VCM CLK RESP_A RESN_A RESP_B RESN_B
+ TA0 TA1 TA2 TA3 TA4 TA5 TA6 TB0 TB1 TB2 TB3 TB4 TB5 TB6 TB7 VDD 0 split_stage

* LOADS
* Each residue drives the next stage's 0.4 pF per side, each code bit 20 fF.
XLRPA RESP_A 0 sky130_fd_pr__cap_mim_m3_1 W=14.14 L=14.14 MF=1
XLRNA RESN_A 0 sky130_fd_pr__cap_mim_m3_1 W=14.14 L=14.14 MF=1
XLRPB RESP_B 0 sky130_fd_pr__cap_mim_m3_1 W=14.14 L=14.14 MF=1
XLRNB RESN_B 0 sky130_fd_pr__cap_mim_m3_1 W=14.14 L=14.14 MF=1
XLTA0 TA0 0 sky130_fd_pr__cap_mim_m3_1 W=3.16 L=3.16 MF=1
XLTA1 TA1 0 sky130_fd_pr__cap_mim_m3_1 W=3.16 L=3.16 MF=1
XLTA2 TA2 0 sky130_fd_pr__cap_mim_m3_1 W=3.16 L=3.16 MF=1
XLTA3 TA3 0 sky130_fd_pr__cap_mim_m3_1 W=3.16 L=3.16 MF=1
XLTA4 TA4 0 sky130_fd_pr__cap_mim_m3_1 W=3.16 L=3.16 MF=1
XLTA5 TA5 0 sky130_fd_pr__cap_mim_m3_1 W=3.16 L=3.16 MF=1
XLTA6 TA6 0 sky130_fd_pr__cap_mim_m3_1 W=3.16 L=3.16 MF=1
XLTB0 TB0 0 sky130_fd_pr__cap_mim_m3_1 W=3.16 L=3.16 MF=1
XLTB1 TB1 0 sky130_fd_pr__cap_mim_m3_1 W=3.16 L=3.16 MF=1
XLTB2 TB2 0 sky130_fd_pr__cap_mim_m3_1 W=3.16 L=3.16 MF=1
XLTB3 TB3 0 sky130_fd_pr__cap_mim_m3_1 W=3.16 L=3.16 MF=1
XLTB4 TB4 0 sky130_fd_pr__cap_mim_m3_1 W=3.16 L=3.16 MF=1
XLTB5 TB5 0 sky130_fd_pr__cap_mim_m3_1 W=3.16 L=3.16 MF=1
XLTB6 TB6 0 sky130_fd_pr__cap_mim_m3_1 W=3.16 L=3.16 MF=1
XLTB7 TB7 0 sky130_fd_pr__cap_mim_m3_1 W=3.16 L=3.16 MF=1
