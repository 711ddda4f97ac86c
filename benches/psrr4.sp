* ==================================================================================================
* psrr4.sp    Fourth-order supply rejection and output offset
* ==================================================================================================
.include benches/top4.sp
.include benches/psrr_body.sp
.end
