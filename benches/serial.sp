* ==================================================================================================
* serial.sp    Serial port source: 1 kohm a line
* ==================================================================================================

* --- serial_src -----------------------------------------------------------------------------------
* CK DI LE RN are the driving sources; gate-only pins need a DC path, so every line is driven.
.subckt serial_src CK DI LE RN SCLK SDI SLE RSTN
rck   CK   SCLK  1k                                   ; source resistance
rdi   DI   SDI   1k
rle   LE   SLE   1k
rrn   RN   RSTN  1k
.ends serial_src
