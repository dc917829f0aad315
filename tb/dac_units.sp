* dac_units: DAC units and Cs1 of the first integrator, in circuit
.param period=125n tstop='2.3*period' tstep=0.2n tmax=0.2n slow=0
.csparam period={period}
.csparam tstop={tstop}
.csparam tstep={tstep}
.csparam tmax={tmax}
.include ip/phasmid_bias.spice
.include ip/phasmid_clkgen.spice
.include tb/dac_units.inc
.end
