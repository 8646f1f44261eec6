* two devices of capsensor_comparator for tests/compare.test
.subckt compare_cell VDD VSS INP INN IBIAS OUT
XMP1 A INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=4.6 l=2 mult=4 m=4
XMN1 A NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.62 l=20 mult=5 m=5
.ends compare_cell
