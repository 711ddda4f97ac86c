# Dalgem datasheet

Fully differential second-order gm-C low-pass filter, 5 MHz, for a handset's receive baseband, on IHP
SG13G2 (sg13_lv devices, 1.2 V).

## 1. Description

Dalgem filters the I or Q channel of a receiver between its mixer or TIA and the next filter stage.
A constant-gm reference biases each of its four transconductors at the current density of the
reference device, so each Gm tracks 1/R of a poly resistor mix and the cutoff holds over temperature
with no trim. The bias core is drawn; the filter is simulated with the core extracted from that
drawing and the other blocks as schematic transistors with estimated wire loads.

- Cutoff 5.03 MHz at typical; untrimmed spread 3.97 to 6.23 MHz over the four corners.
- Cutoff drift at most 2.10% from −40 to 85 °C at every corner and supply (limit ±6%).
- 123 µW from 1.2 V at typical.
- Output noise at most 171.5 µVrms differential, 10 kHz to 5 MHz, at 85 °C.
- HD3 at most −45.1 dBc at 100 mVpp differential out, 1 MHz.
- PSRR at least 63.8 dB at 1 MHz over 30 mismatch samples.
- Bias within 1% of its settled value 5 µs after any supply ramp of 1 µs or 100 µs.
- No logic: the specification asks for none, so Dalgem has no digital block, no OpenROAD flow and no
  planted logic fault.

Every figure in this datasheet comes from run D of "Dalgem design review", section 2: a clean clone of
commit 63677ec, 2026-12-25, `make layout`, `signoff run signoff/cgm_ref.toml` (SIGNOFF PASS) and
`signoff run signoff/dalgem.toml` (SIGNOFF PASS), unless a figure names another source.

## 2. Block diagram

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

The transfer function is
`H(s) = Gm1·Gm2 / ((s·C1 + Gm4 + G1)·(s·C2 + G2) + Gm2·Gm3)`, DC gain Gm1/Gm3 less the node losses
G1 and G2 (−0.41 to −0.52 dB over the four corners in run D).

## 3. Pins

The pins of the top cell `dalgem` are listed in the table below.

| pin | type | description |
|---|---|---|
| INP, INN | analog input | differential input; common mode set by the driver from VCM |
| OUTP, OUTN | analog output | differential output: the C2 nodes, unbuffered, common mode held at VCM by cmfb2 |
| VCM | analog output | common-mode reference for the driver; 0.53 to 0.77 V at 1.08 V over process and temperature |
| VDD | supply | 1.2 V nominal |
| VSS | ground | |

## 4. Operating conditions

Every figure holds under the conditions in the table below.

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.08 | 1.2 | 1.32 | V |
| temperature | −40 | 27 | 85 | °C |
| source resistance, a side | | 1 | | kΩ |
| input common mode | | VCM | | V |
| output load, a side: next stage's input pair (one gm_cell on the filter's VBN and VBP) and 100 µm of Metal3 | 60 | 63 | 67 | fF |
| differential output swing for HD3, 1 MHz | | 100 | | mVpp |

- The output load is the next biquad's input pair, its outputs held at VCM; its capacitance, a side,
  is the model bench's admittance run at each corner (run D).
- **Hazard:** the next stage's PMOS loads must share the filter's supply. Their gates sit on VBP; on a
  quiet supply of their own they pin VBP and the PSRR falls by about 15 dB.
- Any load beyond the stated one adds to C2 and lowers the cutoff (section 6.3).

## 5. Electrical characteristics

### 5.1 Binding rows at each corner

The table below gives each row's figure at each corner in run D, printed by `tools/results_table.py`
from that run's `spec/values.csv`. Where a row runs at several supplies, temperatures or mismatch
samples at a corner, the worst is shown with the number of runs. Tag x: simulated with the bias core
extracted from its layout (capacitance only), the other blocks schematic. Corners: typ = tt, 1.2 V,
27 °C; slow_cold = ss, 1.08 V, −40 °C, res/cap wcs; fast_hot = ff, 1.32 V, 85 °C, res/cap bcs;
slow_hot = ss, 1.08 V, 85 °C, res/cap bcs. Rows marked stretch gate nothing and are reported met or
not; `vcm_window*` and `model_drift` are the project's own rows, the rest the specification's.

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

### 5.2 Notes on the rows

- **Untrimmed cutoff.** Dalgem has no trim, so every figure is untrimmed. The absolute cutoff spreads
  from 3.97 MHz (slow_cold) to 6.23 MHz (fast_hot), −21% to +24% of the typical 5.03 MHz; the
  stretch row `cutoff_spread` misses at three corners. The spread follows the poly and MIM capacitor
  corners, which move R·C; the trimmed R that follows the specification closes it.
- **Stretch rows met:** `drift_tight` (worst 2.10%, limit 3%) and `ibias_supply` (worst 0.94%, limit
  2%).
- **HD3** keeps 5.1 dB to its limit at slow_cold, 1.08 V.
- **Start-up** errors lie below 0.0002%: at ramp end + 5 µs the bias has settled.

### 5.3 Faults that sign-off plants

Run D applied each planted fault to a copy of the design and reran its row at every corner, as the
table below gives.

| fault (a deliberate test bug, `tests/faults/`) | row that must fail | run D |
|---|---|---|
| `mirror_image`: the reference as its mirror image, netlist and layout | cutoff | caught: 8.05 MHz at typ |
| `rhigh_only`: R drawn wholly in rhigh at the same 22.9 kΩ | drift | caught: 12.47 to 14.67%, 12 of 12 runs outside |
| `rhigh_only` again | the model's drift | caught: 12.66 to 14.68%, 4 of 4 corners outside |
| `m2_strap`: one M2 drain strap missing in the drawn core | LVS of `cgm_ref` | caught: 10 NMOS in the layout, 9 in the schematic |

## 6. Typical curves

Each curve below names its bench and its source: **transistors** (schematic blocks with the bias core
extracted from its layout), **model** (section 8, every parameter from block runs at that corner with
the core extracted) or **layout** (the drawn core). All are drawn by `tools/plots.py` (`make plots`)
from run D's folder, so the PNGs are generated.

### 6.1 Response at every corner (transistors, ac bench)

![Differential response at the four corners](response.png)

### 6.2 Cutoff against temperature (transistors, drift bench, 1.08 V)

![Cutoff against temperature at 1.08 V](drift.png)

### 6.3 Cutoff against added output load (model)

The load is added to C2 beyond the stated next stage. At typical, 0.2 pF a side lowers the cutoff by
5.5% and 0.5 pF by 12.9%; at the corners, by 5.0 to 6.1% and 11.9 to 14.3%.

![Cutoff against added output load](fc_load.png)

### 6.4 PSRR against frequency (transistors, psrr bench, 30 mismatch samples at typ)

PSRR is the signal gain over the supply-to-differential-output gain, each sample with its own mismatch
draw; it falls above the cutoff as the signal gain does.

![PSRR against frequency](psrr.png)

### 6.5 Output noise density at 85 °C (transistors, noise bench)

![Output noise density](noise.png)

### 6.6 HD3 against output swing (model; dots from the hd3 bench, transistors)

The model puts each cell's fitted cubic term at its own input swing. HD3 reaches −40 dBc at 131 mVpp
(slow_cold), 217 mVpp (typ) and about 343 mVpp (fast_hot, slow_hot).

![HD3 against output swing](hd3_swing.png)

### 6.7 Bias current through both supply ramps (transistors, startup bench, typ, 1.2 V)

The current reaches 1% of its settled 4.67 µA 2.29 µs after the start of the 1 µs ramp and 87.95 µs
after the start of the 100 µs ramp.

![Bias start-up through both ramps](startup.png)

### 6.8 Model against the transistors (model bench)

![Model cutoff error over temperature](model_error.png)

## 7. Bias core layout (layout)

The drawn core is shown below: both decoupling caps at the top; the PMOS mirror row interdigitated
with dummies in its well; M2's four units in common centroid around M1 (D M2 M2 M1 M2 M2 D) with two
source straps; the cascode bias, start-up and distribution; and the rppd and rhigh strips beside dummy
strips. `layout/cgm_ref.py` draws it from the sizes in `cells/cgm_ref.sp`; `layout/render.py`
(`make png`) draws the PNG.

![cgm_ref layout](cgm_ref_layout.png)

Its figures from run D are listed in the table below.

| figure | value |
|---|---|
| area | 67.86 × 95.05 µm = 6450 µm² |
| DRC (kit deck) | no violation |
| LVS | 24 devices and 4 ports match |
| extracted wiring | 218.9 fF, capacitance only |
| Iu of a tail unit, core alone, extracted | 3.99 µA typ; 2.47 to 6.28 µA over the four corners (row 2 to 8 µA) |
| LU.b, N+ outside a well to a substrate tie | 19.110 µm at worst (limit 20 µm), `layout/rules.py` |
| spacing beside wide metal, smallest margin | 0.110 µm (Metal4), `layout/rules.py` |

## 8. Model and where it holds

`dalgem/model.py` is the lossy biquad of section 2 with named parameters; the model bench
(`benches/model.py`) takes every parameter from block runs at the corner being judged, at each of −40,
−15, 27, 55 and 85 °C, and runs the whole filter's AC beside them. The parts are given in the table
below.

| part | equation | parameters, from |
|---|---|---|
| bias | Iu(T), printed | `cgm_ref` with the benches' tail-unit monitor, `op` |
| transconductor | Gm(s) = gm − s·c_m for each of the four cells; go and output, input capacitance a side | each cell as a two-port at its own node CMs from the whole filter's operating point, 5 MHz |
| nodes | C1 = cap + wire + sense + three outputs + two inputs; C2 = cap + wire + sense + gm2's output + gm3's input + next stage; G1, G2 = outputs' go + sense | two-port runs; the node capacitors and wires as drawn in `cells/dalgem.sp` |
| cutoff | −3 dB point of H(s), solved by bisection | the above |
| drift | largest \|fc(T)/fc(27 °C) − 1\| | the five temperatures |
| noise | each cell's input-referred density × Gm, sense and source resistors, through the biquad's transimpedances, 10 kHz to 5 MHz | `.noise` of one gm_cell at gm1's CMs, 85 °C |
| HD3 | each cell's cubic current c3·X³/4 at its input swing X, through the transimpedances at 3 MHz | DC sweep of one gm_cell, ±0.1 V, fifth-order fit |

The table below sets the model beside the transistors at each corner in run D, printed by
`tools/results_table.py --model` from the model bench's figures; the transistor figure is in
brackets (cutoff, drift and noise from the model bench's own whole-filter runs, HD3 from the hd3
bench at the corner's supply).

| figure | unit | typ | slow_cold | fast_hot | slow_hot |
|---|---|---|---|---|---|
| cutoff at 27 C | MHz | 5.031 (5.026) | 4.038 (4.034) | 6.346 (6.339) | 5.974 (5.967) |
| largest cutoff error, -40 to 85 C | % | 0.1035 | 0.096 | 0.1149 | 0.1122 |
| drift, -40 to 85 C | % | 0.9786 (0.9859) | 1.577 (1.569) | 1.728 (1.735) | 1.515 (1.51) |
| noise at 85 C, 10 kHz to 5 MHz | uVrms | 171.1 (170.9) | 171.6 (171.5) | 167.3 (167) | 170.3 (170.2) |
| HD3 at 100 mVpp, 1 MHz | dBc | -53.48 (-53.94) | -44.7 (-45.13) | -61.46 (-61.85) | -61.39 (-61.68) |

Where the model holds and where it stops:

- **Cutoff:** within 0.115% of the transistors at every corner and temperature (limit 3%, aim 1%).
  Without the pair's transcapacitance c_m (15 to 18 fF at the corners' own temperatures) it read
  0.74 to 0.80% low at typical.
- **Drift and noise:** within 0.01 percentage points and 0.3 µVrms of the transistors.
- **HD3:** 0.3 to 0.5 dB above the transistors, so on the safe side. The model keeps only the pairs'
  cubic term; the output conductances' nonlinearity, the loads' and the CM loops' are left out.
- **Not in the model:** the 1 kΩ source with gm1's input capacitance (45 fF a side, a pole near
  3.5 GHz), mismatch, and the common-mode path.

## 9. Logic

The specification asks for no logic, so Dalgem has none: no SystemVerilog, no OpenROAD flow and no
planted logic fault. The trimmed R that follows the specification brings the first logic, its trim
register, with its own flow and fault.

## 10. Open items

`signoff/pending` is empty in run D: every binding row is met at the four corners and every planted
fault is caught. Reported and not met:

- the stretch row `cutoff_spread` (the untrimmed spread, section 5.2);
- the architecture's first-cut HD3 target of −46 dBc at slow_cold (a target, not a limit): −45.13 dBc.
