* ==================================================================================================
* ac4.sp    Fourth-order response at the reset code
* ==================================================================================================
.include benches/top4.sp
.include benches/ac_body.sp
.end
