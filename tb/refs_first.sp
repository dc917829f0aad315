* refs_first: references and input applied before the supply ramps
.param period=125n tup=1u tramp=1u tstop='tup+tramp+16*period'
.include ip/phasmid_quant.spice
.include ip/phasmid_mod.spice

* references and input at full value from the start, supply ramping after tup
Vvdd vdd_s 0 pwl(0 0 {tup} 0 'tup+tramp' {vdd})
Rvdd vdd_s vdd 0.5
Vvdl vddl 0 {vdd}
Vrefp refp_s 0 {vrefp}
Rrefp refp_s vrefp 10
Vrefn refn_s 0 {vrefn}
Rrefn refn_s vrefn 10
Ibias vdd ibias pwl(0 0 {tup} 0 'tup+tramp' 10u)
Rslow slow 0 50
Vinp inp_s 0 1.05
Rinp inp_s inp 50
Vinn inn_s 0 0.55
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

.control
run
let arefp = abs(i(vrefp))
let arefn = abs(i(vrefn))
let ainp = abs(i(vinp))
let ainn = abs(i(vinn))
* skip the first 0.2 us, where the pins charge the decoupling capacitors from 0 V
meas tran ipeak_refp max arefp from=0.2u to=4u
meas tran ipeak_refn max arefn from=0.2u to=4u
meas tran ipeak_inp max ainp from=0.2u to=4u
meas tran ipeak_inn max ainn from=0.2u to=4u
meas tran irefp_unpowered avg arefp from=0.8u to=1u
meas tran irefn_unpowered avg arefn from=0.8u to=1u
meas tran iinp_unpowered avg ainp from=0.8u to=1u
meas tran iinn_unpowered avg ainn from=0.8u to=1u
let ipeak_refp_ma = 1e3*ipeak_refp
let ipeak_refn_ma = 1e3*ipeak_refn
let ipeak_inp_ma = 1e3*ipeak_inp
let ipeak_inn_ma = 1e3*ipeak_inn
let irefp_unpowered_ma = 1e3*irefp_unpowered
let irefn_unpowered_ma = 1e3*irefn_unpowered
let iinp_unpowered_ma = 1e3*iinp_unpowered
let iinn_unpowered_ma = 1e3*iinn_unpowered
echo "ipeak_refp_ma = $&ipeak_refp_ma"
echo "ipeak_refn_ma = $&ipeak_refn_ma"
echo "ipeak_inp_ma = $&ipeak_inp_ma"
echo "ipeak_inn_ma = $&ipeak_inn_ma"
echo "irefp_unpowered_ma = $&irefp_unpowered_ma"
echo "irefn_unpowered_ma = $&irefn_unpowered_ma"
echo "iinp_unpowered_ma = $&iinp_unpowered_ma"
echo "iinn_unpowered_ma = $&iinn_unpowered_ma"
.endc
.end
