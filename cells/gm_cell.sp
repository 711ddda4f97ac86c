* gm_cell: differential-pair transconductor of the Dalgem biquad (Gm about 75 uS at typ)
* Ports: INP INN OUTP OUTN VCMFB VBN VBP VDD VSS
* Non-inverting: OUTP is the drain of the INN device, so
*   i(into OUTP) - i(into OUTN) = +Gm*(v(INP) - v(INN)),  Gm = gm of one pair device.
* Bias: VBN from the reference (tail units sink Iu = 5 uA each), VBP (load units source Iu each),
* VCMFB from the node's cmfb (CM load part). Currents at typ: tail 4*Iu nominal (18.7 uA: the tail
* units sit at Vds about 0.22 V, below the reference diode's, and lose about 6%), about 9.4 uA a side.
* Output conductance about 2.75 uS an output at typ, 2.2 uS of it the pair's (L=2u, fixed by
* M1's density); the L=2u loads add only about 0.3 uS each.
.subckt gm_cell INP INN OUTP OUTN VCMFB VBN VBP VDD VSS
* input pair: 2 M1 units each (w=2u l=2u) at 2*Iu = 10 uA: M1's current density, so gm tracks 1/R
xmp OUTN INP TAIL VSS sg13_lv_nmos w=2u l=2u ng=1 m=1
xmn OUTP INN TAIL VSS sg13_lv_nmos w=2u l=2u ng=1 m=1
* tail: 4 tail units from VBN = 4*Iu = 20 uA; L=2u keeps the CM output resistance high
xmt TAIL VBN VSS VSS sg13_lv_nmos w=8u l=2u ng=1 m=4
* fixed load part: one load unit a side from VBP = Iu (half of the side current)
xlfp OUTP VBP VDD VDD sg13_lv_pmos w=16u l=2u ng=1 m=1
xlfn OUTN VBP VDD VDD sg13_lv_pmos w=16u l=2u ng=1 m=1
* common-mode load part: the other Iu a side, gated by VCMFB; load-unit size so VCMFB sits near VBP
* and the cmfb diode (half load unit per k) mirrors 1:2 into each of these devices
xlcp OUTP VCMFB VDD VDD sg13_lv_pmos w=16u l=2u ng=1 m=1
xlcn OUTN VCMFB VDD VDD sg13_lv_pmos w=16u l=2u ng=1 m=1
.ends gm_cell
