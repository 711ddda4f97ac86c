*=====================================================================================================
* biquad_b.sp  --  dalgem4 second section: Q 1.307, f0 5 MHz
*=====================================================================================================
* Node equations, differential, C per side to VSS:
*   sC1*v1   = gm1*vin - gm3*vout - (gm4 + G1)*v1
*   sC2*vout = gm2*v1  - G2*vout
* Q = sqrt(C1/C2) * gm/gm4 lossless: C1/C2 = 1.71 for 1.307 with four equal cells.
* One unit cap_cmim for both sections' arrays (D5): 9.2 um square, 0.128 pF.
.subckt biquad_b INP INN OUTP OUTN V1P V1N VCMFB1 VCMFB2 VBN VBP TAIL1 TAIL2 TAIL3 TAIL4 VDD VSS

*--- transconductors ---------------------------------------------------------------------------------
*     in+   in-   out+  out-  vcmfb   bias     tail   supply
xgm1  INP   INN   V1P   V1N   VCMFB1  VBN VBP  TAIL1  VDD VSS  gm_cell  ; input -> v1
xgm2  V1P   V1N   OUTP  OUTN  VCMFB2  VBN VBP  TAIL2  VDD VSS  gm_cell  ; v1 -> vout
xgm3  OUTN  OUTP  V1P   V1N   VCMFB1  VBN VBP  TAIL3  VDD VSS  gm_cell  ; vout -> v1, crossed: gain 1
xgm4  V1N   V1P   V1P   V1N   VCMFB1  VBN VBP  TAIL4  VDD VSS  gm_cell  ; v1 -> v1, crossed: damping (R1)

*--- node capacitors: one unit, 9.2 um square, 0.128 pF ----------------------------------------------
*     top   bottom  model     w       l       m
xc1p  V1P   VSS     cap_cmim  w=9.2u  l=9.2u  m=26                  ; C1 3.34 pF
xc1n  V1N   VSS     cap_cmim  w=9.2u  l=9.2u  m=26
xc2p  OUTP  VSS     cap_cmim  w=9.2u  l=9.2u  m=10                  ; C2 1.28 pF, with the next stage
xc2n  OUTN  VSS     cap_cmim  w=9.2u  l=9.2u  m=10
* Drawn 26:10 = 2.6, far over the lossless 1.71: the node losses (G1 about 12% of gm, "Dalgem
* design failures", note 7) add to gm4's damping and G2 acts through C1/C2, so C1/C2 rises (R4).
* Extracted wiring adds 0.43 pF a side to C1 and 0.22 pF to C2.
* Residual, extracted, section bench at typ: Q 1.302 (-0.4% of 1.307), f0 5.016 MHz (+0.3%);
* biquad_a's f0 lies 0.4% above. One unit more on C2 moves f0 by 4% and Q by 3%.
.ends biquad_b
