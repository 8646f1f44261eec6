.subckt capsensor_capacitors SENSE RAMP RST VSS
c1 SENSE RAMP 500f
c2 SENSE VSS 560f
sreset SENSE VSS RST VSS reset_switch
.model reset_switch sw vt=0.5 vh=0 ron=1k roff=1e12
.ends capsensor_capacitors

* bias diode as a plain resistor
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b w=1 l=1 mult=1
rdiode d s 500k
.ends sky130_fd_pr__nfet_01v8_lvt
