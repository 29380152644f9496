include of a file that is not there
.include nokit_models.sp
v1 a 0 1
r1 a 0 1k
.tran 1p 100p
.end
