capsensor_comparator supply current

* SUPPLIES AND INPUTS
vdd VDD 0 {vdd}
vss VSS 0 0
ibias 0 IBIAS 1u
vtest INN 0 {vdd/4}
vinp INP 0 0

xdut VDD VSS INP INN IBIAS OUT capsensor_comparator
cload OUT 0 10f

* Current from VDD with SENSE held at 0 V as in reset (output low), then
* 50 mV above VTEST (output high). The larger one is judged. IBIAS comes
* from outside the cell and is not counted here.
.control
op
let idd_low_ua = -i(vdd)*1e6
let out_low_v = v(OUT)
print idd_low_ua out_low_v
let high_in = v(INN) + 0.05
alter vinp dc = $&high_in
op
let idd_high_ua = -i(vdd)*1e6
let out_high_v = v(OUT)
print idd_high_ua out_high_v
let idd_ua = max(op1.idd_low_ua, idd_high_ua)
print idd_ua
.endc

.end
