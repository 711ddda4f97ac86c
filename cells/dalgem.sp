*=====================================================================================================
* dalgem.sp  --  second-order gm-C low-pass filter, 5 MHz (top)
*=====================================================================================================
* Node equations, differential, C per side to VSS:
*   sC1*v1   = gm1*vin - gm3*vout - (gm4 + G1)*v1
*   sC2*vout = gm2*v1  - G2*vout
* Leaf cells come from sign-off; benches .include this file.
.include build/logic/dalgem_trim.sp

*--- wire loads (estimated, nets not drawn) ----------------------------------------------------------
* Metal3 over the cells, 0.183 fF/um: the kit's LibreLane configuration, "Used for parasitics
* estimation" (RC fit from OpenROAD). Floor plan about 200 x 150 um: C1 and C2 in a top band, one cell
* row gm1 gm4 gm3 cmfb1 | gm2 cmfb2, cgm_ref and vcm_gen in a bottom band; inputs left, outputs right.
.param cw3 = 0.183f

*--- dalgem_core: biquad, CM control nets open -------------------------------------------------------
.subckt dalgem_core INP INN OUTP OUTN V1P V1N VCMFB1 VCMFB2 VBN VBP VDD VSS
*     in+   in-   out+  out-  vcmfb   bias      supply
xgm1  INP   INN   V1P   V1N   VCMFB1  VBN VBP   VDD VSS  gm_cell   ; input -> v1
xgm2  V1P   V1N   OUTP  OUTN  VCMFB2  VBN VBP   VDD VSS  gm_cell   ; v1 -> vout
xgm3  OUTN  OUTP  V1P   V1N   VCMFB1  VBN VBP   VDD VSS  gm_cell   ; vout -> v1, crossed: DC gain 1
xgm4  V1N   V1P   V1P   V1N   VCMFB1  VBN VBP   VDD VSS  gm_cell   ; v1 -> v1, crossed: damping (R1)
* node capacitors, cap_cmim ~1.5 fF/um2
xc1p  V1P   VSS   cap_cmim  w=35.2u l=35.2u                       ; C1 ~1.86 pF
xc1n  V1N   VSS   cap_cmim  w=35.2u l=35.2u
xc2p  OUTP  VSS   cap_cmim  w=45.3u l=45.3u                       ; C2 ~3.1 pF, with the next stage
xc2n  OUTN  VSS   cap_cmim  w=45.3u l=45.3u
* C1/C2 ~0.6, not the lossless 0.5: three outputs and a sense pair load v1, so Q ~0.707 with losses (R4).
* wire loads, one side each
cwinp   INP     VSS  {40*cw3}    ; 40 um, pin to gm1
cwinn   INN     VSS  {40*cw3}
cwv1p   V1P     VSS  {160*cw3}   ; 160 um, along the row, C1 riser
cwv1n   V1N     VSS  {160*cw3}
cwoutp  OUTP    VSS  {120*cw3}   ; 120 um, gm2 gm3 cmfb2, C2, pin
cwoutn  OUTN    VSS  {120*cw3}
cwfb1   VCMFB1  VSS  {90*cw3}    ; 90 um, cmfb1 to three loads
cwfb2   VCMFB2  VSS  {30*cw3}    ; 30 um, cmfb2 to gm2
cwvbn   VBN     VSS  {240*cw3}   ; 240 um, spine and seven drops
cwvbp   VBP     VSS  {200*cw3}   ; 200 um, spine and four drops
.ends dalgem_core

*--- dalgem_open: the filter with each block's supply and both VCMFB nets brought out ----------------
* FBn is the cmfb output, FBnG the load gates: benches break a CM loop between them or meter a block.
.subckt dalgem_open INP INN OUTP OUTN VCM FB1 FB1G FB2 FB2G T0 T1 T2 T3 T4 T5
+                   VDDC VDDB VDDV VDD1 VDD2 VSS
xcore INP INN OUTP OUTN V1P V1N FB1G FB2G VBN VBP VDDC VSS     dalgem_core
xbias VDDB VSS VBN VBP T0 T1 T2 T3 T4 T5                       cgm_ref        ; constant-gm bias
xvcm  VCM VBN VDDV VSS                                         vcm_gen        ; CM reference, VCM pin
xcm1  V1P  V1N  VCM FB1 VBN VDD1 VSS                           cmfb k=3       ; v1: gm1, gm3, gm4
xcm2  OUTP OUTN VCM FB2 VBN VDD2 VSS                           cmfb k=1       ; vout: gm2
* wire load: vcm_gen to both cmfb and the pin
cwvcm   VCM     VSS  {150*cw3}   ; 150 um
.ends dalgem_open

*--- dalgem_analog: the analog top, trim code on its pins --------------------------------------------
.subckt dalgem_analog INP INN OUTP OUTN VCM TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VDD VSS
*   in        out        vcm  cmfb1 loop     cmfb2 loop     trim code                        supplies
xo  INP INN   OUTP OUTN  VCM  VCMFB1 VCMFB1  VCMFB2 VCMFB2  TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+   VDD VDD VDD VDD VDD  VSS  dalgem_open
.ends dalgem_analog

*--- dalgem_ctl: trim register and RSTN pull-down ----------------------------------------------------
* dalgem_trim is the routed register as the kit's stdcells, written into build/ by make logic.
.subckt dalgem_ctl SCLK SDI SLE RSTN SDO TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VDD VSS
xreg  SCLK SDI SLE RSTN SDO TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VDD VSS  dalgem_trim
*     d     g     s     b     model         w        l
xpd   RSTN  VDD   VSS   VSS   sg13_lv_nmos  w=0.15u  l=40u    ; weak pull-down, 0.6 uA at 1.2 V typ
.ends dalgem_ctl

*--- dalgem: the filter with its trim register -------------------------------------------------------
.subckt dalgem INP INN OUTP OUTN VCM SCLK SDI SLE RSTN SDO VDD VSS
*   in        out        vcm  cmfb1 loop     cmfb2 loop     trim code          supplies
xo  INP INN   OUTP OUTN  VCM  VCMFB1 VCMFB1  VCMFB2 VCMFB2  T0 T1 T2 T3 T4 T5
+   VDD VDD VDD VDD VDD  VSS  dalgem_open
xc  SCLK SDI SLE RSTN SDO  T0 T1 T2 T3 T4 T5  VDD VSS  dalgem_ctl       ; reset code 100000
.ends dalgem
