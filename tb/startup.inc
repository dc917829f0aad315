* startup: whole modulator from a supply ramp, +0.5 V DC input; the deck sets period, tramp and slow
.param tstop='tramp+100*period'
.include ip/phasmid_quant.spice
.include ip/phasmid_mod.spice

* supplies, references, bias and input ramp together
Vvdd vdd_s 0 pwl(0 0 {tramp} {vdd})
Rvdd vdd_s vdd 0.5
Vvdl vddl 0 {vdd}
Vrefp refp_s 0 pwl(0 0 {tramp} {vrefp})
Rrefp refp_s vrefp 10
Vrefn refn_s 0 pwl(0 0 {tramp} {vrefn})
Rrefn refn_s vrefn 10
Ibias vdd ibias pwl(0 0 {tramp} 10u)
Vslow slow_s 0 pwl(0 0 {tramp} {slow})
Rslow slow_s slow 50
Vinp inp_s 0 pwl(0 0 {tramp} 1.05)
Rinp inp_s inp 50
Vinn inn_s 0 pwl(0 0 {tramp} 0.55)
Rinn inn_s inn 50

* clock running through the ramp, its swing that of the supply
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
.tran {period/32} {tstop} uic
.save v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) i(vvdd)

.control
run
rusage time
meas tran ipeak_vdd min i(vvdd)
let ipeak_vdd_ma = -ipeak_vdd*1e3
echo "ipeak_vdd_ma = $&ipeak_vdd_ma"
linearize v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6)
wrdata thermo.txt v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6)
.endc
