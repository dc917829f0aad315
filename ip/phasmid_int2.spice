* phasmid_int2
.include ip/phasmid_ota.spice
.include ip/phasmid_cmfb.spice

.subckt phasmid_int2 VDD VSS INP INN VCMI VCMO PH1 PH1D PH2 PH2D OUTP OUTN FBP FBN CMO CMI
+ VGP VGN VBN VBNC VBP VBPC VBCM

* local complements
XMI1N PH1DB PH1D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI1P PH1DB PH1D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMI2N PH2DB PH2D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI2P PH2DB PH2D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* sampling of x1 in PH1: lvt gates, Ron 12 kOhm at 0.9 V and ss_cold, 2.6 ns with Cs2
XMSPN INP PH1D BSP VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSPP INP PH1DB BSP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSNN INN PH1D BSN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSNP INN PH1DB BSN VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bottom plates to VCMO in PH2
XMRPN VCMO PH2D BSP VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRPP VCMO PH2DB BSP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRNN VCMO PH2D BSN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRNP VCMO PH2DB BSN VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* top plates to VCMI in PH1, to the virtual ground in PH2
XMTP TOPP PH1 VCMI VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTN TOPN PH1 VCMI VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGP TOPP PH2 VGP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGN TOPN PH2 VGN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Cs2 and Ci2, one 190 fF unit each, a2 = 1
XCSP TOPP BSP sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCSN TOPN BSN sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCIP VGP FBP sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCIN VGN FBN sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6

* amplifier at a quarter of int1's current: it drives a fifth of the load and its errors are
* shaped by the loop; VGP feeds the inverting input. 8 fingers: at 4 the input pair (as wide as
* int1's) sat 9 mV above its tail in slow mode at ff, 125 C, 1.62 V, 79 mV from its fold node,
* and the gain fell to 47.4 dB; at 6, 49.9 dB
XOTA VDD VSS VGN VGP OUTP OUTN CMI VBN VBNC VBP VBPC phasmid_ota fingers=8
XCMFB VDD VSS OUTP OUTN VCMO VBCM PH1 PH2 CMO phasmid_cmfb

* wire load (estimate; dropped once drawn)
CWTOPP TOPP VSS 10f
CWTOPN TOPN VSS 10f
CWBSP BSP VSS 10f
CWBSN BSN VSS 10f
CWVGP VGP VSS 10f
CWVGN VGN VSS 10f
CWOUTP OUTP VSS 20f
CWOUTN OUTN VSS 20f
.ends
