* ==================================================================================================
* ac.sp    Differential -3 dB cutoff of the filter (fc_mhz)
* ==================================================================================================
.include benches/top.sp
.include benches/ac_body.sp
.end
