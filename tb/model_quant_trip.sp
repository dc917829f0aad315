* model_quant_trip: trip points of the seven comparators at their own taps

* The deck that runs this adds the header, the cells, the clock period and the drive's
* common-mode shift from VCMO, `.param period=... dcm=...` (dcm = 0 for the model).
* Edges follow phasmid_clkgen's outputs, measured from its CLK input at tt with 1 pF on each
* phase: CK rises 1.0 ns after CLK falls and PH2 3.6 ns after it; PH2 falls 0.7 ns after CLK
* rises, PH1D rises 3.5 ns and CK falls 3.8 ns after it. Here CLK would rise at a quarter of
* each period and fall at three quarters, so that a run starts in PH2.
.param cm='(vrefp+vrefn)/2'
* attenuation from a drive source to its node: 392 fF against about 433 fF, 0.904 to 0.908
.param att=0.905
.csparam mq_period={period}
.csparam mq_att={att}

* supplies and references
Vvdd vdd_s 0 {vdd}
Rvdd vdd_s vdd 0.5
Vvdl vddl 0 {vdd}
Vrefp refp_s 0 {vrefp}
Rrefp refp_s vrefp 10
Vrefn refn_s 0 {vrefn}
Rrefn refn_s vrefn 10

* strobe, through 50 Ohm with the 0.4 ns edges that phasmid_clkgen gives seven comparators
Vck ck_s 0 pulse(0 {vdd} '0.75*period+0.8n' 0.4n 0.4n '0.5*period+2.4n' {period})
Rck ck_s ck 50
* CK wire of phasmid_quant and phasmid_mod
Cck ck 0 50f

* reset of the summing node (PH2) and drive of its bottom plates (PH1D)
* Between them both plates float, as in the modulator: a node released while its bottom
* plates already moved took a charge that varied by 0.3 mV with the time steps.
Vw2 w2 0 pulse(1 0 '0.25*period+0.2n' 1n 1n '0.5*period+1.9n' {period})
Vw1 w1 0 pulse(0 1 '0.25*period+3.0n' 1n 1n '0.5*period-2.3n' {period})

* the summing node as one comparator sees it
* Each comparator gets a node of its own with the summing node's capacitance, four 98 fF units
* and the 15 fF wire, driven as the summing node is: its bottom plates through 1.14 kOhm (the
* summing switches' 0.45 ns) to the test value in PH1D, floating after it with 18 fF of switch
* junctions (an estimate), and to VCMO in PH2; its top plates floating in PH1 and reset to
* VCMO through 3 kOhm in PH2. Its own kickback therefore lands on a floating node of the right
* size and stays there until the reset, as on the summing node. The kickback of the six
* others, which share the summing node, is not here: in runs at tt, fast, without mismatch,
* with all seven on one such node, the trip points of D0 and D1 sat 0.66 and 0.25 mV inward of
* their taps, where this deck puts them 0.15 and 0.06 mV outward (D2 and D3 agree within
* 0.02 mV); on nodes of a seventh each, D0 and D1 went 0.77 and 0.29 mV outward, further off.
* The test value is a DC source that the control loop alters in PH2; it is in drive volts
* from the nominal threshold, the node moves by about att times as much, and the deck reads
* the node itself. 100 GOhm gives the top plates a path for the operating point.
.subckt mq_drive SP SN X W1 W2 VCMO tn=0
Bsp bsp 0 v={cm+dcm}+0.5*({tn/att}+v(X))
Bsn bsn 0 v={cm+dcm}-0.5*({tn/att}+v(X))
Bdp bsp bp i=v(W1)*(v(bsp)-v(bp))/1.14k
Bdn bsn bn i=v(W1)*(v(bsn)-v(bn))/1.14k
Brp bp VCMO i=v(W2)*(v(bp)-v(VCMO))/1.14k
Brn bn VCMO i=v(W2)*(v(bn)-v(VCMO))/1.14k
Cbp bp 0 18f
Cbn bn 0 18f
Ccp bp SP 392f
Ccn bn SN 392f
Cwp SP 0 15f
Cwn SN 0 15f
Bsp0 SP VCMO i=v(W2)*(v(SP)-v(VCMO))/3k
Bsn0 SN VCMO i=v(W2)*(v(SN)-v(VCMO))/3k
Rsp0 SP VCMO 100g
Rsn0 SN VCMO 100g
.ends mq_drive

* ladder, the taps of comparator k on tpk and tnk
Xlad vrefp vrefn 0 tp0 tn0 tp1 tn1 tp2 tn2 tp3 tn3 tp4 tn4 tp5 tn5 tp6 tn6 vcmo phasmid_ladder

* test values
Vx0 x0 0 0
Vx1 x1 0 0
Vx2 x2 0 0
Vx3 x3 0 0
Vx4 x4 0 0
Vx5 x5 0 0
Vx6 x6 0 0

* nominal thresholds: tap pair k is 4(k-3) of the ladder's 84 units
Xd0 sp0 sn0 x0 w1 w2 vcmo mq_drive tn='-3*(vrefp-vrefn)/21'
Xd1 sp1 sn1 x1 w1 w2 vcmo mq_drive tn='-2*(vrefp-vrefn)/21'
Xd2 sp2 sn2 x2 w1 w2 vcmo mq_drive tn='-1*(vrefp-vrefn)/21'
Xd3 sp3 sn3 x3 w1 w2 vcmo mq_drive tn=0
Xd4 sp4 sn4 x4 w1 w2 vcmo mq_drive tn='1*(vrefp-vrefn)/21'
Xd5 sp5 sn5 x5 w1 w2 vcmo mq_drive tn='2*(vrefp-vrefn)/21'
Xd6 sp6 sn6 x6 w1 w2 vcmo mq_drive tn='3*(vrefp-vrefn)/21'

* comparators, D0 at the lowest threshold
Xc0 vdd 0 sp0 sn0 tp0 tn0 ck d0 db0 phasmid_comp
Xc1 vdd 0 sp1 sn1 tp1 tn1 ck d1 db1 phasmid_comp
Xc2 vdd 0 sp2 sn2 tp2 tn2 ck d2 db2 phasmid_comp
Xc3 vdd 0 sp3 sn3 tp3 tn3 ck d3 db3 phasmid_comp
Xc4 vdd 0 sp4 sn4 tp4 tn4 ck d4 db4 phasmid_comp
Xc5 vdd 0 sp5 sn5 tp5 tn5 ck d5 db5 phasmid_comp
Xc6 vdd 0 sp6 sn6 tp6 tn6 ck d6 db6 phasmid_comp

* loads of each D: the gates in the first integrator, its wire and a kit inverter
Cl0 d0 0 10f
Cl1 d1 0 10f
Cl2 d2 0 10f
Cl3 d3 0 10f
Cl4 d4 0 10f
Cl5 d5 0 10f
Cl6 d6 0 10f
Xl0 d0 0 0 vddl vddl d0b sky130_fd_sc_hd__inv_1
Xl1 d1 0 0 vddl vddl d1b sky130_fd_sc_hd__inv_1
Xl2 d2 0 0 vddl vddl d2b sky130_fd_sc_hd__inv_1
Xl3 d3 0 0 vddl vddl d3b sky130_fd_sc_hd__inv_1
Xl4 d4 0 0 vddl vddl d4b sky130_fd_sc_hd__inv_1
Xl5 d5 0 0 vddl vddl d5b sky130_fd_sc_hd__inv_1
Xl6 d6 0 0 vddl vddl d6b sky130_fd_sc_hd__inv_1

* The default tolerance moves a trip point by millivolts. In the mismatch draw at tt, with
* 0.02 mV brackets, 2e-4 put the trip points within 0.11 mV of a run at 1e-5 with a sixteenth
* of the largest step; 1e-4, with half the largest step, came within 0.07 mV for a quarter more
* iterations. 1e12 Ohm from every node: nodes held only by leakage, such as the latches' tails
* in reset, otherwise cost Newton iterations in long steps; it draws under a microvolt from a
* floating node over a phase.
.option reltol=2e-4 klu bypass=1 rshunt=1e12

.control
save v(vdd_s) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(db0) v(db1) v(db2) v(db3) v(db4)
+ v(db5) v(db6) v(sp0) v(sn0) v(sp1) v(sn1) v(sp2) v(sn2) v(sp3) v(sn3) v(sp4) v(sn4) v(sp5)
+ v(sn5) v(sp6) v(sn6) v(tp0) v(tn0) v(tp1) v(tn1) v(tp2) v(tn2) v(tp3) v(tn3) v(tp4) v(tn4)
+ v(tp5) v(tn5) v(tp6) v(tn6)

* Bookkeeping lives in a plot of its own, because the run makes a new one; every vector there
* has an element for each comparator. Each comparator has two trip points, rising (its
* decision before the test was 0) and falling (it was 1), each found in an interval [lo, hi]
* of drive volts; an end counts once a test of its own has set it (slo, shi). Kinds of test:
* 0 a large negative input, 1 rising, 2 falling, 3 a large positive input. Each period prints
* its records, a line for each quantity; the script checks every decision and bracket again.
setplot new
set bk = $curplot
let per = mq_period
* on the node: large inputs 40 mV from the threshold, brackets of 0.2 mV, a first step out of
* 2 mV, and hysteresis below 0.5 mV (at most 0.33 mV over the four corners and the draw)
let big = 0.04/mq_att
let res = 0.2e-3/mq_att
let w0 = 2e-3/mq_att
let hmax = 0.5e-3/mq_att
let zero = vector(7)*0
let lor = zero
let hir = zero
let lof = zero
let hif = zero
let slor = zero
let shir = zero
let slof = zero
let shif = zero
let q = zero
let qb = zero
let node = zero
let tap = zero
let kind = zero
let x = zero - big
let done = 0
let half = 0
let low = 0
let high = 0
foreach k 0 1 2 3 4 5 6
  let xk = x[$k]
  set xk = "$&xk"
  alter vx$k dc = $xk
end

* one strobe a period, the first on a large negative input: the node of a strobe that no
* latch reset came before sat 0.2 mV off those that followed; the run stops in each PH2, a
* tenth of a period after the decision, to read it and to set the next test values
let tstop = 41*per
set tstop = "$&tstop"
let tmax = per/8
set tmax = "$&tmax"
let tbrk = 1.1*per
set tbrk = "$&tbrk"
stop when time > $tbrk
tran 0.5n $tstop 0 $tmax
set tp = $curplot
let m = 0
let {$bk}.half = 0.5*v(vdd_s)[0]
let {$bk}.low = 0.1*v(vdd_s)[0]
let {$bk}.high = 0.9*v(vdd_s)[0]
while m < 40
* node and taps just before CK starts to rise, decisions at the stop
  let n = length(time) - 1
  let tq = (m + 0.75)*{$bk}.per + 0.7n
  set tq = "$&tq"
  set mm = "$&m"
  foreach k 0 1 2 3 4 5 6
    let {$bk}.q[$k] = v(d$k)[n]
    let {$bk}.qb[$k] = v(db$k)[n]
    let sd = v(sp$k) - v(sn$k)
    meas tran nd find sd at=$tq
    let {$bk}.node[$k] = nd
    let td = v(tp$k) - v(tn$k)
    meas tran ta find td at=$tq
    let {$bk}.tap[$k] = ta
  end
  setplot $bk
  let und = ((q gt low) and (q lt high)) + ((qb gt low) and (qb lt high))
  let und = und + ((q gt half) eq (qb gt half))
  let up = q gt half
  echo "kind $mm $&kind"
  echo "drive $mm $&x"
  echo "node $mm $&node"
  echo "decision $mm $&up"
  echo "undecided $mm $&und"
  echo "tap $mm $&tap"
* the test's end of its interval
  let r = (kind eq 1)
  let f = (kind eq 2)
  let hir = hir + (x - hir)*r*up
  let shir = shir + (1 - shir)*r*up
  let lor = lor + (x - lor)*r*(1 - up)
  let slor = slor + (1 - slor)*r*(1 - up)
  let hif = hif + (x - hif)*f*up
  let shif = shif + (1 - shif)*f*up
  let lof = lof + (x - lof)*f*(1 - up)
  let slof = slof + (1 - slof)*f*(1 - up)
* the decision just made sets which trip point the next test serves: its own interval, and
* the other one's
  let lo = lor*(1 - up) + lof*up
  let hi = hir*(1 - up) + hif*up
  let sl = slor*(1 - up) + slof*up
  let sh = shir*(1 - up) + shif*up
  let olo = lof*(1 - up) + lor*up
  let ohi = hif*(1 - up) + hir*up
  let osl = slof*(1 - up) + slor*up
  let osh = shif*(1 - up) + shir*up
  let sdone = sl*sh*((hi - lo) le res)
  let odone = osl*osh*((ohi - olo) le res)
  let done = 7*mean(sdone*odone)
* The two trip points differ by the hysteresis, less than hmax, so each interval is clamped to
* the other's set ends widened by hmax, unless that leaves nothing of it. With both ends known
* the test is the middle; with one, a step out from it that doubles; with none, zero. Once its
* own interval is done, a large input turns the decision over, so that the next test serves
* the other trip point.
  let fl = sl + osl*(1 - sl)
  let fh = sh + osh*(1 - sh)
  let cl = lo*sl + (olo - hmax)*osl*(1 - sl)
  let ch = hi*sh + (ohi + hmax)*osh*(1 - sh)
  let cl = cl + (olo - hmax - cl)*osl*sl*((olo - hmax) gt cl)
  let ch = ch + (ohi + hmax - ch)*osh*sh*((ohi + hmax) lt ch)
  let gone = fl*fh*((ch - cl) le 0.5*res)
  let cl = cl*(1 - gone) + lo*gone
  let ch = ch*(1 - gone) + hi*gone
  let fl = fl*(1 - gone) + sl*gone
  let fh = fh*(1 - gone) + sh*gone
  let xn = fl*fh*(cl + ch)/2 + fl*(1 - fh)*(cl + abs(cl) + w0) + fh*(1 - fl)*(ch - abs(ch) - w0)
  let x = sdone*big*(1 - 2*up) + (1 - sdone)*xn
  let kind = sdone*(3 - 3*up) + (1 - sdone)*(1 + up)
  foreach k 0 1 2 3 4 5 6
    let xk = x[$k]
    set xk = "$&xk"
    alter vx$k dc = $xk
  end
  setplot $tp
  let alldone = {$bk}.done
  if alldone = 7
    break
  end
  let m = m + 1
  let tb = (m + 1.1)*{$bk}.per
  set tb = "$&tb"
  delete all
  stop when time > $tb
  resume
end
let finished = {$bk}.done eq 7
echo "finished = $&finished"
.endc

.end
