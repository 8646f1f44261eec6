.subckt capsensor_comparator VDD VSS INP INN IBIAS OUT
rbias IBIAS VSS 100k
rload VDD VSS 500k
bout OUT VSS v={v(VDD,VSS)/2*(1+tanh(1e4*v(INP,INN)))}

* extra supply current by output state
bextra VDD VSS i={v(OUT,VSS) > v(VDD,VSS)/2 ? high_extra : low_extra}
.ends capsensor_comparator
