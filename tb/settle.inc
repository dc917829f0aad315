* settle: first integrator clocked, a 0.553 V step through Cs1 and the DAC; the deck sets period,
* tstep and slow
.include ip/phasmid_bias.spice
.include ip/phasmid_clkgen.spice
.include ip/phasmid_int2.spice
.include ip/phasmid_sum.spice
.include ip/phasmid_comp.spice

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
Vslow slows 0 {slow}
Rslow slows slow 50
Xb vdd 0 ib slow vbn vbnc vbp vbpc vbcm phasmid_bias

* clock: high first, so that a strobe sets the code before the first PH2; four cycles, then the
* step's PH2 (the low phase after the fifth rise) ten times longer
Vclk clks 0 pwl(0 {vdd} {0.5*period} {vdd} {0.5*period+1n} 0
+ {period} 0 {period+1n} {vdd} {1.5*period} {vdd} {1.5*period+1n} 0
+ {2*period} 0 {2*period+1n} {vdd} {2.5*period} {vdd} {2.5*period+1n} 0
+ {3*period} 0 {3*period+1n} {vdd} {3.5*period} {vdd} {3.5*period+1n} 0
+ {4*period} 0 {4*period+1n} {vdd} {4.5*period} {vdd} {4.5*period+1n} 0
+ {9.5*period} 0 {9.5*period+1n} {vdd})
Rclk clks clk 50

* input: u = -1/7 V against code 3 while warming up, then +0.696 V against code 4, a 0.553 V step
Vinp inps 0 pwl(0 0.728571 {3.75*period} 0.728571 {3.75*period+1n} 1.148)
Vinn inns 0 pwl(0 0.871429 {3.75*period} 0.871429 {3.75*period+1n} 0.452)
Rinp inps inp 50
Rinn inns inn 50

* code: D0..D2 high, D4..D6 low; D3 from a comparator whose input steps from -3 mV to +3 mV
* with the input, so that the DAC follows a decision of the comparator strobed by the clock
* generator (3 mV clears the comparator's own offset at every corner). A decision 10 uV from
* the trip point, the slowest, also lands before PH2 rises at every corner (comp_check's
* comp_ph2_margin row: 1.23 ns at ff_cold, 1.74 ns at tt), so the DAC's bottom plates move
* before the top plates meet the virtual ground in either case. This deck cannot place its
* comparator 10 uV from its trip point itself: at its tolerance the trip point moves by
* millivolts with the time steps.
Vdh dhs 0 {vdd}
Rdh dhs dh 50
Rdl 0 dl 50
Vcp cps 0 pwl(0 0.7985 {3.75*period} 0.7985 {3.75*period+1n} 0.8015)
Vcn cns 0 pwl(0 0.8015 {3.75*period} 0.8015 {3.75*period+1n} 0.7985)
Rcp cps cp 50
Rcn cns cn 50
Xd3 vdd 0 cp cn vcmo vcmo ck d3 d3b phasmid_comp

* clock generator, int1, and its loads int2 and the summing network
Xck vdd 0 clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db ck phasmid_clkgen
Xi1 vdd 0 inp inn vrefp vrefn vrefn vcmo ph1 ph1d ph2 ph2d dh dh dh d3 dl dl dl
+ x1p x1n x1p x1n cm1 cm1 g1p g1n vbn vbnc vbp vbpc vbcm phasmid_int1
Xi2 vdd 0 x1p x1n vrefn vcmo ph1 ph1d ph2 ph2d x2p x2n x2p x2n cm2 cm2
+ g2p g2n vbn vbnc vbp vbpc vbcm phasmid_int2
Xs vdd 0 inp inn x1p x1n x2p x2n vcmo ph1 ph1d ph2 sp sn phasmid_sum
Csp sp 0 50f
Csn sn 0 50f
Cck ck 0 0.25p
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
* and the CMFB's control nodes: without, the operating point failed at ss, -40 C, 1.62 V with
* both integrators extracted, and the run began with int1's outputs at 1.5 V
.nodeset v(cm1)=0.7 v(cm2)=0.7
* the stop time lies half a time step off the grid of steps that starts at the last clock
* breakpoint (9.5 periods + 1 ns): on it (at + 11 ns), rounding left a last step of 0.1 fs, and
* ngspice stopped with "timestep too small" at ff, 125 C, 1.62 V
.csparam tstop={9.5*period+12.5n}
.csparam tstep={tstep}
.csparam tcheck={9*period}

.control
save v(x1p) v(x1n) v(ph2) v(d3) v(vdd)
tran $&tstep $&tstop 0 $&tstep
rusage time
* the record is written only if the comparator has set D3 for the step
meas tran d3end find v(d3) at=$&tcheck
let half = 0.5*v(vdd)[0]
if d3end > half
  let x1 = v(x1p) - v(x1n)
  wrdata settle_record.txt x1 v(ph2)
  echo "settle: record written"
else
  echo "settle: D3 did not rise for the step, no record"
end
.endc
