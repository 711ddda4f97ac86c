*=====================================================================================================
* vcm_gen.sp  --  common-mode reference for both nodes and VCM
*=====================================================================================================
* VCM = Vgs(pair replica) + Vgs(xdm) + Iu/2 * R(xrs) + Vds(triode xf).
* One current forced into each branch: xf is a triode device, not a second source (second review, case 1).
.subckt vcm_gen VCM VBN VDD VSS

*--- reference branch: Iu/4 ---------------------------------------------------------------------------
*    drain  gate  source  bulk  model         w      l     ng  m
xmr  PD     VBN   MR      VSS   sg13_lv_nmos  w=8u   l=4u  ng=1 m=1   ; two in series: quarter tail unit
xmr2 MR     VBN   VSS     VSS   sg13_lv_nmos  w=8u   l=4u  ng=1 m=1   ; tail L, area for matching

*--- PMOS mirror, load-unit density ------------------------------------------------------------------
xpd  PD     PD    VDD     VDD   sg13_lv_pmos  w=4u   l=2u  ng=1 m=1   ; diode, Iu/4
xpo  VCM    PD    VDD     VDD   sg13_lv_pmos  w=8u   l=2u  ng=1 m=1   ; output, Iu/2
xpa  A      PD    VDD     VDD   sg13_lv_pmos  w=4u   l=2u  ng=1 m=1   ; bias, Iu/4

*--- margin stack: xdm keeps VCM flat over temperature ----------------------------------------------
xd1  A      A     VSS     VSS   sg13_lv_nmos  w=0.6u l=4u  ng=1 m=1   ; Iu/4 at 7x tail density: xf's gate
xf   S2     A     VSS     VSS   sg13_lv_nmos  w=1.8u l=4u  ng=1 m=1   ; 3x xd1 at 2x current: triode
xrs  S      S3    VSS   rhigh   w=1u   l=8u    b=0 m=1                ; 12 kohm: fine margin, 25 mV typ
xdm  S3     S3    S2      VSS   sg13_lv_nmos  w=20u  l=1u  ng=1 m=1   ; Iu/2, weak inversion: falls hot

*--- pair replica ------------------------------------------------------------------------------------
xrep VCM    VCM   S       VSS   sg13_lv_nmos  w=1.5u l=4u  ng=1 m=1   ; M1 density at Iu/2, 2x M1 area (F5)
.ends vcm_gen
