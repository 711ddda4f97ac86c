* ==================================================================================================
* hd3_4.sp    Fourth-order third harmonic at the searched code
* ==================================================================================================
.include benches/top4s.sp
.include benches/hd3_body.sp
.end
