* ==================================================================================================
* ac_small.sp    read_wrdata case: complex and real ac vectors
* ==================================================================================================
* --- RC half: 1 kohm, 159 pF, 1 MHz pole ----------------------------------------------------------
.subckt half in n0 out
r0 in n0 1
r1 n0 n1 500
r2 n1 out 500
c1 out 0 159p
.ends
* --- differential drive, two halves ---------------------------------------------------------------
vp inp 0 dc 0 ac 0.5
vn inn 0 dc 0 ac -0.5
xd inp n0p outp half
xe inn n0n outn half
* --- analysis: ngspice -b ac_small.sp writes ac_small.txt -----------------------------------------
.control
set wr_vecnames
set wr_singlescale
ac dec 1 1k 10meg
wrdata ac_small.txt v(outp,outn) vdb(outp) v(xd.n1)
.endc
.end
