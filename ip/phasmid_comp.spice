* phasmid_comp

* comparator: Q = 1 when v(SP)-v(SN) > v(RP)-v(RN)
* Short nfets are at L 0.18 and 1.2 times as wide: at L 0.15 the kit's ff model at -40 C stalls
* Newton at every strobe, which made the whole modulator slow to simulate at ff_cold.
.subckt phasmid_comp VDD VSS SP SN RP RN CK Q QB

* input pairs, SP against RP and SN against RN, drains crossed
* The preamplifier is always on: no gated tail, and the same input capacitance in every phase.
* 0.65 uA a device at tt, weak inversion; 8 um2 each: sigma(Vth) 2 mV, all four 4.1 mV
* 25 fF at SP with the cascodes, as the cell it replaced, so the taps stand
XA1 AX SP SA VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=2 ad=1 as=1.16 pd=5 ps=9.16
XA2 AY RP SA VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=2 ad=1 as=1.16 pd=5 ps=9.16
XB1 AY SN SB VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=2 ad=1 as=1.16 pd=5 ps=9.16
XB2 AX RN SB VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=2 ad=1 as=1.16 pd=5 ps=9.16

* cascodes, gates on VDD
* They keep the dip of X and Y at the strobe off the input gates: without them the summing
* node took 3 to 7 mV of kickback at ff_cold, and the input 28 to 31 fF.
XKX X VDD AX VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKY Y VDD AY VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* tails, matched current sources: two units each of a local reference; 1.3 uA a pair at tt
* (1.0 at ss_hot and ss_cold, 1.7 at ff_cold), 0.65 uA in the reference
* With a 260 kOhm resistor for each tail, a pair's current followed its own inputs: at the
* outer taps 1.4 and 0.9 uA, so the pairs' gm differed and a common-mode shift of the summing
* node moved the outer thresholds by 0.3 of it (under 0.03 with these). Long and wide for a high
* output resistance and a few percent of current mismatch (sigma) between the two tails.
* At 0.84 uA at ss_hot (reference of 2150 um) X and Y sat 70 mV higher than with the resistor
* tails, and in the whole modulator (dc_fast and dc_slow at ss_hot) set-reset latches lost
* their state as the strobe fell, twice in 450 cycles; at 1.0 uA, as the resistor tails gave
* there, none did in 450 fast and 310 slow cycles.
XTA SA NR VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 nf=2 ad=2 as=2.32 pd=9 ps=17.16
XTB SB NR VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 nf=2 ad=2 as=2.32 pd=9 ps=17.16

* local reference: a res_high_po from VDD into a unit diode, so that the tails follow VDD and
* the resistor corner as the loads do and X and Y keep their headroom
XRR VDD NR VSS sky130_fd_pr__res_high_po_0p35 l=1800
XMR NR NR VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* loads, 450 kOhm: X and Y 0.6 V below VDD at tt, tau 6 ns; the tails' reference is a
* res_high_po too, so that the drop follows the resistor corner.
XLX VDD X VSS sky130_fd_pr__res_high_po_0p35 l=480
XLY VDD Y VSS sky130_fd_pr__res_high_po_0p35 l=480

* strongarm latch
* lvt inputs of 1 um2: at 2 um2 the tail's 1 V swing at the strobe moved X and Y enough that
* the modulator's long time steps left latches undecided or flipped; at 0.5 um2 the offset
* sigma at the middle taps was 5 mV.
XMT T CK VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.18 ad=0.348 as=0.348 pd=2.98 ps=2.98
XM1 P1 X T VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 P2 Y T VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN3 OA OB P1 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.18 ad=0.348 as=0.348 pd=2.98 ps=2.98
XN4 OB OA P2 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.18 ad=0.348 as=0.348 pd=2.98 ps=2.98
XP3 OA OB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP4 OB OA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset, all four nodes
* The held-high output must stay high while the other one and P1, P2 rise: with P1 and P2
* left to rise through N3 and N4, or a weaker reset, the modulator's long time steps at CK's
* fall flipped the set-reset latch.
XR1 OA CK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR2 OB CK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR3 P1 CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR4 P2 CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* set-reset latch, nand, OB low sets Q
* Small devices, OA and OB on the lower nmos, so that the held state loads OA and OB nearly
* alike: 0.1 to 0.3 mV of hysteresis.
XQN1 Q QB QM VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 ad=0.145 as=0.145 pd=1.58 ps=1.58
XQN2 QM OB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 ad=0.145 as=0.145 pd=1.58 ps=1.58
XQP1 Q OB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQP2 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBN1 QB Q BM VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBN2 BM OA VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBP1 QB OA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBP2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends phasmid_comp
