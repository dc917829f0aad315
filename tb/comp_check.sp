* comp_check: comparator decisions at and near the trip point, edges between decisions, kickback

.param cm='(vrefp+vrefn)/2' thra='(vrefp-vrefn)*12/84' big=0.04

* supplies and references
Vvdd vdd_s 0 {vdd}
Rvdd vdd_s vdd 0.5
Vvdl vddl 0 {vdd}
Vrefp refp_s 0 {vrefp}
Rrefp refp_s vrefp 10
Vrefn refn_s 0 {vrefn}
Rrefn refn_s vrefn 10

* strobe, 8 MHz, through 50 Ohm: rises at 65 ns + k*125 ns as PH1 falls, falls as PH1 rises
* and the summing node takes its next value
Vck ck_s 0 pulse(0 {vdd} 65n 0.2n 0.2n 69.6n 125n)
Rck ck_s ck 50
Cck ck 0 50f

* clock generator with the modulator's loads (seven comparators and wire on its strobe, the
* switch gates on its phases), for its delay from the strobe's rise to PH2's rise. Its clock
* stands still until the last run: switching, it made each run of the bisection eight times
* slower at this tolerance.
.include ip/phasmid_clkgen.spice
Vclk clk_s 0 pulse({vdd} {vdd} 63.5n 1n 1n 61.5n 125n)
Rclk clk_s clk 50
Xcg vdd 0 clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db ckg phasmid_clkgen
Cckg ckg 0 0.25p
Cph1 ph1 0 1p
Cph2 ph2 0 1p
Cph1d ph1d 0 1p
Cph2d ph2d 0 1p
Cph1b ph1b 0 0.3p
Cph2b ph2b 0 0.3p
Cph1db ph1db 0 0.3p
Cph2db ph2db 0 0.3p

* ladder
Xlad vrefp vrefn 0 r1p r1n r2p r2n r3p r3n r4p r4n r5p r5n r6p r6n r7p r7n vcmo phasmid_ladder

* inputs of comparator A at the outermost taps, in groups of four strobes
* Each group strobes a large negative input, the rising test value, a large positive input and
* the falling test value. The summing node is reset to the midpoint from 4 ns after each strobe
* (PH2) and takes the next value 55 ns before the next strobe (PH1). The test values are
* sources that each run alters, gated by the test windows.
Vwr wr 0 pulse(0 1 135n 1n 1n 58n 500n)
Vwf wf 0 pulse(0 1 385n 1n 1n 58n 500n)
Vwb wb 0 pulse(0 1 10n 1n 1n 58n 250n)
Vxar xar 0 pwl(0 0 1n 0)
Vxaf xaf 0 pwl(0 0 1n 0)
* big input: negative before the rising test, positive before the falling test
Vsg sg 0 pulse(-1 1 250n 1n 1n 249n 500n)
Bspa spa_s 0 v={cm}+0.5*(({thra}+{big}*v(sg))*v(wb)+({thra}+v(xar))*v(wr)+({thra}+v(xaf))*v(wf))
Bsna sna_s 0 v={2*cm}-v(spa_s)
Rspa spa_s spa 50
Rsna sna_s sna 50

* comparator K at the middle taps, on a floating summing node at its trip point
* 59 fF is the summing node's capacitance less the seven comparator inputs, divided by seven,
* so that K moves the node as seven comparators deciding together would.
Vcm cm_s 0 {cm}
Rcm cm_s cmk 50
Cspk cmk spk 59f
Csnk cmk snk 59f
Rspk cmk spk 1g
Rsnk cmk snk 1g

* comparators
Xca vdd 0 spa sna r7p r7n ck qa qba phasmid_comp
Xck vdd 0 spk snk r4p r4n ck qk qbk phasmid_comp

* loads of each D: the gates in the first integrator, its wire and a kit inverter
Cqa qa 0 10f
Cqk qk 0 10f
Xla qa 0 0 vddl vddl qai sky130_fd_sc_hd__inv_1
Xlk qk 0 0 vddl vddl qki sky130_fd_sc_hd__inv_1

.csparam cc_vdd={vdd}

* The default tolerance moves the trip point by millivolts, 1e-4 by tens of microvolts.
.option reltol=1e-4

.control
save v(ck) v(qa) v(qba) v(qk) v(qbk) v(spk) v(snk) v(r7p) v(r7n) v(r4p) v(r4n) v(vdd_s) v(ckg) v(ph2)
set lar = -0.032
set har = 0.032
set laf = -0.032
set haf = 0.032
set step = 0

* bisect the rising and the falling trip point to 1 uV: nine steps to 125 uV, then eight at
* the tighter tolerance over four times that interval
while $step < 17
  if $step = 9
    option reltol=1e-5
    let wid = 2*($har - $lar)
    let lar = ($lar + $har)/2 - wid
    let har = lar + 2*wid
    let laf = ($laf + $haf)/2 - wid
    let haf = laf + 2*wid
    set lar = "$&lar"
    set har = "$&har"
    set laf = "$&laf"
    set haf = "$&haf"
  end
  let mar = ($lar + $har)/2
  let maf = ($laf + $haf)/2
  set mar = "$&mar"
  set maf = "$&maf"
  alter @vxar[pwl] = [ 0 $mar 1n $mar ]
  alter @vxaf[pwl] = [ 0 $maf 1n $maf ]
  tran 0.5n 505n 0 4n
  let half = 0.5*v(vdd_s)[0]
  meas tran qa2 find v(qa) at=250n
  meas tran qa4 find v(qa) at=500n
  if qa2 > half
    set har = $mar
  else
    set lar = $mar
  end
  if qa4 > half
    set haf = $maf
  else
    set laf = $maf
  end
  let nstep = $step + 1
  set step = "$&nstep"
end
let trar = ($lar + $har)/2
let traf = ($laf + $haf)/2
set trar = "$&trar"
set traf = "$&traf"
echo "comp_check: trip points $trar V rising, $traf V falling, from the nominal threshold"

* tests, each a run as those of the bisection: the rising test value is the trip point plus
* the offset, the falling one the trip point less it
set undecided = 0
set wrong = 0
set edges = 0
set kicks = 0
set kickt = 0
set tdec = 0
set tdec10 = 0
foreach d 0 10e-6 -10e-6 1e-3 -1e-3
  let var = $trar + $d
  let vaf = $traf - $d
  set var = "$&var"
  set vaf = "$&vaf"
  alter @vxar[pwl] = [ 0 $var 1n $var ]
  alter @vxaf[pwl] = [ 0 $vaf 1n $vaf ]
  tran 0.5n 505n 0 4n
  let half = 0.5*v(vdd_s)[0]
  let lo = 0.1*v(vdd_s)[0]
  let hi = 0.9*v(vdd_s)[0]
  let und = $undecided
  let nwr = $wrong
  let ned = $edges
  let ks = $kicks
  let kt = $kickt
* decisions 60 ns after each strobe, at the next clock rise: an output between 10 % and 90 %
* of VDD, or Q and QB on the same side, is undecided; A is low after the large negative
* input, high after the large positive one, and takes the sign of the offset at the tests
  let nch = 0
  let pa = 0
  let pk = 0
  foreach m 0 1 2 3
    let tq = 125n + $m*125n
    meas tran sqa find v(qa) at=tq
    meas tran sqba find v(qba) at=tq
    meas tran sqk find v(qk) at=tq
    meas tran sqbk find v(qbk) at=tq
    let und = und + ((sqa gt lo) and (sqa lt hi)) + ((sqba gt lo) and (sqba lt hi))
    let und = und + ((sqk gt lo) and (sqk lt hi)) + ((sqbk gt lo) and (sqbk lt hi))
    let und = und + ((sqa gt half) eq (sqba gt half)) + ((sqk gt half) eq (sqbk gt half))
    let ha = sqa gt half
    let hk = sqk gt half
    if $m > 0
      let nch = nch + (ha ne pa) + (hk ne pk)
    end
    let pa = ha
    let pk = hk
    if $m = 0
      let nwr = nwr + ha
    end
    if $m = 2
      let nwr = nwr + (1 - ha)
    end
    if $m = 1
      let nwr = nwr + (ha ne ($d gt 0))*(abs($d) gt 1e-6)
    end
    if $m = 3
      let nwr = nwr + (ha ne ($d lt 0))*(abs($d) gt 1e-6)
    end
* kickback: the largest move of K's summing node within 4 ns of the strobe, and of the taps
* of A and K within the period, from their values just before it
    let ts = 65n + $m*125n
    let tp = ts - 0.2n
    let te = ts + 4n
    let tn = ts + 124n
    foreach nd spk snk
      meas tran p0 find v($nd) at=tp
      meas tran p1 max v($nd) from=ts to=te
      meas tran p2 min v($nd) from=ts to=te
      let ks = ks + (p1 - p0 - ks)*((p1 - p0) gt ks)
      let ks = ks + (p0 - p2 - ks)*((p0 - p2) gt ks)
    end
    foreach nd r7p r7n r4p r4n
      meas tran p0 find v($nd) at=tp
      meas tran p1 max v($nd) from=ts to=tn
      meas tran p2 min v($nd) from=ts to=tn
      let kt = kt + (p1 - p0 - kt)*((p1 - p0) gt kt)
      let kt = kt + (p0 - p2 - kt)*((p0 - p2) gt kt)
    end
  end
* output edges after the first decision: every crossing of half VDD by Q or QB of A and K;
* one within 5 ns of a strobe for each change of decision, none elsewhere
  let tm = time
  let n = length(tm)
  let ph = tm - 65n - 125n*floor((tm - 65n)/125n)
  let win = (ph lt 5n)
  let live = tm gt 125n
  let nin = 0
  let nout = 0
  foreach out qa qba qk qbk
    let a = v($out) gt half
    let c = abs(a[1,n-1] - a[0,n-2])*live[1,n-1]
    let w = win[1,n-1]
    let nin = nin + mean(c*w)*(n-1)
    let nout = nout + mean(c*(1-w))*(n-1)
  end
  let ned = ned + floor(nout + abs(nin - 2*nch) + 0.5)
* decision times: strobe to both outputs of A past half VDD, at 1 mV and at 10 uV
  if abs($d - 1e-3) < 1e-9
    meas tran tc2 when v(ck)=half rise=2
    meas tran tc4 when v(ck)=half rise=4
    meas tran t1 when v(qa)=half rise=1 from=185n to=250n
    meas tran t2 when v(qba)=half fall=1 from=185n to=250n
    meas tran t3 when v(qa)=half fall=1 from=435n to=500n
    meas tran t4 when v(qba)=half rise=1 from=435n to=500n
    let td = vector(4)
    let td[0] = t1 - tc2
    let td[1] = t2 - tc2
    let td[2] = t3 - tc4
    let td[3] = t4 - tc4
    let tdx = vecmax(td)*1e9
    set tdec = "$&tdx"
  end
  if abs($d - 10e-6) < 1e-9
    meas tran tc2 when v(ck)=half rise=2
    meas tran tc4 when v(ck)=half rise=4
    meas tran t1 when v(qa)=half rise=1 from=185n to=250n
    meas tran t2 when v(qba)=half fall=1 from=185n to=250n
    meas tran t3 when v(qa)=half fall=1 from=435n to=500n
    meas tran t4 when v(qba)=half rise=1 from=435n to=500n
    let td = vector(4)
    let td[0] = t1 - tc2
    let td[1] = t2 - tc2
    let td[2] = t3 - tc4
    let td[3] = t4 - tc4
    let tdx = vecmax(td)*1e9
    set tdec10 = "$&tdx"
  end
  set undecided = "$&und"
  set wrong = "$&nwr"
  set edges = "$&ned"
  set kicks = "$&ks"
  set kickt = "$&kt"
  echo "comp_check: offset $d: undecided $undecided, wrong $wrong, edges $edges"
end
let kick_sum_mv = $kicks*1e3
let kick_tap_mv = $kickt*1e3

echo "undecided = $undecided"
echo "wrong = $wrong"
echo "edges_between = $edges"
echo "decision_ns = $tdec"
echo "decision_10uv_ns = $tdec10"
echo "kick_sum_mv = $&kick_sum_mv"
echo "kick_tap_mv = $&kick_tap_mv"

* margin to PH2: the clock generator's delay from its strobe's rise to PH2's rise, less the
* decision times above (strobe to Q and QB past half VDD), with the clock running
option reltol=1e-4
alter @vclk[pulse] = [ $&cc_vdd 0 63.5n 1n 1n 61.5n 125n ]
tran 0.05n 200n 0 0.2n
let half = 0.5*v(vdd_s)[0]
meas tran tgk when v(ckg)=half rise=2
meas tran tgp when v(ph2)=half rise=2
let ck_ph2_ns = (tgp - tgk)*1e9
let ph2_margin_ns = ck_ph2_ns - $tdec
let ph2_margin_10uv_ns = ck_ph2_ns - $tdec10
echo "ck_ph2_ns = $&ck_ph2_ns"
echo "ph2_margin_ns = $&ph2_margin_ns"
echo "ph2_margin_10uv_ns = $&ph2_margin_10uv_ns"
.endc

.end
