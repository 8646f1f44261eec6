.subckt capsensor_comparator VDD VSS INP INN IBIAS OUT
rbias IBIAS VSS 100k
bstep STEP VSS v={v(VDD,VSS)/2*(1+tanh(1e4*v(INP,INN)))}

* RC of 1 pF with rise_r charging and fall_r discharging
bcharge STEP SLOW i={v(STEP,SLOW)/(v(STEP,VSS) > v(VDD,VSS)/2 ? rise_r : fall_r)}
cslow SLOW VSS 1p

* OUT is buffered so the bench's own load leaves tau alone.
bout OUT VSS v={v(SLOW,VSS)}
.ends capsensor_comparator
