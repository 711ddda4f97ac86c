* ==================================================================================================
* fixture.sp    Source, load, serial port, bias monitor
* ==================================================================================================
* Top-level lines, not a subcircuit: decks probe xd.xo.* and i(vmon) by name; the filter xd comes
* from benches/top.sp, top4.sp or top4s.sp, whose bias cores share one path.
.include benches/driver.sp
.include benches/next_stage.sp
.include benches/serial.sp

* --- source, load ---------------------------------------------------------------------------------
xs     vin   vcm  inp inn  driver                     ; 1 kohm a side, around the VCM pin
xl     outp  outn  vcm xd.xo.vbn xd.xo.vbp  vddl 0  next_stage
xser   0 0 0 0  sclk sdi sle rstn  serial_src          ; reset held, lines low

* --- bias monitor ---------------------------------------------------------------------------------
vmon   nmon  0  0.6                                   ; drain at 0.6 V, own source: not in power
xmon   nmon  xd.xo.vbn 0 0  sg13_lv_nmos w=16u l=4u   ; one tail unit, Iu
