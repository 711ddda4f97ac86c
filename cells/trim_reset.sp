*=====================================================================================================
* trim_reset.sp  --  reset trim code 100000 from the kit's tie cells
*=====================================================================================================
* Stands in for the trim register until it lands; the kit's stdcell SPICE comes from sign-off.
.subckt trim_reset TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VDD VSS
*     out    supply    cell
xhi5  TRIM5  VDD VSS   sg13g2_tiehi                                     ; MSB high
xlo4  TRIM4  VDD VSS   sg13g2_tielo                                     ; low bits
xlo3  TRIM3  VDD VSS   sg13g2_tielo
xlo2  TRIM2  VDD VSS   sg13g2_tielo
xlo1  TRIM1  VDD VSS   sg13g2_tielo
xlo0  TRIM0  VDD VSS   sg13g2_tielo
.ends trim_reset
