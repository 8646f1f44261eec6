.subckt capsensor_comparator VDD VSS INP INN IBIAS OUT
rbias IBIAS VSS 100k
rload VDD VSS 500k
* OUT follows VDD until ready_at, then the input
bout OUT VSS v={time < ready_at ? v(VDD,VSS) : v(VDD,VSS)/2*(1+tanh(1e4*v(INP,INN)))}

* current that the transient draws after late_at and the op never sees
bextra VDD VSS i={time > late_at ? late_extra : 0}
.ends capsensor_comparator
