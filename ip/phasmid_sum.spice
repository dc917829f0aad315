* phasmid_sum
.include ip/phasmid_bootsw.spice

* transmission gate, lvt: Ron at most 7.7 kOhm at ss_cold over 0.3-1.3 V, worst at mid-rail
.subckt phasmid_sum_tg VDD VSS A B G GB
XN A G B VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP A GB B VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends phasmid_sum_tg

* summing unit, 98 fF
.subckt phasmid_sum_unit TOP BOT
XC TOP BOT sky130_fd_pr__cap_mim_m3_1 w=7 l=7
.ends phasmid_sum_unit

* passive summing network: v(SP)-v(SN) = g*(u + 2*x1 + x2)
* PH1 is not used. The bottom plates follow PH1D, so they stay driven while the comparators
* decide after PH1's fall.
.subckt phasmid_sum VDD VSS INP INN X1P X1N X2P X2N VCMO PH1 PH1D PH2 SP SN

* local complements
XI1N PH1DB PH1D VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI1P PH1DB PH1D VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XI2N PH2B PH2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI2P PH2B PH2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* capacitors 1 : 2 : 1, top plates on the summing node
XCUP SP BUP phasmid_sum_unit
XCX1PA SP BX1P phasmid_sum_unit
XCX1PB SP BX1P phasmid_sum_unit
XCX2P SP BX2P phasmid_sum_unit
XCUN SN BUN phasmid_sum_unit
XCX1NA SN BX1N phasmid_sum_unit
XCX1NB SN BX1N phasmid_sum_unit
XCX2N SN BX2N phasmid_sum_unit

* inputs during PH1D
* The input pins reach only n+ in the p substrate, through bootstrapped NMOS switches: with a
* transmission gate here, INP at 1.05 V and VDD at 0 forward-biased the PMOS's drain into its
* n-well and drew 0.54 mA.
XSUP VDD VSS PH1D INP BUP phasmid_bootsw
XSUN VDD VSS PH1D INN BUN phasmid_bootsw
XSX1P VDD VSS X1P BX1P PH1D PH1DB phasmid_sum_tg
XSX2P VDD VSS X2P BX2P PH1D PH1DB phasmid_sum_tg
XSX1N VDD VSS X1N BX1N PH1D PH1DB phasmid_sum_tg
XSX2N VDD VSS X2N BX2N PH1D PH1DB phasmid_sum_tg

* reset of both plates during PH2
XRUP VDD VSS VCMO BUP PH2 PH2B phasmid_sum_tg
XRX1P VDD VSS VCMO BX1P PH2 PH2B phasmid_sum_tg
XRX2P VDD VSS VCMO BX2P PH2 PH2B phasmid_sum_tg
XRSP VDD VSS VCMO SP PH2 PH2B phasmid_sum_tg
XRUN VDD VSS VCMO BUN PH2 PH2B phasmid_sum_tg
XRX1N VDD VSS VCMO BX1N PH2 PH2B phasmid_sum_tg
XRX2N VDD VSS VCMO BX2N PH2 PH2B phasmid_sum_tg
XRSN VDD VSS VCMO SN PH2 PH2B phasmid_sum_tg

.ends phasmid_sum
