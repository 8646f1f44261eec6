* two sections
.lib tt
.param a=1
.endl tt
.lib ss
.param a=2
.endl ss
