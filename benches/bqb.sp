* ==================================================================================================
* bqb.sp    Section b of dalgem4 alone: gain, f0, Q, fc
* ==================================================================================================
.param wire_um = 100                                  ; Metal3 to the next stage
.include benches/section.sp
xdut   inp inn outp outn v1p v1n fb1 fb2 vbn vbp t1 t2 t3 t4 vdd 0  biquad_b
.end
