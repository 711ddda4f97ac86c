*=====================================================================================================
* gm_cell.sp  --  differential-pair transconductor of the biquad
*=====================================================================================================
* Non-inverting: OUTP is the drain of the INN device.
* Typical: Gm 81 uS, tail 4*Iu = 16 uA, Iu = 4.0 uA (tt, 1.2 V, 27 C).
* TAIL is a port: the window bench probes it (D4).
.subckt gm_cell INP INN OUTP OUTN VCMFB VBN VBP TAIL VDD VSS

*--- input pair --------------------------------------------------------------------------------------
*    drain  gate  source  bulk  model         w      l     ng  m
xmp  OUTN   INP   TAIL    VSS   sg13_lv_nmos  w=1.5u l=2u  ng=1 m=2   ; two M1 units at 2*Iu: M1's density
xmn  OUTP   INN   TAIL    VSS   sg13_lv_nmos  w=1.5u l=2u  ng=1 m=2   ; drawn ABBA, two units a side

*--- tail --------------------------------------------------------------------------------------------
xmt  TAIL   VBN   VSS     VSS   sg13_lv_nmos  w=16u  l=4u  ng=1 m=4   ; four tail units, 4*Iu
* L = 4u: the tails' copy of Iu must not follow their drain voltage (DIBL), which moves with T.

*--- loads: fixed part -------------------------------------------------------------------------------
xlfp OUTP   VBP   VDD     VDD   sg13_lv_pmos  w=16u  l=2u  ng=1 m=1   ; load unit, Iu
xlfn OUTN   VBP   VDD     VDD   sg13_lv_pmos  w=16u  l=2u  ng=1 m=1   ; load unit, Iu

*--- loads: common-mode part -------------------------------------------------------------------------
xlcp OUTP   VCMFB VDD     VDD   sg13_lv_pmos  w=16u  l=2u  ng=1 m=1   ; load unit on VCMFB
xlcn OUTN   VCMFB VDD     VDD   sg13_lv_pmos  w=16u  l=2u  ng=1 m=1   ; load unit on VCMFB
.ends gm_cell
