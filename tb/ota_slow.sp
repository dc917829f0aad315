* ota_slow: OTA gain and loop margins of both integrators, slow mode, 1/8 of the bias
.param slow={vdd} tstep=4n
.include tb/ota.inc
.end
