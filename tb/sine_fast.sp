* sine_fast: whole modulator, fast mode, -2 dBFS sine in bin 5 of 1024
.param period=125n ncyc=1056 fin='5/(1024*period)' slow=0
.include tb/sine.inc
.end
