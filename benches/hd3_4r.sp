* ==================================================================================================
* hd3_4r.sp    Fourth-order third harmonic at the reset code
* ==================================================================================================
.include benches/top4.sp
.include benches/hd3_body.sp
.end
