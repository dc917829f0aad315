* sine_slow_long: whole modulator, slow mode, -2 dBFS sine in bin 5 of 1024
.param period=1u ncyc=1056 fin='5/(1024*period)' slow={vdd}
.include tb/sine.inc
.end
