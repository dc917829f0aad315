* phasmid_int1
.include ip/phasmid_bootsw.spice
.include ip/phasmid_ota.spice
.include ip/phasmid_cmfb.spice

.subckt phasmid_int1 VDD VSS INP INN VREFP VREFN VCMI VCMO PH1 PH1D PH2 PH2D
+ D0 D1 D2 D3 D4 D5 D6 OUTP OUTN FBP FBN CMO CMI VGP VGN VBN VBNC VBP VBPC VBCM

* input sampling switches
XSWP VDD VSS PH1D INP BSP phasmid_bootsw
XSWN VDD VSS PH1D INN BSN phasmid_bootsw

* bottom plates to VREFN in PH2: 60 Ohm at ss_cold, 80 Ohm at ss_hot
XMBP BSP PH2D VREFN VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5 as=5.4 pd=22 ps=32.16
XMBN BSN PH2D VREFN VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5 as=5.4 pd=22 ps=32.16

* top plates to VCMI in PH1
XMTP TOPP PH1 VCMI VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.5 as=2.9 pd=11 ps=21.16
XMTN TOPN PH1 VCMI VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.5 as=2.9 pd=11 ps=21.16

* top plates to the virtual ground in PH2, sized as the bottom-plate switches
XMGP TOPP PH2 VGP VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5 as=5.4 pd=22 ps=32.16
XMGN TOPN PH2 VGN VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5 as=5.4 pd=22 ps=32.16

* sampling capacitor Cs1, seven 190 fF units a side
XCSP0 TOPP BSP sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCSP1 TOPP BSP sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCSP2 TOPP BSP sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCSP3 TOPP BSP sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCSP4 TOPP BSP sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCSP5 TOPP BSP sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCSP6 TOPP BSP sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCSN0 TOPN BSN sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCSN1 TOPN BSN sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCSN2 TOPN BSN sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCSN3 TOPN BSN sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCSN4 TOPN BSN sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCSN5 TOPN BSN sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCSN6 TOPN BSN sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6

* DAC units, one bottom-plate driver each
XCDP0 TOPP DBP0 sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCDP1 TOPP DBP1 sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCDP2 TOPP DBP2 sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCDP3 TOPP DBP3 sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCDP4 TOPP DBP4 sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCDP5 TOPP DBP5 sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCDP6 TOPP DBP6 sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCDN0 TOPN DBN0 sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCDN1 TOPN DBN1 sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCDN2 TOPN DBN2 sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCDN3 TOPN DBN3 sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCDN4 TOPN DBN4 sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCDN5 TOPN DBN5 sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCDN6 TOPN DBN6 sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6

* integration capacitor Ci1, seven units a side
XCIP0 VGP FBP sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCIP1 VGP FBP sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCIP2 VGP FBP sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCIP3 VGP FBP sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCIP4 VGP FBP sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCIP5 VGP FBP sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCIP6 VGP FBP sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCIN0 VGN FBN sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCIN1 VGN FBN sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCIN2 VGN FBN sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCIN3 VGN FBN sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCIN4 VGN FBN sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCIN5 VGN FBN sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCIN6 VGN FBN sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6

* code complements
XMK0N DN0 D0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMK0P DN0 D0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMK1N DN1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMK1P DN1 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMK2N DN2 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMK2P DN2 D2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMK3N DN3 D3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMK3P DN3 D3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMK4N DN4 D4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMK4P DN4 D4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMK5N DN5 D5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMK5P DN5 D5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMK6N DN6 D6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMK6P DN6 D6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* DAC timing: a unit follows its code bit from PH1's fall until PH1 has risen again, so that
* its bottom plate returns to VREFN only while the top plate is held at VCMI. Gated with PH2D,
* it returned while the top plate floated, kicked the plate 0.85 V down and turned on the
* top-plate switch, which drew charge from the virtual ground.
XMPH1N PH1L PH1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPH1P PH1L PH1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DAC gating: unit low (to VREFP) while PH1 is low and its code bit is high
XMGP0A GP0 PH1L GP0X VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGP0B GP0X D0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGP0C GP0 PH1L VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGP0D GP0 D0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGP1A GP1 PH1L GP1X VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGP1B GP1X D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGP1C GP1 PH1L VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGP1D GP1 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGP2A GP2 PH1L GP2X VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGP2B GP2X D2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGP2C GP2 PH1L VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGP2D GP2 D2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGP3A GP3 PH1L GP3X VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGP3B GP3X D3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGP3C GP3 PH1L VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGP3D GP3 D3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGP4A GP4 PH1L GP4X VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGP4B GP4X D4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGP4C GP4 PH1L VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGP4D GP4 D4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGP5A GP5 PH1L GP5X VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGP5B GP5X D5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGP5C GP5 PH1L VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGP5D GP5 D5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGP6A GP6 PH1L GP6X VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGP6B GP6X D6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGP6C GP6 PH1L VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGP6D GP6 D6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGN0A GN0 PH1L GN0X VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGN0B GN0X DN0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGN0C GN0 PH1L VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGN0D GN0 DN0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGN1A GN1 PH1L GN1X VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGN1B GN1X DN1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGN1C GN1 PH1L VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGN1D GN1 DN1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGN2A GN2 PH1L GN2X VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGN2B GN2X DN2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGN2C GN2 PH1L VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGN2D GN2 DN2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGN3A GN3 PH1L GN3X VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGN3B GN3X DN3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGN3C GN3 PH1L VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGN3D GN3 DN3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGN4A GN4 PH1L GN4X VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGN4B GN4X DN4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGN4C GN4 PH1L VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGN4D GN4 DN4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGN5A GN5 PH1L GN5X VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGN5B GN5X DN5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGN5C GN5 PH1L VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGN5D GN5 DN5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGN6A GN6 PH1L GN6X VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGN6B GN6X DN6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGN6C GN6 PH1L VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGN6D GN6 DN6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* DAC drivers between the references: lvt PMOS, as a standard one has 0.1 V of overdrive from
* 1.3 V at ss_cold. Their well sits on VREFP, so that references applied before VDD do not
* forward-bias a source into a well at VDD.
XMRP0P DBP0 GP0 VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=2 as=2.32 pd=9 ps=17.16
XMRP0N DBP0 GP0 VREFN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRP1P DBP1 GP1 VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=2 as=2.32 pd=9 ps=17.16
XMRP1N DBP1 GP1 VREFN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRP2P DBP2 GP2 VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=2 as=2.32 pd=9 ps=17.16
XMRP2N DBP2 GP2 VREFN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRP3P DBP3 GP3 VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=2 as=2.32 pd=9 ps=17.16
XMRP3N DBP3 GP3 VREFN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRP4P DBP4 GP4 VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=2 as=2.32 pd=9 ps=17.16
XMRP4N DBP4 GP4 VREFN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRP5P DBP5 GP5 VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=2 as=2.32 pd=9 ps=17.16
XMRP5N DBP5 GP5 VREFN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRP6P DBP6 GP6 VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=2 as=2.32 pd=9 ps=17.16
XMRP6N DBP6 GP6 VREFN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRN0P DBN0 GN0 VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=2 as=2.32 pd=9 ps=17.16
XMRN0N DBN0 GN0 VREFN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRN1P DBN1 GN1 VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=2 as=2.32 pd=9 ps=17.16
XMRN1N DBN1 GN1 VREFN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRN2P DBN2 GN2 VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=2 as=2.32 pd=9 ps=17.16
XMRN2N DBN2 GN2 VREFN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRN3P DBN3 GN3 VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=2 as=2.32 pd=9 ps=17.16
XMRN3N DBN3 GN3 VREFN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRN4P DBN4 GN4 VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=2 as=2.32 pd=9 ps=17.16
XMRN4N DBN4 GN4 VREFN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRN5P DBN5 GN5 VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=2 as=2.32 pd=9 ps=17.16
XMRN5N DBN5 GN5 VREFN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRN6P DBN6 GN6 VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=2 as=2.32 pd=9 ps=17.16
XMRN6N DBN6 GN6 VREFN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* amplifier: VGP feeds the inverting input; the cell's default of 32 fingers, 0.51 mA fast: at
* 17 the extracted block settled in 57 ns at ff, 125 C, 1.62 V with high passives
XOTA VDD VSS VGN VGP OUTP OUTN CMI VBN VBNC VBP VBPC phasmid_ota
XCMFB VDD VSS OUTP OUTN VCMO VBCM PH1 PH2 CMO phasmid_cmfb
.ends
