* open section
.lib tt
.endl tt
.lib ss
.param a=2
