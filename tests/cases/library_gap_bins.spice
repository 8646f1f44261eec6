* tt section whose nfet_01v8_lvt bins leave a gap from 1 to 2 um
.lib tt
.param a=1
.include models_gap_bins.spice
.endl tt
.lib ss
.param a=2
.include models_gap_bins.spice
.endl ss
