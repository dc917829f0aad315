* phasmid_clkgen

* inverter
* nfets at L 0.18 or more, 1.2 times as wide for the same drive: at L 0.15 the kit's ff model at
* -40 C stalls Newton at every fast edge (six times the iterations of tt).
.subckt phasmid_clkgen_inv VDD VSS A Y wn=0.6 wp=1.2 l=0.15
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={max(l,0.18)} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends phasmid_clkgen_inv

* two-input nand
.subckt phasmid_clkgen_nand VDD VSS A B Y wn=1.2 wp=1.2
XMNA Y A S VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.18 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB S B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.18 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends phasmid_clkgen_nand

* two-input nor
.subckt phasmid_clkgen_nor VDD VSS A B Y wn=0.6 wp=2.4
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.18 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.18 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMPA S A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB Y B S VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends phasmid_clkgen_nor

* two-phase non-overlapping clock
.subckt phasmid_clkgen VDD VSS CLK PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB CK

* clock input
XIN1 VDD VSS CLK CLKN phasmid_clkgen_inv wn=0.6 wp=1.2
XIN2 VDD VSS CLKN CLKP phasmid_clkgen_inv wn=0.6 wp=1.2

* set-reset core
* Each nand waits for the other side's delayed phase to be seen low at its output pin, so the
* non-overlap holds whatever the load on PH1D and PH2D.
XNA1 VDD VSS CLKP F2 N1 phasmid_clkgen_nand
XNA2 VDD VSS CLKN F1 N2 phasmid_clkgen_nand
XC1 VDD VSS N1 A1 phasmid_clkgen_inv
XC2 VDD VSS N2 A2 phasmid_clkgen_inv

* non-overlap delay: 1.8 ns at tt, 1.27 ns at ff_cold from PH1D's fall to PH2's rise
* dly1 stages, sizing/tables/clkgen_delay.csv
XF1A VDD VSS PH1DB F1A phasmid_clkgen_inv wn=0.42 wp=0.42 l=1
XF1B VDD VSS F1A F1 phasmid_clkgen_inv wn=0.42 wp=0.42 l=1
XF2A VDD VSS PH2DB F2A phasmid_clkgen_inv wn=0.42 wp=0.42 l=1
XF2B VDD VSS F2A F2 phasmid_clkgen_inv wn=0.42 wp=0.42 l=1

* falling-edge delay of the delayed phases: 1.45 ns at tt, 0.95 ns at ff_cold, 2.1 ns at ss_cold
* dly125 stages, sizing/tables/clkgen_delay.csv
XD1A VDD VSS A1 D1A phasmid_clkgen_inv wn=0.42 wp=0.42 l=1.25
XD1B VDD VSS D1A D1 phasmid_clkgen_inv wn=0.42 wp=0.42 l=1.25
XD2A VDD VSS A2 D2A phasmid_clkgen_inv wn=0.42 wp=0.42 l=1.25
XD2B VDD VSS D2A D2 phasmid_clkgen_inv wn=0.42 wp=0.42 l=1.25

* phase drivers, fanout about 3 a stage
* drv into 1 pF: 0.49 ns rise at tt, 0.69 ns at ss_cold (sizing/tables/clkgen_delay.csv)
XP1A VDD VSS A1 P1A phasmid_clkgen_inv wn=0.6 wp=1.2
XP1B VDD VSS P1A P1B phasmid_clkgen_inv wn=1.45 wp=3
XP1C VDD VSS P1B P1C phasmid_clkgen_inv wn=4.2 wp=8.5
XP1D VDD VSS P1C PH1 phasmid_clkgen_inv wn=12 wp=25
XP2A VDD VSS A2 P2A phasmid_clkgen_inv wn=0.6 wp=1.2
XP2B VDD VSS P2A P2B phasmid_clkgen_inv wn=1.45 wp=3
XP2C VDD VSS P2B P2C phasmid_clkgen_inv wn=4.2 wp=8.5
XP2D VDD VSS P2C PH2 phasmid_clkgen_inv wn=12 wp=25

* delayed-phase drivers: nor then three inverters, as many stages as the phase drivers
XQ1A VDD VSS A1 D1 Q1A phasmid_clkgen_nor
XQ1B VDD VSS Q1A Q1B phasmid_clkgen_inv wn=1.45 wp=3
XQ1C VDD VSS Q1B Q1C phasmid_clkgen_inv wn=4.2 wp=8.5
XQ1D VDD VSS Q1C PH1D phasmid_clkgen_inv wn=12 wp=25
XQ2A VDD VSS A2 D2 Q2A phasmid_clkgen_nor
XQ2B VDD VSS Q2A Q2B phasmid_clkgen_inv wn=1.45 wp=3
XQ2C VDD VSS Q2B Q2C phasmid_clkgen_inv wn=4.2 wp=8.5
XQ2D VDD VSS Q2C PH2D phasmid_clkgen_inv wn=12 wp=25

* complements and strobe, from the driven nets, 0.3 pF each
* CK is its own driver so that comparator kickback stays off PH1B.
XB1 VDD VSS PH1 PH1B phasmid_clkgen_inv wn=3.6 wp=7.5
XB1D VDD VSS PH1D PH1DB phasmid_clkgen_inv wn=3.6 wp=7.5
XB2 VDD VSS PH2 PH2B phasmid_clkgen_inv wn=3.6 wp=7.5
XB2D VDD VSS PH2D PH2DB phasmid_clkgen_inv wn=3.6 wp=7.5
XCK VDD VSS PH1 CK phasmid_clkgen_inv wn=3.6 wp=7.5

.ends phasmid_clkgen
