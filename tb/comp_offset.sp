* comp_offset: comparator offset at the outer and middle taps, and delay

.param cm='(vrefp+vrefn)/2' thra='(vrefp-vrefn)*12/84' thrb=0 big=0.04
.param xar=0 xaf=0 xbr=0 xbf=0

* supplies and references
Vvdd vdd_s 0 {vdd}
Rvdd vdd_s vdd 0.5
Vvdl vddl 0 {vdd}
Vrefp refp_s 0 {vrefp}
Rrefp refp_s vrefp 10
Vrefn refn_s 0 {vrefn}
Rrefn refn_s vrefn 10

* clock, 8 MHz: strobes near 74, 199, 324 and 449 ns
Vclk clk_s 0 pulse(0 {vdd} 10n 1n 1n 61.5n 125n)
Rclk clk_s clk 50
Xclk vdd 0 clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db ck phasmid_clkgen
Cph1 ph1 0 1p
Cph2 ph2 0 1p
Cph1d ph1d 0 1p
Cph2d ph2d 0 1p
* strobe inputs of the other five comparators and the wire
Cck ck 0 50f

* ladder
Xlad vrefp vrefn 0 r1p r1n r2p r2n r3p r3n r4p r4n r5p r5n r6p r6n r7p r7n vcmo phasmid_ladder

* inputs to comparator A (outer taps) and B (middle taps)
* Each run strobes a large negative input, the rising test value, a large positive input and
* the falling test value, so that one run serves four bisections. Values change 20 ns after
* each strobe.
Vspa spa_s 0 pwl(0 {cm+(thra-big)/2} 94n {cm+(thra-big)/2} 95n {cm+(thra+xar)/2}
+ 219n {cm+(thra+xar)/2} 220n {cm+(thra+big)/2} 344n {cm+(thra+big)/2} 345n {cm+(thra+xaf)/2})
Vsna sna_s 0 pwl(0 {cm-(thra-big)/2} 94n {cm-(thra-big)/2} 95n {cm-(thra+xar)/2}
+ 219n {cm-(thra+xar)/2} 220n {cm-(thra+big)/2} 344n {cm-(thra+big)/2} 345n {cm-(thra+xaf)/2})
Vspb spb_s 0 pwl(0 {cm+(thrb-big)/2} 94n {cm+(thrb-big)/2} 95n {cm+(thrb+xbr)/2}
+ 219n {cm+(thrb+xbr)/2} 220n {cm+(thrb+big)/2} 344n {cm+(thrb+big)/2} 345n {cm+(thrb+xbf)/2})
Vsnb snb_s 0 pwl(0 {cm-(thrb-big)/2} 94n {cm-(thrb-big)/2} 95n {cm-(thrb+xbr)/2}
+ 219n {cm-(thrb+xbr)/2} 220n {cm-(thrb+big)/2} 344n {cm-(thrb+big)/2} 345n {cm-(thrb+xbf)/2})
Rspa spa_s spa 50
Rsna sna_s sna 50
Rspb spb_s spb 50
Rsnb snb_s snb 50

* comparators
Xca vdd 0 spa sna r7p r7n ck qa qba phasmid_comp
Xcb vdd 0 spb snb r4p r4n ck qb qbb phasmid_comp

* loads: two nand inputs and a kit inverter on each output
Cqa qa 0 10f
Cqba qba 0 10f
Cqb qb 0 10f
Cqbb qbb 0 10f
Xla qa 0 0 vddl vddl qai sky130_fd_sc_hd__inv_1
Xlba qba 0 0 vddl vddl qbai sky130_fd_sc_hd__inv_1
Xlb qb 0 0 vddl vddl qbi sky130_fd_sc_hd__inv_1
Xlbb qbb 0 0 vddl vddl qbbi sky130_fd_sc_hd__inv_1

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

* bisect the four trip points; the test value is the middle of each interval
while $step < 9
  let mar = ($lar+$har)/2
  let maf = ($laf+$haf)/2
  let mbr = ($lbr+$hbr)/2
  let mbf = ($lbf+$hbf)/2
  set mar = "$&mar"
  set maf = "$&maf"
  set mbr = "$&mbr"
  set mbf = "$&mbf"
  alterparam xar = $mar
  alterparam xaf = $maf
  alterparam xbr = $mbr
  alterparam xbf = $mbf
  reset
  tran 1n 520n
* latch states read on a 1 ns grid
  linearize v(qa) v(qb) v(r7p) v(r7n) v(r4p) v(r4n) v(vdd_s) v(refp_s) v(refn_s)
  let half = 0.5*v(vdd_s)[0]
  let qa1 = v(qa)[134]
  let qa2 = v(qa)[259]
  let qa3 = v(qa)[384]
  let qa4 = v(qa)[509]
  let qb1 = v(qb)[134]
  let qb2 = v(qb)[259]
  let qb3 = v(qb)[384]
  let qb4 = v(qb)[509]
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
let tapa = mean(tapda[190,198])
let tapb = mean(tapdb[190,198])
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
alterparam xar = $dar
alterparam xaf = $daf
alterparam xbr = $dbr
alterparam xbf = $dbf
reset
tran 0.05n 520n
let half = 0.5*v(vdd_s)[0]
let tck2 = 0
let tck4 = 0
let tar = 0
let taf = 0
let tbr = 0
let tbf = 0
meas tran tck2 when v(ck)=half rise=2
meas tran tck4 when v(ck)=half rise=4
meas tran tar when v(qa)=half rise=1 from=150n to=300n
meas tran taf when v(qa)=half fall=1 from=400n to=520n
meas tran tbr when v(qb)=half rise=1 from=150n to=300n
meas tran tbf when v(qb)=half fall=1 from=400n to=520n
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
