instance of a subcircuit the deck does not define
v1 a 0 1
r1 a 0 1k
x1 a 0 nokitcell
.tran 1p 100p
.end
