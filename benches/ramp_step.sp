capsensor_buffer steps of 10 mV at five levels of RAMP_IN

* SUPPLIES
vdd VDD 0 {vdd}
vss VSS 0 0

* BIAS
* The buffer's mirrors share the IBIAS line of the comparator, whose diode
* MNB1 is placed here at its drawn size.
ibias 0 IBIAS 1u
xbias IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 mult=2 m=2

* LEVELS AND STEPS
* Each level has a 10 us slot. RAMP_IN moves to it in 1 us, is held there
* until 5 us into the slot, steps up by 10 mV in 1 ns and is held for 5 us.
.param step_size=10m
vin RAMP_IN 0 pwl(0 {0.1*vdd} 5u {0.1*vdd} 5.001u {0.1*vdd+step_size}
+ 10u {0.1*vdd+step_size} 11u {0.3*vdd} 15u {0.3*vdd} 15.001u {0.3*vdd+step_size}
+ 20u {0.3*vdd+step_size} 21u {0.53*vdd} 25u {0.53*vdd} 25.001u {0.53*vdd+step_size}
+ 30u {0.53*vdd+step_size} 31u {0.7*vdd} 35u {0.7*vdd} 35.001u {0.7*vdd+step_size}
+ 40u {0.7*vdd+step_size} 41u {0.9*vdd} 45u {0.9*vdd} 45.001u {0.9*vdd+step_size}
+ 50u {0.9*vdd+step_size})
vrst RST 0 0

xdut VDD VSS RAMP_IN RAMP IBIAS capsensor_buffer
xload SENSE RAMP RST VSS capsensor_capacitors

* ramp_post.py finds each step in RAMP_IN and names its figures by the
* level in % of VDD. The 2 ns step keeps 25 points in a period of 50 ns,
* so a ringing loop's peaks are not cut off.
.control
set wr_singlescale
set wr_vecnames
tran 2n 50u 0 2n
wrdata ramp_step.dat v(RAMP_IN) v(RAMP) v(VDD)
.endc

.end
