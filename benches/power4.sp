* ==================================================================================================
* power4.sp    Fourth-order supply power, settled transient (p_uw)
* ==================================================================================================
.include benches/top4.sp
.include benches/power_body.sp
.end
