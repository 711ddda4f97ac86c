*=====================================================================================================
* cm_amp.sp  --  common-mode error amplifier, one unit
*=====================================================================================================
* Loop: CM up -> xma takes more tail -> VCMFB rises -> CM load current falls -> CM down.
* Units in parallel: three on v1 (gm1, gm3, gm4), one on vout (gm2).
.subckt cm_amp CM VCM VCMFB VBN VDD VSS

*--- amplifier pair, interdigitated ABBA --------------------------------------------------------------
*    drain  gate  source  bulk  model         w       l     ng  m
xma  DA     CM    TC      VSS   sg13_lv_nmos  w=1.5u  l=4u  ng=1 m=2   ; half M1's density, Iu/2
xmb  VCMFB  VCM   TC      VSS   sg13_lv_nmos  w=1.5u  l=4u  ng=1 m=2   ; 4x M1 area: offset (F5)

*--- tail ---------------------------------------------------------------------------------------------
xmt  TC     VBN   VSS     VSS   sg13_lv_nmos  w=16u   l=4u  ng=1 m=1   ; one tail unit, Iu
* One finger, as the filter's tails: in four fingers it carried 44% less (weak inversion).

*--- diodes, referred to VDD (R8) -------------------------------------------------------------------
xda  DA     DA    VDD     VDD   sg13_lv_pmos  w=4u    l=2u  ng=1 m=2   ; balances the pair
xdb  VCMFB  VCMFB VDD     VDD   sg13_lv_pmos  w=4u    l=2u  ng=1 m=2   ; half load unit: mirror gain 4
.ends cm_amp
