capsensor_capacitors reset of SENSE with RAMP from the extracted buffer

* SUPPLIES AND BIAS
vdd VDD 0 {vdd}
vss VSS 0 0
ibias 0 IBIAS 1u
xbias IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 mult=2 m=2

* RESET AND RAMP
* RAMP_IN rises to VDD with RST low, so SENSE starts the reset from the top
* of its ramp. RST rises at 12 us, and RAMP_IN falls in 100 ns at the same
* moment, so RAMP falls at the buffer's own slew. RST falls at 13 us, after
* the 1 us of reset.
vrst RST 0 pwl(0 0 12u 0 12.01u {vdd} 13u {vdd} 13.01u 0)
vramp RAMP_IN 0 pwl(0 0 1u 0 11u {vdd} 12u {vdd} 12.1u 0)
xbuffer VDD VSS RAMP_IN RAMP IBIAS capsensor_buffer
xdut SENSE RAMP RST VSS capsensor_capacitors

* LEAKAGE
* The reset switch's own device at its drawn size, off with its drain at
* VTEST, beside the cell.
vleak LEAK 0 {vdd/4}
xleak LEAK VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5

* sense_mv is SENSE at the moment RST starts to fall, dip_mv the lowest
* SENSE during the fall, and inject_mv the step that the switch's channel
* charge gives SENSE once RST is low.
.control
tran 2n 14u
meas tran sense_at find v(SENSE) at=13u
meas tran dip min v(SENSE) from=12u to=13u
meas tran sense_after find v(SENSE) at=13.5u
meas tran sense_top find v(SENSE) at=12u
meas tran ramp_at find v(RAMP) at=13u
let sense_mv = sense_at*1e3
let dip_mv = dip*1e3
let inject_mv = (sense_after - sense_at)*1e3
let top_mv = sense_top*1e3
let ramp_mv = ramp_at*1e3
let leak_pa = -i(vleak)[0]*1e12
print sense_mv dip_mv inject_mv top_mv ramp_mv leak_pa
.endc

.end
