* crossed sections
.lib tt
.param a=1
.endl ss
