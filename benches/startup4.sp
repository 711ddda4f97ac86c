* ==================================================================================================
* startup4.sp    Fourth-order bias current after a supply ramp
* ==================================================================================================
.include benches/top4.sp
.include benches/startup_body.sp
.end
