* ==================================================================================================
* power.sp    Filter supply power in a settled transient (p_uw)
* ==================================================================================================
.include benches/top.sp
.include benches/power_body.sp
.end
