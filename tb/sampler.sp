* phasmid sampler THD

.include ip/phasmid_bootsw.spice

* supply, references, clock
VDDS VDDP 0 {vdd}
RVDD VDDP VDD 0.5
VRN VRNS 0 {vrefn}
RRN VRNS VREFN 10
VCM VCMS 0 {vrefn}
RCM VCMS VCMI 10
VCLK CLKS 0 PULSE(0 {vdd} 0 1n 1n 61.5n 125n)
RCLK CLKS CLK 50

* virtual-ground stand-in for int1's OTA input during PH2
VVG VGS 0 {vrefn}
RVG VGS VG 10

* -1 dBFS input, 13 cycles in 1024 clocks
VINP INPS 0 SIN(0.8 0.4455 101.5625k)
VINN INNS 0 SIN(0.8 -0.4455 101.5625k)
RINP INPS INP 50
RINN INNS INN 50

XCLK VDD 0 CLK PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB CK phasmid_clkgen

* rest of the modulator on the clock lines
CL1 PH1 0 1p
CL2 PH2 0 1p
CL1D PH1D 0 0.9p
CL2D PH2D 0 1p
CL1B PH1B 0 0.3p
CL2B PH2B 0 0.3p
CL1DB PH1DB 0 0.3p
CL2DB PH2DB 0 0.3p
CLCK CK 0 0.3p

* P side: input switch, Cs1, top-plate and reference switches
XSWP VDD 0 PH1D INP BOTP phasmid_bootsw
XCSP1 TOPP BOTP sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCSP2 TOPP BOTP sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCSP3 TOPP BOTP sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCSP4 TOPP BOTP sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCSP5 TOPP BOTP sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCSP6 TOPP BOTP sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCSP7 TOPP BOTP sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XMTP TOPP PH1 VCMI 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMGP TOPP PH2 VG 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMRP BOTP PH2D VREFN 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* N side
XSWN VDD 0 PH1D INN BOTN phasmid_bootsw
XCSN1 TOPN BOTN sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCSN2 TOPN BOTN sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCSN3 TOPN BOTN sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCSN4 TOPN BOTN sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCSN5 TOPN BOTN sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCSN6 TOPN BOTN sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCSN7 TOPN BOTN sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XMTN TOPN PH1 VCMI 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMGN TOPN PH2 VG 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMRN BOTN PH2D VREFN 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
save v(VDDP) v(PH1D) v(TOPP) v(BOTP) v(TOPN) v(BOTN)
tran 5n 129.2u

* sample instants, after 8 warm-up cycles
* The record is taken as PH1D starts to fall: PH1 has opened 1.5 ns before, so the top-plate
* charge that int1 integrates is frozen, and the input switch still holds the bottom plate.
* Once PH1D has fallen both plates float, and the input switch's turn-off charge moves the
* voltage across Cs1 by the ratio of the plates' parasitics while the top-plate charge stays
* put. That voltage is written as a second record, for reference.
let high = 0.9*v(VDDP)[0]
let low = 0.1*v(VDDP)[0]
meas tran tfrozen when v(PH1D)=$&high fall=9
meas tran topen when v(PH1D)=$&low fall=9
let vd = v(BOTP) - v(TOPP) - v(BOTN) + v(TOPN)
let frozen = tfrozen + 125n*vector(1024)
let released = topen + 125n*vector(1024)
set tranplot = $curplot

setplot new
let instant = {$tranplot}.frozen
setscale instant
let vsample = interpolate({$tranplot}.vd)
wrdata sampler_record.txt vsample

setplot new
let instant = {$tranplot}.released
setscale instant
let vopen = interpolate({$tranplot}.vd)
wrdata sampler_open.txt vopen
echo "sampler: two records of 1024 samples written"
.endc
.end
