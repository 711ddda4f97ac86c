* vcm_gen: common-mode reference for both filter nodes and the VCM pin
* Ports: VCM VBN VDD VSS.  Current 2*Iu/2 = 5 uA at typ (budget 6 uA).
* VCM = Vgs(pair replica, with body effect) + Vds(xlo): the replica runs at the gm_cell pair's
* current density with its source lifted like the pair's, and xlo, its gate on VCM, works in triode
* so the forced current fixes its Vds at tail saturation plus margin (about 0.2 V at typ).
* One current source only (the PMOS mirror): nothing here relies on output conductances, so VCM
* does not follow VDD or a mirror mismatch.
.subckt vcm_gen VCM VBN VDD VSS
* reference branch: half a tail unit (w=1u l=2u) from VBN sinks Iu/2 = 2.5 uA
xmr PD VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=1
* PMOS mirror 1:1, half a load unit each (load-unit density), L=2u for output resistance
xpd PD PD VDD VDD sg13_lv_pmos w=2u l=2u ng=1 m=1
xpo VCM PD VDD VDD sg13_lv_pmos w=2u l=2u ng=1 m=1
* pair replica: diode-connected NMOS w=0.5u l=2u at Iu/2 = M1's density (pair: w=2u at 2*Iu)
xrep VCM VCM S VSS sg13_lv_nmos w=0.5u l=2u ng=1 m=1
* triode device: gate on VCM; W/L = 0.5/6 sets Vds(S) about 0.21 V at Iu/2 (typ), tracking
* the tail's saturation voltage as mobility and overdrive move with corner and temperature
xlo S VCM VSS VSS sg13_lv_nmos w=0.5u l=6u ng=1 m=1
.ends vcm_gen
