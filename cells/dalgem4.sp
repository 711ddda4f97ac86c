*=====================================================================================================
* dalgem4.sp  --  fourth-order gm-C channel filter, 5 MHz (top)
*=====================================================================================================
* Butterworth from two sections at one f0: biquad_a (Q 0.541) first, biquad_b (Q 1.307) second.
* Leaf cells come from sign-off; benches .include this file. dalgem.sp brings the register, its
* pull-down (dalgem_ctl) and the wire capacitance cw3.
.include cells/dalgem.sp

*--- dalgem4_core: two sections and the runs between blocks, CM control nets open --------------------
* Floor plan about 470 x 330 um: biquad_a and biquad_b side by side, buses across the middle, a's
* output straight into b's gm1; cm blocks above, cgm_ref, vcm_gen and the register in a bottom band.
.subckt dalgem4_core INP INN OUTP OUTN V1AP V1AN MIDP MIDN V1BP V1BN FBA1 FBA2 FBB1 FBB2 VBN VBP
+                    TA1 TA2 TA3 TA4 TB1 TB2 TB3 TB4 VDD VSS
xa    INP  INN  MIDP MIDN V1AP V1AN FBA1 FBA2 VBN VBP TA1 TA2 TA3 TA4 VDD VSS  biquad_a
xb    MIDP MIDN OUTP OUTN V1BP V1BN FBB1 FBB2 VBN VBP TB1 TB2 TB3 TB4 VDD VSS  biquad_b
* wire loads, one side each
cwinp   INP     VSS  {40*cw3}    ; 40 um, pin to a's gm1
cwinn   INN     VSS  {40*cw3}
cwv1ap  V1AP    VSS  {40*cw3}    ; 40 um, a's edge to its v1 sense
cwv1an  V1AN    VSS  {40*cw3}
cwmidp  MIDP    VSS  {60*cw3}    ; 60 um, a's output to b's gm1 and its sense
cwmidn  MIDN    VSS  {60*cw3}
cwv1bp  V1BP    VSS  {40*cw3}    ; 40 um, b's edge to its v1 sense
cwv1bn  V1BN    VSS  {40*cw3}
cwoutp  OUTP    VSS  {60*cw3}    ; 60 um, b's edge to its sense and the pin
cwoutn  OUTN    VSS  {60*cw3}
cwfba1  FBA1    VSS  {30*cw3}    ; 30 um, each loop to its section's edge
cwfba2  FBA2    VSS  {30*cw3}
cwfbb1  FBB1    VSS  {30*cw3}
cwfbb2  FBB2    VSS  {30*cw3}
cwvbn   VBN     VSS  {400*cw3}   ; 400 um, spine to both sections' buses, drops to eight cm_amp, vcm_gen
cwvbp   VBP     VSS  {280*cw3}   ; 280 um, cgm_ref to both sections' buses
.ends dalgem4_core

*--- dalgem4_chan: one channel, core, CM reference and the four CM loops -----------------------------
* FBxn is a loop's output, FBxnG the load gates it drives: benches break a loop between them.
.subckt dalgem4_chan INP INN OUTP OUTN V1AP V1AN MIDP MIDN V1BP V1BN VCM
+                    FBA1 FBA1G FBA2 FBA2G FBB1 FBB1G FBB2 FBB2G VBN VBP
+                    TA1 TA2 TA3 TA4 TB1 TB2 TB3 TB4 VDDC VDDV VDDM VSS
xcore INP INN OUTP OUTN V1AP V1AN MIDP MIDN V1BP V1BN FBA1G FBA2G FBB1G FBB2G VBN VBP
+     TA1 TA2 TA3 TA4 TB1 TB2 TB3 TB4 VDDC VSS                  dalgem4_core
xvcm  VCM VBN VDDV VSS                                         vcm_gen        ; CM reference, VCM pin
* loop a1 on a's v1 (gm1, gm3, gm4): one sense, three amplifier units
xsa1  V1AP V1AN CMA1 VSS                                       cm_sense
xaa1a CMA1 VCM  FBA1 VBN VDDM VSS                              cm_amp
xaa1b CMA1 VCM  FBA1 VBN VDDM VSS                              cm_amp
xaa1c CMA1 VCM  FBA1 VBN VDDM VSS                              cm_amp
* loop a2 on a's output (gm2): one sense, one unit
xsa2  MIDP MIDN CMA2 VSS                                       cm_sense
xaa2  CMA2 VCM  FBA2 VBN VDDM VSS                              cm_amp
* loop b1 on b's v1: one sense, three units
xsb1  V1BP V1BN CMB1 VSS                                       cm_sense
xab1a CMB1 VCM  FBB1 VBN VDDM VSS                              cm_amp
xab1b CMB1 VCM  FBB1 VBN VDDM VSS                              cm_amp
xab1c CMB1 VCM  FBB1 VBN VDDM VSS                              cm_amp
* loop b2 on the output: one sense, one unit
xsb2  OUTP OUTN CMB2 VSS                                       cm_sense
xab2  CMB2 VCM  FBB2 VBN VDDM VSS                              cm_amp
* wire loads; the loops' blocks in a row above the sections
cwvcm   VCM     VSS  {420*cw3}   ; 420 um, vcm_gen to eight cm_amp and the pin
cwcma1  CMA1    VSS  {100*cw3}   ; 100 um, each sense to its three units
cwcma2  CMA2    VSS  {30*cw3}    ; 30 um, each sense to its unit
cwcmb1  CMB1    VSS  {100*cw3}
cwcmb2  CMB2    VSS  {30*cw3}
cwfa1   FBA1    VSS  {85*cw3}    ; 85 um, three units' outputs joined
cwfb1   FBB1    VSS  {85*cw3}
.ends dalgem4_chan

*--- dalgem4_open: the filter with its blocks' supplies, the four loops and the trim code out --------
.subckt dalgem4_open INP INN OUTP OUTN VCM FBA1 FBA1G FBA2 FBA2G FBB1 FBB1G FBB2 FBB2G
+                    T0 T1 T2 T3 T4 T5 VDDC VDDB VDDV VDDM VSS
xch   INP INN OUTP OUTN V1AP V1AN MIDP MIDN V1BP V1BN VCM
+     FBA1 FBA1G FBA2 FBA2G FBB1 FBB1G FBB2 FBB2G VBN VBP
+     TA1 TA2 TA3 TA4 TB1 TB2 TB3 TB4 VDDC VDDV VDDM VSS         dalgem4_chan
xbias VDDB VSS VBN VBP T0 T1 T2 T3 T4 T5                       cgm_ref        ; one trimmed bias
.ends dalgem4_open

*--- dalgem4_analog: the analog top, trim code on its pins -------------------------------------------
.subckt dalgem4_analog INP INN OUTP OUTN VCM TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VDD VSS
*   in        out        vcm  loops, each closed          trim code                        supplies
xo  INP INN   OUTP OUTN  VCM  FBA1 FBA1 FBA2 FBA2 FBB1 FBB1 FBB2 FBB2  TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+   TRIM5  VDD VDD VDD VDD  VSS  dalgem4_open
.ends dalgem4_analog

*--- dalgem4: the channel filter with its trim register ----------------------------------------------
.subckt dalgem4 INP INN OUTP OUTN VCM SCLK SDI SLE RSTN SDO VDD VSS
*   in        out        vcm  loops, each closed          trim code          supplies
xo  INP INN   OUTP OUTN  VCM  FBA1 FBA1 FBA2 FBA2 FBB1 FBB1 FBB2 FBB2  T0 T1 T2 T3 T4 T5
+   VDD VDD VDD VDD  VSS  dalgem4_open
xc  SCLK SDI SLE RSTN SDO  T0 T1 T2 T3 T4 T5  VDD VSS  dalgem_ctl      ; reset code 100000
.ends dalgem4
