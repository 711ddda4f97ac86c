*=====================================================================================================
* cgm_ref.sp  --  constant-gm bias core with start-up and distribution
*=====================================================================================================
* Stable form: PMOS diode M4 over M2 and R; M3 feeds the diode M1 ("The case of the constant-gm
* circuit", "Two possible configurations?"). The mirror image has loop gain above one.
* Typical: Iu = 4.0 uA a branch, gm/ID(M1) = 10, R = 22.9 kohm, supply 18.6 uA (tt, 1.2 V, 27 C).
* Hazard: benches probe n1, sug and sus by name, so the layout labels them (F9).
.subckt cgm_ref VDD VSS VBN VBP

*--- beta multiplier ----------------------------------------------------------------------------------
*    drain  gate  source  bulk  model         w      l      ng   m
xm1  n1     n1    VSS     VSS   sg13_lv_nmos  w=1.5u l=2u   ng=1 m=1   ; unit, Iu: gm/ID 10
xm2  d2     n1    s2      VSS   sg13_lv_nmos  w=1.5u l=2u   ng=1 m=4   ; K = 4, common centroid
xmc  pg     vcas  d2      VSS   sg13_lv_nmos  w=2u   l=1u   ng=1 m=2   ; M2 cascode (R11)
xm4  pg     pg    VDD     VDD   sg13_lv_pmos  w=8u   l=4u   ng=1 m=2   ; mirror diode over M2
xm3  n1     pg    VDD     VDD   sg13_lv_pmos  w=8u   l=4u   ng=1 m=2   ; mirror output, 1:1
*    a      b     body  model   w      l
xrp  s2     rm    VSS   rppd    w=0.5u l=40.2u  b=0 m=1                ; 20.6 kohm, +170 ppm/K
xrh  rm     VSS   VSS   rhigh   w=1u   l=1.46u  b=0 m=1                ; 2.3 kohm, -2300 ppm/K: 10% of R
* The rhigh share nulls the filter's drift over all four corners (drift bench); it is not a free knob.

*--- cascode bias: vcas = Vgs(xmcr) + Vgs(xmcb) at Iu/2 ---------------------------------------------
xm7  vcas   pg    VDD     VDD   sg13_lv_pmos  w=8u   l=4u   ng=1 m=1   ; Iu/2
xmcr vcas   vcas  cb      VSS   sg13_lv_nmos  w=2u   l=1u   ng=1 m=1   ; xmc replica
xmcb cb     cb    VSS     VSS   sg13_lv_nmos  w=2u   l=2u   ng=1 m=1   ; Vds(M2) >= 0.16 V

*--- start-up -----------------------------------------------------------------------------------------
xmpu sug    VSS   VDD     VDD   sg13_lv_pmos  w=0.15u l=15u ng=1 m=1   ; weak pull-up, < 1 uA
xmdn sug    n1    VSS     VSS   sg13_lv_nmos  w=1u   l=1u   ng=1 m=1   ; live n1 pulls sug low
xmsu pg     sug   sus     VSS   sg13_lv_nmos  w=1u   l=1u   ng=1 m=1   ; injects while dead
xrsu sus    n1    VSS   rppd    w=0.5u l=2u     b=0 m=1                ; 1 kohm: sus a net of its own
* Off when V(sug) - V(sus) < 0.05 V; live it is -0.4 to -0.54 V.

*--- distribution -------------------------------------------------------------------------------------
xm5  VBN    pg    VDD     VDD   sg13_lv_pmos  w=8u   l=4u   ng=1 m=2   ; Iu copy for VBN
xmbn VBN    VBN   VSS     VSS   sg13_lv_nmos  w=16u  l=4u   ng=1 m=1   ; tail unit diode
* A plain diode: a cascoded one fell into triode hot (0.09 V) while the tails sat at 0.24 V.
xm6  VBP    n1    VSS     VSS   sg13_lv_nmos  w=1.5u l=2u   ng=1 m=1   ; M1 copy, Iu
xmbp VBP    VBP   VDD     VDD   sg13_lv_pmos  w=16u  l=2u   ng=1 m=1   ; load unit diode
xcbp VBP    VDD         cap_cmim w=18u l=18u                            ; 0.49 pF, to VDD (R8)
xcbn VBN    VSS         cap_cmim w=18u l=18u                            ; 0.49 pF, to VSS

*--- dummies ------------------------------------------------------------------------------------------
xdn1 VSS    VSS   VSS     VSS   sg13_lv_nmos  w=1.5u l=2u   ng=1 m=1   ; row end: D M2 M2 M1 M2 M2 D
xdn2 VSS    VSS   VSS     VSS   sg13_lv_nmos  w=1.5u l=2u   ng=1 m=1   ; row end
xdp1 VDD    VDD   VDD     VDD   sg13_lv_pmos  w=8u   l=4u   ng=1 m=1   ; row end: D M4 M3 M5 M7 M5 M3 M4 D
xdp2 VDD    VDD   VDD     VDD   sg13_lv_pmos  w=8u   l=4u   ng=1 m=1   ; row end
.ends cgm_ref
