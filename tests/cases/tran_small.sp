* ==================================================================================================
* tran_small.sp    read_wrdata case: real transient vectors
* ==================================================================================================
* --- 1 MHz sine into a 1 MHz RC -------------------------------------------------------------------
vin in 0 dc 0 sin(0 1 1meg)
r1 in out 1k
c1 out 0 159p
* --- analysis: ngspice -b tran_small.sp writes tran_small.txt -------------------------------------
.control
set wr_vecnames
set wr_singlescale
tran 0.1u 0.5u
linearize v(out) v(in)
wrdata tran_small.txt v(out) v(in)
.endc
.end
