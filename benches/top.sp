* ==================================================================================================
* top.sp    Second-order filter with its register in the fixture
* ==================================================================================================
.include cells/dalgem.sp
.include benches/fixture.sp

* --- filter, reset code ---------------------------------------------------------------------------
xd     inp   inn  outp outn  vcm  sclk sdi sle rstn sdo  vdd 0  dalgem
