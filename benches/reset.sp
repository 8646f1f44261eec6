capsensor_capacitors reset of SENSE with the buffer's slew-limited fall

* SUPPLIES
vss VSS 0 0

* RESET AND RAMP
* RAMP rises to VDD with RST low, so SENSE starts the reset from the top of
* its ramp. RST rises at 2 us and RAMP falls at the same moment at the
* buffer's 2.5 V/us. RST falls at 3 us, after the 1 us of reset.
.param fall={vdd/2.5e6}
vrst RST 0 pwl(0 0 2u 0 2.01u {vdd} 3u {vdd} 3.01u 0)
vramp RAMP 0 pwl(0 0 1.5u {vdd} 2u {vdd} {2u + fall} 0)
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
tran 1n 4u
meas tran sense_at find v(SENSE) at=3u
meas tran dip min v(SENSE) from=2u to=3u
meas tran sense_after find v(SENSE) at=3.5u
meas tran sense_top find v(SENSE) at=2u
meas tran ramp_low_at when v(RAMP)=0.001 fall=1
let sense_mv = sense_at*1e3
let dip_mv = dip*1e3
let inject_mv = (sense_after - sense_at)*1e3
let top_mv = sense_top*1e3
let ramp_low_ns = (ramp_low_at - 2u)*1e9
let leak_pa = -i(vleak)[0]*1e12
print sense_mv dip_mv inject_mv top_mv ramp_low_ns leak_pa
.endc

.end
