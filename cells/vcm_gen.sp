* vcm_gen: common-mode reference for both filter nodes and the VCM pin (the driver's input CM).
* Ports: VCM VBN VDD VSS. Current 5 uA at typ (budget 6 uA): Iu/4 reference, Iu/4 bias, Iu/2 output.
*
* VCM = Vgs(xrep) + V(S): xrep is a pair replica at the gm_cell pair's current density with its source
* lifted as the pair's is, so VCM tracks Vgs(pair, with body effect). V(S) stands for the tail's
* saturation voltage plus margin, in two parts:
*  - Vds of xf, a triode device whose gate is a diode (xd1) at a fixed current ratio: with xf 3x wider
*    than the saturation edge needs (forced/saturation current 2/3), Vds(xf) is a fixed share of the
*    overdrive of xd1, so it follows the tail's saturation voltage over process and temperature;
*  - Iu/2 through xrs (rhigh, -2300 ppm/K): the margin, which grows less than the current hot.
* Only one current is forced into each branch (the PMOS mirror): xf is in triode, not a second
* current source, so V(S) is set by the forced current and xf's conductance, not by output
* conductances (second review of the plan, case 1). At typ, 27 C: VCM = 0.711 V, 80 mV per volt of VDD,
* +11.6 mV for a 3% wide output mirror device (make case1). The window bench checks VCM at 1.08 V, at -40
* and 85 C, at every process and in a mismatch run.
.subckt vcm_gen VCM VBN VDD VSS
* reference branch: a quarter tail unit (tail unit w=8u l=2u at Iu) sinks Iu/4; two in series
* (w=2u l=2u each) for the area that matching at Iu/4 needs, at the tail unit's channel length
xmr PD VBN MR VSS sg13_lv_nmos w=4u l=2u ng=1 m=1
xmr2 MR VBN VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=1
* PMOS mirror at load-unit density (load unit w=16u l=2u at Iu), L=2u for output resistance
xpd PD PD VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=1
* output branch: Iu/2 into the replica stack
xpo VCM PD VDD VDD sg13_lv_pmos w=8u l=2u ng=1 m=1
* bias branch: Iu/4 into the diode that gates xf
xpa A PD VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=1
* diode at about 3x tail-unit density: its overdrive tracks the tails' (same type, same L)
xd1 A A VSS VSS sg13_lv_nmos w=0.6u l=4u ng=1 m=1
* triode device, gate on A: 3x xd1's width at 2x its current (forced share 2/3 of saturation), so it
* stays in triode at every corner and its Vds is a fixed share of xd1's overdrive
xf S2 A VSS VSS sg13_lv_nmos w=1.8u l=4u ng=1 m=1
* margin resistor: 50 squares of rhigh (68 kohm typ), about 0.17 V at Iu/2
xrs S S2 VSS rhigh w=1u l=50u b=0 m=1
* pair replica: diode-connected NMOS w=0.5u l=2u at Iu/2 = the pair's density (w=2u at 2*Iu)
xrep VCM VCM S VSS sg13_lv_nmos w=0.5u l=2u ng=1 m=1
.ends vcm_gen
