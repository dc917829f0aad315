* phasmid_cmfb
.subckt phasmid_cmfb VDD VSS OUTP OUTN VCMO VBCM PH1 PH2 CMO

* local complements
XMI1N PH1B PH1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI1P PH1B PH1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMI2N PH2B PH2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI2P PH2B PH2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* sense capacitors, 70 fF: CM feedback factor about 0.25 into the 0.4 pF of CMI
XCSP CMO OUTP sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
XCSN CMO OUTN sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8

* switched capacitors, 34 fF: charged to VCMO - VBCM in PH2, across the sense pair in PH1
XCRP RTP RBP sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCRN RTN RBN sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* PH1: across the sense capacitors; lvt gates, Ron 25 kOhm at 0.9 V and ss_cold, 0.9 ns with 34 fF
XMAP OUTP PH1 RBP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAPP OUTP PH1B RBP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAN OUTN PH1 RBN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMANP OUTN PH1B RBN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBP CMO PH1 RTP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBPP CMO PH1B RTP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBN CMO PH1 RTN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBNP CMO PH1B RTN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PH2: refresh between VCMO and VBCM
XMCP VCMO PH2 RBP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCPP VCMO PH2B RBP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCN VCMO PH2 RBN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCNP VCMO PH2B RBN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDP VBCM PH2 RTP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDPP VBCM PH2B RTP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDN VBCM PH2 RTN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDNP VBCM PH2B RTN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
