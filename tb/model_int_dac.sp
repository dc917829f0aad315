* model_int_dac: DAC units, Cs1 and Ci1 in circuit, for the model
* The bench of tb/dac_units.sp with longer steps, Ci1 and PH2's high time. scripts/blocks_int.py
* includes it after the corner's header and cells, in fast-mode timing for both modes: run at tt
* in slow-mode timing and bias, it gave the units within 0.002 %, Cs1 and Ci1 within 0.003 % and
* PH2 longer by half the periods' difference to the picosecond.
.param period=125n tstop='2.3*period' tstep=0.2n tmax=0.5n slow=0
.csparam period={period}
.csparam tstop={tstop}
.csparam tstep={tstep}
.csparam tmax={tmax}
.include tb/dac_units.inc

* Steps of up to 0.5 ns and a truncation tolerance of 50: 2458 Newton iterations at tt against
* the bench's 6669 at 0.2 ns. The units stay within 0.002 % and Cs1 within 0.004 % of the bench
* at tt, ss_hot, ss_cold, ff_cold and a tt mismatch draw (within 0.0001 % and 0.003 % of a run at
* 0.05 ns and reltol 1e-4 at tt); at 1 ns the first unit of each PH2 read 0.06 % off at ss_hot.
.option trtol=50

* starting guesses: from all nodes at zero the bias needs gmin stepping
.nodeset v(ib)=0.62 v(vbp)=0.64 v(vbpc)=0.8 v(vbn)=0.71 v(vbcm)=0.71 v(vbnc)=1.04

* Ci1: late in cycle 1's PH2, after the last unit, FB and OUT step 0.1 V apart on each side and
* back again before PH2 ends, so that Cs1's window sees no net charge. The meters then read the
* charge per volt from the output to the virtual ground and the top plates, less what the other
* side's output couples in: the differential Ci1 in PH2.
.param ici=10m tci='1.86*period' tcb='1.92*period'
.csparam tci={tci}
Ifbp 0 fbp pwl(0 0 {tci} 0 {tci+1n} {ici} {tcb} {ici} {tcb+1n} 0)
Ifbn 0 fbn pwl(0 0 {tci} 0 {tci+1n} {-ici} {tcb} {-ici} {tcb+1n} 0)
Iop 0 outp pwl(0 0 {tci} 0 {tci+1n} {ici/100} {tcb} {ici/100} {tcb+1n} 0)
Ion 0 outn pwl(0 0 {tci} 0 {tci+1n} {-ici/100} {tcb} {-ici/100} {tcb+1n} 0)
.save v(fbp) v(fbn) v(outp) v(outn)

* PH2's high time, for the model's integration window: cycle 1's, between half-supply crossings
.save v(ph2)
.csparam half={vdd/2}

.control
let t1 = tci - 0.005*period
let t2 = tci + 0.05*period
meas tran qpa find v(qp) at=$&t1 > /dev/null
meas tran qpb find v(qp) at=$&t2 > /dev/null
meas tran qna find v(qn) at=$&t1 > /dev/null
meas tran qnb find v(qn) at=$&t2 > /dev/null
meas tran fpa find v(fbp) at=$&t1 > /dev/null
meas tran fpb find v(fbp) at=$&t2 > /dev/null
meas tran fna find v(fbn) at=$&t1 > /dev/null
meas tran fnb find v(fbn) at=$&t2 > /dev/null
meas tran opa find v(outp) at=$&t1 > /dev/null
meas tran opb find v(outp) at=$&t2 > /dev/null
let ci1_p_ff = (qpb - qpa)/(fpb - fpa)*1e3
let ci1_n_ff = (qnb - qna)/(fnb - fna)*1e3
let out_to_fb = (opb - opa)/(fpb - fpa)
echo "ci1_p_ff = $&ci1_p_ff"
echo "ci1_n_ff = $&ci1_n_ff"
echo "out_to_fb = $&out_to_fb"
meas tran ph2rise when v(ph2)=$&half rise=2
meas tran ph2fall when v(ph2)=$&half fall=3
let t_ph2_ns = (ph2fall - ph2rise)*1e9
echo "t_ph2_ns = $&t_ph2_ns"
.endc
.end
