capsensor_comparator SENSE charge over VTEST

* SUPPLIES AND RESET
.param vtest={vdd/4}
vdd VDD 0 {vdd}
vss VSS 0 0
ibias 0 IBIAS 1u
vvtest VTEST 0 {vtest}
vrst RST 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)

* RESET SWITCH AND COMPARATOR
* The switch drain is given the junction of a contacted diffusion
* (0.29 um long), because an instance without ad and pd has none.
vsense SENSE 0 pwl(0 0 2u 0 52u {vtest})
xswitch SENSE RST VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 pd=2.58
xdut VDD VSS SENSE VTEST IBIAS OUT capsensor_comparator
cload OUT 0 10f

* SWITCH ALONE
valone ALONE 0 pwl(0 0 2u 0 52u {vtest})
xalone ALONE RST VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 pd=2.58

* The ramp starts 1 us after RST falls, so the charge that the switch
* injects at release is not counted. It takes 50 us to reach VTEST, the
* slope of SENSE in the sensor, so slow charge in the comparator is seen
* as the sensor sees it. The sources deliver the charge, so their branch
* currents are negative.
.control
tran 10n 52u
meas tran q_total integ i(vsense) from=2u to=52u
meas tran q_switch integ i(valone) from=2u to=52u
let vtest_v = v(VTEST)[0]
let total_ff = -q_total/vtest_v*1e15
let switch_ff = -q_switch/vtest_v*1e15
let charge_ff = total_ff - switch_ff
print vtest_v total_ff switch_ff charge_ff
.endc

.end
