* ==================================================================================================
* top4s.sp    Fourth-order analog top at its searched code
* ==================================================================================================
.include cells/dalgem4.sp
.include benches/fixture.sp

* --- trim code: each bit a gain of 0 or 1 on the supply, reset code until the search --------------
et0    t0    0  vdd 0  0
et1    t1    0  vdd 0  0
et2    t2    0  vdd 0  0
et3    t3    0  vdd 0  0
et4    t4    0  vdd 0  0
et5    t5    0  vdd 0  1

* --- filter ---------------------------------------------------------------------------------------
xd     inp   inn  outp outn  vcm  t0 t1 t2 t3 t4 t5  vdd 0  dalgem4_analog

* --- temperature probe: the corner's own, restored after the search -------------------------------
btemp  ntemp 0  v = temper
rtemp  ntemp 0  1meg                                  ; load of the B source, no other use

.include benches/search4.sp
