* comp_offset: comparator offset at the outer and middle taps, and delay

.param cm='(vrefp+vrefn)/2' thra='(vrefp-vrefn)*12/84' thrb=0 big=0.04

* supplies and references
Vvdd vdd_s 0 {vdd}
Rvdd vdd_s vdd 0.5
Vvdl vddl 0 {vdd}
Vrefp refp_s 0 {vrefp}
Rrefp refp_s vrefp 10
Vrefn refn_s 0 {vrefn}
Rrefn refn_s vrefn 10

* strobe, 8 MHz, through 50 Ohm: rises at 65, 190, 315 and 440 ns as PH1 falls, falls as PH1
* rises and the summing node takes its next value
Vck ck_s 0 pulse(0 {vdd} 65n 0.2n 0.2n 69.6n 125n)
Rck ck_s ck 50
* strobe inputs of the other five comparators and the wire
Cck ck 0 50f

* ladder
Xlad vrefp vrefn 0 r1p r1n r2p r2n r3p r3n r4p r4n r5p r5n r6p r6n r7p r7n vcmo phasmid_ladder

* inputs to comparator A (outer taps) and B (middle taps)
* As on the summing node, each input is reset to the midpoint from 4 ns after a strobe (PH2)
* and takes the next value 55 ns before the next strobe (PH1). A run strobes a large negative
* input, the rising test value, a large positive input and the falling test value, so that
* one run serves four bisections. The test values are DC sources gated by two windows: a
* bisection step alters a source and does not read the circuit again.
Vwr wr 0 pwl(0 0 135n 0 136n 1 194n 1 195n 0)
Vwf wf 0 pwl(0 0 385n 0 386n 1 444n 1 445n 0)
Vxar xar 0 0
Vxaf xaf 0 0
Vxbr xbr 0 0
Vxbf xbf 0 0
Vpa pa 0 pwl(0 {cm+(thra-big)/2} 69n {cm+(thra-big)/2} 70n {cm} 135n {cm} 136n {cm+(thra)/2}
+ 194n {cm+(thra)/2} 195n {cm} 260n {cm} 261n {cm+(thra+big)/2}
+ 319n {cm+(thra+big)/2} 320n {cm} 385n {cm} 386n {cm+(thra)/2} 444n {cm+(thra)/2} 445n {cm})
Vpb pb 0 pwl(0 {cm+(thrb-big)/2} 69n {cm+(thrb-big)/2} 70n {cm} 135n {cm} 136n {cm+(thrb)/2}
+ 194n {cm+(thrb)/2} 195n {cm} 260n {cm} 261n {cm+(thrb+big)/2}
+ 319n {cm+(thrb+big)/2} 320n {cm} 385n {cm} 386n {cm+(thrb)/2} 444n {cm+(thrb)/2} 445n {cm})
Bspa spa_s 0 v=v(pa)+0.5*(v(xar)*v(wr)+v(xaf)*v(wf))
Bsna sna_s 0 v={2*cm}-v(pa)-0.5*(v(xar)*v(wr)+v(xaf)*v(wf))
Bspb spb_s 0 v=v(pb)+0.5*(v(xbr)*v(wr)+v(xbf)*v(wf))
Bsnb snb_s 0 v={2*cm}-v(pb)-0.5*(v(xbr)*v(wr)+v(xbf)*v(wf))
Rspa spa_s spa 50
Rsna sna_s sna 50
Rspb spb_s spb 50
Rsnb snb_s snb 50

* comparators
Xca vdd 0 spa sna r7p r7n ck qa qba phasmid_comp
Xcb vdd 0 spb snb r4p r4n ck qb qbb phasmid_comp

* loads of each D: the gates in the first integrator, its wire and a kit inverter
Cqa qa 0 10f
Cqb qb 0 10f
Xla qa 0 0 vddl vddl qai sky130_fd_sc_hd__inv_1
Xlb qb 0 0 vddl vddl qbi sky130_fd_sc_hd__inv_1

* The default tolerance moves the trip point by millivolts, 1e-4 by tens of microvolts.
.option reltol=1e-4

.control
save v(ck) v(qa) v(qb) v(r7p) v(r7n) v(r4p) v(r4n) v(vdd_s) v(refp_s) v(refn_s)
* Bookkeeping lives in shell variables, because every run starts a new plot of vectors.
set range = 0.03
set lar = -0.03
set har = 0.03
set laf = -0.03
set haf = 0.03
set lbr = -0.03
set hbr = 0.03
set lbf = -0.03
set hbf = 0.03
set bad = 0
set step = 0

* bisect the four trip points to 0.23 mV; the test value is the middle of each interval
while $step < 8
  let mar = ($lar+$har)/2
  let maf = ($laf+$haf)/2
  let mbr = ($lbr+$hbr)/2
  let mbf = ($lbf+$hbf)/2
  set mar = "$&mar"
  set maf = "$&maf"
  set mbr = "$&mbr"
  set mbf = "$&mbf"
  alter vxar dc = $mar
  alter vxaf dc = $maf
  alter vxbr dc = $mbr
  alter vxbf dc = $mbf
  tran 0.5n 505n 0 4n
* latch states 60 ns after each strobe
  let half = 0.5*v(vdd_s)[0]
  meas tran qa1 find v(qa) at=125n
  meas tran qa2 find v(qa) at=250n
  meas tran qa3 find v(qa) at=375n
  meas tran qa4 find v(qa) at=500n
  meas tran qb1 find v(qb) at=125n
  meas tran qb2 find v(qb) at=250n
  meas tran qb3 find v(qb) at=375n
  meas tran qb4 find v(qb) at=500n
* the large inputs must set each latch low and then high
  let nbad = (qa1 gt half) + (qb1 gt half) + (qa3 lt half) + (qb3 lt half)
  let nbad = nbad + $bad
  set bad = "$&nbad"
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
  if qb2 > half
    set hbr = $mbr
  else
    set lbr = $mbr
  end
  if qb4 > half
    set hbf = $mbf
  else
    set lbf = $mbf
  end
  let nstep = $step + 1
  set step = "$&nstep"
end

* trip points; one at the end of its range was never bracketed
let trar = ($lar+$har)/2
let traf = ($laf+$haf)/2
let trbr = ($lbr+$hbr)/2
let trbf = ($lbf+$hbf)/2
let lim = 0.98*$range
let nbad = $bad + (abs(trar) gt lim) + (abs(traf) gt lim) + (abs(trbr) gt lim) + (abs(trbf) gt lim)
set bad = "$&nbad"
set trar = "$&trar"
set traf = "$&traf"
set trbr = "$&trbr"
set trbf = "$&trbf"

* taps as the comparators saw them, before the rising test strobe
let tapda = v(r7p)-v(r7n)
let tapdb = v(r4p)-v(r4n)
meas tran tapa avg tapda from=180n to=189n
meas tran tapb avg tapdb from=180n to=189n
let thranom = (v(refp_s)[0]-v(refn_s)[0])*12/84
set tapa = "$&tapa"
set tapb = "$&tapb"
set thranom = "$&thranom"

* delay at 1 mV beyond each trip point
let dar = $trar + 1m
let daf = $traf - 1m
let dbr = $trbr + 1m
let dbf = $trbf - 1m
set dar = "$&dar"
set daf = "$&daf"
set dbr = "$&dbr"
set dbf = "$&dbf"
alter vxar dc = $dar
alter vxaf dc = $daf
alter vxbr dc = $dbr
alter vxbf dc = $dbf
tran 0.5n 505n 0 4n
let half = 0.5*v(vdd_s)[0]
meas tran tck2 when v(ck)=half rise=2
meas tran tck4 when v(ck)=half rise=4
meas tran tar when v(qa)=half rise=1 from=150n to=250n
meas tran taf when v(qa)=half fall=1 from=400n to=500n
meas tran tbr when v(qb)=half rise=1 from=150n to=250n
meas tran tbf when v(qb)=half fall=1 from=400n to=500n
let dl = vector(4)
let dl[0] = tar - tck2
let dl[1] = taf - tck4
let dl[2] = tbr - tck2
let dl[3] = tbf - tck4
let dlmin = vecmin(dl)
let dlmax = vecmax(dl)
let nbad = $bad + (dlmin le 0) + (dlmax gt 20n)
set bad = "$&nbad"

if $bad = 0
  let offset_mv = ($thranom + ($trar+$traf)/2 - $tapa)*1e3
  let offset_mid_mv = (($trbr+$trbf)/2 - $tapb)*1e3
  let hyst = vector(2)
  let hyst[0] = abs($trar - $traf)
  let hyst[1] = abs($trbr - $trbf)
  let hysteresis_mv = vecmax(hyst)*1e3
  let tap_error_mv = ($tapa - $thranom)*1e3
  let delay_ns = dlmax*1e9
  echo "offset_mv = $&offset_mv"
  echo "offset_mid_mv = $&offset_mid_mv"
  echo "hysteresis_mv = $&hysteresis_mv"
  echo "tap_error_mv = $&tap_error_mv"
  echo "delay_ns = $&delay_ns"
else
  echo "comp_offset: $bad checks failed, no figures"
end
.endc

.end
