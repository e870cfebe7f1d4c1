.subckt ladder VREFP VREFN T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VSS

* SEGMENTS
* 250 ohm each, wide for tap matching
XR1 T1 VREFN VSS sky130_fd_pr__res_high_po W=5.73 L=3.1
XR2 T2 T1 VSS sky130_fd_pr__res_high_po W=5.73 L=3.1
XR3 T3 T2 VSS sky130_fd_pr__res_high_po W=5.73 L=3.1
XR4 T4 T3 VSS sky130_fd_pr__res_high_po W=5.73 L=3.1
XR5 T5 T4 VSS sky130_fd_pr__res_high_po W=5.73 L=3.1
XR6 T6 T5 VSS sky130_fd_pr__res_high_po W=5.73 L=3.1
XR7 T7 T6 VSS sky130_fd_pr__res_high_po W=5.73 L=3.1
XR8 T8 T7 VSS sky130_fd_pr__res_high_po W=5.73 L=3.1
XR9 T9 T8 VSS sky130_fd_pr__res_high_po W=5.73 L=3.1
XR10 T10 T9 VSS sky130_fd_pr__res_high_po W=5.73 L=3.1
XR11 T11 T10 VSS sky130_fd_pr__res_high_po W=5.73 L=3.1
XR12 T12 T11 VSS sky130_fd_pr__res_high_po W=5.73 L=3.1
XR13 T13 T12 VSS sky130_fd_pr__res_high_po W=5.73 L=3.1
XR14 T14 T13 VSS sky130_fd_pr__res_high_po W=5.73 L=3.1
XR15 T15 T14 VSS sky130_fd_pr__res_high_po W=5.73 L=3.1
XR16 VREFP T15 VSS sky130_fd_pr__res_high_po W=5.73 L=3.1

.ends ladder
