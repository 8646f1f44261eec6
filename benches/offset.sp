capsensor_comparator input-referred offset

* SUPPLIES AND INPUTS
vdd VDD 0 {vdd}
vss VSS 0 0
ibias 0 IBIAS 1u
vtest INN 0 {vdd/4}
vdiff INP INN 0

xdut VDD VSS INP INN IBIAS OUT capsensor_comparator
cload OUT 0 10f

* The trip point is found in two sweeps. The first steps 1 mV from -150 mV to
* 150 mV, which also covers a pair shrunk to W/4, and the second steps 10 uV
* over 3 mV around the first crossing. A comparator that never trips voids the
* run.
.control
dc vdiff -150m 150m 1m
let half = v(VDD)[0]/2
meas dc coarse when v(OUT)=$&half cross=1
let low = coarse - 1.5m
let high = coarse + 1.5m
dc vdiff $&low $&high 10u
let half = v(VDD)[0]/2
meas dc fine when v(OUT)=$&half cross=1
let vos_mv = fine*1000
print vos_mv
.endc

.end
