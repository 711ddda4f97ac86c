* gm_cell: differential-pair transconductor of the Dalgem biquad (Gm = 78.6 uS at typ)
* Ports: INP INN OUTP OUTN VCMFB VBN VBP VDD VSS
* Non-inverting: OUTP is the drain of the INN device, so
*   i(into OUTP) - i(into OUTN) = +Gm*(v(INP) - v(INN)),  Gm = gm of one pair device.
* Bias: VBN from the reference (tail units, w=8u l=2u, sink Iu = 5 uA each), VBP (load units,
* w=16u l=2u, source Iu each), VCMFB from the node's cmfb (CM load part). At typ: tail 4*Iu, 21 uA;
* 10.5 uA a side. Output conductance 1.9 uS an output, most of it the pair's (L=2u, fixed by M1's
* density). Figures: typ, 1.2 V, 27 C, inputs and outputs at 0.7 V, bias from cgm_ref (a Gm deck of
* this cell, 2026-12-25).
.subckt gm_cell INP INN OUTP OUTN VCMFB VBN VBP VDD VSS
* input pair: 2 M1 units each (w=2u l=2u) at 2*Iu = 10 uA: M1's current density, so gm tracks 1/R
xmp OUTN INP TAIL VSS sg13_lv_nmos w=2u l=2u ng=1 m=1
xmn OUTP INN TAIL VSS sg13_lv_nmos w=2u l=2u ng=1 m=1
* tail: 4 tail units from VBN = 4*Iu = 20 uA; low density (w=8u a unit) for a small saturation
* voltage at 1.08 V and 85 C (window bench); L=2u keeps the CM output resistance high
xmt TAIL VBN VSS VSS sg13_lv_nmos w=8u l=2u ng=1 m=4
* fixed load part: one load unit a side from VBP = Iu (half of the side current); low density
* (w=16u) for a small saturation voltage, so the output CM can sit high at 1.08 V and 85 C
xlfp OUTP VBP VDD VDD sg13_lv_pmos w=16u l=2u ng=1 m=1
xlfn OUTN VBP VDD VDD sg13_lv_pmos w=16u l=2u ng=1 m=1
* common-mode load part: the other Iu a side, gated by VCMFB; load-unit size so VCMFB sits near VBP
* and the cmfb diode (half a load unit per k) mirrors 1:2 into each of these devices
xlcp OUTP VCMFB VDD VDD sg13_lv_pmos w=16u l=2u ng=1 m=1
xlcn OUTN VCMFB VDD VDD sg13_lv_pmos w=16u l=2u ng=1 m=1
.ends gm_cell
