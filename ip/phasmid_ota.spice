* phasmid_ota
.subckt phasmid_ota VDD VSS INP INN OUTP OUTN CMI VBN VBNC VBP VBPC

* tail, 34 fingers of the bias replica: 140 uA fast, 17 uA slow
* VSD 0.65 V against VDSAT 0.15 V at ss_cold
XMT TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=136 l=1 nf=34 ad=34 as=34.32 pd=153 ps=161.16

* input pair, bulk on the tail: gm/ID 13.6 at L 0.5, gm 0.96 mS at tt, 0.83 mS at ss_hot
XMIP FN INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=150 l=0.5 nf=10 ad=37.5 as=38.7 pd=155 ps=185.16
XMIN FP INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=150 l=0.5 nf=10 ad=37.5 as=38.7 pd=155 ps=185.16

* sinks, 17 fingers each: half on VBN, half on the CMFB; VDS 0.22-0.34 V fast
XMSP FP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=34 l=1 nf=17 ad=8.58 as=8.58 pd=44.58 ps=44.58
XMSN FN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=34 l=1 nf=17 ad=8.58 as=8.58 pd=44.58 ps=44.58
XMCP FP CMI VSS VSS sky130_fd_pr__nfet_01v8 w=34 l=1 nf=17 ad=8.58 as=8.58 pd=44.58 ps=44.58
XMCN FN CMI VSS VSS sky130_fd_pr__nfet_01v8 w=34 l=1 nf=17 ad=8.58 as=8.58 pd=44.58 ps=44.58

* NMOS cascodes, short for the fold pole: gm/gds 65 at ss_hot
XMNP OUTP VBNC FP VSS sky130_fd_pr__nfet_01v8 w=20.4 l=0.5 nf=17 ad=5.148 as=5.148 pd=30.18 ps=30.18
XMNN OUTN VBNC FN VSS sky130_fd_pr__nfet_01v8 w=20.4 l=0.5 nf=17 ad=5.148 as=5.148 pd=30.18 ps=30.18

* sources, 17 fingers: 70 uA fast, half the tail, so the slew is symmetric
XMSRP PP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=68 l=1 nf=17 ad=17.16 as=17.16 pd=80.58 ps=80.58
XMSRN PN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=68 l=1 nf=17 ad=17.16 as=17.16 pd=80.58 ps=80.58

* PMOS cascodes, lvt so that VBPC stays above ground at ss_cold
XMPP OUTP VBPC PP VDD sky130_fd_pr__pfet_01v8_lvt w=170 l=1 nf=17 ad=42.9 as=42.9 pd=188.58 ps=188.58
XMPN OUTN VBPC PN VDD sky130_fd_pr__pfet_01v8_lvt w=170 l=1 nf=17 ad=42.9 as=42.9 pd=188.58 ps=188.58
.ends
