# Dalgem datasheet

Fully differential second-order gm-C low-pass filter, 5 MHz, for a handset's receive baseband, on IHP
SG13G2 (sg13_lv devices, 1.2 V), with a 6-bit trim of its cutoff.

## 1. Description

Dalgem filters the I or Q channel of a receiver between its mixer or TIA and the next filter stage.
A constant-gm reference biases each of its four transconductors at the current density of the
reference device, so each Gm tracks 1/R of a poly resistor mix and the cutoff holds over temperature.
R carries a 6-bit trim: the reset code 100000 gives the untrimmed nominal R, and a production trim at
27 °C and 1.2 V sets the absolute cutoff. The bias core, trim segments and switches included, is drawn;
the filter is simulated with the core extracted from that drawing and the other blocks as schematic
transistors with estimated wire loads.

- Cutoff 5.03 MHz at typical at the reset code; untrimmed spread 4.02 to 6.29 MHz over the four
  corners.
- Trimmed at 27 °C and 1.2 V: within 0.33% of the 5.017 MHz target at every corner and within 0.59%
  over 30 mismatch samples at typical; over −40 to 85 °C and 1.08 to 1.32 V within 3.15% of 5.00 MHz
  at every corner (limit 4%).
- Cutoff drift at most 1.77% from −40 to 85 °C at every corner and supply (limit ±6%).
- 122.9 µW from 1.2 V at typical.
- Output noise at most 171.9 µVrms differential, 10 kHz to 5 MHz, at 85 °C.
- HD3 at most −45.4 dBc at 100 mVpp differential out, 1 MHz.
- PSRR at least 61.6 dB at 1 MHz over 30 mismatch samples.
- Bias within 1% of its settled value 5 µs after any supply ramp of 1 µs or 100 µs.
- Trim code held at the reset code by the kit's tie cells until the serial trim register, Dalgem's
  first logic, lands (section 10).

Every figure in this datasheet comes from run H of "Dalgem design review", section 2, unless a figure
names another source: a clean clone of commit b33e5d3 beside the specification's folder, 2026-12-25,
this machine's 8 cores: `make layout`, `python3 -m pytest -q tests` (119 passed), `layout/rules.py` on
the drawn core (rules PASS), `signoff run signoff/cgm_ref.toml` (SIGNOFF PASS) and
`signoff run signoff/dalgem.toml` (SIGNOFF OPEN: every row met at the four corners but the five rows of
the trim register, which stand on `signoff/pending`). Every locked row is judged at the reset code
100000; the trim rows search a code of their own at each corner (section 6). Each figure names its
source: **transistors** (schematic blocks with the bias core extracted from its layout), **model**
(section 9) or **layout** (the drawn core).

## 2. Block diagram

The blocks and the signal path are drawn below.

```
   ┌─────────────────────── cgm_ref (constant-gm bias core, drawn) ────────────────┐
   │ M1 (1 unit) · M2 (4 units, cascoded) + R (rppd + rhigh 20%, 6-bit trim) · 1:1 │
   │ PMOS mirror over M2 · start-up · distribution → VBN (tails), VBP (loads)      │
   └──────────────────────────────────┬─────────────────────────┬──────────────────┘
                                      │                         └◄── TRIM0..5 (trim_reset: 100000)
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
G1 and G2: −0.39 to −0.54 dB over the four corners (transistors, ac bench, run H).

R is a fixed rppd strip (9.05 kΩ) and rhigh strip (4.58 kΩ, 20% of R at the reset code) over six binary
rppd segments, each shorted by an NMOS switch whose gate is a trim bit (section 6). `trim_reset` holds
the reset code from the kit's tie cells in the top `dalgem`.

`vcm_gen` sets VCM as the Vgs of a replica of the input pair at Iu/2 over a margin stack: a
weak-inversion NMOS diode at Iu/2 (w=20 µm l=1 µm), 12 kΩ of rhigh and a triode device. The diode's Vgs
falls hot as Iu rises, so VCM stays flat over temperature: at typical, 1.08 V it is 0.642 V at −40 °C
and 0.663 V at 85 °C (transistors, window bench, run H), and the loads of a trimmed slow part keep
their headroom hot ("Dalgem design failures", notes 23 and 24).

## 3. Pins

The pins of the top cell `dalgem` are listed in the table below.

| pin | type | description |
|---|---|---|
| INP, INN | analog input | differential input; common mode set by the driver from VCM |
| OUTP, OUTN | analog output | differential output: the C2 nodes, unbuffered, common mode held at VCM by cmfb2 |
| VCM | analog output | common-mode reference for the driver, from vcm_gen; 0.59 to 0.79 V at 1.08 V over the four corners, each at −40 and 85 °C (transistors, window bench, run H, reset code) |
| VDD | supply | 1.2 V nominal |
| VSS | ground | |

The analog top `dalgem_analog` (in `cells/dalgem.sp`) has the pins of `dalgem` and the trim code, as the
table below gives. The trim bits are also ports of the bias core `cgm_ref`. In `dalgem` the kit's tie
cells (sg13g2_tiehi on TRIM5, sg13g2_tielo on TRIM0 to TRIM4) hold them at the reset code 100000 until
the trim register lands (section 10).

| pin | type | description |
|---|---|---|
| TRIM0 … TRIM5 | digital input, VSS or VDD levels | trim code bit k (TRIM5 the MSB); 1 shorts trim segment k, so a higher code gives less R and a higher cutoff; reset 100000 |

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
| trim code | 0 | 32 (100000, reset) | 63 | |

- The output load is the next biquad's input pair, its outputs held at VCM; its capacitance, a side,
  is the model bench's admittance run at each corner's own temperature (run H).
- **Hazard:** the next stage's PMOS loads must share the filter's supply. Their gates sit on VBP; on a
  quiet supply of their own they pin VBP and the PSRR falls by about 15 dB ("Dalgem design failures",
  note 18, a design run).
- Any load beyond the stated one adds to C2 and lowers the cutoff (section 7.3).

## 5. Electrical characteristics

### 5.1 Binding rows at each corner

The table below gives each row's figure at each corner in run I, printed by `tools/results_table.py`
from that run's `spec/values.csv` (`make table`): a clean clone of commit a8a3944, where every figure
equals run H's and the stretch row `trim_band_mismatch` is added. Where a row runs at several supplies, temperatures or
mismatch samples at a corner, the worst is shown with the number of runs. Tag x: simulated with the
bias core extracted from its layout (capacitance only), the other blocks schematic. Corners: typ = tt,
1.2 V, 27 °C; slow_cold = ss, 1.08 V, −40 °C, res/cap wcs; fast_hot = ff, 1.32 V, 85 °C, res/cap bcs;
slow_hot = ss, 1.08 V, 85 °C, res/cap bcs. The rows `trim_err` to `trim_reach_hi` run at each corner's
process and resistor and capacitor corner, trimmed at 27 °C and 1.2 V (section 6); the five rows of the
trim register read "not measured", as their benches are the next issue (section 10). Rows marked stretch gate nothing and are
reported met or not; `vcm_window*`, `model_drift` and the `trim_err` to `trim_reach_hi` rows are the
project's own rows, the rest the specification's.

| row | limit | unit | typ | slow_cold | fast_hot | slow_hot |
|---|---|---|---|---|---|---|
| cutoff | 4.5 to 5.5 | MHz | 5.028 x | row not bound here | row not bound here | row not bound here |
| cutoff_spread | 4.5 to 5.5 (stretch) | MHz | 5.028 x | 4.02 x (missed) | 6.29 x (missed) | 6.014 x (missed) |
| drift | max 6 | % | 0.9329 x [3 runs] | 0.4511 x [3 runs] | 1.704 x [3 runs] | 1.767 x [3 runs] |
| drift_tight | max 3 (stretch) | % | 0.9329 x [3 runs] | 0.4511 x [3 runs] | 1.704 x [3 runs] | 1.767 x [3 runs] |
| psrr | min 35 | dB | 61.59 x [30 runs] | row not bound here | row not bound here | row not bound here |
| startup_1us | max 1 | % | 2.266e-06 x [3 runs] | 9.063e-05 x [3 runs] | 1.076e-06 x [3 runs] | 9.72e-07 x [3 runs] |
| startup_100us | max 1 | % | 9.289e-07 x [3 runs] | 2.334e-06 x [3 runs] | 7.262e-07 x [3 runs] | 7.994e-07 x [3 runs] |
| hd3 | max -40 | dBc | -53.77 x [3 runs] | -45.41 x [3 runs] | -61.71 x [3 runs] | -62.11 x [3 runs] |
| noise | max 250 | uVrms | 171.3 x | 171.9 x | 166.8 x | 168.8 x |
| power | max 250 | uW | 122.9 x | row not bound here | row not bound here | row not bound here |
| ibias_supply | max 2 (stretch) | % | 0.8652 x | 0.9362 x | 0.7938 x | 0.9666 x |
| model_cutoff | max 3 | % | 0.1018 x | 0.09557 x | 0.113 x | 0.1132 x |
| cmfb_pm | min 45 | deg | 64.53 x [3 runs] | 67.74 x [3 runs] | 60.31 x [3 runs] | 62.02 x [3 runs] |
| trim_logic_failures | max 0 | count | not measured | not measured | not measured | not measured |
| trim_reset_unknown | max 0 | count | not measured | not measured | not measured | not measured |
| trim_route_violations | max 0 | count | not measured | not measured | not measured | not measured |
| trim_slack_slow | min 0 | ns | not measured | not measured | not measured | not measured |
| trim_slack_fast | min 0 | ns | not measured | not measured | not measured | not measured |
| vcm_window | min 0 | mV | 66.96 x | 86.72 x | 50.53 x | 35.94 x |
| vcm_window_mismatch | min 0 | mV | 54.92 x [30 runs] | row not bound here | row not bound here | row not bound here |
| vcm_window_3sigma | min 0 (3sigma) | mV | 45.41 x [2 runs] | row not bound here | row not bound here | row not bound here |
| trim_err | max 1.5 | % | 0.2096 x | 0.3308 x | 0.1342 x | 0.1656 x |
| trim_err_mismatch | max 1.5 | % | 0.5878 x [30 runs] | row not bound here | row not bound here | row not bound here |
| trim_band | max 4 | % | 1.995 x | 2.022 x | 3.145 x | 2.796 x |
| trim_band_mismatch | max 4 (stretch) | % | 4.73 x (missed) [30 runs] | row not bound here | row not bound here | row not bound here |
| trim_step | max 2.5 | % | 1.946 x | 1.86 x | 2.028 x | 1.859 x |
| trim_step_mismatch | max 2.5 | % | 2.11 x [30 runs] | row not bound here | row not bound here | row not bound here |
| trim_monotonic | max 0 | count | 0 x | 0 x | 0 x | 0 x |
| trim_reach_lo | min 7 | % | 27.47 x | 40.75 x | 9.329 x | 11.14 x |
| trim_reach_hi | min 7 | % | 59.88 x | 27.95 x | 104.8 x | 93.46 x |
| model_drift | max 6 | % | 0.8704 x | 0.4514 x | 1.516 x | 1.771 x |

### 5.2 Notes on the rows

- **Untrimmed cutoff.** At the reset code the absolute cutoff spreads from 4.02 MHz (slow_cold) to
  6.29 MHz (fast_hot), −20% to +25% of the typical 5.03 MHz, and the stretch row `cutoff_spread`
  misses at three corners. The spread follows the poly and MIM capacitor corners, which move R·C. The
  trim closes it: at each corner's searched code the cutoff is 5.024 to 5.034 MHz at 27 °C and 1.2 V
  (section 6).
- **Reset code.** At typ the searched code is the reset code, so every typ figure is also a trimmed
  typical part's. At the other corners the rows are judged at the reset code; a trimmed part there
  runs the current its code sets, and only its cutoff is judged at that code (the trim rows).
- **Stretch rows met:** `drift_tight` (worst 1.77%, slow_hot, 1.08 V; limit 3%) and `ibias_supply`
  (worst 0.97%; limit 2%).
- **HD3** keeps 5.4 dB to its limit at slow_cold, 1.08 V.
- **Start-up** errors lie below 0.0001%: at ramp end + 5 µs the bias has settled.
- **Common-mode window:** at least 35.9 mV of margin at 1.08 V (slow_hot, bound at the loads), 54.9 mV
  over 30 mismatch samples at typ and 45.4 mV at three sigma.

### 5.3 Faults that sign-off plants

Run H applied each planted fault to a copy of the design and reran its row at every corner, in the
filter's sign-off and, for `m2_strap`, the core's; the table below gives what each gave.

| fault (a deliberate test bug, `tests/faults/`) | row that must fail | run H |
|---|---|---|
| `mirror_image`: the reference as its mirror image, netlist and layout | cutoff | caught: 9.71 MHz at typ |
| `rhigh_only`: R drawn wholly in rhigh, the fixed strip and every trim unit strip, at the same 22.9 kΩ at the reset code | drift | caught: 10.19 to 10.81%, 12 of 12 runs outside |
| `rhigh_only` again | the model's drift | caught: 10.20 to 10.79%, 4 of 4 corners outside |
| `m2_strap`: one M2 drain strap missing in the drawn core | LVS of `cgm_ref` | caught: 16 NMOS in the layout, 15 in the schematic (parallel ones as one) |

## 6. Trimmed cutoff

### 6.1 Code, ladder and switches

R is the fixed part, rppd 9.05 kΩ and rhigh 4.58 kΩ, over six binary rppd segments: segment k is
2^k·ΔR, with ΔR = 298 Ω, 1.3% of R. Every segment is built from identical unit strips, rppd w=1 µm
l=4.36 µm (1.19 kΩ = 4·ΔR), so the binary ratios hold at every resistor corner. An NMOS switch (sg13_lv_nmos w=32 µm
l=0.13 µm ng=4) across each segment has the trim bit TRIM[k] on its gate: TRIM[k] = 1 shorts segment
k, so a higher code means less R and a higher cutoff. At the reset code 100000 only segment 5 is
shorted, and R = 9.05 kΩ + 4.58 kΩ + 31·ΔR + Ron = 22.9 kΩ, the untrimmed nominal, with rhigh 20% of
it. R spans 0.60 (code 63) to 1.42 (code 0) of nominal. The segments are listed in the table below,
with the sizes of `cells/cgm_ref.sp`.

| segment | gate | resistance | unit strips |
|---|---|---|---|
| 0 | TRIM0 | ΔR = 298 Ω | 4 in parallel |
| 1 | TRIM1 | 2·ΔR | 2 in parallel |
| 2 | TRIM2 | 4·ΔR | 1 |
| 3 | TRIM3 | 8·ΔR | 2 in series |
| 4 | TRIM4 | 16·ΔR | 4 in series |
| 5 | TRIM5 | 32·ΔR | 8 in series |

- The switches' Ron is about 22 Ω at typ and 28 Ω at ss, 1.08 V, −40 °C, under ΔR/4 = 75 Ω; all six on
  take 0.95% of R at code 63 at typ and 1.2% at ss, 1.08 V, −40 °C. An open switch leaks about 24 nA at
  ff, 85 °C, about 0.3% of Iu shunting its segment, inside the band figures of section 6.4 ("Dalgem
  design review", finding T3; design figures, not from run H).
- The segments are all rppd: rhigh at a unit's share would sit below its end resistance. R's rhigh
  share therefore moves with the code, 20% at the reset code, and rhigh's 20% at that code was set with
  the drift and trim benches ("Dalgem design failures", note 25).

### 6.2 Cutoff against code (transistors, trim bench)

The curve below gives the cutoff at every code at 27 °C and 1.2 V at each corner's process and
resistor and capacitor corner, with the target and each corner's searched code (run H). At typ the
codes span 3.64 MHz (code 0) to 8.02 MHz (code 63), 0.72 to 1.60 of the reset code's 5.03 MHz; over
the four corners they span 2.97 MHz (slow_cold, code 0) to 10.27 MHz (fast_hot, code 63). Every step
rises at every corner.

![Cutoff against trim code at the four corners](trim.png)

### 6.3 Trimmed accuracy at each corner (transistors, trim bench)

The table below gives, at each corner in run H, the searched code and its cutoff at 27 °C and 1.2 V,
its error from the 5.017 MHz target, the largest step between neighbouring codes, the MSB step
(011111 to 100000), how far the end codes reach below (code 0) and above (code 63) the target, and the
band of the searched code over −40 to 85 °C and 1.08 to 1.32 V, in percent of 5.00 MHz. The last line
gives the rows' limits.

| corner | code | fc at 27 °C, 1.2 V | error | largest step | MSB step | reach below | reach above | band, −40 to 85 °C, 1.08 to 1.32 V |
|---|---|---|---|---|---|---|---|---|
| typ | 32 (100000) | 5.028 MHz | 0.21% | 1.95% | 1.50% | 27.5% | 59.9% | −1.56 to +1.99% |
| slow_cold | 48 (110000) | 5.034 MHz | 0.33% | 1.86% | 1.46% | 40.7% | 28.0% | −1.74 to +2.02% |
| fast_hot | 11 (001011) | 5.024 MHz | 0.13% | 2.03% | 1.55% | 9.3% | 104.8% | −2.44 to +3.15% |
| slow_hot | 13 (001101) | 5.025 MHz | 0.17% | 1.86% | 1.59% | 11.1% | 93.5% | −2.26 to +2.80% |
| limit | | | max 1.5% | max 2.5% | | min 7% | min 7% | within ±4% |

- **Mismatch at typ.** Over 30 mismatch samples (fixed seed, each sample searched on its own) the
  searched codes run from 25 to 37. The worst error is 0.59% (sample 20; row `trim_err_mismatch`,
  limit 1.5%) and the worst step 2.11% (sample 4; row `trim_step_mismatch`, limit 2.5%); the MSB step
  runs from 1.09 to 1.93%, no step falls, and the end codes reach at least 20.7% below and 52.1% above
  the target.
- **Band with mismatch.** The stretch row `trim_band_mismatch` reports the band over the mismatch
  samples and gates nothing. At their searched codes the worst error from 5.00 MHz over −40 to 85 °C
  and 1.08 to 1.32 V runs from 1.62 to 3.33% in 29 of the 30 samples; sample 28 (code 25) reaches
  +4.73% at −40 °C and 1.32 V and −3.50% at 85 °C and 1.08 V ("Dalgem design failures", note 31;
  section 11).
- The largest step bounds the error of the nearest code at half a step, about 1%, inside the 1.5% row.

### 6.4 Trimmed cutoff over temperature and supply (transistors, trim bench)

The curves below give each corner's searched code over −40 to 85 °C at 1.08, 1.2 and 1.32 V, with the
±4% band around 5.00 MHz shaded (run H). The band's centre lies 0.33% (typ), 0.53% (slow_cold), 0.12%
(fast_hot) and 0.24% (slow_hot) below the cutoff at 27 °C and 1.2 V; the two res/cap bcs parts,
fast_hot and slow_hot, fall most from cold to hot.

![Trimmed cutoff against temperature at three supplies](trim_band.png)

### 6.5 Production trim

Production trims each part at 27 °C and 1.2 V: it finds the code whose cutoff lies nearest the target
5.017 MHz and loads it. The target is 5.00 MHz moved by the typical band's centre, −0.34% (run G of
"Dalgem design review", section 2), so that the trimmed band over −40 to 85 °C and 1.08 to 1.32 V
centres on 5.00 MHz. The trim bench does the same on the transistors: it sweeps all 64 codes at the
corner, picks the code nearest the target, and runs that code over temperature and supply. The code is
loaded by the trim register, the next issue (section 10); until then `dalgem` holds the reset code and
shows the untrimmed spread.

## 7. Typical curves

Each curve below names its bench and its source: **transistors** (schematic blocks with the bias core
extracted from its layout) or **model** (section 9, every parameter from block runs at that corner with
the core extracted). All are at the reset code 100000. All are drawn by `tools/plots.py` (`make
plots`) from run H's folder, as are the trim curves of section 6, so the PNGs are generated.

### 7.1 Response at every corner (transistors, ac bench)

![Differential response at the four corners](response.png)

### 7.2 Cutoff against temperature (transistors, drift bench, 1.08 V)

![Cutoff against temperature at 1.08 V](drift.png)

### 7.3 Cutoff against added output load (model)

The load is added to C2 beyond the stated next stage. At typical, 0.2 pF a side lowers the cutoff by
5.5% and 0.5 pF by 12.9%; at the other corners, by 5.0 to 6.1% and 11.9 to 14.3% (run H).

![Cutoff against added output load](fc_load.png)

### 7.4 PSRR against frequency (transistors, psrr bench, 30 mismatch samples at typ)

PSRR is the signal gain over the supply-to-differential-output gain, each sample with its own mismatch
draw; it falls above the cutoff as the signal gain does. The worst sample gives 61.6 dB at 1 MHz
(run H).

![PSRR against frequency](psrr.png)

### 7.5 Output noise density at 85 °C (transistors, noise bench)

![Output noise density](noise.png)

### 7.6 HD3 against output swing (model; dots from the hd3 bench, transistors)

The model puts each cell's fitted cubic term at its own input swing. HD3 reaches −40 dBc at 134 mVpp
(slow_cold), 217 mVpp (typ) and about 350 mVpp (fast_hot, slow_hot) (run H).

![HD3 against output swing](hd3_swing.png)

### 7.7 Bias current through both supply ramps (transistors, startup bench, typ, 1.2 V)

The current reaches 1% of its settled 4.67 µA 2.27 µs after the start of the 1 µs ramp and 88.27 µs
after the start of the 100 µs ramp (run H).

![Bias start-up through both ramps](startup.png)

### 7.8 Model against the transistors (model bench)

![Model cutoff error over temperature](model_error.png)

## 8. Bias core layout (layout)

The drawn core is shown below: both decoupling caps at the top; the PMOS mirror row interdigitated
with dummies in its well; M2's four units in common centroid around M1 (D M2 M2 M1 M2 M2 D) with two
source straps; the cascode bias, start-up and distribution; a p-tap bar across the NMOS region; below
it the trim row, 23 upright strips (the 21 unit strips of segments 5 to 0 from the left, between two
dummy strips), with the six ng=4 switches and their TRIM5 to TRIM0 labels at the bottom right of the
NMOS region; and at the bottom the rppd and rhigh strips of R's fixed part beside dummy strips.
`layout/cgm_ref.py` draws it from the sizes in `cells/cgm_ref.sp`; `layout/render.py` (`make png`)
draws the PNG.

![cgm_ref layout](cgm_ref_layout.png)

Its figures from run H (`signoff run signoff/cgm_ref.toml` and `layout/rules.py` on the drawn core)
are listed in the table below.

| figure | value |
|---|---|
| area | 78.60 × 114.71 µm = 9016 µm² |
| DRC (kit deck) | no violation |
| LVS | 47 devices and 10 ports match |
| extracted wiring | 330.0 fF, capacitance only |
| trim row | 21 unit strips of the six segments and 2 dummy strips, upright; six switches, ng=4 |
| Iu of a tail unit, core alone, extracted, reset code (transistors) | 3.99 µA typ; 2.36 to 6.56 µA over the four corners (row 2 to 8 µA) |
| LU.b, N+ outside a well to a substrate tie | 15.060 µm at worst (limit 20 µm), `layout/rules.py` |
| spacing beside wide metal, smallest margin | 0.110 µm (Metal4), `layout/rules.py` |

## 9. Model and where it holds

`dalgem/model.py` is the lossy biquad of section 2 with named parameters; the model bench
(`benches/model.py`) takes every parameter from block runs at the corner being judged, at each of −40,
−15, 27, 55 and 85 °C, and runs the whole filter's AC beside them, at the reset code. The parts are
given in the table below.

| part | equation | parameters, from |
|---|---|---|
| bias | Iu(T), printed | `cgm_ref` with the benches' tail-unit monitor, `op` |
| transconductor | Gm(s) = gm − s·c_m for each of the four cells; go and output, input capacitance a side | each cell as a two-port at its own node CMs from the whole filter's operating point, 5 MHz |
| nodes | C1 = cap + wire + sense + three outputs + two inputs; C2 = cap + wire + sense + gm2's output + gm3's input + next stage; G1, G2 = outputs' go + sense | two-port runs; the node capacitors and wires as drawn in `cells/dalgem.sp` |
| cutoff | −3 dB point of H(s), solved by bisection | the above |
| drift | largest \|fc(T)/fc(27 °C) − 1\| | the five temperatures |
| noise | each cell's input-referred density × Gm, sense and source resistors, through the biquad's transimpedances, 10 kHz to 5 MHz | `.noise` of one gm_cell at gm1's CMs, 85 °C |
| HD3 | each cell's cubic current c3·X³/4 at its input swing X, through the transimpedances at 3 MHz | DC sweep of one gm_cell, ±0.1 V, fifth-order fit |

The table below sets the model beside the transistors at each corner in run H, printed by
`tools/results_table.py --model` from the model bench's figures; the transistor figure is in
brackets (cutoff, drift and noise from the model bench's own whole-filter runs, HD3 from the hd3
bench at the corner's supply).

| figure | unit | typ | slow_cold | fast_hot | slow_hot |
|---|---|---|---|---|---|
| cutoff at 27 C | MHz | 5.032 (5.028) | 4.032 (4.029) | 6.394 (6.387) | 6.129 (6.122) |
| largest cutoff error, -40 to 85 C | % | 0.1018 | 0.09557 | 0.113 | 0.1132 |
| drift, -40 to 85 C | % | 0.8704 (0.8756) | 0.4514 (0.451) | 1.516 (1.511) | 1.771 (1.767) |
| noise at 85 C, 10 kHz to 5 MHz | uVrms | 171.6 (171.3) | 172.1 (171.9) | 167.3 (166.8) | 168.8 (168.8) |
| HD3 at 100 mVpp, 1 MHz | dBc | -53.48 (-53.93) | -45.02 (-45.41) | -61.67 (-62.04) | -61.92 (-62.11) |

Where the model holds and where it stops (run H):

- **Cutoff:** within 0.114% of the transistors at every corner and temperature (limit 3%, aim 1%).
  Each Gm carries the pair's transcapacitance c_m, 15 to 18 fF at the corners' own temperatures;
  without it the first model read the cutoff low ("Dalgem design failures", note 19).
- **Drift and noise:** within 0.01 percentage points and 0.5 µVrms of the transistors.
- **HD3:** 0.2 to 0.5 dB above the transistors, so on the safe side. The model keeps only the pairs'
  cubic term; the output conductances' nonlinearity, the loads' and the CM loops' are left out.
- **Not in the model:** the 1 kΩ source with gm1's input capacitance (42 to 49 fF a side over the
  corners, a pole near 3.5 GHz), mismatch, the common-mode path, and the trim: the model stays at the
  reset code and reads nothing of the trim bench ("Dalgem design review", finding T5).

## 10. Logic

Dalgem's first logic is the serial trim register that loads TRIM0 to TRIM5; it is the next issue,
with its SystemVerilog, its run of the kit's stock OpenROAD flow and its planted logic fault. Until it
lands, `dalgem` holds the reset code 100000 from the kit's tie cells (`cells/trim_reset.sp`; sign-off
includes the kit's stdcell SPICE). The register's five locked rows read "not measured" in run H and
stand on `signoff/pending` with the reason "the trim register is the next issue": `trim_logic_failures`
and `trim_reset_unknown` (its logic bench and reset test, max 0 each), `trim_route_violations` (max 0),
and `trim_slack_slow` and `trim_slack_fast` (min 0 ns), from the flow.

## 11. Open items

`signoff/pending` holds only the five rows of the trim register in run H (section 10); every other row
is met at the four corners and every planted fault is caught. Reported and not met:

- the stretch row `cutoff_spread`, which still reports the untrimmed spread at the reset code, 4.02 to
  6.29 MHz; the trim's own rows close it after trimming (section 6): 5.024 to 5.034 MHz at 27 °C and
  1.2 V, within 3.15% of 5.00 MHz over temperature and supply at every corner;
- the architecture's first-cut HD3 target of −46 dBc at slow_cold (a target, not a limit): −45.41 dBc;
- the stretch row `trim_band_mismatch`, the trimmed band over the mismatch samples: one of 30 samples
  at typ, at its searched code, reaches 4.73% from 5.00 MHz (section 6.3; "Dalgem design failures",
  note 31);
- the project's 3σ window row outside its typical corner: at the crossing of slow process with
  res/cap bcs, where run X2 of "Dalgem design review" draws the 30 samples, it reads −7.5 mV, the loads
  binding hot ("Dalgem design failures", note 32).
