* sine: whole modulator converting a -2 dBFS sine; the deck sets period, ncyc, fin and slow
.param amp='0.5*10**(-2/20)' tstop='ncyc*period'
.csparam tfrom={32*period}
.csparam tto={ncyc*period}
.include ip/phasmid_quant.spice
.include ip/phasmid_mod.spice

* supplies and references
Vvdd vdd_s 0 {vdd}
Rvdd vdd_s vdd 0.5
Vvdl vddl 0 {vdd}
Vrefp refp_s 0 {vrefp}
Rrefp refp_s vrefp 10
Vrefn refn_s 0 {vrefn}
Rrefn refn_s vrefn 10
Ibias vdd ibias 10u
Vslow slow_s 0 {slow}
Rslow slow_s slow 50

* clock and input
Vclk clk_s 0 pulse(0 {vdd} 0 1n 1n '0.5*period-1n' {period})
Rclk clk_s clk 50
Vinp inp_s 0 sin(0.8 {amp} {fin})
Rinp inp_s inp 50
Vinn inn_s 0 sin(0.8 '-amp' {fin})
Rinn inn_s inn 50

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
* The sine's spectrum needs a tighter truncation tolerance than the options' 50: at 50 the step
* sizes through each settling follow the signal, and 512-cycle records at tt showed a third
* harmonic of -65 to -68 dBc in every variant tried, against -75 to -87 dBc at 20 and below
* (doc/notes.md). 20 costs about 1.4 times the CPU of 50.
.option trtol=20
.include tb/strobe_steps.inc
.tran {period/32} {tstop}
.save v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(vdd) v(vrefp) v(vrefn) i(vvdd) i(vrefp) i(vrefn)

.control
run
rusage time
let pdelivered = -v(vdd)*i(vvdd) - v(vrefp)*i(vrefp) - v(vrefn)*i(vrefn)
meas tran pavg avg pdelivered from=$&tfrom to=$&tto
let power_mw = pavg*1e3
echo "power_mw = $&power_mw"
linearize v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6)
wrdata thermo.txt v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6)
.endc
