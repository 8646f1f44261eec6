* nfet_01v8_lvt in two width rows. The wide row has no bin from 1 to 2 um,
* the narrow row covers 0.15 to 20.2 um in one bin.
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b mult=1
.param l=1 w=1
Msky130_fd_pr__nfet_01v8_lvt d g s b gap_model l={l} w={w}
.ends sky130_fd_pr__nfet_01v8_lvt

.model gap_model.1 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1E-6 wmin = 1E-6
+ wmax = 1.01E-4 version = 4.5
.model gap_model.2 nmos
+ level = 54 lmin = 2E-6 lmax = 2.02E-5 wmin = 1E-6
+ wmax = 1.01E-4 version = 4.5
.model gap_model.3 nmos
+ level = 54 lmin = 1.5E-7 lmax = 2.02E-5 wmin = 4.2E-7
+ wmax = 1E-6 version = 4.5
