* startup_slow: whole modulator from a supply ramp, slow mode, +0.5 V DC input
.param period=1u tramp=4u slow={vdd}
.include tb/startup.inc
.end
