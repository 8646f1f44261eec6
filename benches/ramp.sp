capsensor_buffer sawtooth into the capacitor pair

* SUPPLIES
vdd VDD 0 {vdd}
vss VSS 0 0

* BIAS
* The buffer's mirrors share the IBIAS line of the comparator, whose diode
* MNB1 is placed here at its drawn size.
ibias 0 IBIAS 1u
xbias IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 mult=2 m=2

* RAMP AND RESET
* RST holds SENSE for the first 2 us. RAMP_IN then rises to VDD in 100 us
* and falls in 100 ns, and RST is asserted for 1 us from the start of the
* fall. RAMP_IN stays at 0 V for 1 us after the release, so that a RAMP
* that is still moving shows in the record.
vin RAMP_IN 0 pwl(0 0 2u 0 102u {vdd} 102.1u 0)
vrst RST 0 pwl(0 {vdd} 2u {vdd} 2.01u 0 102u 0 102.01u {vdd} 103u {vdd} 103.01u 0)

xdut VDD VSS RAMP_IN RAMP IBIAS capsensor_buffer
xload SENSE RAMP RST VSS capsensor_capacitors

* ramp_post.py takes the figures from ramp.dat.
.control
set wr_singlescale
set wr_vecnames
tran 10n 104u 0 10n
let idd = -i(vdd)
wrdata ramp.dat v(RAMP_IN) v(RAMP) v(RST) v(VDD) idd
.endc

.end
