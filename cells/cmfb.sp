* cmfb: resistive-sense common-mode feedback amplifier for one filter node
* Ports: OUTP OUTN VCM VCMFB VBN VDD VSS; parameter k = number of gm_cell outputs on the node
* (k=3: v1, fed by gm1, gm3, gm4; k=1: vout, fed by gm2).
* Each gm_cell output carries a CM load device (a load unit, w=16u l=2u, Iu nominal) gated by VCMFB; the
* diode here carries k*Iu/2 at half a load unit per k, so the mirror gain is 4 into the 2*k CM
* devices for every k: the loop's unity-gain frequency scales with the CM current it steers, not
* with the node capacitance (loop 1 crosses over higher; see the cmfb bench).
* Polarity: CM up -> xma takes more tail, xmb less -> VCMFB diode current falls -> VCMFB rises
* -> CM load current falls -> CM down (negative feedback).
* Current: k tail units = k*Iu (5 uA at k=1, 15 uA at k=3).
.subckt cmfb OUTP OUTN VCM VCMFB VBN VDD VSS k=1
* sense: two equal rhigh resistors, 1.77 MOhm typ (1.33 MOhm at res bcs, >= 1.3 MOhm):
* differential load 1/R = 0.56 uS a side, 0.7% of Gm
xrsp OUTP CM VSS rhigh w=0.5u l=600u b=0 m=1
xrsn OUTN CM VSS rhigh w=0.5u l=600u b=0 m=1
* bypass caps, about 75 fF each: keep the sense pole (R with gate and rhigh body capacitance)
* far above the loop crossover
xcsp OUTP CM cap_cmim w=7u l=7u
xcsn OUTN CM cap_cmim w=7u l=7u
* amplifier pair: half of M1's density (w=1u l=2u per k at Iu/2), lower Vgs than the gm_cell
* pair, so the cmfb tail keeps more headroom than the gm_cell tail at the same VCM
xma DA CM TC VSS sg13_lv_nmos w=1u l=2u ng=1 m={k}
xmb VCMFB VCM TC VSS sg13_lv_nmos w=1u l=2u ng=1 m={k}
* tail: k tail units from VBN (w=8u l=2u each)
xmt TC VBN VSS VSS sg13_lv_nmos w=8u l=2u ng=1 m={k}
* PMOS diodes, half a load unit per k (load-unit density at Iu/2): VCMFB is referred to VDD (R8);
* xda only balances the pair's drain voltages
xda DA DA VDD VDD sg13_lv_pmos w=8u l=2u ng=1 m={k}
xdb VCMFB VCMFB VDD VDD sg13_lv_pmos w=8u l=2u ng=1 m={k}
.ends cmfb
