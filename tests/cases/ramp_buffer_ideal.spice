.subckt capsensor_buffer VDD VSS RAMP_IN RAMP IBIAS
rsupply VDD VSS {supply_r}

* target with gain, offset and a bow of bow times VDD at the top
btarget TARGET VSS v={offset + gain*v(RAMP_IN,VSS) + bow*v(RAMP_IN,VSS)*v(RAMP_IN,VSS)/v(VDD,VSS)}

* second-order stage of f0 and zeta
.param inductance={1/((6.2831853*f0)*(6.2831853*f0)*1p)}
rstage TARGET MIDDLE {max(2*zeta*sqrt(inductance/1p), 1m)}
lstage MIDDLE STAGE {inductance}
cstage STAGE VSS 1p

* RAMP is buffered so the bench's own load leaves the stage alone.
eout RAMP VSS STAGE VSS 1
.ends capsensor_buffer
