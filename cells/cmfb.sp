*=====================================================================================================
* cmfb.sp  --  resistive-sense common-mode feedback amplifier
*=====================================================================================================
* k = gm_cell outputs on the node: 3 on v1 (gm1, gm3, gm4), 1 on vout (gm2).
* Loop: CM up -> xma takes more tail -> VCMFB rises -> CM load current falls -> CM down.
.subckt cmfb OUTP OUTN VCM VCMFB VBN VDD VSS k=1

*--- sense --------------------------------------------------------------------------------------------
*    a      b     body  model   w       l
xrsp OUTP   CM    VSS   rhigh   w=0.5u  l=600u  b=0 m=1      ; 1.77 Mohm typ, >= 1.3 Mohm at bcs
xrsn OUTN   CM    VSS   rhigh   w=0.5u  l=600u  b=0 m=1      ; 0.7% of Gm a side
xcsp OUTP   CM          cap_cmim w=7u   l=7u                 ; 75 fF bypass
xcsn OUTN   CM          cap_cmim w=7u   l=7u                 ; 75 fF bypass

*--- amplifier pair ----------------------------------------------------------------------------------
*    drain  gate  source  bulk  model         w     l     ng  m
xma  DA     CM    TC      VSS   sg13_lv_nmos  w=3u  l=4u  ng=1 m={k}  ; half M1's density, Iu/2 per k
xmb  VCMFB  VCM   TC      VSS   sg13_lv_nmos  w=3u  l=4u  ng=1 m={k}  ; 4x M1 area: offset (F5)

*--- tail ---------------------------------------------------------------------------------------------
xmt  TC     VBN   VSS     VSS   sg13_lv_nmos  w=16u l=4u  ng=1 m={k}  ; k tail units, k*Iu

*--- diodes, referred to VDD (R8) -------------------------------------------------------------------
xda  DA     DA    VDD     VDD   sg13_lv_pmos  w=8u  l=2u  ng=1 m={k}  ; balances the pair
xdb  VCMFB  VCMFB VDD     VDD   sg13_lv_pmos  w=8u  l=2u  ng=1 m={k}  ; half load unit: mirror gain 4
.ends cmfb
