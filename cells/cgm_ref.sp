* cgm_ref: constant-gm (beta-multiplier) bias core of Dalgem, with start-up and distribution.
*
* What it is: M1 (one unit, diode) and M2 (four units, R in its source) close a loop through a
* 1:1 PMOS mirror whose diode M4 sits over M2 and R, while the non-diode M3 feeds the diode M1
* (the stable form; the mirror image has loop gain above one, "The case of the constant-gm
* circuit", section "Two possible configurations?"). The loop settles where gm(M1) is about 1/R,
* so every NMOS at M1's current density gets a gm that tracks 1/R. R is rppd in series with rhigh,
* proportioned (rhigh 12% of R) so that the filter's cutoff stays flat over -40..85 C (drift bench).
* M2 is cascoded (Mc) so that its drain no longer follows VDD (supply rejection, review R11).
*
* Operating point (tt, 1.2 V, 27 C): Iu = 5.0 uA a branch; V(n1) = 0.48 V; V(pg) = 0.69 V;
* V(s2) = Iu*R = 0.115 V, R = 20.2 kohm rppd + 2.75 kohm rhigh = 22.9 kohm; V(d2) = 0.34 V;
* VBN = 0.28 V (tail unit w=8u l=2u at Iu); VBP = 0.74 V = VDD - 0.46 V (load unit w=16u l=2u at Iu).
* Supply current 23.2 uA: core 10.1 uA, cascode bias 2.5 uA, start-up pull-up 0.4 uA,
* distribution 10.2 uA (VBN and VBP diodes, 5 uA each). Iu over temperature (-40 / 27 / 85 C, 1.2 V):
* tt 3.6 / 5.0 / 6.6 uA, ss with res wcs 3.1 / 4.3 / 5.6 uA, ff with res bcs 4.4 / 6.1 / 7.7 uA (run: a copy
* of this cell with an ammeter in M3's drain, 2026-12-25); the constant-gm current rises as mobility falls.
*
* Inner nodes (benches probe them as v(x...xbias.NAME)):
*   n1   M1 gate and drain (diode node); a bench kicks the loop by injecting current here
*   pg   PMOS mirror gate (diode M4 over M2)
*   sug  gate of the start-up injection device Msu
*   sus  source of Msu (tied to n1 through a 1 kohm rppd, so it is its own net)
*   Start-up is OFF when V(sug) - V(sus) < VSU_OFF = 0.05 V (Msu then carries <= 0.1% of Iu at every
*   corner, ff 85 C being the tightest); in the live state V(sug) - V(sus) is -0.41 to -0.54 V.
*
* Units: NMOS unit w=1u l=2u (M1's); PMOS mirror unit w=8u l=4u; tail unit (VBN) w=8u l=2u at Iu;
* load unit (VBP) w=16u l=2u at Iu: low densities, so the tails and loads saturate at 1.08 V and 85 C.
.subckt cgm_ref VDD VSS VBN VBP

* --- beta multiplier -------------------------------------------------------------------------
xm1  n1 n1 VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=1   ; reference unit at Iu: gm/ID ~7.7; L=2u = pair L (equal density)
xm2  d2 n1 s2  VSS sg13_lv_nmos w=1u l=2u ng=1 m=4   ; four M1 units (K=4, set by the drift runs), common centroid around M1
xmc  pg vcas d2 VSS sg13_lv_nmos w=2u l=1u ng=1 m=2  ; M2 cascode, low density (weak inversion, Vdsat ~0.1 V): holds d2 at ~0.34 V at every corner
xrp  s2 rm VSS rppd  w=0.5u l=39.41u b=0 m=1        ; 20.2 kohm, +170 ppm/K: main part of R; R sets Iu = 5 uA
xrh  rm VSS VSS rhigh w=1u l=1.75u b=0 m=1           ; 2.75 kohm, -2300 ppm/K: 12% of R, R's negative TC; set by the drift bench over corners
xm4  pg pg VDD VDD sg13_lv_pmos w=8u l=4u ng=1 m=2   ; mirror diode over M2 (stable form); wide for low Vsg (headroom at 1.08 V), L=4u for ro
xm3  n1 pg VDD VDD sg13_lv_pmos w=8u l=4u ng=1 m=2   ; mirror output feeding the diode M1, 1:1 with M4

* --- cascode bias: vcas = Vgs(Mcr) + Vgs(Mcb) at Iu/2, so Mc's source sits one low-density Vgs above VSS
xm7  vcas pg VDD VDD sg13_lv_pmos w=8u l=4u ng=1 m=1 ; half-size copy: Iu/2
xmcr vcas vcas cb VSS sg13_lv_nmos w=2u l=1u ng=1 m=1 ; replica of one Mc unit at the same density as Mc (Iu/2 in 2u vs Iu in 4u)
xmcb cb cb VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=1   ; d2 ~ V(cb): leaves Vds(M2) >= 0.16 V and Vds(Mc) >= 0.17 V at 1.08 V, every corner

* --- start-up: Msu pulls pg down and pushes current into n1 while n1 is low; Mdn kills it once M1 conducts
xmpu sug VSS VDD VDD sg13_lv_pmos w=0.15u l=15u ng=1 m=1 ; weak always-on pull-up, 0.2..0.7 uA
xmdn sug n1 VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1     ; live n1 (>= 0.41 V) sinks far more than the pull-up: sug ~ 10 mV
xmsu pg sug sus VSS sg13_lv_nmos w=1u l=1u ng=1 m=1     ; injection device: on while dead (sug ~ VDD, n1 = 0), Vgs ~ -0.45 V when live
xrsu sus n1 VSS rppd w=0.5u l=2u b=0 m=1               ; ~1 kohm link so that sus is a net of its own (carries no current when live)

* --- distribution -----------------------------------------------------------------------------
xm5  VBN pg VDD VDD sg13_lv_pmos w=8u l=4u ng=1 m=2   ; Iu copy for VBN
xmbc VBN vcas xb VSS sg13_lv_nmos w=1.5u l=2u ng=1 m=1 ; holds the VBN diode at Vds 0.11..0.27 V (tails 0.15..0.28 V; 1.08 V, every corner), so the tails copy Iu
xmbn xb VBN VSS VSS sg13_lv_nmos w=8u l=2u ng=1 m=1   ; tail unit: VBN is its gate voltage at Iu
xm6  VBP n1 VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=1   ; M1 copy: Iu for VBP
xmbp VBP VBP VDD VDD sg13_lv_pmos w=16u l=2u ng=1 m=1  ; load unit: VBP is its gate voltage at Iu
xcbp VBP VDD cap_cmim w=18u l=18u                     ; 0.49 pF decoupling, referred to VDD (review R8)
xcbn VBN VSS cap_cmim w=18u l=18u                     ; 0.49 pF decoupling, referred to VSS like the tails

* --- dummies (shorted off) -------------------------------------------------------------------
xdn1 VSS VSS VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=1 ; NMOS row end dummy: D M2 M2 M1 M2 M2 D
xdn2 VSS VSS VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=1 ; NMOS row end dummy (other end)
xdp1 VDD VDD VDD VDD sg13_lv_pmos w=8u l=4u ng=1 m=1 ; PMOS mirror row end dummy: D M4 M3 M5 M7 M5 M3 M4 D
xdp2 VDD VDD VDD VDD sg13_lv_pmos w=8u l=4u ng=1 m=1 ; PMOS mirror row end dummy (other end)
.ends cgm_ref
