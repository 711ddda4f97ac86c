*=====================================================================================================
* cgm_ref.sp  --  constant-gm bias core with start-up and distribution
*=====================================================================================================
* Stable form: PMOS diode M4 over M2 and R; M3 feeds the diode M1 ("The case of the constant-gm
* circuit", "Two possible configurations?"). The mirror image has loop gain above one.
* Typical: Iu = 4.0 uA a branch, gm/ID(M1) = 10, R = 22.9 kohm at the reset code 100000, supply
* 18.6 uA (tt, 1.2 V, 27 C).
* Hazard: benches probe n1, sug and sus by name, so the layout labels them (F9).
.subckt cgm_ref VDD VSS VBN VBP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5

*--- beta multiplier ----------------------------------------------------------------------------------
*    drain  gate  source  bulk  model         w      l      ng   m
xm1  n1     n1    VSS     VSS   sg13_lv_nmos  w=1.5u l=2u   ng=1 m=1   ; unit, Iu: gm/ID 10
xm2  d2     n1    s2      VSS   sg13_lv_nmos  w=1.5u l=2u   ng=1 m=4   ; K = 4, common centroid
xmc  pg     vcas  d2      VSS   sg13_lv_nmos  w=2u   l=1u   ng=1 m=2   ; M2 cascode (R11)
xm4  pg     pg    VDD     VDD   sg13_lv_pmos  w=8u   l=4u   ng=1 m=2   ; mirror diode over M2
xm3  n1     pg    VDD     VDD   sg13_lv_pmos  w=8u   l=4u   ng=1 m=2   ; mirror output, 1:1
*    a      b     body  model   w      l
xrp  s2     rm    VSS   rppd    w=0.5u l=19.77u b=0 m=1                ; 10.18 kohm fixed, +170 ppm/K
xrh  rm     r5    VSS   rhigh   w=1u   l=2.24u  b=0 m=1                ; 3.47 kohm, -2300 ppm/K: 15% of R
* The rhigh share nulls the filter's drift over all four corners (drift bench); it is not a free knob.
* At the reset code R = 10.18k + 3.47k + 31 dR + Ron(sw5) = 22.9 kohm, the untrimmed nominal.

*--- trimmed R: six binary segments, unit strip 4 dR ----------------------------------------------
* dR = 298 ohm (1.3% of R): range 0.60 to 1.42 of R (T1). All rppd: rhigh at a unit's 20%
* (238 ohm) is below its end resistance. Units 1u wide: half the mismatch of 0.5u strips (carry steps).
*    a      b     body  model   w      l
xs5a r5     a51   VSS   rppd    w=1u   l=4.36u  b=0 m=1                ; unit: 1.19 kohm = 4 dR
xs5b a51    a52   VSS   rppd    w=1u   l=4.36u  b=0 m=1                ; seg5: 8 in series, 32 dR
xs5c a52    a53   VSS   rppd    w=1u   l=4.36u  b=0 m=1
xs5d a53    a54   VSS   rppd    w=1u   l=4.36u  b=0 m=1
xs5e a54    a55   VSS   rppd    w=1u   l=4.36u  b=0 m=1
xs5f a55    a56   VSS   rppd    w=1u   l=4.36u  b=0 m=1
xs5g a56    a57   VSS   rppd    w=1u   l=4.36u  b=0 m=1
xs5h a57    r4    VSS   rppd    w=1u   l=4.36u  b=0 m=1
xs4a r4     a41   VSS   rppd    w=1u   l=4.36u  b=0 m=1                ; seg4: 4 in series, 16 dR
xs4b a41    a42   VSS   rppd    w=1u   l=4.36u  b=0 m=1
xs4c a42    a43   VSS   rppd    w=1u   l=4.36u  b=0 m=1
xs4d a43    r3    VSS   rppd    w=1u   l=4.36u  b=0 m=1
xs3a r3     a31   VSS   rppd    w=1u   l=4.36u  b=0 m=1                ; seg3: 2 in series, 8 dR
xs3b a31    r2    VSS   rppd    w=1u   l=4.36u  b=0 m=1
xs2  r2     r1    VSS   rppd    w=1u   l=4.36u  b=0 m=1                ; seg2: 1 unit, 4 dR
xs1  r1     r0    VSS   rppd    w=1u   l=4.36u  b=0 m=2                ; seg1: 2 in parallel, 2 dR
xs0  r0     VSS   VSS   rppd    w=1u   l=4.36u  b=0 m=4                ; seg0: 4 in parallel, dR

*--- trim switches: TRIM[k] = 1 shorts segment k ---------------------------------------------------
*    drain  gate   source bulk  model         w      l      ng   m
xw5  r5     TRIM5  r4     VSS   sg13_lv_nmos  w=32u  l=0.13u ng=4 m=1  ; Ron 22 ohm, < dR/4 (T3)
xw4  r4     TRIM4  r3     VSS   sg13_lv_nmos  w=32u  l=0.13u ng=4 m=1  ; 28 ohm at ss, 1.08 V, -40 C
xw3  r3     TRIM3  r2     VSS   sg13_lv_nmos  w=32u  l=0.13u ng=4 m=1  ; six on: 0.95% of R at code 63
xw2  r2     TRIM2  r1     VSS   sg13_lv_nmos  w=32u  l=0.13u ng=4 m=1
xw1  r1     TRIM1  r0     VSS   sg13_lv_nmos  w=32u  l=0.13u ng=4 m=1
xw0  r0     TRIM0  VSS    VSS   sg13_lv_nmos  w=32u  l=0.13u ng=4 m=1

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
