* ==================================================================================================
* startup.sp    Bias current after a supply ramp, against live
* ==================================================================================================
.include benches/top.sp
.include benches/startup_body.sp
.end
