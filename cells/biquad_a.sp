*=====================================================================================================
* biquad_a.sp  --  dalgem4 first section: Q 0.541, f0 5 MHz
*=====================================================================================================
* Node equations, differential, C per side to VSS:
*   sC1*v1   = gm1*vin - gm3*vout - (gm4 + G1)*v1
*   sC2*vout = gm2*v1  - G2*vout
* Q = sqrt(C1/C2) * gm/gm4 lossless: C1/C2 = 0.29 for 0.541 with four equal cells.
* One unit cap_cmim for both sections' arrays (D5): 9.2 um square, 0.128 pF.
.subckt biquad_a INP INN OUTP OUTN V1P V1N VCMFB1 VCMFB2 VBN VBP TAIL1 TAIL2 TAIL3 TAIL4 VDD VSS

*--- transconductors ---------------------------------------------------------------------------------
*     in+   in-   out+  out-  vcmfb   bias     tail   supply
xgm1  INP   INN   V1P   V1N   VCMFB1  VBN VBP  TAIL1  VDD VSS  gm_cell  ; input -> v1
xgm2  V1P   V1N   OUTP  OUTN  VCMFB2  VBN VBP  TAIL2  VDD VSS  gm_cell  ; v1 -> vout
xgm3  OUTN  OUTP  V1P   V1N   VCMFB1  VBN VBP  TAIL3  VDD VSS  gm_cell  ; vout -> v1, crossed: gain 1
xgm4  V1N   V1P   V1P   V1N   VCMFB1  VBN VBP  TAIL4  VDD VSS  gm_cell  ; v1 -> v1, crossed: damping (R1)

*--- node capacitors: one unit, 9.2 um square, 0.128 pF ----------------------------------------------
*     top   bottom  model     w       l       m
xc1p  V1P   VSS     cap_cmim  w=9.2u  l=9.2u  m=8                   ; C1 1.03 pF
xc1n  V1N   VSS     cap_cmim  w=9.2u  l=9.2u  m=8
xc2p  OUTP  VSS     cap_cmim  w=9.2u  l=9.2u  m=30                  ; C2 3.85 pF, with b's gm1
xc2n  OUTN  VSS     cap_cmim  w=9.2u  l=9.2u  m=30
* Drawn 8:30 = 0.27, under the lossless 0.29: v1 also carries five cell terminals, a cm_sense and
* 0.25 pF of extracted wiring a side (0.40 pF on the output), so the nodes' own ratio sits above it,
* as the losses need (R4).
* Residual, extracted, section bench at typ: Q 0.535 (-1.1% of 0.541), f0 5.035 MHz (+0.7%);
* biquad_b's f0 lies 0.4% below, so both share one f0. One unit more on C1 moves Q and f0 by 4%.
.ends biquad_a
