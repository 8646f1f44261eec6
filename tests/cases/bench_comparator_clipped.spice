.subckt capsensor_comparator VDD VSS INP INN IBIAS OUT
rbias IBIAS VSS 100k
rload VDD VSS 500k
* output from floor_level to top_level of VDD
bout OUT VSS v={v(VDD,VSS)*(floor_level+(top_level-floor_level)*(1+tanh(1e4*v(INP,INN)))/2)}
.ends capsensor_comparator
