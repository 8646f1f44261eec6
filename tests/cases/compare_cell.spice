* two devices of capsensor_comparator for tests/compare.test
.subckt compare_cell VDD VSS INP INN IBIAS OUT
XMP1 A A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.75 l=4 mult=8 m=8
XMN1 A INP TAIL VSS sky130_fd_pr__nfet_03v3_nvt w=9.02 l=0.9 mult=4 m=4
.ends compare_cell
