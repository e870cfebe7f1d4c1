* FOLDED CASCODE CORE

.subckt ota_core INP INN OUTP OUTN CTRL IBIAS VDD VSS

* bias from the 20 uA sunk at IBIAS
XMPB IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ unit copy for 20 uA, wide for load headroom at 1.7 V
XMPB2 VBN IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMNB1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sink reference, 1/11 of a sink

* cascode bias
* Each cascode gate comes from a replica of its cascode at the same current density, standing on
* a res_high_po carrying a bias-current copy. The constant-gm bias fixes gm R, so the resistor's
* drop follows the saturation voltage of the sinks and loads over process and temperature, and
* the folding and load nodes keep 50 to 100 mV above it at every corner.
XMPB3 VCASN IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMNB2 VCASN VCASN CASN_REF VSS sky130_fd_pr__nfet_01v8 W=9.6 L=1.2 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ cascode replica, 20 uA
XRCN CASN_REF VSS VSS sky130_fd_pr__res_high_po W=1 L=46 $ about 16 kohm, folding node 55 mV over the sink Vdsat
XMNB3 VCASP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPB4 VCASP VCASP CASP_REF VDD sky130_fd_pr__pfet_01v8_lvt W=19.2 L=0.8 ad=5.568 as=5.568 pd=38.98 ps=38.98 $ cascode replica, 20 uA
XRCP VDD CASP_REF VSS sky130_fd_pr__res_high_po W=1 L=36 $ about 12.5 kohm, load node 60 to 100 mV over the load Vdsat

* input pair and tail
XMPT TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=12 $ 240 uA for slew
XMP1 FOLDP INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=60 L=0.35 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ moderate inversion for gm
XMP2 FOLDN INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=60 L=0.35 ad=17.4 as=17.4 pd=120.6 ps=120.6

* folding sinks and cascodes
XMNS1 FOLDP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=11 $ wide enough for a 0.6 V output low at ss_hot
XMNS2 FOLDN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=11
XMNC1 OUTN VCASN FOLDP VSS sky130_fd_pr__nfet_01v8 W=48 L=1.2 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ long, for output resistance near the edge of saturation
XMNC2 OUTP VCASN FOLDN VSS sky130_fd_pr__nfet_01v8 W=48 L=1.2 ad=13.92 as=13.92 pd=96.58 ps=96.58

* cascoded loads under common-mode control
XMPC1 OUTN VCASP LOADN VDD sky130_fd_pr__pfet_01v8_lvt W=96 L=0.8 ad=27.84 as=27.84 pd=192.58 ps=192.58
XMPC2 OUTP VCASP LOADP VDD sky130_fd_pr__pfet_01v8_lvt W=96 L=0.8 ad=27.84 as=27.84 pd=192.58 ps=192.58
XMPL1 LOADN CTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=5 $ 100 uA when CTRL equals IBIAS
XMPL2 LOADP CTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=5

.ends ota_core

* SWITCHED-CAPACITOR COMMON-MODE FEEDBACK

.subckt ota_cmfb OUTP OUTN CTRL IBIAS PH1B VDD VSS

* The sense capacitors are refreshed while the MDAC holds both outputs at VCM, so CTRL
* returns to the load bias exactly when the outputs sit at VCM.
XCSP CTRL OUTP sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 MF=1 $ 100 fF a side
XCSN CTRL OUTN sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 MF=1
XMR CTRL PH1B IBIAS VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, for little charge on CTRL

.ends ota_cmfb

* AMPLIFIER

.subckt ota INP INN OUTP OUTN IBIAS PH1B CMO CMI VDD VSS
* The common-mode loop leaves the cell at CMO (sense node) and comes back at CMI (load gates),
* so the level above can break it for measurement. The MDAC holds the outputs at VCM during
* PH1, which is when CTRL is refreshed.
XCORE INP INN OUTP OUTN CMI IBIAS VDD VSS ota_core
XCMFB OUTP OUTN CMO IBIAS PH1B VDD VSS ota_cmfb
.ends ota
