* quant_check: whole quantizer at DC inputs

.include ip/phasmid_quant.spice

* supplies and references
Vvdd vdd_s 0 {vdd}
Rvdd vdd_s vdd 0.5
Vvdq vddq_s 0 {vdd}
Rvdq vddq_s vddq 0.5
Vvdl vddl 0 {vdd}
Vrefp refp_s 0 {vrefp}
Rrefp refp_s vrefp 10
Vrefn refn_s 0 {vrefn}
Rrefn refn_s vrefn 10

* clock, 8 MHz
Vclk clk_s 0 pulse(0 {vdd} 10n 1n 1n 61.5n 125n)
Rclk clk_s clk 50
Xclk vdd 0 clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db ck phasmid_clkgen
* switch gates of the integrators
Cph1 ph1 0 1p
Cph2 ph2 0 1p
Cph1d ph1d 0 1p
Cph2d ph2d 0 1p

* inputs, 50 Ohm per side
* Each step of (u, x1, x2) puts w = u + 2*x1 + x2 at the middle of a code level, so a threshold
* must move by 1/7 of full scale to change a code. The first period, strobed while the latches
* leave their operating point, is not judged; step k is strobed near 199 + 125*k ns.
Vup inp_s 0 pwl(0 1.100000 94n 1.100000 95n 0.450000 219n 0.450000
+ 220n 0.550000 344n 0.550000 345n 0.850000 469n 0.850000
+ 470n 0.650000 594n 0.650000 595n 0.900000 719n 0.900000
+ 720n 0.950000 844n 0.950000 845n 1.025000 969n 1.025000
+ 970n 1.100000 1094n 1.100000 1095n 0.800000 1219n 0.800000
+ 1220n 0.800000 1344n 0.800000 1345n 0.450000)
Rup inp_s inp 50
Vun inn_s 0 pwl(0 0.500000 94n 0.500000 95n 1.150000 219n 1.150000
+ 220n 1.050000 344n 1.050000 345n 0.750000 469n 0.750000
+ 470n 0.950000 594n 0.950000 595n 0.700000 719n 0.700000
+ 720n 0.650000 844n 0.650000 845n 0.575000 969n 0.575000
+ 970n 0.500000 1094n 0.500000 1095n 0.800000 1219n 0.800000
+ 1220n 0.800000 1344n 0.800000 1345n 1.150000)
Run inn_s inn 50
Vx1p x1p_s 0 pwl(0 0.875000 94n 0.875000 95n 0.750000 219n 0.750000
+ 220n 0.775000 344n 0.775000 345n 0.700000 469n 0.700000
+ 470n 0.825000 594n 0.825000 595n 0.775000 719n 0.775000
+ 720n 0.850000 844n 0.850000 845n 0.875000 969n 0.875000
+ 970n 0.875000 1094n 0.875000 1095n 0.800000 1219n 0.800000
+ 1220n 0.835715 1344n 0.835715 1345n 0.750000)
Rx1p x1p_s x1p 50
Vx1n x1n_s 0 pwl(0 0.725000 94n 0.725000 95n 0.850000 219n 0.850000
+ 220n 0.825000 344n 0.825000 345n 0.900000 469n 0.900000
+ 470n 0.775000 594n 0.775000 595n 0.825000 719n 0.825000
+ 720n 0.750000 844n 0.750000 845n 0.725000 969n 0.725000
+ 970n 0.725000 1094n 0.725000 1095n 0.800000 1219n 0.800000
+ 1220n 0.764286 1344n 0.764286 1345n 0.850000)
Rx1n x1n_s x1n 50
Vx2p x2p_s 0 pwl(0 0.850000 94n 0.850000 95n 0.750000 219n 0.750000
+ 220n 0.742857 344n 0.742857 345n 0.735715 469n 0.735715
+ 470n 0.828572 594n 0.828572 595n 0.821429 719n 0.821429
+ 720n 0.764286 844n 0.764286 845n 0.782143 969n 0.782143
+ 970n 0.850000 1094n 0.850000 1095n 0.728572 1219n 0.728572
+ 1220n 0.800000 1344n 0.800000 1345n 0.750000)
Rx2p x2p_s x2p 50
Vx2n x2n_s 0 pwl(0 0.750000 94n 0.750000 95n 0.850000 219n 0.850000
+ 220n 0.857143 344n 0.857143 345n 0.864286 469n 0.864286
+ 470n 0.771429 594n 0.771429 595n 0.778572 719n 0.778572
+ 720n 0.835715 844n 0.835715 845n 0.817857 969n 0.817857
+ 970n 0.750000 1094n 0.750000 1095n 0.871429 1219n 0.871429
+ 1220n 0.800000 1344n 0.800000 1345n 0.850000)
Rx2n x2n_s x2n 50

* quantizer on its own supply, so that its power can be read
Xq vddq 0 inp inn x1p x1n x2p x2n vrefp vrefn ph1 ph1d ph2 ck d0 d1 d2 d3 d4 d5 d6 vcmo
+ phasmid_quant

* loads: two nand inputs and a kit inverter on each output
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

* switch resistance: a summing-network gate passes 5 uA while its input ramps 0.3 to 1.3 V
Vtg tga 0 pwl(0 0.3 1500n 1.3)
Xtg vdd 0 tga tgb vdd 0 phasmid_sum_tg
Itg tgb 0 5u

.control
save v(ck) v(ph1d) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(xq.sp) v(xq.sn) v(xq.r1p) v(xq.r4p)
+ v(xq.r7p) v(xq.r7n) v(vcmo) v(vdd_s) v(vddq) i(vvdq) i(vrefp) v(tga) v(tgb)
tran 0.05n 1500n
linearize v(ck) v(ph1d) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(xq.sp) v(xq.sn) v(xq.r1p) v(xq.r4p)
+ v(xq.r7p) v(xq.r7n) v(vcmo) v(vdd_s) v(vddq) i(vvdq) i(vrefp) v(tga) v(tgb)
let half = 0.5*v(vdd_s)[0]
let ws = vector(11)
let code = vector(11)
let ws[0] = -1
let code[0] = 0
let ws[1] = -0.714286
let code[1] = 1
let ws[2] = -0.428571
let code[2] = 2
let ws[3] = -0.142857
let code[3] = 3
let ws[4] = 0.142857
let code[4] = 4
let ws[5] = 0.428571
let code[5] = 5
let ws[6] = 0.714286
let code[6] = 6
let ws[7] = 1
let code[7] = 7
let ws[8] = -0.142857
let code[8] = 3
let ws[9] = 0.142858
let code[9] = 4
let ws[10] = -1
let code[10] = 0
let dsum = v(xq.sp)-v(xq.sn)
let csum = (v(xq.sp)+v(xq.sn))/2
set bad = 0
set errors = 0
let gsum = 0
let gn = 0
let gmin = 1
let gmax = 0
let kdiff = 0
let kcm = 0
let ktap = 0

* each step: find the strobe, read the code, the gain and the disturbances
let k = 0
while k < 11
  let t0 = 189n + k*125n
  let i0 = t0/0.05n
  let i1 = i0 + 400
  let seg = v(ck)[i0,i1]
  let above = seg gt half
  let first = 0
  let j = 1
  while j < 400
    if above[j] > above[j-1]
      if first = 0
        let first = j
      end
    end
    let j = j + 1
  end
  if first = 0
    let nbad = $bad + 1
    set bad = "$&nbad"
    let first = 200
  end
  let is = i0 + first
  let ir = is + 800
  let dcode = (v(d0)[ir] gt half) + (v(d1)[ir] gt half) + (v(d2)[ir] gt half)
  let dcode = dcode + (v(d3)[ir] gt half) + (v(d4)[ir] gt half) + (v(d5)[ir] gt half)
  let dcode = dcode + (v(d6)[ir] gt half)
  let ck0 = code[$&k]
  let wk = ws[$&k]
  let dmiss = abs(dcode - ck0) gt 0
  let nerr = $errors + dmiss
  set errors = "$&nerr"
  let pre = mean(dsum[is-80,is-20])
  let precm = mean(csum[is-80,is-20])
  if abs(wk) > 0.4
    let gk = pre/wk
    let gsum = gsum + gk
    let gn = gn + 1
    if gk < gmin
      let gmin = gk
    end
    if gk > gmax
      let gmax = gk
    end
  end
* comparator kickback: from the strobe until PH1D starts to open the summing switches
  let segd = v(ph1d)[is,is+200]
  let fallen = segd lt 1.8*half
  let jf = 0
  let j = 1
  while j < 200
    if fallen[j] > fallen[j-1]
      if jf = 0
        let jf = j
      end
    end
    let j = j + 1
  end
  if jf < 2
    let nbad = $bad + 1
    set bad = "$&nbad"
    let jf = 2
  end
  let ie = is + jf - 1
  let kd = vecmax(abs(dsum[is,ie] - pre))
  if kd > kdiff
    let kdiff = kd
  end
  let kc = vecmax(abs(csum[is,ie] - precm))
  if kc > kcm
    let kcm = kc
  end
  foreach tap v(xq.r1p) v(xq.r4p) v(xq.r7p) v(xq.r7n) v(vcmo)
    let tv = $tap
    let kt = vecmax(abs(tv[is,is+100] - mean(tv[is-80,is-20])))
    if kt > ktap
      let ktap = kt
    end
  end
  echo "quant_check: step $&k w $&wk code $&dcode expected $&ck0"
  let k = k + 1
end

* ladder current and quantizer power over the last eight periods
let iref = -i(vrefp)
let iq = -i(vvdq)
let i0 = 250n/0.05n
let ladder_ua = mean(iref[i0,length(iref)-1])*1e6
let quant_power_uw = mean(iq[i0,length(iq)-1])*v(vddq)[0]*1e6

* switch resistance over 0.3-1.3 V
let ron = (v(tga)-v(tgb))/5u
let ron_max_kohm = vecmax(ron[100,length(ron)-100])/1e3

if gn < 4
  let nbad = $bad + 1
  set bad = "$&nbad"
end
if $bad = 0
  let g = gsum/gn
  let g_min = gmin
  let g_max = gmax
  let code_errors = $errors
  let kick_diff_mv = kdiff*1e3
  let kick_cm_mv = kcm*1e3
  let kick_tap_mv = ktap*1e3
  let comp_power_uw = quant_power_uw/7
  echo "g = $&g"
  echo "g_min = $&g_min"
  echo "g_max = $&g_max"
  echo "code_errors = $&code_errors"
  echo "kick_diff_mv = $&kick_diff_mv"
  echo "kick_cm_mv = $&kick_cm_mv"
  echo "kick_tap_mv = $&kick_tap_mv"
  echo "ladder_ua = $&ladder_ua"
  echo "quant_power_uw = $&quant_power_uw"
  echo "comp_power_uw = $&comp_power_uw"
  echo "ron_max_kohm = $&ron_max_kohm"
else
  echo "quant_check: $bad strobes or clock edges not found, no figures"
end
.endc

.end
