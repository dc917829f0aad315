* refs_first: references and input applied before the supply ramps
.param period=125n tswap=1u tup=2u tramp=1u tstop='tup+tramp+16*period'
* a pin forward-biases a junction into a well on VDD once VDD falls 0.4 V below it, so its
* peak is taken only while VDD is that low
.param tend_hi='tup+tramp*(1.3-0.4)/vdd'
.include ip/phasmid_quant.spice
.include ip/phasmid_mod.spice

* references at full value from the start, supply ramping after tup
Vvdd vdd_s 0 pwl(0 0 {tup} 0 'tup+tramp' {vdd})
Rvdd vdd_s vdd 0.5
Vvdl vddl 0 {vdd}
Vrefp refp_s 0 {vrefp}
Rrefp refp_s vrefp 10
Vrefn refn_s 0 {vrefn}
Rrefn refn_s vrefn 10
Ibias vdd ibias pwl(0 0 {tup} 0 'tup+tramp' 10u)
Rslow slow 0 50

* input at full scale, each pin at 1.3 V in turn while VDD is 0, then INP high for the ramp
Vinp inp_s 0 pwl(0 1.3 {tswap} 1.3 'tswap+10n' 0.3 'tup-0.2u' 0.3 'tup-0.19u' 1.3)
Rinp inp_s inp 50
Vinn inn_s 0 pwl(0 0.3 {tswap} 0.3 'tswap+10n' 1.3 'tup-0.2u' 1.3 'tup-0.19u' 0.3)
Rinn inn_s inn 50

* clock swing follows the supply
Vck ck_u 0 pulse(0 1 0 1n 1n '0.5*period-1n' {period})
Bclk clk_s 0 v = v(ck_u)*v(vdd_s)
Rclk clk_s clk 50

Xdut vdd 0 inp inn vrefp vrefn ibias clk slow d0 d1 d2 d3 d4 d5 d6 phasmid_mod

* output loads
Xl0 d0 0 0 vddl vddl d0b sky130_fd_sc_hd__inv_1
Xl1 d1 0 0 vddl vddl d1b sky130_fd_sc_hd__inv_1
Xl2 d2 0 0 vddl vddl d2b sky130_fd_sc_hd__inv_1
Xl3 d3 0 0 vddl vddl d3b sky130_fd_sc_hd__inv_1
Xl4 d4 0 0 vddl vddl d4b sky130_fd_sc_hd__inv_1
Xl5 d5 0 0 vddl vddl d5b sky130_fd_sc_hd__inv_1
Xl6 d6 0 0 vddl vddl d6b sky130_fd_sc_hd__inv_1

.include tb/modulator_options.inc
.include tb/strobe_steps.inc
.tran 1n {tstop} uic
.save i(vrefp) i(vrefn) i(vinp) i(vinn)
.csparam tswap={tswap}
.csparam tup={tup}
.csparam tend_hi={tend_hi}

.control
run
let arefp = abs(i(vrefp))
let arefn = abs(i(vrefn))
let ainp = abs(i(vinp))
let ainn = abs(i(vinn))

* steady currents with VDD at 0: the last 0.4 us before each change of the input
let t1a = $&tswap - 0.4u
let t1b = $&tswap
let t2a = $&tup - 0.6u
let t2b = $&tup - 0.2u
meas tran irefp_unpowered avg arefp from=$&t1a to=$&t1b
meas tran irefn_unpowered avg arefn from=$&t1a to=$&t1b
meas tran iinp_unpowered avg ainp from=$&t1a to=$&t1b
meas tran iinn_unpowered avg ainn from=$&t2a to=$&t2b

* peaks while VDD ramps and is still 0.4 V below the 1.3 V pins (VREFP, INP)
meas tran ipeak_refp max arefp from=$&tup to=$&tend_hi
meas tran ipeak_inp max ainp from=$&tup to=$&tend_hi

let ipeak_refp_ma = 1e3*ipeak_refp
let ipeak_inp_ma = 1e3*ipeak_inp
let irefp_unpowered_ma = 1e3*irefp_unpowered
let irefn_unpowered_ma = 1e3*irefn_unpowered
let iinp_unpowered_ma = 1e3*iinp_unpowered
let iinn_unpowered_ma = 1e3*iinn_unpowered
echo "ipeak_refp_ma = $&ipeak_refp_ma"
echo "ipeak_inp_ma = $&ipeak_inp_ma"
echo "irefp_unpowered_ma = $&irefp_unpowered_ma"
echo "irefn_unpowered_ma = $&irefn_unpowered_ma"
echo "iinp_unpowered_ma = $&iinp_unpowered_ma"
echo "iinn_unpowered_ma = $&iinn_unpowered_ma"
.endc
.end
