# Dalgem

Dalgem is analog IP for the receive baseband of a handset: a fully differential, second-order gm-C
low-pass filter with a 5 MHz cutoff, on IHP SG13G2 (sg13_lv devices, 1.2 V, 1.08 to 1.32 V, −40 to
85 °C). A constant-gm (beta-multiplier) reference biases every transconductor at the current density of
its reference device, so each gm tracks 1/R of a poly resistor mix and the cutoff holds over temperature.
R carries a 6-bit trim: the reset code 100000 holds the untrimmed nominal, and a production trim at
27 °C and 1.2 V puts the cutoff within 0.39% of its target at every corner. The trim word is loaded
through a serial register, `dalgem_trim`, the filter's first logic: SystemVerilog taken through the
kit's stock OpenROAD flow and simulated in every whole-circuit deck as the kit's stdcell transistors.
Every analog block is drawn and signed off on its own with its wiring extracted: the bias core
`cgm_ref` (trim segments and switches included), the transconductor `gm_cell`, the `biquad` (four
gm_cell and the unit-capacitor arrays of C1 and C2), the common-mode loop's `cm_sense` and `cm_amp`, and
the common-mode reference `vcm_gen`; every row of the filter simulates them extracted, with estimated
wire capacitance only on the runs between blocks. A Python model, fed from block runs at each corner
and the extracted biquad's node capacitance, predicts the cutoff within 0.72% of the transistors.

## 1. Block diagram

The blocks and the signal path are drawn below.

```
   ┌─────────────────────── cgm_ref (constant-gm bias core, drawn) ────────────────┐
   │ M1 (1 unit) · M2 (4 units, cascoded) + R (rppd + rhigh 15%, 6-bit trim) · 1:1 │
   │ PMOS mirror over M2 · start-up · distribution → VBN (tails), VBP (loads)      │
   └──────────────────────────────────┬─────────────────────────┬──────────────────┘
                                      │                         └◄── TRIM0..5 ◄── dalgem_trim (register)
                                      │ VBN, VBP                           SCLK SDI SLE RSTN ──►┘ └──► SDO
   vcm_gen ──► VCM ───────────────────┼──► the four cm_amp and the VCM pin (the driver's CM)
                                      │
  INP ──►┌─────┐    v1     ┌─────┐   vout
  INN ──►│ gm1 ├────●─────►│ gm2 ├────●────────────────► OUTP, OUTN (to the next stage)
         └─────┘    │      └─────┘    │
                    ├─ C1 per side    ├─ C2 per side (0.286 pF cap_cmim units to VSS)
         ┌─────┐    │                 │
         │ gm4 ├────┤ v1 → v1, inputs crossed (a positive resistor 1/gm4)
         └─────┘    │                 │
         ┌─────┐    │                 │
         │ gm3 ├────┘◄────────────────┘ vout → v1, inputs crossed
         └─────┘
   cmfb1 (one cm_sense, three cm_amp) senses v1 and drives VCMFB1 (CM loads of gm1, gm3, gm4);
   cmfb2 (one cm_sense, one cm_amp) senses vout and drives VCMFB2 (CM loads of gm2).
   biquad: the four gm_cell, C1 (6 units a side) and C2 (10 units a side), drawn as one block.
```

`gm_cell` is non-inverting (OUTP is the drain of the INN device), so
`H(s) = gm1·gm2 / (s²·C1·C2 + s·C2·(gm4 + G1) + gm2·gm3 + …)` with DC gain gm1/gm3 = 1. C1/C2 is 0.6
rather than the lossless 0.5 because the node losses (mostly the pairs' output conductance) are counted.

## 2. Conditions of every figure

Every bench drives INP and INN through 1 kΩ a side (`benches/driver.sp`) and loads OUTP and OUTN with the
next stage (`benches/next_stage.sp`): one gm_cell input pair biased from the filter's VBN and VBP, its
outputs held at VCM, its VCMFB on VBP, on its own supply source, plus 100 µm of Metal3 a side.

- **Hazard:** the next stage's loads must share the filter's supply. Their PMOS gates (about 0.4 pF) sit
  on VBP; on a quiet supply of their own they pin VBP, and the PSRR falls ("Dalgem design failures",
  note 18).
- The common-mode window is judged at 1.08 V by knees of gds/Id: 1/V for the NMOS tails and 0.2/V for
  the PMOS loads, so a load pair costs under 2% of Gm an output (section 6).

## 3. Results

The table below gives each row's figure at each corner, as `signoff` judged it in run L of "Dalgem
design review", section 2: `.ci/run` on a clean clone of commit 82e1455 beside the specification's
folder with an empty HOME, 2026-12-25, this machine's 8 cores (`make layout`, pytest, `make rules`,
`make logic`, then `signoff run` on the six blocks' configurations and the filter's; 45 min 28 s in
all, the filter's spec check 1890 s and its faults 705 s). It
is printed by `tools/results_table.py` from that run's `spec/values.csv` (`make table`). Where a row
runs at several supplies, temperatures or mismatch samples at a corner, the worst is shown with the
number of runs. Each figure is tagged **x** (simulated with every analog block extracted from its
drawing, the register from its routed netlist), **p** (some blocks extracted), **s** (all schematic)
or **l** (logic: a bench that simulates no circuit, judged once). Corners: typ = tt, 1.2 V, 27 °C;
slow_cold = ss, 1.08 V, −40 °C, res/cap wcs; fast_hot = ff, 1.32 V, 85 °C, res/cap bcs; slow_hot = ss,
1.08 V, 85 °C, res/cap bcs (rows with `at` run their own supplies or temperatures there; the trim rows
run at each corner's process and resistor and capacitor corner, trimmed at 27 °C and 1.2 V).

| row | limit | unit | typ | slow_cold | fast_hot | slow_hot |
|---|---|---|---|---|---|---|
| cutoff | 4.5 to 5.5 | MHz | 4.97 x | row not bound here | row not bound here | row not bound here |
| cutoff_spread | 4.5 to 5.5 (stretch) | MHz | 4.97 x | 3.911 x (missed) | 6.192 x (missed) | 5.856 x (missed) |
| drift | max 6 | % | 1.585 x [3 runs] | 2.426 x [3 runs] | 1.279 x [3 runs] | 1.54 x [3 runs] |
| drift_tight | max 3 (stretch) | % | 1.585 x [3 runs] | 2.426 x [3 runs] | 1.279 x [3 runs] | 1.54 x [3 runs] |
| psrr | min 35 | dB | 53.78 x [30 runs] | row not bound here | row not bound here | row not bound here |
| startup_1us | max 1 | % | 0.4543 x [3 runs] | 0.3194 x [3 runs] | 0.4681 x [3 runs] | 0.4469 x [3 runs] |
| startup_100us | max 1 | % | 5.788e-07 x [3 runs] | 8.472e-05 x [3 runs] | 4.723e-08 x [3 runs] | 7.122e-07 x [3 runs] |
| hd3 | max -40 | dBc | -53.72 x [3 runs] | -45.08 x [3 runs] | -61.6 x [3 runs] | -61.83 x [3 runs] |
| noise | max 250 | uVrms | 171.9 x | 172.8 x | 167.6 x | 170.3 x |
| power | max 250 | uW | 120.6 x | row not bound here | row not bound here | row not bound here |
| ibias_supply | max 2 (stretch) | % | 0.87 x | 0.9417 x | 0.7973 x | 0.968 x |
| model_cutoff | max 3 | % | 0.6644 x | 0.6194 x | 0.7196 x | 0.7117 x |
| cmfb_pm | min 45 | deg | 63.99 x [3 runs] | 66.32 x [3 runs] | 59.37 x [3 runs] | 60.92 x [3 runs] |
| trim_logic_failures | max 0 | count | 0 l | row not bound here | row not bound here | row not bound here |
| trim_reset_unknown | max 0 | count | 0 l | row not bound here | row not bound here | row not bound here |
| trim_route_violations | max 0 | count | 0 l | row not bound here | row not bound here | row not bound here |
| trim_slack_slow | min 0 | ns | 0.368 l | row not bound here | row not bound here | row not bound here |
| trim_slack_fast | min 0 | ns | 0.125 l | row not bound here | row not bound here | row not bound here |
| vcm_window | min 0 | mV | 53.31 x | 49.26 x | 56.45 x | 38.48 x |
| vcm_window_mismatch | min 0 | mV | 48.81 x [30 runs] | row not bound here | row not bound here | row not bound here |
| vcm_window_3sigma | min 0 (3sigma) | mV | 47.9 x [2 runs] | row not bound here | row not bound here | row not bound here |
| trim_err | max 1.5 | % | 0.3275 x | 0.3276 x | 0.2852 x | 0.388 x |
| trim_err_mismatch | max 1.5 | % | 0.5256 x [30 runs] | row not bound here | row not bound here | row not bound here |
| trim_band | max 4 | % | 2.17 x | 3.026 x | 1.964 x | 2.25 x |
| trim_band_mismatch | max 4 (stretch) | % | 4.919 x (missed) [30 runs] | row not bound here | row not bound here | row not bound here |
| trim_step | max 2.5 | % | 1.94 x | 1.897 x | 2.002 x | 1.99 x |
| trim_step_mismatch | max 2.5 | % | 2.133 x [30 runs] | row not bound here | row not bound here | row not bound here |
| trim_monotonic | max 0 | count | 0 x | 0 x | 0 x | 0 x |
| trim_reach_lo | min 7 | % | 27.93 x | 41.03 x | 10.51 x | 14.04 x |
| trim_reach_hi | min 7 | % | 56.15 x | 26.44 x | 96.68 x | 90.87 x |
| trim_window | min 0 | mV | 53.27 x | 33.94 x | 56.58 x | 49.09 x |
| trim_window_3sigma | min 0 (3sigma) | mV | 47.8 x [2 runs] | 17.76 x [2 runs] | row not bound here | row not bound here |
| trimload_code | max 0 | count | 0 x | 0 x | 0 x | 0 x |
| trimload_current | max 0.5 | % | 0.03242 x | 0.0004159 x | 1.832e-05 x | 0.001275 x |
| model_drift | max 6 | % | 1.538 x | 2.413 x | 0.9179 x | 1.475 x |

- Verdict of that run: **SIGNOFF PASS** for the filter, with every analog block extracted, and for
  each of the six blocks' own configurations (DRC, LVS, extraction, own rows): every row is met at the
  four corners, the register's and the trim window's included, and `signoff/pending` is empty. Every
  planted fault was caught: `mirror_image` by the cutoff, 9.89 MHz at typ; `rhigh_only` by the drift,
  11.99 to 13.52% in 12 of 12 runs, and again by the model's drift, 12.02 to 13.53%; `m2_strap` by the
  core's LVS; `trim_lsb_first` by the logic bench, 19647 disagreements, and again by `trimload_code`,
  2 bits wrong at every corner.
- Every locked row is judged at the reset code 100000 with the register as transistors, RSTN held low
  and SCLK, SDI and SLE held low through 1 kΩ (section 8); every analog block is simulated from its
  extracted drawing.
- The drift row is the specification's "with the bias core extracted", now with every block
  extracted: worst 2.43% (slow_cold, 1.08 V), inside the 3% stretch bound at every corner. It rose from
  1.77% (run J) when the repaired vcm_gen put the tails nearer their knee; R's rhigh share went from
  20% to 15% to null most of it ("Dalgem design failures", note 57).
- `model_cutoff`: the model's cutoff lies within 0.72% of the whole filter's at every corner and
  temperature (limit 3%, aim 1%); `model_drift` is the project's row holding the model's drift to the
  drift limit, so that the rhigh fault must move the model as it moves the transistors.
- `cutoff_spread` is the untrimmed spread of the absolute cutoff that the specification asks to be
  reported: 3.91 to 6.19 MHz over the four corners at the reset code. It is a stretch row and gates
  nothing. The trim closes it: the searched codes are 33 (typ), 49 (slow_cold), 13 (fast_hot) and
  16 (slow_hot), giving 5.023 to 5.059 MHz at 27 °C and 1.2 V, and over −40 to 85 °C and 1.08 to
  1.32 V the trimmed cutoff stays within 3.03% of 5.00 MHz (slow_cold; limit 4%).
- The trim rows are the project's own (the architecture's "Trimmed cutoff"): error from the target
  at most 0.39% at the corners and 0.53% over 30 mismatch samples at typ (limit 1.5%); steps at most
  2.00% at the corners and 2.13% over the samples (limit 2.5%), none falling; the end codes reach at
  least 10.5% beyond the target on each side (limit 7%). Over the 30 samples the worst trimmed band
  reaches 4.92% (stretch row `trim_band_mismatch`, note 31).
- `trim_window` and `trim_window_3sigma` judge the common-mode window of the part as it ships, at each
  corner's searched code (review V1): at least 33.9 mV at the corners, 47.8 mV (typ) and 17.8 mV
  (slow_cold) at three sigma over 30 samples, each sample searched on its own.
- HD3 keeps 5.1 dB to its limit at slow_cold; the architecture's −46 dBc target is missed by 0.9 dB
  ("Dalgem design failures", note 15).
- Start-up reaches 0.47% of its settled bias 5 µs after the 1 µs ramp (limit 1%), against 1e−4% before
  vcm_gen's follower loop (note 58). The row reads the bias core's output, a tail unit on VBN with its
  drain held at 0.6 V. VCM and the common-mode loops, and with them the transconductors' own tail
  currents, settle later: 5 µs after a 1 µs ramp they are still settling at every corner, slow_cold the
  slowest.
- PSRR fell from 61.6 to 53.8 dB (limit 35 dB), the cause not isolated.
- `vcm_window`, `vcm_window_mismatch`, `vcm_window_3sigma`, `model_drift`, the trim rows, the
  `trim_window` rows and the `trimload` rows are the project's own rows, not the specification's; the
  five `trim_logic_*`, `trim_route_*` and `trim_slack_*` rows are locked with the specification's.
- Run N (this part's CI, section 7) gives every corner figure above to four digits but
  `startup_100us`, below 1e−4 % in both runs (typ 1.427e−06 %), and `model_cutoff` at slow_hot
  (0.7116%); the mismatch rows of the decks that place the filter in the fixture drew other samples
  after the fixture's split ("Dalgem design failures", note 76): `psrr` 56.77 dB,
  `vcm_window_mismatch` 47.93 mV, `vcm_window_3sigma` 47.49 mV, all met.
- The crossing of slow process with res/cap bcs, where the 3σ window read −7.5 mV before (note 32),
  reads 14.49 mV at 3σ on the present circuits (run X3); the other crossings were not rerun.

The fourth-order channel filter `dalgem4` (the architecture's "Fourth-order channel filter"; the
datasheet's section 12) has its own configuration, `signoff/dalgem4.toml`, with the project's own
rows, not locked. The table below gives each row's worst figure at each corner in run N1 of "Dalgem
design review", section 2 (`signoff run signoff/dalgem4.toml` on commit 2fb861d, every analog block
extracted), printed by `tools/results_table.py build/signoff/dalgem4`, tagged as above; run N, the CI
of section 7, gave every figure the same.

| row | limit | unit | typ | slow_cold | fast_hot | slow_hot |
|---|---|---|---|---|---|---|
| cutoff4 | 4.5 to 5.5 | MHz | 4.891 x | row not bound here | row not bound here | row not bound here |
| lowpass4 | -210 to -150 | deg | -178.4 x | -180.1 x | -176.7 x | -172 x |
| passband4_reset | max 0.5 | dB | 0.1256 x | 0.05754 x | 0.1961 x | 0.3764 x |
| passband4 | max 0.5 | dB | 0.3175 x | 0.4268 x | 0.2924 x | 0.2975 x |
| passband4_mismatch | max 0.5 | dB | 0.3605 x [30 runs] | row not bound here | row not bound here | row not bound here |
| stop10 | min 21 | dB | 22.76 x | 22.86 x | 23.02 x | 22.81 x |
| stop20 | min 44 | dB | 46.54 x | 46.64 x | 46.84 x | 46.62 x |
| trim4_err_mismatch | max 1.5 | % | 0.6859 x [30 runs] | row not bound here | row not bound here | row not bound here |
| trim4_err | max 1.5 | % | 0.4684 x | 0.6485 x | 0.08965 x | 0.4359 x |
| trim4_band | max 4 | % | 2.178 x | 3.741 x | 1.896 x | 2.228 x |
| noise4 | max 350 | uVrms | 278.5 x | 269.7 x | 285.2 x | 286.9 x |
| hd3_4 | max -40 | dBc | -48.18 x | -42.42 x | -51.61 x | -52.34 x |
| hd3_4_reset | max -40 (stretch) | dBc | -47.46 x | -38.41 x (missed) | -55.61 x | -55.23 x |
| iip3_oob | min -10 | dBVp | -4.696 x | -7.384 x | -2.901 x | -2.459 x |
| iip3_slope | 2.5 to 3.5 | dB/dB | 2.997 x | 2.982 x | 3.001 x | 3.002 x |
| cmfb4_pm | min 45 | deg | 64.63 x | 68.86 x | 59.59 x | 65.13 x |
| window4 | min 0 | mV | 53.18 x | 33.94 x | 56.56 x | 48.97 x |
| window4_3sigma | min 0 (3sigma) | mV | row not bound here | 11.17 x [2 runs] | row not bound here | 34.02 x [2 runs] |
| startup4_1us | max 1 | % | 0.6397 x | 0.4775 x | 0.7553 x | 0.0654 x |
| startup4_100us | max 1 | % | 4.445e-07 x | 0.0001065 x | 1.129e-07 x | 1.28e-07 x |
| psrr4 | min 35 | dB | 52.61 x [30 runs] | row not bound here | row not bound here | row not bound here |
| power4 | max 300 | uW | 216.5 x | row not bound here | row not bound here | row not bound here |
| model4_cutoff | max 3 | % | not measured | not measured | not measured | not measured |

- Verdict of that run: **SIGNOFF OPEN**: every row met at the four corners but `model4_cutoff`, whose
  bench comes with the cascade's model in a later part and which stands in `signoff/pending`; both
  planted faults caught (`biquad_b_straight` by `passband4_reset`, 2.03 to 2.59 dB; `rhigh_only4` by
  `trim4_band`, 12.51 to 13.82%). `biquad_b_c1_open` is caught by `biquad_b`'s own LVS.
- The rows marked searched in the architecture run at the deck's own searched code: 35 (typ), 49
  (slow_cold), 15 (fast_hot) and 19 (slow_hot), the codes of the `trim4` sweep.
- `hd3_4_reset` (stretch) prints the reset code's HD3 beside `hd3_4`: −38.41 dBc at slow_cold, against
  −42.42 dBc at the searched code ("Dalgem design failures", note 68).

The datasheet, `doc/datasheet.md`, gives the pins, operating conditions, these figures, the trim and
the window at the searched code, the serial interface and its timing, the model beside the
transistors, the drawn blocks, the I and Q pair's matching and the typical curves, drawn by
`tools/plots.py` (`make plots`, generated) from run L.

## 4. Layout

Every analog block is drawn by a short script on the kit's PCells (gdstk; each device's w, l, ng and m
read from its subcircuit in `cells/`), with the rows, straps, spines, rings and labels that the scripts
share in `layout/common.py`; `make layout` writes the GDS into `build/layout/`, and `layout/render.py`
(`make png`) drew each PNG below from that GDS, so the PNGs are generated. Every block has its own
configuration of kind analog (`signoff/<block>.toml`): zero errors in the kit's DRC deck, an LVS match,
capacitance extraction and its own row, and every row of the filter simulates the blocks extracted.
The table below gives each block's figures from run K of "Dalgem design review", section 2
(`signoff run` on each configuration).

| block | size | area | DRC (kit deck, LU.b and wide-metal spacing among its rules) | LVS | wiring | own rows, four corners |
|---|---|---|---|---|---|---|
| `cgm_ref` | 78.60 × 114.71 µm | 9016 µm² | no violation | 47 devices, 10 ports | 330.6 fF | `iu` 2.41 to 6.40 µA (2 to 8) |
| `gm_cell` | 47.69 × 55.22 µm | 2633 µm² | no violation | 7 devices, 10 ports | 144.3 fF | `gm` 67.3 to 95.7 µS (60 to 110); `gain` 24.5 to 27.6 (min 20) |
| `biquad` | 202.96 × 183.41 µm | 37226 µm² | no violation | 32 devices, 16 ports | 992.5 fF | `dc_gain` −0.39 to −0.34 dB (−1 to 0.5); `phase_fc` −94.5 to −94.0° (−120 to −60) |
| `cm_sense` | 45.03 × 76.49 µm | 3444 µm² | no violation | 26 devices, 4 ports | 184.0 fF | `bypass` 60.4 to 77.7 fF (50 to 100) |
| `cm_amp` | 42.09 × 42.02 µm | 1769 µm² | no violation | 5 devices, 6 ports | 55.4 fF | `offset` 3.69 to 16.39 mV (max 17) |
| `vcm_gen` | 129.96 × 60.80 µm | 7902 µm² | no violation | 10 devices, 4 ports | 308.4 fF | `vcm_margin` 56.7 to 122.0 mV (min 45); `vcm_sigma` 2.03 to 2.25 mV (max 4, 30 samples) |
| `biquad_a` | 196.36 × 206.92 µm | 40631 µm² | no violation | 32 devices, 16 ports | 1189.9 fF | `q` 0.532 to 0.535 (0.525 to 0.557) |
| `biquad_b` | 211.96 × 181.38 µm | 38445 µm² | no violation | 32 devices, 16 ports | 1185.3 fF | `q` 1.265 to 1.312 (1.242 to 1.372) |
| the filter's blocks | one biquad, one cgm_ref, one vcm_gen, two cm_sense, four cm_amp | 68107 µm² | | | | |
| `dalgem4`'s blocks | biquad_a, biquad_b, one cgm_ref, one vcm_gen, four cm_sense, eight cm_amp | 123922 µm² | | | | |

The sections' rows come from their configurations, run in the helper's tree on
the files of commit 7d886fc (and again in the CI run of section 7).
The register `dalgem_trim` adds its 140 × 140 µm die (44 cells, 1005 µm²; section 10 of the datasheet).
The kit's DRC deck runs LU.b, the latch-up rule (N+ outside a well within 20 µm of a substrate tie),
and the spacing beside wide metal (M1.e to M5.e) with the rest of its rules. Each block's own row is
printed as its lowest to highest figure over the four corners, with its limit in brackets; `vcm_sigma`
is the σ of 30 fixed-seed mismatch samples at each corner.

- **gm_cell**: tail row D T T T T D, input pair row D A B B A D (the pair written as two units a side),
  load row D P N N P D with OUTP's and OUTN's loads on one centroid, in one NWell; every port on a
  Metal3 spine down to the cell's floor, where the biquad taps it.
- **biquad**: gm1 gm4 gm3 gm2 in one row at one pitch over a channel of twelve Metal3 buses (each pair
  between quiet buses), over a 4 × 8 array of 0.286 pF `cap_cmim` units (13.75 µm) with a ring of dummy
  units on VSS; C1 (6 units) and C2 (10 units) a side in common centroid, p and n interleaved, top
  plates (TopMetal1) on the signal, bottom plates one Metal5 sheet on VSS; the p and n routes of each
  pair equal in length and layer. `layout/biquad.py` reads the cell count and the unit counts from the
  netlist, so the fourth-order sections are the same script on two more netlists.
- **biquad_a, biquad_b** (`dalgem4`'s sections): the same script; one 9.2 µm unit (0.128 pF) for
  both arrays, C1 : C2 of 8 : 30 in an 8 × 10 array with four spare places as dummies (a) and 26 : 10
  in 6 × 12 (b), rows and columns chosen from the count (datasheet, section 12).
- **cm_sense**: twelve 50 µm rhigh segments a side between dummy strips, the two 75 fF bypass caps
  beside the ports.
- **cm_amp**: amplifier pair and PMOS diodes as ABBA units, one 16 µm tail finger (narrow fingers
  shift the weak-inversion tail's threshold, "Dalgem design failures", note 45).
- **vcm_gen**: the twenty-finger follower between dummies, the pair replica beside it on X, the sink,
  the reference and the PMOS mirror, the damping MIM above.
- **cgm_ref**: as before (PMOS mirror row, M2's four units in common centroid around M1, cascode bias,
  start-up and distribution, the trim row of 21 unit strips with its six switches, R's fixed strips),
  with R's fixed part now 10.18 kΩ of rppd and 3.47 kΩ of rhigh.

![biquad layout](doc/biquad_layout.png)

![biquad_a layout](doc/biquad_a_layout.png) ![biquad_b layout](doc/biquad_b_layout.png)

![gm_cell layout](doc/gm_cell_layout.png) ![cm_amp layout](doc/cm_amp_layout.png)

![cm_sense layout](doc/cm_sense_layout.png) ![vcm_gen layout](doc/vcm_gen_layout.png)

![cgm_ref layout](doc/cgm_ref_layout.png)

## 5. Supply current by block (design review R9)

The table below gives run B4 (`signoff sim signoff/dalgem.toml budget` at each corner in the working
tree at commit 82e1455, every block extracted, 2026-12-25): each block on its own supply source at the
reset code, RSTN held low, mean over 30 to 50 µs of a transient from a 1 µs ramp. Sign-off does not run
this bench, as no row reads it.

| block | budget at typ | typ | slow_cold | fast_hot | slow_hot |
|---|---|---|---|---|---|
| biquad: four gm_cell (core) | ≤ 90 µA | 63.5 µA | 35.6 µA | 104.4 µA | 102.2 µA |
| cgm_ref (reference, start-up, distribution) | ≤ 32 µA | 18.6 µA | 11.2 µA | 29.2 µA | 29.0 µA |
| cmfb1 (one cm_sense, three cm_amp) | ≤ 24 µA | 12.3 µA | 6.9 µA | 20.2 µA | 19.8 µA |
| cmfb2 (one cm_sense, one cm_amp) | ≤ 8 µA | 4.1 µA | 2.3 µA | 6.7 µA | 6.6 µA |
| vcm_gen | ≤ 6 µA | 2.0 µA | 0.8 µA | 3.9 µA | 3.3 µA |
| dalgem_trim, RSTN low (leakage) | — | 0.016 µA | 0.001 µA | 0.561 µA | 0.009 µA |
| total | ≤ 160 µA | 100.5 µA | 56.8 µA | 165.0 µA | 160.9 µA |
| next stage (bench load, own source, not in the total) | — | 17.5 µA | 10.2 µA | 27.8 µA | 25.5 µA |

With RSTN released and the register idle the register draws 0.013 µA at typ and 0.547 µA at
fast_hot (B4); RSTN's pull-down then takes 0.34 to 0.66 µA from whatever drives the pin high, not from
VDD. The fast_hot total runs 5 µA over the typical budget line, as it did before the blocks were drawn
(168.1 µA in run B3); the power row binds typical only.

The constant-gm bias raises every current hot and at fast process as mobility falls (the filter's
monitored tail unit carries 2.85 µA at slow_cold and 7.23 µA at fast_hot, B4). A trimmed part runs at
the current its code sets: the slow_cold part trims to code 49 (run L), above its reset code's current
("Dalgem design failures", note 23); the trim bench judges its window there (datasheet, section 6.6).

## 6. Common-mode window at 1.08 V (design review R6)

The table below gives the window bench of run L at each corner's process, 1.08 V, at −40 and 85 °C,
at the reset code. The input CM is VCM, and its floor keeps the tails at their knee (gds/Id 1/V); the
output CM is the higher node CM, and its ceiling keeps the loads at theirs (0.2/V). Each margin is the
smaller of the two temperatures: the tails bind cold, the loads hot.

| corner's process | VCM | lowest input CM | node CM | highest output CM | tail margin | load margin |
|---|---|---|---|---|---|---|
| typ (tt) | 0.563 / 0.718 V | 0.510 / 0.613 V | 0.574 / 0.714 V | 0.843 / 0.828 V | 53.3 mV | 114.6 mV |
| slow_cold (ss, wcs) | 0.589 / 0.734 V | 0.540 / 0.634 V | 0.601 / 0.730 V | 0.847 / 0.834 V | 49.3 mV | 104.1 mV |
| fast_hot (ff, bcs) | 0.539 / 0.707 V | 0.483 / 0.599 V | 0.551 / 0.702 V | 0.840 / 0.822 V | 56.4 mV | 120.1 mV |
| slow_hot (ss, bcs) | 0.617 / 0.790 V | 0.569 / 0.695 V | 0.627 / 0.780 V | 0.840 / 0.819 V | 48.3 mV | 38.5 mV |

VCM is the pair replica's Vgs over a follower of the tails' knee (section 1 of the datasheet, review
V1): it now rises with temperature, about 0.16 V from −40 to 85 °C, as the tails' saturation voltage
and the pair's Vgs do, and sits 48 to 56 mV over the floor cold at every corner. The window binds at
the loads at slow_hot and at the tails elsewhere. The trim bench judges the same window at each
corner's searched code (rows `trim_window` and `trim_window_3sigma`; datasheet, section 6.6).

## 7. Set-up and use

Tools the project needs, all on this machine's image: `signoff` (the sign-off command: **only SIGNOFF
PASS is signed off**; its last line is the verdict), ngspice 45 with the IHP SG13G2 kit under
`$PDK_ROOT`, Magic and netgen (called by `signoff` for extraction and LVS), KLayout with its Python
module in `$PYTHON_EXE` (the kit's PCells, DRC and the PNGs), the kit's stock
OpenROAD flow (OpenROAD-flow-scripts in `$FLOW_HOME`, with OpenROAD and Yosys on the PATH: `make logic`
takes the register from its SystemVerilog to a routed layout), Icarus Verilog (`iverilog`, `vvp`: the
register's logic bench), GNU make, and Python 3.11 with numpy, pytest and gdstk
(`python3 -m pip install numpy pytest gdstk`; matplotlib for `make plots`).

Run the tests (the command CI runs): the pytest cases of the measurement module, the model, the trim
search and the logic and flow benches' readers, the eight layouts, the register through the stock flow,
each drawn block's sign-off (the kit's DRC deck among its checks; the fourth order's two sections
included), the filter's sign-off (the model, trim, logic, flow and `trimload` benches and the planted
faults included), the fourth-order filter's sign-off, and the list of open items:

    make test

`.ci/run` checks the machine's tools (the stock flow, OpenROAD, Yosys and Icarus among them), installs
the Python packages and runs `make test`, which builds the register from its RTL through the stock flow
before sign-off; SIGNOFF FAIL or ERROR fails it, SIGNOFF OPEN (everything that fails is on
`signoff/pending`) passes. Measured on a clean clone of commit 043026a beside the specification's
folder, with an empty HOME, 2026-12-26, on this machine's 8 cores (run N of "Dalgem design review",
section 2): `.ci/run` exited 0 after 51 min 14 s wall (`make test` 3073 s: the flow 48 s; `dalgem`'s
spec check 1358 s and its faults 716 s; `dalgem4`'s spec check 614 s and its faults 183 s), over the
30-minute aim. The second-order filter's own checks take two thirds of it, the trim bench's 60 mismatch
samples most of that (KLU in the trim decks took its spec check from 1890 s in run L to 1358 s); the
fourth order adds 13 minutes. 153 pytest cases passed, the rules PASS on the eight blocks, the lock
checks passed, the eight blocks' configurations and `dalgem` gave SIGNOFF PASS with every planted fault
caught, `dalgem4` SIGNOFF OPEN with only `model4_cutoff` open (on `signoff/pending`) and both its
faults caught. Every figure of `dalgem` in run N equals its run beside run N1, and every figure of
`dalgem4` equals run N1's. Run N2, the same on a clean clone of commit 7c7d8dd (import lists, comments
and docs since), exited 0 after 54 min 45 s with every figure equal to run N's, and run N3, on commit
f7ce821 after the review's mend, after 56 min 5 s, every figure again equal. `.ci/run` prints the
wall and CPU time of `make test` (user plus system time of every process it waited for) against the
architecture's budget of 150 CPU-minutes ("Cost of sign-off"). Run N5, on a clean clone of commit
3890e96 (the rule script gone, the CPU time printed), exited 0 with the same verdicts: `make test`
3313 s wall and 19782 s CPU, 330 CPU-minutes, over the budget; the row stands in `signoff/pending`.
Other targets: `make typ` (every bench at typical), `make bench B=ac C=slow_hot` (one bench at one
corner), `make layout`, `make logic`, `make crossings` (outside CI), `make table`,
`make plots`, `make png`, `make logic-png`, `make case1`.

## 8. Logic

The filter's one piece of logic is `dalgem_trim`, the serial trim register (`rtl/dalgem_trim.sv`):
a 6-bit shift register on SCLK rising, MSB first, while SLE = 0; SLE = 1 at a rising edge moves the
word to TRIM0 to TRIM5; RSTN low sets 100000 and clears the rest, asynchronously; SDO leaves on the
falling edge, so an I and a Q filter share one serial line. RSTN has a weak on-chip pull-down
(sg13_lv_nmos w=0.15 µm l=40 µm, gate at VDD), so an open RSTN holds the reset code.

- **Built from source.** `make logic` (`flow/logic.sh`) runs the kit's stock OpenROAD flow on the RTL
  into `build/logic/` (corners slow and fast, the settings of `signoff help closing`), writes a slack
  report with a 5% derate at each corner (`flow/slack.tcl`), and writes the register's SPICE subcircuit
  from that run's routed netlist on the kit's stdcell models (`flow/spice.py`). Nothing it makes is
  committed; every whole-circuit deck includes the built subcircuit through `cells/dalgem.sp`, so a
  change of the RTL reaches the decks at the next `make logic`.
- **Rows.** `trim_logic_failures` and `trim_reset_unknown` (bench `trim_logic`: the RTL against a
  reference model in Icarus, two registers chained, 4000 SCLK cycles from a fixed seed, and a reset
  test that counts X or Z outputs): 0 and 0. `trim_route_violations`, `trim_slack_slow` and
  `trim_slack_fast` (bench `trim_flow`, reading the same run's reports): 0, 0.368 ns and 0.125 ns, the
  hold slack binding. `trimload_code` and `trimload_current` (bench `trimload`, the whole circuit at
  every corner: a word shifted in at 10 MHz through 1 kΩ sources and latched, read back from the TRIM
  nets, its tail-unit current against the same word from sources): 0 bits wrong and at most
  1.7·10⁻⁵ % (run J).
- **Fault.** `trim_lsb_first` shifts the word LSB first in the RTL; `make logic` carries it into every
  deck, and both the logic bench and `trimload_code` catch it (section 3).
- **Layout (flow).** 140 × 140 µm die, set by the stock power grid; 44 cells, 1005 µm². The datasheet's
  section 10 gives the interface timing, the layout, the static current and the `trimload` figures.
- **Simulation time.** The register's 624 transistors in every whole-circuit deck made SPARSE's factoring
  55 times slower in the hd3 bench, so the transient decks use KLU ("Dalgem design failures", note 33);
  the filter's spec check went from 178 s (run H) to 502 s (run J).

![dalgem_trim routed](doc/trim_layout.png)

## 9. Repository

The folders hold the following.

| path | what |
|---|---|
| `rtl/` | `dalgem_trim.sv`, the serial trim register (SystemVerilog) |
| `flow/` | `logic.sh`, the one script of `make logic`; the flow's `config.mk`, `constraint.sdc` and its small Tcl settings (tracks, routing layers, pins); `slack.tcl`, the derated slack and pin timing at each corner; `spice.py`, the generator of the register's SPICE subcircuit from the routed netlist |
| `cells/` | one hand-written SPICE subcircuit a block: `cgm_ref` (with the trimmed R), `gm_cell`, `biquad` (four gm_cell, C1, C2), `cm_sense`, `cm_amp`, `vcm_gen`, `trim_reset` (the reset code from the kit's tie cells, for the core's own bench and the model's block decks), and the top `dalgem.sp` (`dalgem_core`, the biquad with the wire loads between blocks; `dalgem_chan`, one channel with its CM reference and CM loops on a bias from outside; `dalgem_open`, the whole filter with each block's supply, both VCMFB nets and the trim code brought out for the cmfb and budget benches; `dalgem_analog`, the loops closed with TRIM0 to TRIM5 as pins, for the trim bench; `dalgem_ctl`, the built register with RSTN's pull-down; `dalgem`, the filter with its register and serial port); `biquad_a` and `biquad_b`, the fourth order's sections; the top `dalgem4.sp` (`dalgem4_core`, `dalgem4_chan`, `dalgem4_open`, `dalgem4_analog`, `dalgem4`, as the second order's levels) |
| `benches/` | plain ngspice decks, one a figure family; `fixture.sp`, the source, next-stage load, idle serial port and bias monitor that they share; `top.sp`, `top4.sp` and `top4s.sp`, the filter placed in it (`dalgem`, `dalgem4` at the reset code, `dalgem4_analog` at its searched code); `search4.sp`, the searched code found in `.control`; `*_body.sp`, the analysis of a figure that both tops measure, each top's deck a few lines around it (`ac`, `noise`, `hd3`, `psrr`, `power`, `startup` and their `4` decks); `ac4.sp`, `pass4.sp`, `iip3_oob.sp`, `cmfb4.sp`, `window4.sp`, `dalgem4`'s own; `section.sp` with `bqa.sp` and `bqb.sp`, the sections' own benches; `serial.sp`, the serial port's 1 kΩ sources; `post.py`, which turns what they write into figures; `command.py`, what the command benches share (decks on the corner's header, ngspice runs); `model.py`, the model bench, with its decks `model_filter.sp` and `model_blocks.sp`; `trim.py`, the trim bench, with its decks `trim.sp` and `trim_window.sp`; `window_op.sp`, the window's probes and analysis, shared by the window and trim benches; `iq.sp`, the I and Q pair on one bias core; `gm.sp`, `bq.sp`, `sense.sp`, `amp.sp`, `vcm.sp`, each drawn block's own bench; `trimload.sp`, a word loaded through the register; `trim_logic.py` with `trim_logic_tb.sv`, `trim_model.sv` and `trim_reset_tb.sv`, the logic bench in Icarus; `trim_flow.py`, the flow's reports read |
| `layout/` | one script a drawn block (`cgm_ref.py`, `gm_cell.py`, `biquad.py` for `biquad`, `biquad_a` and `biquad_b`, `cm_sense.py`, `cm_amp.py`, `vcm_gen.py`), each its floor plan and matching; `common.py`, what they share (netlist reading, PCells, device rows, straps, spines, rings, caps, labels); `pcell.py` (the kit's PCells through KLayout), `render.py` (the PNGs of the blocks and the routed register) |
| `dalgem/` | `measure.py`, the measurement module (−3 dB search, phase checks, FFT harmonics, noise integration, phase margin); `model.py`, the filter's model (lossy biquad, cutoff, drift, noise, HD3); `trim.py`, the trim search (nearest code, steps, reversals, reach, band) |
| `tests/` | pytest cases with known answers; `tests/cases/` the project's own test inputs; `tests/faults/` the planted faults, as patches applied to a copy |
| `signoff/` | the filter's sign-off configuration, `dalgem4.toml` for the fourth order, one for each drawn block, the locked limits' copy and `pending`, the open items |
| `tools/` | generators of the results tables, the plots, the crossings' table and the I and Q pair's table; `crossings.toml`, the crossing corners; `matching.toml`, the I and Q pair's design run |
| `doc/` | the datasheet, "Dalgem design review" (findings, runs, crossings), "Dalgem design failures", and the plots |

## 10. Open items

`signoff/pending` holds one row, `dalgem4`'s `model4_cutoff`: the cascade's model and its bench follow
in a later part, with the I and Q pair of `dalgem4` and the power-down mode. CI prints the list. For
`dalgem`, in run L every row is met at the four corners with every analog block extracted, and every
planted fault is caught. `dalgem4`'s stretch row `hd3_4_reset` misses at slow_cold (−38.41 dBc, the
reset code; the searched code meets `hd3_4` at −42.42 dBc). CI takes 51 min 14 s (run N), over its
30-minute aim, and `make test` 330 CPU-minutes (run N5) against a budget of 150 (section 7; row
`cost_of_signoff` in `signoff/pending`). Reported and not met: the stretch
row `cutoff_spread` (the untrimmed spread, which the trim closes), the stretch row
`trim_band_mismatch` (4.92% of trimmed band in the worst of 30 mismatch samples at typ where
the corners' row allows 4%; "Dalgem design failures", note 31), and the architecture's HD3 target of
−46 dBc at slow_cold (a target, not a limit: −45.08 dBc). Open risks, met but with less room than
before: `startup_1us` at most 0.47% against 1e−4% before the repaired vcm_gen (limit 1%; note 58),
and PSRR 53.8 dB against 61.6 dB before (limit 35 dB; the cause not isolated). The crossings
other than the one of note 32 were not rerun with the drawn blocks.
