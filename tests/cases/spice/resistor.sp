source and resistor
v1 a 0 pwl(0 0 10p 1)
r1 a 0 1k
.tran 1p 100p
.end
