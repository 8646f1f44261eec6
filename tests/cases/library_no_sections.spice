* no sections
.param a=1
