* settle_slow: first integrator, slow mode
.param period=1u tstep=1n slow={vdd}
.include tb/settle.inc
.end
