# Dalgem

Dalgem is analog IP for the receive baseband of a handset: a fully differential, second-order gm-C
low-pass filter with a 5 MHz cutoff, on IHP SG13G2 (sg13_lv devices, 1.2 V, 1.08 to 1.32 V, −40 to
85 °C). A constant-gm (beta-multiplier) reference biases every transconductor at the current density of
its reference device, so each gm tracks 1/R of a poly resistor mix and the cutoff holds over temperature
with no trim. This first cut is schematic transistors throughout; nothing is drawn yet.

## Block diagram

```
   ┌─────────────────────── cgm_ref (constant-gm bias core) ───────────────────────┐
   │ M1 (1 unit) · M2 (4 units, cascoded) + R (rppd 88% + rhigh 12%) · 1:1 PMOS     │
   │ mirror, diode over M2 · start-up · distribution → VBN (tail units), VBP (loads)│
   └──────────────────────────────────┬────────────────────────────────────────────┘
                                      │ VBN, VBP
   vcm_gen ──► VCM ───────────────────┼──► cmfb1, cmfb2 and the VCM pin (the driver's CM)
                                      │
  INP ──►┌─────┐    v1     ┌─────┐   vout
  INN ──►│ gm1 ├────●─────►│ gm2 ├────●────────────────► OUTP, OUTN
         └─────┘    │      └─────┘    │
                    ├─ C1 per side    ├─ C2 per side (cap_cmim to VSS)
         ┌─────┐    │                 │
         │ gm4 ├────┤ v1 → v1, inputs crossed (a positive resistor 1/gm4)
         └─────┘    │                 │
         ┌─────┐    │                 │
         │ gm3 ├────┘◄────────────────┘ vout → v1, inputs crossed
         └─────┘
   cmfb1 (k = 3) senses v1 and drives VCMFB1 (CM loads of gm1, gm3, gm4);
   cmfb2 (k = 1) senses vout and drives VCMFB2 (CM loads of gm2).
```

`gm_cell` is non-inverting (OUTP is the drain of the INN device), so
`H(s) = gm1·gm2 / (s²·C1·C2 + s·C2·(gm4 + G1) + gm2·gm3 + …)` with DC gain gm1/gm3 = 1. C1/C2 is 0.6
rather than the lossless 0.5 because the node losses (mostly the pairs' output conductance) are counted.

## Results

Each row's figure at each corner, as `signoff` judged it. Run: `signoff run signoff/dalgem.toml` on
commit 674a74c (cells, benches and configuration as at 0d94ac7), 2026-12-25, on this machine (8 cores,
24.7 s); the table is printed by `tools/results_table.py` from that run's `spec/values.csv` (`make table`).
Where a row runs at several supplies, temperatures or mismatch samples at a corner, the worst is shown
with the number of runs. Corners: typ = tt, 1.2 V, 27 °C; slow_cold = ss, 1.08 V, −40 °C, res/cap wcs;
fast_hot = ff, 1.32 V, 85 °C, res/cap bcs (rows with `at` run their own supplies or temperature there).

| row | limit | unit | typ | slow_cold | fast_hot |
|---|---|---|---|---|---|
| cutoff | 4.5 to 5.5 | MHz | 5.016 | row not bound here | row not bound here |
| cutoff_spread | 4.5 to 5.5 (stretch) | MHz | 5.016 | 3.89 (missed) | 6.509 (missed) |
| drift | max 6 | % | 2.146 [3 runs] | 2.413 [3 runs] | 1.786 [3 runs] |
| drift_tight | max 3 (stretch) | % | 2.146 [3 runs] | 2.413 [3 runs] | 1.786 [3 runs] |
| psrr | min 35 | dB | 65.16 [30 runs] | row not bound here | row not bound here |
| startup_1us | max 1 | % | 8.35e-07 [3 runs] | 2.067e-06 [3 runs] | 1.45e-06 [3 runs] |
| startup_100us | max 1 | % | 5.971e-07 [3 runs] | 2.417e-06 [3 runs] | 1.189e-06 [3 runs] |
| hd3 | max -40 | dBc | -59.36 [3 runs] | -50.01 [3 runs] | -66.09 [3 runs] |
| noise | max 250 | uVrms | 188.7 | 187.1 | 183.9 |
| power | max 250 | uW | 159.3 | row not bound here | row not bound here |
| ibias_supply | max 2 (stretch) | % | 0.8949 | 0.9567 | 0.863 |
| model_cutoff | max 3 | % | not measured | not measured | not measured |
| cmfb_pm | min 45 | deg | 70.22 [3 runs] | 70.43 [3 runs] | 72.44 [3 runs] |
| vcm_window | min 0 | mV | 44.22 | 37.51 | 45.02 |
| vcm_window_mismatch | min 0 | mV | 18.61 [30 runs] | row not bound here | row not bound here |

- Verdict of that run: **SIGNOFF OPEN** (not signed off). Every binding row is met except
  `model_cutoff`, whose bench and model are not built yet; it stands in `signoff/pending`.
- `cutoff_spread` is the untrimmed spread of the absolute cutoff that the specification asks to be
  reported: 3.89 to 6.51 MHz over the three corners. It is a stretch row and gates nothing; the trimmed R
  that follows the specification is what closes it.
- `vcm_window` and `vcm_window_mismatch` are the project's own rows (the common-mode window of the
  architecture's "Headroom (R6)" and the second review's case 1), not the specification's.
- The startup error is that small because the loop settles within about 2 µs of the supply reaching its
  final value; the 100 µs ramp at slow_cold reads about 20 pA until the supply passes 0.8 V, then tracks
  it (same run, `spec/startup/slow_cold_vdd_1.08/ramp100us.txt`).

![Differential response at the three corners](docs/response.png)
![Cutoff against temperature at 1.2 V](docs/drift.png)

The two plots are drawn by `tools/plots.py` (`make plots`) from the same run's ac and drift data.

### Supply current by block (design review R9)

`signoff sim signoff/dalgem.toml budget` on commit 674a74c, 2026-12-25 (each block on its own supply
source, mean over 30 to 50 µs of a transient from a 1 µs ramp):

| block | budget at typ | typ | slow_cold | fast_hot |
|---|---|---|---|---|
| four gm_cell (core) | ≤ 90 µA | 83.4 µA | 44.8 µA | 152.2 µA |
| cgm_ref (reference, start-up, distribution) | ≤ 32 µA | 23.3 µA | 14.0 µA | 36.1 µA |
| cmfb1 (k = 3) | ≤ 24 µA | 16.2 µA | 8.6 µA | 29.8 µA |
| cmfb2 (k = 1) | ≤ 8 µA | 5.4 µA | 2.9 µA | 9.9 µA |
| vcm_gen | ≤ 6 µA | 4.5 µA | 2.1 µA | 8.8 µA |
| total | ≤ 160 µA | 132.7 µA | 72.4 µA | 236.7 µA |

The constant-gm bias raises every current hot and at fast process as mobility falls (Iu is 3.1 µA at
ss, −40 °C and 7.7 µA at ff, 85 °C); the power row binds typical only.

### Common-mode window at 1.08 V (design review R6; window bench, same run as the results table)

| corner's process | VCM at −40 / 85 °C | lowest input CM (tails saturated) at 85 °C | highest output CM (loads saturated) at 85 °C |
|---|---|---|---|
| tt | 0.611 / 0.845 V | 0.751 V | 0.894 V |
| ss | 0.632 / 0.851 V | 0.754 V | 0.899 V |
| ff | 0.589 / 0.851 V | 0.775 V | 0.889 V |

Saturation is judged at the knee where a unit's gds/Id falls below 1/V (replica units on VBN and VBP in
the deck). At 85 °C the CM loops hold the node CMs 25 to 50 mV below VCM; the margins above use the node
CMs as they are.

## Set-up

Tools the project needs, all on this machine's image: `signoff` (the sign-off command: **only
SIGNOFF PASS is signed off**; its last line is the verdict), ngspice 45 with the IHP SG13G2 kit under
`$PDK_ROOT`, GNU make, and Python 3.11 with numpy and pytest (`python3 -m pip install numpy pytest`).

Run the filter at typical and print its table of figures:

    make typ

Run the tests (the command CI runs): the measurement module's pytest cases, the whole sign-off, and the
list of open items:

    make test

`.ci/run` installs the Python packages and runs `make test`; SIGNOFF FAIL or ERROR fails it, SIGNOFF
OPEN (everything that fails is on `signoff/pending`) passes. Measured: `.ci/run` took 38.0 s wall
(`make test` 37 s) on a clean clone of commit 8eb2d30 with an empty HOME, 2026-12-25, on this
machine's 8 cores. Other targets: `make bench B=ac C=slow_cold` (one bench at one corner), `make table`,
`make plots`, `make case1`.

## Repository

| path | what |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block: `cgm_ref`, `gm_cell`, `cmfb`, `vcm_gen`, and the top `dalgem.sp` (`dalgem_core` and `dalgem`) |
| `benches/` | plain ngspice decks, one a figure family, and `post.py`, which turns what they write into figures |
| `dalgem/measure.py` | the measurement module (−3 dB search, phase checks, FFT harmonics, noise integration, phase margin) |
| `tests/` | pytest cases with known answers; `tests/cases/` holds the project's own test inputs |
| `signoff/` | the sign-off configuration, the locked limits' copy and `pending`, the open items |
| `tools/` | generators of the README's table and the datasheet's plots |
| `docs/` | `review.md` (the design review's findings and the runs that cover them), `failures.md` (design failures, cause and fix), plots |
| `doc/design_review.rst` | cases of the second review of the plan that held, and what was done |

## Open items

`signoff/pending` lists what is not met or not built yet, and CI prints it: the model bench and the
Python model (`model_cutoff`), the bias-core layout, and the three planted faults.
