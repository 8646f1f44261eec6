capsensor_comparator start-up from a VDD ramp

* SUPPLIES
* The dc values set the steady state that the closing op is taken at. The
* transient starts from the pwl values at 0 s, so VDD starts at 0 V.
vdd VDD 0 dc {vdd} pwl(0 0 10u {vdd})
vss VSS 0 0
ibias 0 IBIAS 1u
einn INN 0 VDD 0 0.25

* INPUT STEPS
* INP rides 50 mV below VTEST as VDD ramps, goes 50 mV above it at 20 us
* and back below at 25 us.
eref REF 0 VDD 0 0.25
vstep INP REF dc -50m pwl(0 -50m 20u -50m 20.01u 50m 25u 50m 25.01u -50m)

xdut VDD VSS INP INN IBIAS OUT capsensor_comparator
cload OUT 0 10f

* ok is 1 when OUT is below VDD/2 just before each step up, above it just
* before the step down, and below it at the end. ready_us runs from the end
* of the ramp to the first time OUT is below VDD/2, and is 0 when it is
* already there. Its measure runs only when OUT is seen to fall, so that a
* stuck output gives ok = 0 and not a void run.
.control
tran 10n 30u
meas tran vdd_end find v(VDD) at=30u
let half = vdd_end/2
meas tran glitch_v max v(OUT) from=0 to=10u
meas tran glitch_at max_at v(OUT) from=0 to=10u
let glitch_at_us = glitch_at*1e6

* GLITCH LENGTH
* OUT counts as high while it is above half of the supply it has at that
* moment and the supply is above 0.3 V, where an inverter downstream can
* switch. glitch_us is the time it spends there before SENSE first steps up.
let high = (v(OUT) gt 0.5*v(VDD)) and (v(VDD) gt 0.3)
meas tran glitch_s integ high from=0 to=20u
let glitch_us = glitch_s*1e6
meas tran out_ramp_end find v(OUT) at=10u
meas tran out_lowest min v(OUT) from=10u to=20u
meas tran out_low find v(OUT) at=19.9u
meas tran out_high find v(OUT) at=24.9u
meas tran out_end find v(OUT) at=30u
meas tran idd_end avg i(vdd) from=29u to=30u
let idd_end_ua = -idd_end*1e6
print glitch_v glitch_at_us glitch_us out_low out_high out_end idd_end_ua

let ok = 0
if out_low < half and out_high > half
  if out_end < half
    let ok = 1
  end
end
print ok

if out_ramp_end < half
  let ready_us = 0
  print ready_us
else
  if out_lowest < half
    meas tran ready when v(OUT)=$&half fall=1 from=10u
    let ready_us = (ready - 10u)*1e6
    print ready_us
  else
    echo "OUT stayed high after the ramp, so ready_us is not printed"
  end
end

op
let idd_steady_ua = -i(vdd)*1e6
let idd_ratio = tran1.idd_end_ua/idd_steady_ua
print idd_steady_ua idd_ratio
.endc

.end
