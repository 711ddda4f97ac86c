* ==================================================================================================
* noise4.sp    Fourth-order output noise at the searched code
* ==================================================================================================
.include benches/top4s.sp
.include benches/noise_body.sp
.end
