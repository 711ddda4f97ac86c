* ==================================================================================================
* hd3.sp    Third harmonic at 100 mVpp out, 1 MHz
* ==================================================================================================
.include benches/top.sp
.include benches/hd3_body.sp
.end
