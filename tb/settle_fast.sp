* settle_fast

* supplies, references and bias
Vdd vdds 0 {vdd}
Rdd vdds vdd 0.5
Vrp vrps 0 {vrefp}
Rrp vrps vrefp 10
Vrn vrns 0 {vrefn}
Rrn vrns vrefn 10
Vcm vcms 0 {(vrefp+vrefn)/2}
Rcm vcms vcmo 10
Ib vdd ib 10u
Vslow slow 0 0
Xb vdd 0 ib slow vbn vbnc vbp vbpc vbcm phasmid_bias

* clock: 125 ns period; the low phase after the fourth rise, the step's PH2, lasts ten times longer
Vclk clks 0 pwl(0n 0 62.5n 0 63.5n {vdd} 125n {vdd} 126n 0 187.5n 0 188.5n {vdd} 250n {vdd} 251n 0 312.5n 0 313.5n {vdd} 375n {vdd} 376n 0 437.5n 0 438.5n {vdd} 500n {vdd} 501n 0 1125n 0 1126n {vdd})
Rclk clks clk 50

* inputs: u = -1/7 V against code 3 while warming up, then +0.41 V, a 0.553 V step
Vinp inps 0 pwl(0 0.728571 406.25n 0.728571 407.25n 1.005)
Vinn inns 0 pwl(0 0.871429 406.25n 0.871429 407.25n 0.595)
Rinp inps inp 50
Rinn inns inn 50
Vdh dhs 0 {vdd}
Rdh dhs dh 50
Rdl 0 dl 50

* clock generator, int1, and its loads int2 and the summing network
Xck vdd 0 clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db ck phasmid_clkgen
Xi1 vdd 0 inp inn vrefp vrefn vrefn vcmo ph1 ph1d ph2 ph2d dh dh dh dl dl dl dl
+ x1p x1n x1p x1n cm1 cm1 g1p g1n vbn vbnc vbp vbpc vbcm phasmid_int1
Xi2 vdd 0 x1p x1n vrefn vcmo ph1 ph1d ph2 ph2d x2p x2n x2p x2n cm2 cm2
+ g2p g2n vbn vbnc vbp vbpc vbcm phasmid_int2
Xs vdd 0 inp inn x1p x1n x2p x2n vcmo ph1 ph1d ph2 sp sn phasmid_sum
Csp sp 0 50f
Csn sn 0 50f
Cck ck 0 0.3p
Xlck ck 0 0 vdd vdd lck sky130_fd_sc_hd__inv_1
Cwph1 ph1 0 50f
Cwph2 ph2 0 50f
Cwph1d ph1d 0 50f
Cwph2d ph2d 0 50f
Cwx1p x1p 0 20f
Cwx1n x1n 0 20f
Cwx2p x2p 0 20f
Cwx2n x2n 0 20f

* bench-only DC paths for the operating point, as in the OTA benches; at 1e6 H they move the
* outputs by microvolts over the run
Egp1 sgp1 0 vol='v(vrefn) + (v(x1p)-v(x1n))/2'
Egn1 sgn1 0 vol='v(vrefn) - (v(x1p)-v(x1n))/2'
Lgp1 sgp1 g1p 1e6
Lgn1 sgn1 g1n 1e6
Ec1 sc1 0 vol='v(vbcm) + (v(x1p)+v(x1n))/2 - v(vcmo)'
Lc1 sc1 cm1 1e6
Egp2 sgp2 0 vol='v(vrefn) + (v(x2p)-v(x2n))/2'
Egn2 sgn2 0 vol='v(vrefn) - (v(x2p)-v(x2n))/2'
Lgp2 sgp2 g2p 1e6
Lgn2 sgn2 g2n 1e6
Ec2 sc2 0 vol='v(vbcm) + (v(x2p)+v(x2n))/2 - v(vcmo)'
Lc2 sc2 cm2 1e6

.nodeset v(x1p)=0.8 v(x1n)=0.8 v(x2p)=0.8 v(x2n)=0.8
.nodeset v(g1p)=0.3 v(g1n)=0.3 v(g2p)=0.3 v(g2n)=0.3

.control
save v(x1p) v(x1n) v(ph2)
tran 0.2n 1136n 0 0.2n
let x1 = v(x1p) - v(x1n)
wrdata settle_record.txt x1 v(ph2)
echo "settle: record written"
.endc
.end
