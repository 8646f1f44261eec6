.subckt standin_comparator VDD VSS INP INN IBIAS OUT vos=0
rbias IBIAS VSS 100k
* The gain keeps the servo error of a 20 mV offset below 0.1 uV
bout OUT VSS v = v(VDD)*0.5*(1 + tanh(1e6*(v(INP) - v(INN) - vos)))
.ends standin_comparator
