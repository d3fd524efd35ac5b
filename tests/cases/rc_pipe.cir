rc step for the pipe session
.param rval=1k
vin in 0 pulse(0 1.2 1n 1n 1n 200n 400n)
r1 in out {rval}
c1 out 0 10p
.end
