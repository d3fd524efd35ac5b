rc step for the wrdata reader
* tests/fixtures/rc_wrdata.txt is the output of ngspice 45 for this deck, run from that folder
vin in 0 pulse(0 1.2 1n 1n 1n 20n 50n)
r1 in out 1k
c1 out 0 10p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 100n
wrdata rc_wrdata.txt v(in) v(out) i(vin)
.endc
.end
