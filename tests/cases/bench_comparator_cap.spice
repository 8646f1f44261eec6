.subckt capsensor_comparator VDD VSS INP INN IBIAS OUT
rbias IBIAS VSS 100k
* linear charge on the input
csense INP VSS {sense_cap}
bout OUT VSS v={v(VDD,VSS)/2*(1+tanh(1e4*v(INP,INN)))}
.ends capsensor_comparator

* Reset switch of 1 kOhm with drain_cap on its drain
.subckt sky130_fd_pr__nfet_01v8_lvt D G S B w=1 l=0.5 ad=0 pd=0
bswitch D S i={v(D,S)*(v(G,S) > 0.5 ? 1m : 1p)}
cdrain D S {drain_cap}
.ends sky130_fd_pr__nfet_01v8_lvt
