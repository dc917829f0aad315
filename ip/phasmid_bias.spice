* phasmid_bias
.subckt phasmid_bias VDD VSS IBIAS SLOW VBN VBNC VBP VBPC VBCM

* input diode, 20 units of 0.5 uA
* The chain is fed forward from IBIAS, with no self-biased loop, so it needs no start-up circuit.
XM0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=3 nf=20 ad=10 as=10.16 pd=50 ps=54.16

* mode logic
XMSLN SLOWB SLOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSLP SLOWB SLOW VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* fast-only mirror gate, grounded in slow mode
XMPASS IBIAS SLOWB NGF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMOFF NGF SLOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* mirror branches: one unit always, seven more in fast mode (4 uA fast, 0.5 uA slow)
* Only these switch: every current after them follows, so SLOW scales the OTAs by 1/8.
XMA1 VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA7 VBP NGF VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=3 nf=7 ad=3.58 as=3.58 pd=19.58 ps=19.58
XMB1 VBPC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB7 VBPC NGF VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=3 nf=7 ad=3.58 as=3.58 pd=19.58 ps=19.58

* VBP: one finger of the OTA's sources and cascodes, wide-swing
XMPA PA VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPAC VBP VBPC PA VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* VBPC: long lvt diode, sources at VSD 0.36 V fast, 0.17 V slow (tt)
XMPB VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sources for the NMOS branches, 4 uA fast
XMPC PC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPCC VBN VBPC PC VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPE PE VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPEC VBCM VBPC PE VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* VBN: one finger of the OTA's sinks and cascodes, wide-swing
XMNCC VBN VBNC NC VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMNC NC VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VBNC: long NMOS diode, 2 uA fast and 0.9 uA slow
* The diode current falls by 2.3 where the OTA's falls by 8: a diode that followed the mode would
* leave the sinks 25 mV of margin in slow mode at ss_cold, and a fixed one would push the fold
* nodes out of the input pair's range in slow mode at ss_hot.
XMPD PD VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPD2 PD VBPS VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=1 nf=2 ad=0.75 as=0.87 pd=4 ps=7.16
XMPDC VBNC VBPC PD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMND VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* slow-only mirror gate, at VDD in fast mode
XMPSN VBP SLOW VBPS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPSP VBPS SLOW VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* VBCM: copy of the VBN branch, kept apart from the CMFB's switching
XMNEC VBCM VBNC NE VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMNE NE VBCM VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* decoupling, 0.45 pF each
XCBP VDD VBP sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCBPC VDD VBPC sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCBN VBN VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCBNC VBNC VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCBCM VBCM VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15
.ends
