* FOLDED CASCODE CORE

.subckt ota_core INP INN OUTP OUTN CTRL IBIAS VDD VSS

* bias from the 20 uA sunk at IBIAS
XMPB IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit copy for 20 uA
XMPB2 VBN IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMNB1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink reference, 1/11 of a sink
XMPB3 VCASN IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMNB2 VCASN VCASN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=1.4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ narrow, so the folding node sits above the sink saturation
XMNB3 VCASP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB4 VCASP VCASP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2.5 L=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ narrow, leaves the load about 0.3 V

* input pair and tail
XMPT TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=12 $ 240 uA for slew
XMP1 FOLDP INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=60 L=0.35 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ moderate inversion for gm
XMP2 FOLDN INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=60 L=0.35 ad=17.4 as=17.4 pd=120.6 ps=120.6

* folding sinks and cascodes
XMNS1 FOLDP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=11 $ strong inversion keeps gm under the pair's
XMNS2 FOLDN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=11
XMNC1 OUTN VCASN FOLDP VSS sky130_fd_pr__nfet_01v8 W=32 L=0.8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ gain against the folding pole
XMNC2 OUTP VCASN FOLDN VSS sky130_fd_pr__nfet_01v8 W=32 L=0.8 ad=9.28 as=9.28 pd=64.58 ps=64.58

* cascoded loads under common-mode control
XMPC1 OUTN VCASP LOADN VDD sky130_fd_pr__pfet_01v8_lvt W=48 L=0.8 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMPC2 OUTP VCASP LOADP VDD sky130_fd_pr__pfet_01v8_lvt W=48 L=0.8 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMPL1 LOADN CTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=5 $ 100 uA when CTRL equals IBIAS
XMPL2 LOADP CTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=5

Cwire_foldp FOLDP VSS 10f $ estimated wire load
Cwire_foldn FOLDN VSS 10f $ estimated wire load
Cwire_outp OUTP VSS 15f $ estimated wire load
Cwire_outn OUTN VSS 15f $ estimated wire load
Cwire_tail TAIL VDD 10f $ estimated wire load

.ends ota_core

* SWITCHED-CAPACITOR COMMON-MODE FEEDBACK

.subckt ota_cmfb OUTP OUTN CTRL IBIAS PH1B VDD VSS

* The sense capacitors are refreshed while the MDAC holds both outputs at VCM, so CTRL
* returns to the load bias exactly when the outputs sit at VCM.
XCSP CTRL OUTP sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 MF=1 $ 100 fF a side
XCSN CTRL OUTN sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 MF=1
XMR CTRL PH1B IBIAS VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, for little charge on CTRL

Cwire_ctrl CTRL VSS 5f $ estimated wire load

.ends ota_cmfb

* AMPLIFIER

.subckt ota INP INN OUTP OUTN IBIAS PH1B CMO CMI VDD VSS
* The common-mode loop leaves the cell at CMO (sense node) and comes back at CMI (load gates),
* so the level above can break it for measurement. The MDAC holds the outputs at VCM during
* PH1, which is when CTRL is refreshed.
XCORE INP INN OUTP OUTN CMI IBIAS VDD VSS ota_core
XCMFB OUTP OUTN CMO IBIAS PH1B VDD VSS ota_cmfb
.ends ota
