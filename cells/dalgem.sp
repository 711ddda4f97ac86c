* Dalgem: fully differential second-order gm-C low-pass filter, 5 MHz (top level)
* The leaf cells (cgm_ref, gm_cell, cmfb, vcm_gen) are supplied by sign-off; a bench .includes them.
* Node equations (C per side to VSS, differential quantities, "Block diagram"):
*   sC1*v1 = gm1*vin - gm3*vout - (gm4 + G1)*v1,   sC2*vout = gm2*v1 - G2*vout
* G1, G2: node losses (pair and load output conductance, cmfb sense resistors). C1/C2 is set
* above the lossless 1/2 so that Q is about 0.707 with those losses counted (R4).

* dalgem_core: the biquad with its CM control nets open, so a bench can break the CM loops
.subckt dalgem_core INP INN OUTP OUTN V1P V1N VCMFB1 VCMFB2 VBN VBP VDD VSS
* gm1: input -> v1, straight
xgm1 INP INN V1P V1N VCMFB1 VBN VBP VDD VSS gm_cell
* gm2: v1 -> vout, straight
xgm2 V1P V1N OUTP OUTN VCMFB2 VBN VBP VDD VSS gm_cell
* gm3: vout -> v1, inputs crossed (the loop's negative feedback, DC gain gm1/gm3 = 1)
xgm3 OUTN OUTP V1P V1N VCMFB1 VBN VBP VDD VSS gm_cell
* gm4: v1 -> v1, inputs crossed: a positive resistor 1/gm4 that damps the v1 node (R1)
xgm4 V1N V1P V1P V1N VCMFB1 VBN VBP VDD VSS gm_cell
* C1 per side about 1.86 pF, C2 per side about 3.1 pF (cap_cmim, about 1.5 fF/um2), plus the
* gate, junction and cmfb sense-bypass capacitance on each node.
* C1/C2 about 0.6, not the lossless 0.5: v1 carries three outputs and a sense pair, vout one, and
* most of each output's conductance is the pair's, so Q is about 0.707 with the losses counted (R4).
* Sized for fc = 5.02 MHz at typ with cgm_ref's bias; output noise 189 uVrms at 85 C (target 180,
* limit 250): see the README's table for the run.
xc1p V1P VSS cap_cmim w=35.2u l=35.2u
xc1n V1N VSS cap_cmim w=35.2u l=35.2u
xc2p OUTP VSS cap_cmim w=45.5u l=45.5u
xc2n OUTN VSS cap_cmim w=45.5u l=45.5u
.ends dalgem_core

* dalgem: the filter with its bias, CM reference and both CM loops closed
.subckt dalgem INP INN OUTP OUTN VCM VDD VSS
xcore INP INN OUTP OUTN V1P V1N VCMFB1 VCMFB2 VBN VBP VDD VSS dalgem_core
* bias: constant-gm reference, VBN for NMOS tail units, VBP for PMOS load units
xbias VDD VSS VBN VBP cgm_ref
* CM reference for both nodes and the VCM pin (the driver's input CM)
xvcm VCM VBN VDD VSS vcm_gen
* cmfb1 serves v1 (gm1, gm3, gm4 outputs and C1): k=3
xcm1 V1P V1N VCM VCMFB1 VBN VDD VSS cmfb k=3
* cmfb2 serves vout (gm2 output and C2): k=1
xcm2 OUTP OUTN VCM VCMFB2 VBN VDD VSS cmfb k=1
.ends dalgem
