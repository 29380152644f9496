resistor with one node
v1 a 0 1
r1 a
r2 a 0 1k
.tran 1p 100p
.end
