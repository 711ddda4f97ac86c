* ==================================================================================================
* next_stage.sp    Output load: next biquad's input pair and wire
* ==================================================================================================

* --- next_stage -----------------------------------------------------------------------------------
.subckt next_stage INP INN VCM VBN VBP VDD VSS
cwp   INP  VSS  {100*cw3}                             ; 100 um Metal3 (cw3 of the top cell)
cwn   INN  VSS  {100*cw3}
xgm   INP  INN  OP ON  VBP VBN VBP TL VDD VSS gm_cell ; VCMFB on VBP: CM load at its bias
eop   OP   VSS  VCM VSS  1                            ; outputs held at VCM
eon   ON   VSS  VCM VSS  1
.ends next_stage
