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
* from outside the cell and is not counted here. idd_ua is printed only
* when OUT is below VDD/2 in the first state and above it in the second,
* because a stuck output would otherwise give the current of one state twice.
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
let half = v(VDD)/2
if op1.out_low_v < half and out_high_v > half
  let idd_ua = max(op1.idd_low_ua, idd_high_ua)
  print idd_ua
else
  echo "OUT did not take both states, so idd_ua is not printed"
end
.endc

.end
