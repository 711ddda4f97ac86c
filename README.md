# Dalgem

Dalgem is analog IP for the receive baseband of a handset: a fully differential, second-order gm-C
low-pass filter with a 5 MHz cutoff, on IHP SG13G2 (sg13_lv devices, 1.2 V, 1.08 to 1.32 V, −40 to
85 °C). A constant-gm (beta-multiplier) reference biases every transconductor at the current density of
its reference device, so each gm tracks 1/R of a poly resistor mix and the cutoff holds over temperature
with no trim. The bias core `cgm_ref` is drawn and signed off with its wiring extracted; the rest of the
filter is schematic transistors with an estimated wire capacitance on each net. A Python model, fed
from block runs at each corner, predicts the cutoff within 0.12% of the transistors.

## 1. Block diagram

The blocks and the signal path are drawn below.

```
   ┌─────────────────────── cgm_ref (constant-gm bias core, drawn) ────────────────┐
   │ M1 (1 unit) · M2 (4 units, cascoded) + R (rppd 90% + rhigh 10%) · 1:1 PMOS     │
   │ mirror, diode over M2 · start-up · distribution → VBN (tail units), VBP (loads)│
   └──────────────────────────────────┬────────────────────────────────────────────┘
                                      │ VBN, VBP
   vcm_gen ──► VCM ───────────────────┼──► cmfb1, cmfb2 and the VCM pin (the driver's CM)
                                      │
  INP ──►┌─────┐    v1     ┌─────┐   vout
  INN ──►│ gm1 ├────●─────►│ gm2 ├────●────────────────► OUTP, OUTN (to the next stage)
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

## 2. Conditions of every figure

Every bench drives INP and INN through 1 kΩ a side (`benches/driver.sp`) and loads OUTP and OUTN with the
next stage (`benches/next_stage.sp`): one gm_cell input pair biased from the filter's VBN and VBP, its
outputs held at VCM, its VCMFB on VBP, on its own supply source, plus 100 µm of Metal3 a side.

- **Hazard:** the next stage's loads must share the filter's supply. Their PMOS gates (about 0.4 pF) sit
  on VBP; on a quiet supply of their own they pin VBP, and the PSRR falls by about 15 dB ("Dalgem design
  failures", note 18).
- The common-mode window is judged at 1.08 V by knees of gds/Id: 1/V for the NMOS tails and 0.2/V for
  the PMOS loads, so a load pair costs under 2% of Gm an output (section 6).

## 3. Results

The table below gives each row's figure at each corner, as `signoff` judged it in run D of "Dalgem
design review", section 2: `signoff run signoff/dalgem.toml` on a clean clone of commit 63677ec,
2026-12-25, this machine's 8 cores, 33 s for the spec check. It is printed by `tools/results_table.py`
from that run's `spec/values.csv` (`make table`). Where a row runs at several supplies, temperatures or
mismatch samples at a corner, the worst is shown with the number of runs. Each figure is tagged **x**
(simulated with the bias core `cgm_ref` extracted from its layout, the rest schematic) or **s** (all
schematic); in run D every figure is x. Corners: typ = tt, 1.2 V, 27 °C; slow_cold = ss, 1.08 V,
−40 °C, res/cap wcs; fast_hot = ff, 1.32 V, 85 °C, res/cap bcs; slow_hot = ss, 1.08 V, 85 °C, res/cap
bcs (rows with `at` run their own supplies or temperatures there).

| row | limit | unit | typ | slow_cold | fast_hot | slow_hot |
|---|---|---|---|---|---|---|
| cutoff | 4.5 to 5.5 | MHz | 5.026 x | row not bound here | row not bound here | row not bound here |
| cutoff_spread | 4.5 to 5.5 (stretch) | MHz | 5.026 x | 3.971 x (missed) | 6.229 x (missed) | 5.877 x (missed) |
| drift | max 6 | % | 1.188 x [3 runs] | 1.569 x [3 runs] | 2.101 x [3 runs] | 1.51 x [3 runs] |
| drift_tight | max 3 (stretch) | % | 1.188 x [3 runs] | 1.569 x [3 runs] | 2.101 x [3 runs] | 1.51 x [3 runs] |
| psrr | min 35 | dB | 63.78 x [30 runs] | row not bound here | row not bound here | row not bound here |
| startup_1us | max 1 | % | 9.82e-07 x [3 runs] | 0.0001776 x [3 runs] | 1.541e-06 x [3 runs] | 1.404e-06 x [3 runs] |
| startup_100us | max 1 | % | 8.219e-07 x [3 runs] | 2.907e-06 x [3 runs] | 1.319e-06 x [3 runs] | 5.097e-07 x [3 runs] |
| hd3 | max -40 | dBc | -53.77 x [3 runs] | -45.13 x [3 runs] | -61.43 x [3 runs] | -61.68 x [3 runs] |
| noise | max 250 | uVrms | 170.9 x | 171.5 x | 167 x | 170.2 x |
| power | max 250 | uW | 122.8 x | row not bound here | row not bound here | row not bound here |
| ibias_supply | max 2 (stretch) | % | 0.8586 x | 0.9249 x | 0.8031 x | 0.9398 x |
| model_cutoff | max 3 | % | 0.1035 x | 0.096 x | 0.1149 x | 0.1122 x |
| cmfb_pm | min 45 | deg | 64.2 x [3 runs] | 66.67 x [3 runs] | 60.05 x [3 runs] | 61.28 x [3 runs] |
| vcm_window | min 0 | mV | 47.91 x | 38.62 x | 51.3 x | 27.05 x |
| vcm_window_mismatch | min 0 | mV | 34.66 x [30 runs] | row not bound here | row not bound here | row not bound here |
| vcm_window_3sigma | min 0 (3sigma) | mV | 20.3 x [2 runs] | row not bound here | row not bound here | row not bound here |
| model_drift | max 6 | % | 0.9786 x | 1.577 x | 1.728 x | 1.515 x |

- Verdict of that run: **SIGNOFF PASS** for the filter, and for the core `cgm_ref` in the same clone.
  Every binding row is met at the four corners, and every planted fault was caught: `mirror_image`
  (the reference as its mirror image) by the cutoff, 8.05 MHz at typ; `rhigh_only` (R drawn wholly in
  rhigh) by the drift, 12.47 to 14.67%, and again by the model's drift, 12.66 to 14.68%; `m2_strap`
  (one M2 drain strap missing) by the core's LVS.
- The drift row is the specification's "with the bias core extracted": worst 2.10% (fast_hot, 1.08 V),
  inside the 3% stretch bound at every corner.
- `model_cutoff`: the model's cutoff lies within 0.115% of the whole filter's at every corner and
  temperature (limit 3%, aim 1%); `model_drift` is the project's row holding the model's drift to the
  drift limit, so that the rhigh fault must move the model as it moves the transistors.
- `cutoff_spread` is the untrimmed spread of the absolute cutoff that the specification asks to be
  reported: 3.97 to 6.23 MHz over the four corners. It is a stretch row and gates nothing; the trimmed
  R that follows the specification is what closes it.
- HD3 keeps 5.1 dB to its limit at slow_cold; the architecture's −46 dBc target is missed by 0.9 dB
  ("Dalgem design failures", note 15).
- `vcm_window`, `vcm_window_mismatch`, `vcm_window_3sigma` and `model_drift` are the project's own
  rows, not the specification's.
- The nine crossings between the locked corners (run X, outside CI, on commit 5ebe8fe) met every
  binding row; their table is in "Dalgem design review", section 4.

The datasheet, `doc/datasheet.md`, gives the pins, operating conditions, these figures, the model
beside the transistors and the typical curves, drawn by `tools/plots.py` (`make plots`, generated) from
run D.

## 4. Bias core layout

The drawn core is shown below: both decoupling caps (top), the PMOS mirror row interdigitated with
dummies in its well (middle), and below it M2's four units in common centroid around M1
(D M2 M2 M1 M2 M2 D) with two source straps, the cascode bias, start-up and distribution, and the rppd
and rhigh strips beside dummy strips. `layout/cgm_ref.py` (gdstk, device cells from the kit's PCells, each
device's w, l and m read from `cells/cgm_ref.sp`) draws it into `build/layout/`; `layout/render.py`
(`make png`) drew the PNG from that GDS, so it is generated.

![cgm_ref layout](doc/cgm_ref_layout.png)

Its figures, from run D (`signoff run signoff/cgm_ref.toml` and `layout/rules.py` on the drawn core)
of "Dalgem design review", section 2, are listed in the table below.

| figure | value |
|---|---|
| area | 67.86 × 95.05 µm = 6450 µm² |
| DRC (kit deck) | no violation |
| LVS | 24 devices and 4 ports match |
| extracted wiring | 218.9 fF (capacitance only) |
| Iu of a tail unit with its drain at VBN, extracted core alone | 3.99 µA typ; 2.47 to 6.28 µA over the four corners (row 2 to 8 µA) |
| LU.b, N+ outside a well to a substrate tie | 19.110 µm at worst (limit 20 µm) |
| spacing beside wide metal, smallest margin | 0.110 µm (Metal4); Metal1 0.880 µm; Metal2, 3, 5 none in reach |
| planted fault `m2_strap` (one M2 drain strap missing) | caught by LVS |

## 5. Supply current by block (design review R9)

The table below gives run B (`signoff sim signoff/dalgem.toml budget` on commit 5ebe8fe, 2026-12-25):
each block on its own supply source, mean over 30 to 50 µs of a transient from a 1 µs ramp.

| block | budget at typ | typ | slow_cold | fast_hot | slow_hot |
|---|---|---|---|---|---|
| four gm_cell (core) | ≤ 90 µA | 64.1 µA | 36.2 µA | 103.3 µA | 100.2 µA |
| cgm_ref (reference, start-up, distribution) | ≤ 32 µA | 18.6 µA | 11.5 µA | 28.7 µA | 28.4 µA |
| cmfb1 (k = 3) | ≤ 24 µA | 12.4 µA | 7.0 µA | 20.0 µA | 19.4 µA |
| cmfb2 (k = 1) | ≤ 8 µA | 4.1 µA | 2.3 µA | 6.7 µA | 6.5 µA |
| vcm_gen | ≤ 6 µA | 3.1 µA | 1.5 µA | 5.5 µA | 5.0 µA |
| total | ≤ 160 µA | 102.3 µA | 58.6 µA | 164.1 µA | 159.5 µA |
| next stage (bench load, own source, not in the total) | — | 17.5 µA | 10.5 µA | 27.2 µA | 25.1 µA |

The constant-gm bias raises every current hot and at fast process as mobility falls (the filter's monitored tail
unit carries 2.9 µA at slow_cold and 7.1 µA at fast_hot); the power row binds typical only.

## 6. Common-mode window at 1.08 V (design review R6)

The table below gives the window bench of run S2 at each corner's process, 1.08 V, at −40 and 85 °C.
The input CM is VCM, and its floor keeps the tails at their knee (gds/Id 1/V); the output CM is the
higher node CM, and its ceiling keeps the loads at theirs (0.2/V). Each margin is the smaller of the two
temperatures: the tails bind cold, the loads hot.

| corner's process | VCM | lowest input CM | node CM | highest output CM | tail margin | load margin |
|---|---|---|---|---|---|---|
| typ (tt) | 0.549 / 0.729 V | 0.502 / 0.603 V | 0.565 / 0.729 V | 0.843 / 0.829 V | 47.9 mV | 100.2 mV |
| slow_cold (ss, wcs) | 0.568 / 0.745 V | 0.529 / 0.623 V | 0.583 / 0.744 V | 0.846 / 0.834 V | 38.6 mV | 90.5 mV |
| fast_hot (ff, bcs) | 0.528 / 0.707 V | 0.476 / 0.587 V | 0.544 / 0.708 V | 0.839 / 0.823 V | 51.3 mV | 114.5 mV |
| slow_hot (ss, bcs) | 0.582 / 0.771 V | 0.555 / 0.674 V | 0.597 / 0.768 V | 0.840 / 0.820 V | 27.0 mV | 51.4 mV |

The CM loops keep at least 20.0 dB of DC gain (slow_hot, 1.08 V), and the node CMs sit within 17 mV of
VCM at every corner; the margins take the node CMs as they are. VCM rises 189 mV from −40 to 85 °C at
slow_hot's process while the tails' floor rises 119 mV, so VCM runs away from the tails hot and towards
the loads ("Dalgem design failures", note 16).

## 7. Set-up and use

Tools the project needs, all on this machine's image: `signoff` (the sign-off command: **only SIGNOFF
PASS is signed off**; its last line is the verdict), ngspice 45 with the IHP SG13G2 kit under
`$PDK_ROOT`, Magic and netgen (called by `signoff` for extraction and LVS), KLayout with its Python
module in `$PYTHON_EXE` (the kit's PCells, DRC, the rule script and the PNG), GNU make, and Python 3.11
with numpy, pytest and gdstk (`python3 -m pip install numpy pytest gdstk`; matplotlib for `make plots`).

Run the tests (the command CI runs): the pytest cases of the measurement module, the model and the
layout rules, the layout and its two kit rules, the core's sign-off, the filter's sign-off (the model
bench and the planted faults included), and the list of open items:

    make test

`.ci/run` checks the machine's tools, installs the Python packages and runs `make test`; SIGNOFF FAIL or
ERROR fails it, SIGNOFF OPEN (everything that fails is on `signoff/pending`) passes. Measured on a clean
clone of commit d2d4a00 beside the specification's folder, with an empty HOME, 2026-12-25, on this
machine's 8 cores: `.ci/run` took 84 s wall (`make test` 82 s); 97 pytest cases passed, both lock
checks passed, `cgm_ref` and the filter each gave SIGNOFF PASS with every planted fault caught, and
the filter's results and model tables equal run D's.
Other targets: `make typ` (every bench at typical), `make bench B=ac C=slow_hot` (one bench at one
corner), `make layout`, `make rules`, `make crossings` (outside CI), `make table`, `make plots`,
`make png`, `make case1`.

## 8. Logic

The specification asks for no logic, so Dalgem has none: no SystemVerilog, no OpenROAD flow and no
planted logic fault. The trimmed R that follows the specification brings the first logic, its trim
register, with its own flow and fault.

## 9. Repository

The folders hold the following.

| path | what |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block: `cgm_ref`, `gm_cell`, `cmfb`, `vcm_gen`, and the top `dalgem.sp` (`dalgem_core` with the wire loads; `dalgem_open`, the whole filter with each block's supply and both VCMFB nets brought out for the cmfb and budget benches; `dalgem`, which closes them) |
| `benches/` | plain ngspice decks, one a figure family; `fixture.sp`, the source, filter, next-stage load and bias monitor that they share; `post.py`, which turns what they write into figures; `model.py`, the model bench, with its decks `model_filter.sp` and `model_blocks.sp` |
| `layout/` | `cgm_ref.py` (the drawn core), `pcell.py` (the kit's PCells through KLayout), `rules.py` (LU.b and wide-metal spacing measured), `render.py` (the PNG) |
| `dalgem/` | `measure.py`, the measurement module (−3 dB search, phase checks, FFT harmonics, noise integration, phase margin); `model.py`, the filter's model (lossy biquad, cutoff, drift, noise, HD3) |
| `tests/` | pytest cases with known answers; `tests/cases/` the project's own test inputs; `tests/faults/` the planted faults, as patches applied to a copy |
| `signoff/` | the two sign-off configurations, the locked limits' copy and `pending`, the open items |
| `tools/` | generators of the results tables, the plots and the crossings' table; `crossings.toml`, the crossing corners |
| `doc/` | the datasheet, "Dalgem design review" (findings, runs, crossings), "Dalgem design failures", and the plots |

## 10. Open items

`signoff/pending` is empty: every binding row is met at the four corners, the model bench is built and
every planted fault is caught (run D). CI prints the list all the same. Reported and not met: the
stretch row `cutoff_spread` (the untrimmed spread) and the architecture's HD3 target of −46 dBc at
slow_cold (a target, not a limit).
