* settle_fast: first integrator, fast mode
.param period=125n tstep=0.2n slow=0
.include tb/settle.inc
.end
