* dac_units body: DAC units and Cs1 of the first integrator in circuit
* The deck includes the bias and the clock generator and sets period, tstop, tstep, tmax and slow.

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
Vslow slow 0 {slow}
Xb vdd 0 ib slow vbn vbnc vbp vbpc vbcm phasmid_bias

* clock, fast mode: cycle n starts at CLK's rise, n periods in
Vclk clks 0 pulse(0 {vdd} 0 1n 1n {period/2-1n} {period})
Rclk clks clk 50
Xck vdd 0 clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db ck phasmid_clkgen
Cwph1 ph1 0 50f
Cwph2 ph2 0 50f
Cwph1d ph1d 0 50f
Cwph2d ph2d 0 50f

* code and inputs
* Cycle 0: both inputs at VREFN; bits 0 to 3 rise one after another in PH2, 0.08 period apart,
* while the top plates sit on the virtual grounds, as a late code does, and fall 0.15 period
* into the next PH1. Cycle 1: both inputs at VREFP, from 0.3 period into PH1 to 0.15 period
* into the next; bits 4 to 6 as bits 0 to 3 in cycle 0. Each cycle's window, from a quarter
* period into it to a quarter into the next, holds both edges of each change, and the difference
* of the two windows, less the units, is Cs1's charge. A unit settles to 0.1 fC in 4.5 ns at
* ss_hot.
.param tu='1.3*period' pu='0.85*period-5n'
.param tc='0.61*period' dt='0.08*period' pc='0.54*period-1n'
Vd0 d0s 0 pulse(0 {vdd} {tc+0*dt} 1n 1n {pc-0*dt} 1)
Vd1 d1s 0 pulse(0 {vdd} {tc+1*dt} 1n 1n {pc-1*dt} 1)
Vd2 d2s 0 pulse(0 {vdd} {tc+2*dt} 1n 1n {pc-2*dt} 1)
Vd3 d3s 0 pulse(0 {vdd} {tc+3*dt} 1n 1n {pc-3*dt} 1)
Vd4 d4s 0 pulse(0 {vdd} {tc+period+0*dt} 1n 1n {pc-0*dt} 1)
Vd5 d5s 0 pulse(0 {vdd} {tc+period+1*dt} 1n 1n {pc-1*dt} 1)
Vd6 d6s 0 pulse(0 {vdd} {tc+period+2*dt} 1n 1n {pc-2*dt} 1)
Rd0 d0s d0 50
Rd1 d1s d1 50
Rd2 d2s d2 50
Rd3 d3s d3 50
Rd4 d4s d4 50
Rd5 d5s d5 50
Rd6 d6s d6 50
Vinp inps 0 pulse({vrefn} {vrefp} {tu} 5n 5n {pu} 1)
Vinn inns 0 pulse({vrefn} {vrefp} {tu} 5n 5n {pu} 1)
Rinp inps inp 50
Rinn inns inn 50

* first integrator
Xi1 vdd 0 inp inn vrefp vrefn vrefn vcmo ph1 ph1d ph2 ph2d d0 d1 d2 d3 d4 d5 d6
+ outp outn fbp fbn cm cm vgp vgn vbn vbnc vbp vbpc vbcm phasmid_int1

* charge meters, 1 pF: volts are picocoulombs
* A P unit and its N unit follow one code bit, on opposite sides. Each side's virtual ground is
* held at VCMI by its own bench source, whose current is integrated: when bit k rises in PH2,
* unit k of side P moves from VREFN to VREFP into the P meter, and unit k of side N back from
* VREFP to VREFN out of the N meter. Integrated in circuit, the charge keeps the devices'
* balance; the printed current, integrated afterwards, would not.
Vgp gps 0 {vrefn}
Rgp gps vgp 10
Vgn gns 0 {vrefn}
Rgn gns vgn 10
Fqp 0 qp Vgp 1
Cqp qp 0 1p
Rqp qp 0 1e12
Fqn 0 qn Vgn 1
Cqn qn 0 1p
Rqn qn 0 1e12
* At 125 C the switches' leakage would start the meters near 300 V, where they lose the digits
* that a unit needs.
.ic v(qp)=0 v(qn)=0

* quiet OTA
* With its inputs held the OTA has no loop, and any move of its outputs or CM input reaches the
* meters through Ci1 or its input pair: Ci1's output plates sit on a bench source, bench loads
* hold the outputs near VCMO whatever the offset, and the CMFB node has a bench-only DC path,
* as in the settling benches, and a bench capacitor that holds it still.
Vfb fbs 0 {(vrefp+vrefn)/2}
Rfbp fbs fbp 10
Rfbn fbs fbn 10
Rlp outp vcmo 1k
Rln outn vcmo 1k
Ec sc 0 vol='v(vbcm) + (v(outp)+v(outn))/2 - v(vcmo)'
Lc sc cm 1e6
Ccm cm 0 20p

.nodeset v(outp)=0.8 v(outn)=0.8 v(vgp)=0.3 v(vgn)=0.3

.control
save v(qp) v(qn) v(inp) v(inn) v(vrefp) v(vrefn)
* At 1 ns steps Cs1 read 0.03 % off; at 0.2 ns (tb/dac_units.sp) all agree within 0.002 % with
* 0.1 ns at reltol=1e-4.
tran $&tstep $&tstop 0 $&tmax

* units: each meter read 0.01 period before its bit rises and 0.07 period after
let cp = vector(7)
let cn = vector(7)
let k = 0
while k lt 7
  let tk = (0.6 + floor(k/4) + 0.08*(k - 4*floor(k/4)))*period
  let tl = tk + 0.08*period
  meas tran qpk find v(qp) at=$&tk > /dev/null
  meas tran qnk find v(qn) at=$&tk > /dev/null
  meas tran qpl find v(qp) at=$&tl > /dev/null
  meas tran qnl find v(qn) at=$&tl > /dev/null
  meas tran vrp find v(vrefp) at=$&tl > /dev/null
  meas tran vrn find v(vrefn) at=$&tl > /dev/null
  let cp[k] = (qpl - qpk)/(vrp - vrn)*1e3
  let cn[k] = (qnk - qnl)/(vrp - vrn)*1e3
  let k = k + 1
end

* Cs1: the two windows and the inputs that PH1 sampled, less the units that moved in each
let t0 = 0.25*period
let t1 = t0 + period
let t2 = t1 + period
meas tran qp0 find v(qp) at=$&t0 > /dev/null
meas tran qp1 find v(qp) at=$&t1 > /dev/null
meas tran qp2 find v(qp) at=$&t2 > /dev/null
meas tran qn0 find v(qn) at=$&t0 > /dev/null
meas tran qn1 find v(qn) at=$&t1 > /dev/null
meas tran qn2 find v(qn) at=$&t2 > /dev/null
let tz = 0.48*period
let ts = 1.48*period
meas tran upz find v(inp) at=$&tz > /dev/null
meas tran unz find v(inn) at=$&tz > /dev/null
meas tran ups find v(inp) at=$&ts > /dev/null
meas tran uns find v(inn) at=$&ts > /dev/null
let dp = (cp[4] + cp[5] + cp[6] - cp[0] - cp[1] - cp[2] - cp[3])*(vrp - vrn)*1e-3
let dn = (cn[4] + cn[5] + cn[6] - cn[0] - cn[1] - cn[2] - cn[3])*(vrp - vrn)*1e-3
let csp = -((qp2 - qp1) - (qp1 - qp0) - dp)/(ups - upz)*1e3
let csn = -((qn2 - qn1) - (qn1 - qn0) + dn)/(uns - unz)*1e3

* errors against the mean of the fourteen units, Cs1 against seven of them
let unit_ff = (mean(cp) + mean(cn))/2
if (unit_ff lt 150) | (unit_ff gt 250)
  echo "error: a unit of $&unit_ff fF; the meters or the clock did not work"
  quit 1
end
let ep = 100*(cp/unit_ff - 1)
let en = 100*(cn/unit_ff - 1)
let cs_p_pct = 100*(csp/(7*unit_ff) - 1)
let cs_n_pct = 100*(csn/(7*unit_ff) - 1)
let dac_sigma_pct = sqrt((mean(ep*ep) + mean(en*en))*7/13)
let k = 0
while k lt 7
  let e = ep[k]
  echo "dac_p{$&k}_pct = $&e"
  let k = k + 1
end
let k = 0
while k lt 7
  let e = en[k]
  echo "dac_n{$&k}_pct = $&e"
  let k = k + 1
end
echo "cs_p_pct = $&cs_p_pct"
echo "cs_n_pct = $&cs_n_pct"
echo "dac_sigma_pct = $&dac_sigma_pct"
echo "dac_unit_ff = $&unit_ff"
.endc
