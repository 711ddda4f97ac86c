* ==================================================================================================
* psrr.sp    Supply rejection over frequency and output offset
* ==================================================================================================
.include benches/top.sp
.include benches/psrr_body.sp
.end
