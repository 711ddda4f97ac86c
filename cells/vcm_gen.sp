*=====================================================================================================
* vcm_gen.sp  --  common-mode reference for both nodes and VCM
*=====================================================================================================
* VCM = Vgs(xrep) + V(X), V(X) = VBN - Vgs(xf): the pair's Vgs, the tails' Vdsat and a margin m.
* One threshold, the pair's: xf is gated by VBN, so the tail diode's threshold cancels in V(X).
* m = V(X) - Vdsat(tail): 48 to 56 mV at -40 C, 103 to 113 mV at 85 C at the four corners, 1.08 V.
.subckt vcm_gen VCM VBN VDD VSS

*--- reference branch --------------------------------------------------------------------------------
*    drain  gate  source  bulk  model         w      l     ng  m
xmr  PD     VBN   VSS     VSS   sg13_lv_nmos  w=4u   l=4u  ng=1 m=1   ; tail L, 0.65 uA typ

*--- PMOS mirror, load-unit L ---------------------------------------------------------------------
xpd  PD     PD    VDD     VDD   sg13_lv_pmos  w=4u   l=2u  ng=1 m=1   ; diode
xpo  VCM    PD    VDD     VDD   sg13_lv_pmos  w=8u   l=2u  ng=1 m=1   ; replica current, 2x
xpf  N      PD    VDD     VDD   sg13_lv_pmos  w=1u   l=24u ng=1 m=1   ; follower current, 1/40

*--- tail follower: V(X) = VBN - Vgs(xf) ------------------------------------------------------------
xf   N      VBN   X       VSS   sg13_lv_nmos  w=320u l=4u  ng=20 m=1  ; 20 tail fingers at 10 nA
xs   X      N     VSS     VSS   sg13_lv_nmos  w=1u   l=8u  ng=1 m=1   ; sink: takes xrep's current
xcc  N      X           cap_cmim w=14u l=14u                            ; 0.3 pF, damps the loop
* Hazard: xf's fingers are the tail unit's 16 um; a wider finger's threshold moves with corner and
* temperature (tens of mV in the kit's models), and V(X) would no longer follow the tails.
* Without xcc the loop N, X rings near 1 MHz (16 mV overshoot for a 0.1 V supply step at 85 C).

*--- pair replica ------------------------------------------------------------------------------------
xrep VCM    VCM   X       VSS   sg13_lv_nmos  w=1.5u l=4u  ng=1 m=1   ; near the pair's density

*--- dummies -----------------------------------------------------------------------------------------
xdn1 VSS    VSS   VSS     VSS   sg13_lv_nmos  w=16u  l=4u  ng=1 m=1   ; xf row end
xdn2 VSS    VSS   VSS     VSS   sg13_lv_nmos  w=16u  l=4u  ng=1 m=1   ; xf row end
.ends vcm_gen
