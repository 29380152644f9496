node b reached through capacitors only
v1 a 0 pulse(0 1 10p 1p 1p 20p 50p)
c1 a b 1f
c2 b 0 1f
.tran 1p 100p
.end
