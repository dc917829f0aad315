* model_quant_gain: summing gains of phasmid_sum in the quantizer, clocked by phasmid_clkgen

* The deck that runs this adds the header, the cells, ip/phasmid_quant.spice and the clock
* period, `.param period`.
.param cm='(vrefp+vrefn)/2' au=0.4 a1=0.2 a2=0.4

* supplies and references
Vvdd vdd_s 0 {vdd}
Rvdd vdd_s vdd 0.5
Vvdl vddl 0 {vdd}
Vrefp refp_s 0 {vrefp}
Rrefp refp_s vrefp 10
Vrefn refn_s 0 {vrefn}
Rrefn refn_s vrefn 10

* clock
Vclk clk_s 0 pulse(0 {vdd} 0 1n 1n '0.5*period-1n' {period})
Rclk clk_s clk 50
Xclk vdd 0 clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db ck phasmid_clkgen
* switch gates of the integrators, and the wires of phasmid_mod
Cph1 ph1 0 1p
Cph2 ph2 0 1p
Cph1d ph1d 0 1p
Cph2d ph2d 0 1p
Cwck ck 0 30f
Cwcm vcmo 0 30f

* inputs: none, then u, x1 and x2 one at a time, each moving the node by about 70 mV, held for
* one period and changed in PH2, at three quarters of a period; the run starts in PH2.
* u comes through 50 Ohm as from the bench; x1 and x2 through 50 Ohm for the integrators'
* closed-loop output, which the summing switches' 3 kOhm outweighs.
Vu u 0 pwl(0 0 '0.75*period' 0 '0.75*period+1n' {au} '1.75*period' {au} '1.75*period+1n' 0)
Vx1 x1 0 pwl(0 0 '1.75*period' 0 '1.75*period+1n' {a1} '2.75*period' {a1} '2.75*period+1n' 0)
Vx2 x2 0 pwl(0 0 '2.75*period' 0 '2.75*period+1n' {a2})
Binp inp_s 0 v={cm}+0.5*v(u)
Binn inn_s 0 v={cm}-0.5*v(u)
Bx1p x1p_s 0 v={cm}+0.5*v(x1)
Bx1n x1n_s 0 v={cm}-0.5*v(x1)
Bx2p x2p_s 0 v={cm}+0.5*v(x2)
Bx2n x2n_s 0 v={cm}-0.5*v(x2)
Rinp inp_s inp 50
Rinn inn_s inn 50
Rx1p x1p_s x1p 50
Rx1n x1n_s x1n 50
Rx2p x2p_s x2p 50
Rx2n x2n_s x2n 50

* summing node, ladder and comparators
Xq vdd 0 inp inn x1p x1n x2p x2n vrefp vrefn ph1 ph1d ph2 ck d0 d1 d2 d3 d4 d5 d6 vcmo
+ phasmid_quant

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

* Gear with the whole-modulator tolerances (tb/modulator_options.inc), at which the gains
* agree within 0.07 % with a run at reltol 1e-4 and the default truncation tolerance (tt),
* for a quarter of its CPU time. 1e12 Ohm from every node: nodes held only by leakage, such as the
* latches' tails in reset, otherwise took 17 Newton iterations a time point in slow mode; it
* draws under a microvolt from the summing node over a phase.
.option method=gear klu trtol=50 chgtol=1e-13 bypass=1 rshunt=1e12
.csparam mq_period={period}

.control
save v(vdd_s) v(ck) v(xq.sp) v(xq.sn) v(inp) v(inn) v(x1p) v(x1n) v(x2p) v(x2n)
let per = mq_period
let tstop = 3.5*per + 5n
set tstop = "$&tstop"
let tmax = per/32
set tmax = "$&tmax"
tran 0.5n $tstop 0 $tmax
* every period: the node and the inputs at the pins just before CK starts to rise
let lo = 0.1*v(vdd_s)[0]
let s = v(xq.sp) - v(xq.sn)
let vu = v(inp) - v(inn)
let v1 = v(x1p) - v(x1n)
let v2 = v(x2p) - v(x2n)
let p = 0
while p < 4
  let tf = (p + 0.25)*per
  meas tran tck when v(ck)=lo rise=1 from=$&tf
  let tr = tck - 0.1n
  meas tran sm find s at=$&tr
  meas tran um find vu at=$&tr
  meas tran xm find v1 at=$&tr
  meas tran ym find v2 at=$&tr
  echo "strobe $&p $&sm $&um $&xm $&ym"
  let p = p + 1
end
.endc

.end
