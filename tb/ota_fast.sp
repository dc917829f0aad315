* ota_fast: OTA gain and loop margins of both integrators, fast mode
.param slow=0 tstep=1n
.include tb/ota.inc
.end
