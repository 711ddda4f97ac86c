# Design review: findings and the runs that cover them

The findings R1 to R12 are those of the design review of the first plan (Dalgem design review,
2026-12-25). Each row names the test or run in this project that covers it and its status now: met,
open, or not yet built. "Run A" is `signoff run signoff/dalgem.toml` on commit 674a74c, 2026-12-25 (the
README's table); "run B" is `signoff sim signoff/dalgem.toml budget` on the same commit.

| finding | what covers it here | status |
|---|---|---|
| R1 sign of the damping transconductor | `gm_cell` states its polarity (OUTP is the drain of the INN device); gm3 and gm4 have crossed inputs in `cells/dalgem.sp`. The ac and drift benches print fc only through `post.py`'s `cutoff()`, which calls `dalgem.measure.lowpass_check`: positive low-frequency gain and phase at fc within −90 ± 30°. The pytest case `test_lowpass_check_rejects_rhp_pair` (right-half-plane pair, same \|H\|) shows the check refuses it. The hd3 bench refuses a fundamental outside 90 to 110 mVpp. | met: run A, phase at fc −90.9 to −92.4° at the three corners (ac), −0.41 to −0.45 dB DC gain |
| R2 start-up judged against itself; dead operating points | Every bench that starts from an operating point (ac, drift at each temperature, psrr, hd3, noise, cmfb, window) and every transient bench (power, ibias, budget) passes `post.py`'s `check_live`: the monitored tail-unit current above half of Iu and the start-up device's Vgs below 50 mV, or no figure. The startup bench compares ramp end + 5 µs with a kicked run settled for 200 µs in the same deck. | met for the benches: run A. The planted mirror-image fault that must fail a row is not built yet (`fault_mirror_image` in `signoff/pending`) |
| R3 one cmfb cell for two unlike loops | `cmfb` takes `k` (3 on v1, 1 on vout); sense resistors bypassed by 75 fF; the cmfb bench prints for each loop its DC sign, DC gain, phase margin, crossover and loop gain at 1 MHz, and `pm_deg` only when both loops are negative feedback. | met: run A, worse loop 70.2° (limit 45°, target 60°) over every corner and supply; loop 1 crosses at 2.2 to 3.4 MHz, loop 2 at 0.7 to 1.3 MHz |
| R4 the model's ω0 is not the −3 dB point | C1/C2 = 0.6 sized with the node losses counted (`cells/dalgem.sp`); fc is measured at −3 dB, never from ω0. The model that solves the lossy biquad is not built. | open: `model_cutoff` in `signoff/pending` (the model belongs to a later issue) |
| R5 the planted drift fault must fail drift | The fault (R drawn wholly in rhigh) comes with the model it must move. | not yet built: `fault_rhigh_only` in `signoff/pending` |
| R6 the input CM window closes hot | Tail and load units at low density (w=8u and w=16u at Iu); `vcm_gen` as a pair replica on a triode stack; the window bench at every process, 1.08 V, −40 and 85 °C, with the project's rows `vcm_window` (every process) and `vcm_window_mismatch` (30 samples); drift, hd3 and cmfb run at 1.08 V at every corner. | met: run A, smallest margin 37.5 mV (slow_cold's process at 1.08 V), 18.6 mV in the worst mismatch sample |
| R7 HD3 is worst at slow_cold | hd3 bench at every corner and supply. | met: run A, worst −50.0 dBc at slow_cold, 1.08 V: 10 dB margin to −40 dBc (target −46) |
| R8 differential PSRR set by load mismatch | VBP decoupled to VDD in `cgm_ref`; the psrr bench takes both AC runs in one deck run and prints the differential offset; 30 fixed-seed samples. VCMFB carries no decoupling capacitor (none to VSS either). | met: run A, worst sample 65.2 dB (limit 35); offsets from −7.9 to +12.0 mV, so the samples differ |
| R9 the power budget | power bench (transient, never `op`); budget bench for the per-block currents in the README. | met: run A, 159.3 µW at typ (limit 250); run B, 132.7 µA in all |
| R10 flicker noise from 10 kHz | shared L = 2 µm for M1, M2 and the pairs; the noise bench integrates `.noise` from 10 kHz with the kit's flicker and resistor noise, and checks first that a bare rppd strip makes 4kTR noise (`rnoise_ratio`). | met: run A, 188.7 µVrms worst at 85 °C (limit 250, target 180: the target is missed by 5%) |
| R11 supply sensitivity of the reference | M2 cascoded; ibias bench at 27 °C sweeps 1.08 to 1.32 V in a slow transient. | met: run A, 0.96% worst (stretch bound 2%) |
| R12 the drift sweep must reach the kit models | The drift deck carries a bare rhigh strip; `post.py` refuses the sweep unless its mean coefficient from −40 to 85 °C is within 100 ppm/K of the kit's model (−1993 ppm/K from tc1 = −2300 ppm/K and tc2 = 2.1 ppm/K²). | met: run A, −1993 ppm/K at every drift run |

The review also noted, with no change, that the stretch row `cutoff_spread` misses at the corners: run A
gives 3.89 MHz at slow_cold and 6.51 MHz at fast_hot, reported as the specification asks.
