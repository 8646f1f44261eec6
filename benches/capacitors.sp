capsensor_capacitors C1, C2 and their plate parasitics over VTEST

* SUPPLIES
.param vtest={vdd/4}
vss VSS 0 0
vrst RST 0 0

* DIVIDER
* SENSE is held by a source while RAMP steps from 0 V to VDD, so the charge
* that the SENSE source takes is C1 times VDD and the RAMP source's is that
* plus RAMP's own parasitic. SENSE then steps from 0 V to VTEST with RAMP
* held at 0 V, and takes C1 plus C2 plus everything else on SENSE, the off
* switch's drain included.
vsense SENSE 0 pwl(0 0 2u 0 3u 0 4u {vtest})
vramp RAMP 0 pwl(0 0 1u {vdd} 2u 0)
xdut SENSE RAMP RST VSS capsensor_capacitors

* ONE UNIT
* The kit's model of one unit on its own, the schematic's capacitance
vunit UNIT 0 pwl(0 0 3u 0 4u {vtest})
xunit UNIT VSS sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 mf=1

* c1_coupling_ff is what C1 holds beyond eight units of the model, and
* sense_parasitic_ff what SENSE holds beyond C1 and seven units.
.control
tran 1n 4.5u
meas tran q_c1 integ i(vsense) from=0 to=1u
meas tran q_ramp integ i(vramp) from=0 to=1u
meas tran q_sense integ i(vsense) from=2.5u to=4.5u
meas tran q_unit integ i(vunit) from=2.5u to=4.5u
meas tran ramp_top find v(RAMP) at=1u
let vtest_v = ramp_top/4
let c1_ff = abs(q_c1)/ramp_top*1e15
let ramp_ff = abs(q_ramp)/ramp_top*1e15
let ramp_parasitic_ff = ramp_ff - c1_ff
let sense_ff = abs(q_sense)/vtest_v*1e15
let c2_eff_ff = sense_ff - c1_ff
let unit_ff = abs(q_unit)/vtest_v*1e15
let c1_coupling_ff = c1_ff - 8*unit_ff
let sense_parasitic_ff = c2_eff_ff - 7*unit_ff
print c1_ff ramp_ff ramp_parasitic_ff sense_ff c2_eff_ff unit_ff c1_coupling_ff sense_parasitic_ff
.endc

.end
