.subckt capsensor_comparator VDD VSS INP INN IBIAS OUT
rbias IBIAS VSS 100k
* ideal output, offset planted_vos
bout OUT VSS v={v(VDD,VSS)/2*(1+tanh(1e4*(v(INP,INN)-planted_vos)))}
.ends capsensor_comparator
