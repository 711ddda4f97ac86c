* ==================================================================================================
* next_stage.sp    Output load: next biquad's input pair and wire
* ==================================================================================================

* --- next_stage -----------------------------------------------------------------------------------
.subckt next_stage INP INN VCM VBN VBP VDD VSS  wire=100
cwp   INP  VSS  {wire*cw3}                            ; Metal3, 100 um unless given (cw3)
cwn   INN  VSS  {wire*cw3}
xgm   INP  INN  OP ON  VBP VBN VBP TL VDD VSS gm_cell ; VCMFB on VBP: CM load at its bias
eop   OP   VSS  VCM VSS  1                            ; outputs held at VCM
eon   ON   VSS  VCM VSS  1
.ends next_stage
