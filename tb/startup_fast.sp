* startup_fast: whole modulator from a supply ramp, fast mode, +0.5 V DC input
.param period=125n tramp=1u slow=0
.include tb/startup.inc
.end
