diode with a model the deck does not define
v1 a 0 1
r1 a b 1k
d1 b 0 nokitdiode
.tran 1p 100p
.end
