capsensor_comparator delay at 10 mV overdrive

* SUPPLIES
vdd VDD 0 {vdd}
vss VSS 0 0
ibias 0 IBIAS 1u
vtest INN 0 {vdd/4}

* INPUT STEPS
* Each judged edge starts where SENSE sits in the sensor before it crosses,
* VDD/4 on the far side of VTEST, and ends 10 mV past VTEST. The last two
* steps go from 10 mV on one side to 10 mV on the other and give
* delay_small_ns, which no row judges.
.param far={vdd/4} over=10m
vinp INP 0 pwl(0 {vdd/4-far} 2u {vdd/4-far} 2.001u {vdd/4+over}
+ 5u {vdd/4+over} 5.001u {vdd/4+far} 7u {vdd/4+far} 7.001u {vdd/4-over}
+ 10u {vdd/4-over} 10.001u {vdd/4+over} 13u {vdd/4+over} 13.001u {vdd/4-over})

xdut VDD VSS INP INN IBIAS OUT capsensor_comparator
cload OUT 0 10f

.control
tran 1n 16u
let half = v(VDD)[0]/2
meas tran rise trig at=2u targ v(OUT) val=$&half rise=1
meas tran fall trig at=7u targ v(OUT) val=$&half fall=1
meas tran small_rise trig at=10u targ v(OUT) val=$&half rise=2
meas tran small_fall trig at=13u targ v(OUT) val=$&half fall=2
let delay_rise_ns = rise*1e9
let delay_fall_ns = fall*1e9
let delay_ns = max(delay_rise_ns, delay_fall_ns)
let delay_small_ns = max(small_rise, small_fall)*1e9
print delay_rise_ns delay_fall_ns delay_ns delay_small_ns
.endc

.end
