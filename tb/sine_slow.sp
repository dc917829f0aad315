* sine_slow: whole modulator, slow mode, -2 dBFS sine over 32 + 64 cycles
.param period=1u ncyc=96 fin='1/(64*period)' slow={vdd}
.include tb/sine.inc
.end
