* Regenerates tran_small.txt (read_wrdata case): ngspice -b tran_small.sp
vin in 0 dc 0 sin(0 1 1meg)
r1 in out 1k
c1 out 0 159p
.control
set wr_vecnames
set wr_singlescale
tran 0.1u 0.5u
linearize v(out) v(in)
wrdata tran_small.txt v(out) v(in)
.endc
.end
