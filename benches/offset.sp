capsensor_comparator input-referred offset

* SUPPLIES AND INPUTS
vdd VDD 0 {vdd}
vss VSS 0 0
ibias 0 IBIAS 1u
vtest INN 0 {vdd/4}
vmid MID 0 {vdd/2}

xdut VDD VSS INP INN IBIAS OUT capsensor_comparator
cload OUT 0 10f

* SERVO
* INP is driven from OUT through a gain of -1000, so the operating point
* settles where OUT sits at VDD/2, which is the trip point of a swept input
* (within 3 uV on the extracted comparator) in one operating point instead of
* 600 sweep points. A comparator that cannot trip within 150 mV, such as one
* whose output never reaches VDD/2, prints no offset and so voids the run.
eservo INP INN OUT MID -1000

.control
op
let vos_mv = (v(INP) - v(INN))*1000
if abs(vos_mv) <= 150
  print vos_mv
else
  echo "no trip point within 150 mV"
end
.endc

.end
