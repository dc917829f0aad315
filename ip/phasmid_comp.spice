* phasmid_comp

* two-input nand
.subckt phasmid_comp_nand VDD VSS A B Y
XNA Y A M VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB M B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends phasmid_comp_nand

* two-input nor
.subckt phasmid_comp_nor VDD VSS A B Y
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPA M A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB Y B M VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends phasmid_comp_nor

* inverter
.subckt phasmid_comp_inv VDD VSS A Y
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends phasmid_comp_inv

* comparator: Q = 1 when v(SP)-v(SN) > v(RP)-v(RN)
.subckt phasmid_comp VDD VSS SP SN RP RN CK Q QB

* preamplifier enable
* The preamplifier is on from CK's fall until the latch has decided. It has settled by the
* strobe, so the strobe moves almost no charge on the floating summing node.
XDN VDD VSS OA OB DONE phasmid_comp_nand
XDD VDD VSS OB OA DUMMY phasmid_comp_nand
XEN VDD VSS CK DONE EN phasmid_comp_nand

* input pairs, SP against RP and SN against RN, drains crossed
* gm/ID 25 at 0.5 uA (weak inversion); 8 um2 each: sigma(Vth) 1.9 mV, all four 3.9 mV
XA1 AX SP SA VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XA2 AY RP SA VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XB1 AY SN SB VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XB2 AX RN SB VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cascodes keep the latch's kickback off the input drains, and so off the summing node
* Narrow and long, so that X can fall 0.6 V and still leave them 0.14 V at ff_cold.
XKX X VDD AX VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XKY Y VDD AY VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* tails, 1 uA each at tt (0.8 at ss_cold, 0.7 at ss_hot, 1.7 at ff_cold)
* The long devices stay on and a short switch below them is gated instead, because a gated
* 15 um channel takes some 50 ns to charge from the pair's 1 uA.
XTA1 SA VDD TA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTA2 TA VDD UA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTA3 UA EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTB1 SB VDD TB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTB2 TB VDD UB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTB3 UB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* loads, 560 kOhm, 0.6 V drop: gain 7 at tt (4 at ss_hot, 10 at ff_cold)
* Poly, because a standard PMOS load leaves the pair no headroom at 1.62 V and a small lvt
* one mismatches by 20 mV.
XLX VDD X VSS sky130_fd_pr__res_high_po_0p35 l=600
XLY VDD Y VSS sky130_fd_pr__res_high_po_0p35 l=600

* strongarm latch
* Sized so that its offset, divided by the preamplifier's gain, stays under 3 mV.
XMT T CK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1 P1 X T VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 P2 Y T VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN3 OA OB P1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN4 OB OA P2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP3 OA OB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP4 OB OA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR1 OA CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR2 OB CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR3 P1 CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR4 P2 CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* set-reset latch
* Buffered, because its held state would load OA and OB unevenly and favour the last decision.
XIA VDD VSS OA RST phasmid_comp_inv
XIB VDD VSS OB SET phasmid_comp_inv
XS1 VDD VSS RST QB Q phasmid_comp_nor
XS2 VDD VSS SET Q QB phasmid_comp_nor

.ends phasmid_comp
