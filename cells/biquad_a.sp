*=====================================================================================================
* biquad.sp  --  second-order gm-C core: four gm_cell, C1, C2
*=====================================================================================================
* Node equations, differential, C per side to VSS:
*   sC1*v1   = gm1*vin - gm3*vout - (gm4 + G1)*v1
*   sC2*vout = gm2*v1  - G2*vout
* One unit cap_cmim for C1 and C2 (D5): LVS merges parallel caps only at equal w and l.
.subckt biquad_a INP INN OUTP OUTN V1P V1N VCMFB1 VCMFB2 VBN VBP TAIL1 TAIL2 TAIL3 TAIL4 VDD VSS

*--- transconductors ---------------------------------------------------------------------------------
*     in+   in-   out+  out-  vcmfb   bias     tail   supply
xgm1  INP   INN   V1P   V1N   VCMFB1  VBN VBP  TAIL1  VDD VSS  gm_cell  ; input -> v1
xgm2  V1P   V1N   OUTP  OUTN  VCMFB2  VBN VBP  TAIL2  VDD VSS  gm_cell  ; v1 -> vout
xgm3  OUTN  OUTP  V1P   V1N   VCMFB1  VBN VBP  TAIL3  VDD VSS  gm_cell  ; vout -> v1, crossed: gain 1
xgm4  V1N   V1P   V1P   V1N   VCMFB1  VBN VBP  TAIL4  VDD VSS  gm_cell  ; v1 -> v1, crossed: damping (R1)

*--- node capacitors: one unit, 13.75 um square, 0.286 pF --------------------------------------------
*     top   bottom  model     w        l        m
xc1p  V1P   VSS     cap_cmim  w=13.75u l=13.75u m=5                 ; C1 1.71 pF
xc1n  V1N   VSS     cap_cmim  w=13.75u l=13.75u m=5
xc2p  OUTP  VSS     cap_cmim  w=13.75u l=13.75u m=15                ; C2 2.86 pF, with the next stage
xc2n  OUTN  VSS     cap_cmim  w=13.75u l=13.75u m=15
* C1/C2 = 0.6, not the lossless 0.5: three outputs and a sense pair load v1, so Q ~0.707 with
* losses (R4).
* The unit sets fc to 5.00 MHz at typ with this cell extracted: its wiring adds 0.11 pF to C1 and
* 0.17 pF to C2 a side, beyond the cells' own.
.ends biquad_a
