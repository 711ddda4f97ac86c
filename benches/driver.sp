* ==================================================================================================
* driver.sp    Input source: mixer or TIA, 1 kohm a side
* ==================================================================================================

* --- driver ---------------------------------------------------------------------------------------
.subckt driver VIN VCM INP INN
esp   SP   VCM  VIN 0   0.5                           ; half the signal a side
esn   SN   VCM  VIN 0  -0.5
rsp   SP   INP  1k                                    ; source impedance
rsn   SN   INN  1k
.ends driver
