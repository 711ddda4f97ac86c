*=====================================================================================================
* dalgem.sp  --  second-order gm-C low-pass filter, 5 MHz (top)
*=====================================================================================================
* Node equations, differential, C per side to VSS:
*   sC1*v1   = gm1*vin - gm3*vout - (gm4 + G1)*v1
*   sC2*vout = gm2*v1  - G2*vout
* Leaf cells come from sign-off; benches .include this file.
.include build/logic/dalgem_trim.sp

*--- wire loads (estimated, runs between blocks) -----------------------------------------------------
* Metal3, 0.183 fF/um: the kit's LibreLane configuration, "Used for parasitics estimation" (RC fit
* from OpenROAD). Floor plan about 300 x 320 um: biquad (205 x 184 um, its buses across the middle)
* with cmfb1 left of it and cmfb2 right, cgm_ref, vcm_gen and the register in a bottom band; inputs
* left, outputs right. The runs inside biquad come from its extraction.
.param cw3 = 0.183f

*--- dalgem_core: biquad and the runs between blocks, CM control nets open ---------------------------
.subckt dalgem_core INP INN OUTP OUTN V1P V1N VCMFB1 VCMFB2 VBN VBP TAIL1 TAIL2 TAIL3 TAIL4 VDD VSS
xbq   INP INN OUTP OUTN V1P V1N VCMFB1 VCMFB2 VBN VBP TAIL1 TAIL2 TAIL3 TAIL4 VDD VSS  biquad
* TAIL1 to TAIL4: ports up to dalgem_open, where the window bench probes them (D4).
* wire loads, one side each
cwinp   INP     VSS  {40*cw3}    ; 40 um, pin to gm1
cwinn   INN     VSS  {40*cw3}
cwv1p   V1P     VSS  {40*cw3}    ; 40 um, biquad edge to cmfb1 sense
cwv1n   V1N     VSS  {40*cw3}
cwoutp  OUTP    VSS  {60*cw3}    ; 60 um, biquad edge to cmfb2 sense and pin
cwoutn  OUTN    VSS  {60*cw3}
cwfb1   VCMFB1  VSS  {30*cw3}    ; 30 um, cmfb1 to biquad edge
cwfb2   VCMFB2  VSS  {30*cw3}    ; 30 um, cmfb2 to biquad edge
cwvbn   VBN     VSS  {200*cw3}   ; 200 um, spine up to the biquad's bus, drops to cmfb1, cmfb2, vcm_gen
cwvbp   VBP     VSS  {140*cw3}   ; 140 um, cgm_ref up to the biquad's bus
.ends dalgem_core

*--- dalgem_chan: one channel, core, CM reference and CM loops ---------------------------------------
* FBn is the CM loop's output, FBnG the load gates: benches break a loop between them or meter a block.
.subckt dalgem_chan INP INN OUTP OUTN V1P V1N VCM FB1 FB1G FB2 FB2G VBN VBP TAIL1 TAIL2 TAIL3 TAIL4
+                   VDDC VDDV VDD1 VDD2 VSS
xcore INP INN OUTP OUTN V1P V1N FB1G FB2G VBN VBP TAIL1 TAIL2 TAIL3 TAIL4 VDDC VSS  dalgem_core
xvcm  VCM VBN VDDV VSS                                         vcm_gen        ; CM reference, VCM pin
* cmfb1 on v1 (gm1, gm3, gm4): one sense, three amplifier units
xs1   V1P  V1N  CM1 VSS                                        cm_sense
xa1a  CM1  VCM  FB1 VBN VDD1 VSS                               cm_amp
xa1b  CM1  VCM  FB1 VBN VDD1 VSS                               cm_amp
xa1c  CM1  VCM  FB1 VBN VDD1 VSS                               cm_amp
* cmfb2 on vout (gm2): one sense, one amplifier unit
xs2   OUTP OUTN CM2 VSS                                        cm_sense
xa2   CM2  VCM  FB2 VBN VDD2 VSS                               cm_amp
* wire loads; cm_sense 45 x 76 um, cm_amp 42 x 42 um, cmfb1's three units side by side
cwvcm   VCM     VSS  {230*cw3}   ; 230 um, vcm_gen to four cm_amp and the pin
cwcm1   CM1     VSS  {100*cw3}   ; 100 um, cm_sense to three cm_amp
cwcm2   CM2     VSS  {30*cw3}    ; 30 um, cm_sense to its cm_amp
cwfb1a  FB1     VSS  {85*cw3}    ; 85 um, three cm_amp outputs joined
.ends dalgem_chan

*--- dalgem_open: the filter with each block's supply, both loops and the trim code brought out ------
.subckt dalgem_open INP INN OUTP OUTN VCM FB1 FB1G FB2 FB2G T0 T1 T2 T3 T4 T5
+                   VDDC VDDB VDDV VDD1 VDD2 VSS
xch   INP INN OUTP OUTN V1P V1N VCM FB1 FB1G FB2 FB2G VBN VBP TAIL1 TAIL2 TAIL3 TAIL4
+     VDDC VDDV VDD1 VDD2 VSS                                  dalgem_chan
xbias VDDB VSS VBN VBP T0 T1 T2 T3 T4 T5                       cgm_ref        ; constant-gm bias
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
