* ==================================================================================================
* noise.sp    Differential output noise, 10 kHz to 5 MHz
* ==================================================================================================
.include benches/top.sp
.include benches/noise_body.sp
.end
