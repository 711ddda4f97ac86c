# Design failures

One note a failure met while designing the first cut: what failed, its cause, and the fix. Figures come
from block decks run while designing (2026-12-25) unless a sign-off run is named.

## cgm_ref

1. **Reference current followed the supply (7.5% over 1.08 to 1.32 V).** Cause: M2's drain follows VDD
   through the PMOS diode, and at L = 2 µm its output resistance is low; a longer PMOS L did not help.
   Fix: a cascode on M2. Now 0.96% worst (run A of `docs/review.md`, ibias).
2. **The first cascode bias put M2 in triode when cold (drift 11%).** Cause: a weak NMOS diode (L = 8 µm)
   as the cascode gate rose from 0.45 to 0.65 V over temperature. Fix: the cascode gate is a replica of
   the cascode device stacked on a tail-density diode, which holds M2's drain near 0.34 V everywhere.
3. **A second cascode bias failed over corners.** Cause: an M1-unit diode over an rppd resistor gives a
   voltage of Iu·R, which moves about 4x across corners and temperature; M2 fell into triode cold or the
   cascode lost its headroom hot. Fix: the replica stack of item 2.
4. **The tails copied Iu 5 to 14% low, and fast_hot Gm fell 5.8%.** Cause: the VBN diode ran at 0.42 V
   drain-source while the tails ran at 0.17 to 0.26 V, and L = 2 µm devices carry their DIBL into the
   copy. Fix: a small cascode holds the VBN diode's drain at a tail-like voltage. Still open: after the
   units were widened (item 6) the diode sits at 0.11 to 0.27 V and the tails at 0.15 to 0.28 V (1.08 V,
   every corner, −40 to 85 °C), and the two move in opposite directions with temperature; the drift
   bench's rhigh share (item 9) absorbs the difference for now.
5. **Gm(T) bows down at both ends, so the rppd:rhigh split only tilts it.** Cause: the core's own bow and
   tails near the edge of saturation when hot. Partly fixed: the first cut kept the bow at 2.1 to 2.5% on
   a bare pair fixture; see item 9 for the split the filter needed.

## gm_cell, cmfb, vcm_gen

6. **The common-mode window closed at 1.08 V and 85 °C (fc fell to 4.4 MHz at tt, 3.7 MHz at ss, with
   the stand-in bias at 7 µA; drift 6.3% at typ, 1.08 V with the real bias).** Cause: Vgs(pair) +
   Vdsat(tail) + Vsdsat(load) + 25 mV exceeded 1.08 V hot, since the constant-gm current reaches 7.7 µA
   at ff, 85 °C, and the first tail and load units (w=2u and w=4u at Iu) were dense. Fix: the unit
   densities halved twice: tail unit w=8u l=2u and load unit w=16u l=2u at Iu, in every block.
7. **Node losses come from the pairs, not the loads (G1 about 12% of Gm).** Cause: at L = 2 µm, fixed by
   M1's density, a pair's output conductance is about 2 µS against 0.3 µS a load. Fix: C1/C2 = 0.6
   instead of 0.5, so Q is about 0.707 with the losses counted.
8. **vcm_gen with its triode device gated by VCM put VCM too low cold and too high hot.** Cause: the
   triode drop is Iu·Ron, and both the current (x2 from −40 to 85 °C) and Ron (mobility) rise hot, so the
   stack went from 0.14 V cold to 0.29 V hot while the tails' saturation voltage moves far less. Fix: the
   triode device is gated by a diode at a fixed current ratio (its drop follows the diode's overdrive,
   which tracks the tails'), plus a rhigh margin resistor whose negative coefficient slows its rise hot.
   The window bench's smallest margin is now 37.5 mV (run A).
9. **Drift reached 5.7% at slow_cold with rhigh 30% of R.** Cause: the filter's cutoff rises with
   temperature more than the bare pair's Gm (the node losses and capacitances add a positive slope), so
   the split set on the pair fixture over-corrected. Fix: rhigh 12% of R, set by the drift bench over all
   nine corner and supply runs: 2.41% worst (run A), inside the 3% stretch bound.
10. **VCM spread about 20 mV (one sigma) in the mismatch run.** Cause: small devices at Iu/4 and Iu/2 in
   vcm_gen (mirror, diode, replica each add 3 to 4 mV) and the bias current's own spread through the
   margin resistor. Partly fixed: the reference device of vcm_gen is two tail-unit quarters in series;
   the worst of 30 samples keeps 18.6 mV of window (run A). Larger devices are the next step.
11. **The cmfb2 node's CM sits up to 30 mV above VCM under mismatch, and the CM loops lose 25 to 50 mV to
   VCM at 85 °C.** Cause: the k = 1 pair is small and both loops have only 15 to 40 dB of DC gain. Not
   fixed yet; the window margins above take the node CMs as they are.

## Benches

12. **The first window criterion called cold tails unsaturated.** Cause: "current 2% under the line
   fitted from 0.4 to 0.5 V" reads the drain-induced rise of an L = 2 µm NMOS in weak inversion as lost
   saturation (its current still rises 25% from 0.1 to 0.5 V). Fix: the knee where gds/Id falls below
   1/V, which gives about 5 kT/q cold and about the overdrive hot, for the NMOS and PMOS units alike.
