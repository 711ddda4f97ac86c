# Dalgem datasheet

Fully differential second-order gm-C low-pass filter, 5 MHz, for a handset's receive baseband, on IHP
SG13G2 (sg13_lv devices, 1.2 V), with a 6-bit trim of its cutoff.

## 1. Description

Dalgem filters the I or Q channel of a receiver between its mixer or TIA and the next filter stage.
A constant-gm reference biases each of its four transconductors at the current density of the
reference device, so each Gm tracks 1/R of a poly resistor mix and the cutoff holds over temperature.
R carries a 6-bit trim: the reset code 100000 gives the untrimmed nominal R, and a production trim at
27 °C and 1.2 V sets the absolute cutoff. Every analog block is drawn, and
the filter is simulated with each block extracted from its drawing; estimated wire loads remain only on
the runs between blocks.

- Cutoff 4.97 MHz at typical at the reset code; untrimmed spread 3.91 to 6.19 MHz over the four
  corners.
- Trimmed at 27 °C and 1.2 V: within 0.39% of the 5.042 MHz target at every corner and within 0.53%
  over 30 mismatch samples at typical; over −40 to 85 °C and 1.08 to 1.32 V within 3.03% of 5.00 MHz
  at every corner (limit 4%).
- Cutoff drift at most 2.43% from −40 to 85 °C at every corner and supply (limit ±6%).
- 120.6 µW from 1.2 V at typical.
- Output noise at most 172.8 µVrms differential, 10 kHz to 5 MHz, at 85 °C.
- HD3 at most −45.1 dBc at 100 mVpp differential out, 1 MHz.
- PSRR at least 53.8 dB at 1 MHz over 30 mismatch samples.
- Bias within 0.47% of its settled value 5 µs after any supply ramp of 1 µs or 100 µs; the signal
  path settles later (section 5.2).
- Common-mode window at least 33.9 mV at 1.08 V at the searched code of every corner; VCM at least
  48 mV over the window's floor.
- I and Q channels on one bias core and trim word: gain within 0.06 dB (σ) and phase within 0.21° (σ)
  of each other up to 4 MHz (section 11).
- Trim word loaded through a serial port (SCLK, SDI, SLE, RSTN; SDO for a second filter on the same
  line) at 10 MHz; RSTN low or left open holds the reset code (section 10).
- A fourth-order channel filter, `dalgem4`, on the same blocks, bias and register: Butterworth within
  0.43 dB, at least 22.8 dB down at 10 MHz and 46.5 dB at 20 MHz, trimmed within 3.74% of 5.00 MHz
  over temperature and supply, 216.5 µW (section 12).

The figures of sections 5, 6 and 8 come from run K of "Dalgem design review", section 2: `.ci/run` on a
clean clone of commit 7951475 beside the specification's folder with an empty HOME, 2026-12-25, this
machine's 8 cores: `make layout` (six blocks), pytest (147 passed), `make rules`, `make logic` (the
register through the kit's stock OpenROAD flow), then `signoff run` on the six blocks' configurations
and on the filter's, every one SIGNOFF PASS. Section 11 names run M, the I and Q pair at the same
commit. Section 10 (the register, unchanged) keeps runs J and B3, and the curves of section 7 are
drawn from run K. Every locked row is judged at the reset code 100000, RSTN held low; the trim rows
search a code of their own at each corner (section 6). Each figure names its source: **transistors**
(every analog block extracted from its drawing, the register from its routed netlist), **model**
(section 9), **layout** (the drawn blocks) or **flow** (the register's run of the stock flow).

## 2. Block diagram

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
                    ├─ C1 per side    ├─ C2 per side (cap_cmim to VSS)
         ┌─────┐    │                 │
         │ gm4 ├────┤ v1 → v1, inputs crossed (a positive resistor 1/gm4)
         └─────┘    │                 │
         ┌─────┐    │                 │
         │ gm3 ├────┘◄────────────────┘ vout → v1, inputs crossed
         └─────┘
   cmfb1 (one cm_sense, three cm_amp) senses v1 and drives VCMFB1 (CM loads of gm1, gm3, gm4);
   cmfb2 (one cm_sense, one cm_amp) senses vout and drives VCMFB2 (CM loads of gm2).
   biquad: the four gm_cell, C1 and C2 in one drawn block.
```

The transfer function is
`H(s) = Gm1·Gm2 / ((s·C1 + Gm4 + G1)·(s·C2 + G2) + Gm2·Gm3)`, DC gain Gm1/Gm3 less the node losses
G1 and G2: −0.39 to −0.52 dB over the four corners (transistors, ac bench, run L).

R is a fixed rppd strip (10.18 kΩ) and rhigh strip (3.47 kΩ, 15% of R at the reset code) over six binary
rppd segments, each shorted by an NMOS switch whose gate is a trim bit (section 6). The trim register
`dalgem_trim` drives the bits; RSTN low sets them to the reset code 100000 (section 10).

`vcm_gen` sets VCM as the Vgs of a replica of the input pair's unit over V(X) = VBN − Vgs(xf), where
the follower xf is twenty fingers of the tail unit gated by VBN at about 10 nA each: the tail diode's
threshold cancels, so VCM holds one threshold, the pair's, and V(X) follows the tails' saturation
voltage plus a margin ("Dalgem design review", finding V1). At 1.08 V the pair's tail sits 48 to 56 mV
over its knee at −40 °C and 103 to 113 mV at 85 °C over the four corners (transistors, window bench,
design runs of 2026-12-25 on commit 7951475); a 0.3 pF MIM damps the follower's loop.

## 3. Pins

The pins of the top cell `dalgem` are listed in the table below.

| pin | type | description |
|---|---|---|
| INP, INN | analog input | differential input; common mode set by the driver from VCM |
| OUTP, OUTN | analog output | differential output: the C2 nodes, unbuffered, common mode held at VCM by cmfb2 |
| VCM | analog output | common-mode reference for the driver, from vcm_gen; 0.54 to 0.79 V at 1.08 V over the four corners, each at −40 and 85 °C (transistors, window bench, run L, reset code) |
| SCLK | digital input | serial clock, 10 MHz at most; idle low |
| SDI | digital input | serial data, MSB first, sampled on SCLK rising |
| SLE | digital input | latch enable: high at an SCLK rising edge moves the shifted word to TRIM |
| RSTN | digital input | asynchronous reset, active low: TRIM = 100000; weak pull-down, so an open pin holds the reset |
| SDO | digital output | serial data out, launched on SCLK falling, for a second filter's SDI |
| VDD | supply | 1.2 V nominal; the register runs on it too |
| VSS | ground | |

The analog top `dalgem_analog` (in `cells/dalgem.sp`) has the analog pins of `dalgem` and the trim code
in place of the serial port, as the table below gives; the trim bench drives it. The trim bits are also
ports of the bias core `cgm_ref`. In `dalgem` the register drives them (section 10).

| pin | type | description |
|---|---|---|
| TRIM0 … TRIM5 | digital input, VSS or VDD levels | trim code bit k (TRIM5 the MSB); 1 shorts trim segment k, so a higher code gives less R and a higher cutoff; reset 100000 |

## 4. Operating conditions

Every figure holds at the reset code and at the part's own searched code (section 6), under the
conditions in the table below. Codes well above the searched code are outside them: at 1.08 V and
85 °C they starve the PMOS loads, and code 63 on slow devices with bcs passives is failing, the output
common mode below VCM and the DC gain down.

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.08 | 1.2 | 1.32 | V |
| temperature | −40 | 27 | 85 | °C |
| source resistance, a side | | 1 | | kΩ |
| input common mode | | VCM | | V |
| output load, a side: next stage's input pair (one gm_cell on the filter's VBN and VBP) and 100 µm of Metal3 | 60 | 63 | 67 | fF |
| differential output swing for HD3, 1 MHz | | 100 | | mVpp |
| trim code: the reset code, or the part's own searched code (section 6) | | 32 (100000, reset) | | |
| SCLK frequency | | | 10 | MHz |
| digital input levels, SCLK SDI SLE RSTN | VSS | | VDD | V |

- The output load is the next biquad's input pair, its outputs held at VCM; its capacitance, a side,
  is the model bench's admittance run at each corner's own temperature (run H).
- **Hazard:** the next stage's PMOS loads must share the filter's supply. Their gates sit on VBP; on a
  quiet supply of their own they pin VBP, and the PSRR falls ("Dalgem design failures", note 18).
- Any load beyond the stated one adds to C2 and lowers the cutoff (section 7.3).

## 5. Electrical characteristics

### 5.1 Binding rows at each corner

The table below gives each row's figure at each corner in run L, printed by `tools/results_table.py`
from that run's `spec/values.csv` (`make table`). Where a row runs at several supplies, temperatures or
mismatch samples at a corner, the worst is shown with the number of runs. Tag x: simulated with every
analog block extracted from its drawing (capacitance only), the register from its routed netlist; tag
l: logic, a bench that simulates no circuit (the register's RTL in Icarus, the flow's reports), judged
once. Corners: typ = tt, 1.2 V, 27 °C; slow_cold = ss, 1.08 V, −40 °C, res/cap wcs; fast_hot = ff,
1.32 V, 85 °C, res/cap bcs; slow_hot = ss, 1.08 V, 85 °C, res/cap bcs. The rows `trim_err` to
`trim_window_3sigma` run at each corner's process and resistor and capacitor corner, trimmed at 27 °C
and 1.2 V (section 6); the register's rows are in section 10. Rows marked stretch gate nothing and are
reported met or not; `vcm_window*`, `model_drift`, the `trim_err` to `trim_window_3sigma` rows and the
`trimload` rows are the project's own rows, the rest the specification's.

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

### 5.2 Notes on the rows

- **Untrimmed cutoff.** At the reset code the absolute cutoff spreads from 3.91 MHz (slow_cold) to
  6.19 MHz (fast_hot), −21% to +25% of the typical 4.97 MHz, and the stretch row `cutoff_spread`
  misses at three corners. The spread follows the poly and MIM capacitor corners, which move R·C. The
  trim closes it: at each corner's searched code the cutoff is 5.023 to 5.059 MHz at 27 °C and 1.2 V
  (section 6).
- **Reset code.** At typ the searched code is 33, one step from the reset code 32. At every corner the
  locked rows are judged at the reset code; a trimmed part runs the current its code sets, and its
  cutoff and window are judged at that code (the trim rows, section 6).
- **Stretch rows met:** `drift_tight` (worst 2.43%, slow_cold, 1.08 V; limit 3%) and `ibias_supply`
  (worst 0.97%; limit 2%).
- **Drift** rose from at most 1.77% (run J) to 2.43%: the repaired vcm_gen holds the tails nearer their
  knee, where their drain-voltage dependence tilts the cutoff cold; R's rhigh share went from 20% to
  15% to null most of it ("Dalgem design failures", note 57).
- **HD3** keeps 5.1 dB to its limit at slow_cold, 1.08 V.
- **Start-up** errors reach 0.47% 5 µs after the 1 µs ramp (limit 1%): the repaired vcm_gen's follower
  loop still settles there ("Dalgem design failures", note 58). The row reads the bias core's output, a
  tail unit on VBN with its drain held at 0.6 V. VCM and the common-mode loops, and with them the
  transconductors' own tail currents, settle later: 5 µs after a 1 µs ramp they are still settling at
  every corner, slow_cold the slowest.
- **PSRR** is at least 53.8 dB over the 30 samples, against 61.6 dB before the blocks were drawn
  (run J); the cause of the fall was not isolated.
- **Common-mode window:** at least 38.5 mV of margin at 1.08 V (slow_hot, bound at the loads), 48.8 mV
  over 30 mismatch samples at typ and 47.9 mV at three sigma; at the searched codes section 6.6.
- **Mismatch rows in run N** (this part's CI): the fixture's split reordered the decks' devices, so each
  fixed seed draws another sample of the same spread ("Dalgem design failures", note 76): PSRR at
  least 56.77 dB, the window 47.93 mV over the samples and 47.49 mV at three sigma, all met; every
  corner figure is as in run L to four digits but the start-up errors below 1e−4 % and `model_cutoff`
  at slow_hot (0.7116%).
- **Power** counts the register: 0.016 µA at typ with RSTN held low (section 10.4).

### 5.3 Faults that sign-off plants

Run L applied each planted fault to a copy of the design, rebuilt what the fault touches and reran its
row at every corner, in the filter's sign-off and, for `m2_strap`, the core's; the table below gives
what each gave. Every row that a fault fails is met without it.

| fault (a deliberate test bug, `tests/faults/`) | row that must fail | run L |
|---|---|---|
| `mirror_image`: the reference as its mirror image, netlist and layout | cutoff | caught: 9.89 MHz at typ |
| `rhigh_only`: R drawn wholly in rhigh, the fixed strip and every trim unit strip, at the same 22.9 kΩ at the reset code | drift | caught: 11.99 to 13.52%, 12 of 12 runs outside |
| `rhigh_only` again | the model's drift | caught: 12.02 to 13.53%, 4 of 4 corners outside |
| `m2_strap`: one M2 drain strap missing in the drawn core | LVS of `cgm_ref` | caught: 16 NMOS in the layout, 15 in the schematic (parallel ones as one) |
| `trim_lsb_first`: the register's RTL shifts the word LSB first; rebuilt by `make logic` | the logic bench's failures | caught: 19647 disagreements |
| `trim_lsb_first` again | `trimload_code` | caught: 2 bits wrong at each of the four corners |

## 6. Trimmed cutoff

### 6.1 Code, ladder and switches

R is the fixed part, rppd 10.18 kΩ and rhigh 3.47 kΩ, over six binary rppd segments: segment k is
2^k·ΔR, with ΔR = 298 Ω, 1.3% of R. Every segment is built from identical unit strips, rppd w=1 µm
l=4.36 µm (1.19 kΩ = 4·ΔR), so the binary ratios hold at every resistor corner. An NMOS switch (sg13_lv_nmos w=32 µm
l=0.13 µm ng=4) across each segment has the trim bit TRIM[k] on its gate: TRIM[k] = 1 shorts segment
k, so a higher code means less R and a higher cutoff. At the reset code 100000 only segment 5 is
shorted, and R = 10.18 kΩ + 3.47 kΩ + 31·ΔR + Ron = 22.9 kΩ, the untrimmed nominal, with rhigh 15% of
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
  share therefore moves with the code, 15% at the reset code, and rhigh's 15% at that code was set with
  the drift and trim benches ("Dalgem design failures", notes 25 and 57).

### 6.2 Cutoff against code (transistors, trim bench)

The curve below gives the cutoff at every code at 27 °C and 1.2 V at each corner's process and
resistor and capacitor corner, with the target and each corner's searched code (run L). At typ the
codes span 3.63 MHz (code 0) to 7.87 MHz (code 63), 0.73 to 1.58 of the reset code's 4.97 MHz; over
the four corners they span 2.97 MHz (slow_cold, code 0) to 9.92 MHz (fast_hot, code 63). Every step
rises at every corner.

![Cutoff against trim code at the four corners](trim.png)

### 6.3 Trimmed accuracy at each corner (transistors, trim bench)

The table below gives, at each corner in run L, the searched code and its cutoff at 27 °C and 1.2 V,
its error from the 5.042 MHz target, the largest step between neighbouring codes, the MSB step
(011111 to 100000), how far the end codes reach below (code 0) and above (code 63) the target, and the
band of the searched code over −40 to 85 °C and 1.08 to 1.32 V, in percent of 5.00 MHz. The last line
gives the rows' limits.

| corner | code | fc at 27 °C, 1.2 V | error | largest step | MSB step | reach below | reach above | band, −40 to 85 °C, 1.08 to 1.32 V |
|---|---|---|---|---|---|---|---|---|
| typ | 33 (100001) | 5.026 MHz | 0.33% | 1.94% | 1.44% | 27.9% | 56.1% | −2.17 to +1.52% |
| slow_cold | 49 (110001) | 5.059 MHz | 0.33% | 1.90% | 1.43% | 41.0% | 26.4% | −2.82 to +3.03% |
| fast_hot | 13 (001101) | 5.057 MHz | 0.29% | 2.00% | 1.48% | 10.5% | 96.7% | −0.85 to +1.96% |
| slow_hot | 16 (010000) | 5.023 MHz | 0.39% | 1.99% | 1.55% | 14.0% | 90.9% | −2.25 to +1.48% |
| limit | | | max 1.5% | max 2.5% | | min 7% | min 7% | within ±4% |

- **Mismatch at typ.** Over 30 mismatch samples (fixed seed, each sample searched on its own) the
  searched codes run from 30 to 38. The worst error is 0.53% (row `trim_err_mismatch`, limit 1.5%) and
  the worst step 2.13% (row `trim_step_mismatch`, limit 2.5%); no step falls.
- **Band with mismatch.** The stretch row `trim_band_mismatch` reports the band over the mismatch
  samples and gates nothing: the worst sample, at its searched code, reaches 4.92% from 5.00 MHz over
  −40 to 85 °C and 1.08 to 1.32 V ("Dalgem design failures", note 31; section 13).
- The largest step bounds the error of the nearest code at half a step, about 1%, inside the 1.5% row.

### 6.4 Trimmed cutoff over temperature and supply (transistors, trim bench)

The curves below give each corner's searched code over −40 to 85 °C at 1.08, 1.2 and 1.32 V, with the
±4% band around 5.00 MHz shaded (run L). The band's centre lies 0.84% (typ), 1.06% (slow_cold), 0.57%
(fast_hot) and 0.84% (slow_hot) below the cutoff at 27 °C and 1.2 V.

![Trimmed cutoff against temperature at three supplies](trim_band.png)

### 6.5 Production trim

Production trims each part at 27 °C and 1.2 V: it finds the code whose cutoff lies nearest the target
5.042 MHz and loads it. The target is 5.00 MHz moved by the typical band's centre, −0.84% (the trim
bench at typ with every block drawn, run L), so that the trimmed band over −40 to 85 °C and 1.08 to
1.32 V centres on 5.00 MHz. The trim bench does the same on the transistors: it sweeps all 64 codes at
the corner, picks the code nearest the target, and runs that code over temperature and supply. The
code is loaded through the serial port (section 10); after each power-up, RSTN low holds the reset code
until the word is loaded again.

### 6.6 Common-mode window as the part ships (transistors, trim bench)

A part ships trimmed, and a slow part trims to a higher code, where R is lower and every tail runs more
current. The trim bench therefore judges the common-mode window at each corner's searched code, at
1.08 V and −40 and 85 °C, as the window bench measures it (the smaller of the tails' Vds over their knee
and the loads' room over the higher node CM, 25 mV of swing kept). The table below gives run L's
figures; the rows are the project's `trim_window` (at least 0 at every corner) and
`trim_window_3sigma` (at least 0 at three sigma below the mean of 30 fixed-seed mismatch samples, each
searched on its own, at typ and at slow_cold).

| corner | code | VCM, −40 / 85 °C | pair's tail over its knee, −40 / 85 °C | tail margin | load margin | window margin |
|---|---|---|---|---|---|---|
| typ | 33 | 0.564 / 0.721 V | 53.3 / 108.3 mV | 53.3 mV | 111.1 mV | 53.3 mV |
| slow_cold | 49 | 0.616 / 0.794 V | 48.3 / 102.8 mV | 48.3 mV | 33.9 mV | 33.9 mV |
| fast_hot | 13 | 0.514 / 0.653 V | 56.6 / 111.9 mV | 56.6 mV | 184.0 mV | 56.6 mV |
| slow_hot | 16 | 0.595 / 0.742 V | 49.1 / 103.0 mV | 49.1 mV | 94.7 mV | 49.1 mV |

- VCM sits at least 48.3 mV over the window's floor at every corner and code (review V1 asks 45 mV),
  and the floor binds cold, the loads' ceiling hot and at the slow_cold part's high code.
- Over 30 fixed-seed mismatch samples, each searched on its own, the margin is at least 49.1 mV at
  typ (codes 30 to 38; 47.8 mV at 3σ) and at least 21.0 mV at slow_cold (codes 46 to 53; 17.8 mV at
  3σ, σ 5.6 mV), where the loads bind at the high codes.

## 7. Typical curves

Each curve below names its bench and its source: **transistors** (every analog block extracted from
its drawing) or **model** (section 9, every parameter from block runs at that corner on the extracted
blocks). All are at the reset code 100000. All are drawn by `tools/plots.py` (`make plots`) from run
L's folder, as are the trim curves of section 6, so the PNGs are generated.

### 7.1 Response at every corner (transistors, ac bench)

![Differential response at the four corners](response.png)

### 7.2 Cutoff against temperature (transistors, drift bench, 1.08 V)

![Cutoff against temperature at 1.08 V](drift.png)

### 7.3 Cutoff against added output load (model)

The load is added to C2 beyond the stated next stage (run L).

![Cutoff against added output load](fc_load.png)

### 7.4 PSRR against frequency (transistors, psrr bench, 30 mismatch samples at typ)

PSRR is the signal gain over the supply-to-differential-output gain, each sample with its own mismatch
draw; it falls above the cutoff as the signal gain does. The worst sample gives 53.8 dB at 1 MHz
(run L).

![PSRR against frequency](psrr.png)

### 7.5 Output noise density at 85 °C (transistors, noise bench)

![Output noise density](noise.png)

### 7.6 HD3 against output swing (model; dots from the hd3 bench, transistors)

The model puts each cell's fitted cubic term at its own input swing; the dots are the hd3 bench at
100 mVpp (run L).

![HD3 against output swing](hd3_swing.png)

### 7.7 Bias current through both supply ramps (transistors, startup bench, typ, 1.2 V)

The bias core's output through both ramps, a tail unit on VBN with its drain held at 0.6 V (run L);
the row judges it 5 µs after each ramp's end. The signal path settles later (section 5.2).

![Bias start-up through both ramps](startup.png)

### 7.8 Model against the transistors (model bench)

![Model cutoff error over temperature](model_error.png)

## 8. Layout (layout)

### 8.1 Blocks

Every analog block is drawn, each by a short script in `layout/` on the kit's PCells with the sizes of
its subcircuit in `cells/`, and each has its own configuration of kind analog: the kit's DRC deck, LVS,
capacitance extraction and one row on the block alone. Every row of sections 5 to 7 simulates the
blocks extracted from these drawings. The table below gives each block's figures from run K
(`signoff run signoff/<block>.toml`).

| block | size | area | DRC (kit deck, LU.b and wide-metal spacing among its rules) | LVS | wiring | own rows, four corners |
|---|---|---|---|---|---|---|
| `cgm_ref` | 78.60 × 114.71 µm | 9016 µm² | no violation | 47 devices, 10 ports | 330.6 fF | `iu` 2.41 to 6.40 µA (2 to 8) |
| `gm_cell` | 47.69 × 55.22 µm | 2633 µm² | no violation | 7 devices, 10 ports | 144.3 fF | `gm` 67.3 to 95.7 µS (60 to 110); `gain` 24.5 to 27.6 (min 20) |
| `biquad` | 202.96 × 183.41 µm | 37226 µm² | no violation | 32 devices, 16 ports | 992.5 fF | `dc_gain` −0.39 to −0.34 dB (−1 to 0.5); `phase_fc` −94.5 to −94.0° (−120 to −60) |
| `cm_sense` | 45.03 × 76.49 µm | 3444 µm² | no violation | 26 devices, 4 ports | 184.0 fF | `bypass` 60.4 to 77.7 fF (50 to 100) |
| `cm_amp` | 42.09 × 42.02 µm | 1769 µm² | no violation | 5 devices, 6 ports | 55.4 fF | `offset` 3.69 to 16.39 mV (max 17) |
| `vcm_gen` | 129.96 × 60.80 µm | 7902 µm² | no violation | 10 devices, 4 ports | 308.4 fF | `vcm_margin` 56.7 to 122.0 mV (min 45); `vcm_sigma` 2.03 to 2.25 mV (max 4, 30 samples) |
| the filter's blocks | one biquad, one cgm_ref, one vcm_gen, two cm_sense, four cm_amp | 68107 µm² | | | | |

The register `dalgem_trim` adds its 140 × 140 µm die (44 cells, 1005 µm²; section 10).
The kit's DRC deck runs LU.b, the latch-up rule (N+ outside a well within 20 µm of a substrate tie),
and the spacing beside wide metal (M1.e to M5.e) with the rest of its rules. Each block's own row is
printed as its lowest to highest figure over the four corners, with its limit in brackets; `vcm_sigma`
is the σ of 30 fixed-seed mismatch samples at each corner.

- The biquad's array is 4 × 8 units of 13.75 µm (0.286 pF): C1 6 and C2 10 units a side in common
  centroid, p and n interleaved, in a ring of dummy units with both plates on VSS; the unit was
  re-centred so that the typical cutoff lies within 2% of 5.0 MHz with the drawn wiring ("Dalgem
  design failures", note 39). The fourth-order filter's two sections share one smaller unit of their
  own, 9.2 µm (section 12.1).
- `layout/common.py` holds what the scripts share; each script holds its floor plan and matching.

### 8.2 Drawings

The drawings are shown below, each generated by `layout/render.py` (`make png`) from its GDS.

![biquad layout](biquad_layout.png)

The biquad: gm1, gm4, gm3, gm2 at the top, the bus channel, the capacitor array with its dummy ring.

![gm_cell layout](gm_cell_layout.png) ![cm_amp layout](cm_amp_layout.png)

gm_cell (tail row D T T T T D, pair row D A B B A D, load row D P N N P D) and cm_amp (pair and diodes
ABBA, one tail finger).

![cm_sense layout](cm_sense_layout.png) ![vcm_gen layout](vcm_gen_layout.png)

cm_sense (twelve segments a side between dummy strips, the bypass caps) and vcm_gen (the twenty-finger
follower between dummies, the replica, the sink and the mirror, the damping MIM).

![cgm_ref layout](cgm_ref_layout.png)

The bias core: both decoupling caps at the top; the PMOS mirror row interdigitated with dummies in its
well; M2's four units in common centroid around M1 (D M2 M2 M1 M2 M2 D) with two source straps; the
cascode bias, start-up and distribution; a p-tap bar across the NMOS region; the trim row, 23 upright
strips (the 21 unit strips of segments 5 to 0 between two dummy strips) with the six ng=4 switches and
their TRIM labels; at the bottom the rppd and rhigh strips of R's fixed part beside dummy strips.

## 9. Model and where it holds

`dalgem/model.py` is the lossy biquad of section 2 with named parameters; the model bench
(`benches/model.py`) takes every parameter from block runs at the corner being judged, at each of −40,
−15, 27, 55 and 85 °C, and runs the whole filter's AC beside them, at the reset code. The parts are
given in the table below.

| part | equation | parameters, from |
|---|---|---|
| bias | Iu(T), printed | `cgm_ref` with the benches' tail-unit monitor, `op` |
| transconductor | Gm(s) = gm − s·c_m for each of the four cells; go and output, input capacitance a side | each cell as a two-port at its own node CMs from the whole filter's operating point, 5 MHz |
| nodes | C1 = cap + wire + sense + three outputs + two inputs; C2 = cap + wire + sense + gm2's output + gm3's input + next stage; G1, G2 = outputs' go + sense | two-port runs; cap + wire: every capacitor on V1P, V1N, OUTP and OUTN of the extracted biquad in the corner's netlist and the top's runs between blocks, driven differentially, less the wiring that the placed gm_cell hold in their own two-ports |
| cutoff | −3 dB point of H(s), solved by bisection | the above |
| drift | largest \|fc(T)/fc(27 °C) − 1\| | the five temperatures |
| noise | each cell's input-referred density × Gm, sense and source resistors, through the biquad's transimpedances, 10 kHz to 5 MHz | `.noise` of one gm_cell at gm1's CMs, 85 °C |
| HD3 | each cell's cubic current c3·X³/4 at its input swing X, through the transimpedances at 3 MHz | DC sweep of one gm_cell, ±0.1 V, fifth-order fit |

The table below sets the model beside the transistors at each corner in run L, printed by
`tools/results_table.py --model` from the model bench's figures; the transistor figure is in
brackets (cutoff, drift and noise from the model bench's own whole-filter runs, HD3 from the hd3
bench at the corner's supply).

| figure | unit | typ | slow_cold | fast_hot | slow_hot |
|---|---|---|---|---|---|
| cutoff at 27 C | MHz | 5.002 (4.97) | 4.032 (4.008) | 6.292 (6.248) | 5.958 (5.917) |
| largest cutoff error, -40 to 85 C | % | 0.6644 | 0.6194 | 0.7196 | 0.7117 |
| drift, -40 to 85 C | % | 1.538 (1.543) | 2.413 (2.426) | 0.9179 (0.8972) | 1.475 (1.492) |
| noise at 85 C, 10 kHz to 5 MHz | uVrms | 172 (171.9) | 172.7 (172.8) | 167.8 (167.6) | 170.2 (170.3) |
| HD3 at 100 mVpp, 1 MHz | dBc | -53.42 (-53.85) | -44.67 (-45.08) | -61.58 (-61.96) | -61.59 (-61.83) |

Where the model holds and where it stops (run L):

- **Cutoff:** within 0.72% of the transistors at every corner and temperature (limit 3%, aim 1%),
  against 0.114% before the blocks were drawn: the node capacitance now comes from the extracted
  biquad, less the placed cells' own wiring, which the two-ports hold ("Dalgem design failures",
  note 42); the segmented sense strings add a little (note 47). Each Gm carries the pair's
  transcapacitance c_m; without it the first model read the cutoff low (note 19).
- **Drift and noise:** within 0.03 percentage points and 0.2 µVrms of the transistors.
- **HD3:** 0.2 to 0.4 dB above the transistors, so on the safe side. The model keeps only the pairs'
  cubic term; the output conductances' nonlinearity, the loads' and the CM loops' are left out.
- **Not in the model:** the 1 kΩ source with gm1's input capacitance (42 to 49 fF a side over the
  corners, a pole near 3.5 GHz), mismatch, the common-mode path, and the trim: the model stays at the
  reset code and reads nothing of the trim bench ("Dalgem design review", finding T5).

## 10. Trim register (logic)

### 10.1 Serial interface

`dalgem_trim` (`rtl/dalgem_trim.sv`, SystemVerilog) is a 6-bit shift register and a 6-bit trim latch on
the filter's VDD and VSS, built from the kit's sg13g2 stdcells by the stock OpenROAD flow. The table
below gives what each event does.

| event | action |
|---|---|
| SCLK rising, SLE = 0 | the shift register takes SDI at its bottom bit and moves up: the word enters MSB (TRIM5) first |
| SCLK rising, SLE = 1 | the shift register's word moves to TRIM0 to TRIM5; no shift |
| SCLK falling | SDO takes the shift register's top bit |
| RSTN low, asynchronous | TRIM = 100000; shift register and SDO cleared |

- **Loading a word.** RSTN high; six SCLK rising edges with SDI set up before each, MSB first; then
  one rising edge with SLE = 1. TRIM changes on that edge only and holds while SCLK idles, so no clock
  reaches the filter once the word is loaded.
- **I and Q filters on one line.** SDO of filter A drives SDI of filter B; SCLK, SLE and RSTN are
  shared. Twelve SCLK rising edges shift both words, the first six bits ending in B and the last six in
  A, and one rising edge with SLE = 1 latches both. SDO leaves on the falling edge, so B's sampling edge
  comes half a period after A launches.
- **Reset.** RSTN has an on-chip pull-down, sg13_lv_nmos w=0.15 µm l=40 µm with its gate at VDD:
  an open RSTN holds the reset code. Driven high it takes 0.34 to 0.66 µA over the four corners (run
  B3, section 10.4).
- The register holds its word only while VDD is up: after each power-up, RSTN low (or open) gives the
  reset code until the word is loaded again.

### 10.2 Timing (flow)

The table below gives the register's timing at its pins from run J's `make logic`: `flow/slack.tcl`
on the routed register with its extracted wiring, one Liberty corner loaded at a time (the kit's slow
1.08 V, 125 °C and fast 1.32 V, −40 °C views), cells and nets derated by 5% early and late. A negative
hold or removal time means the signal may change before the edge. The requirements leave out the
clock uncertainty of `flow/constraint.sdc` (0.20 ns setup, 0.05 ns hold).

| parameter | slow | fast | unit |
|---|---|---|---|
| SCLK frequency, as constrained | 10 | 10 | MHz |
| SDI setup / hold to SCLK rising | 0.159 / 0.043 | 0.057 / 0.020 | ns |
| SLE setup / hold to SCLK rising | 0.929 / −0.035 | 0.384 / −0.013 | ns |
| RSTN recovery / removal to SCLK rising | 0.734 / −0.137 | 0.306 / −0.041 | ns |
| RSTN recovery / removal to SCLK falling (SDO register) | 0.744 / −0.512 | 0.309 / −0.191 | ns |
| SCLK falling to SDO, max / min, 20 fF | 0.805 / 0.700 | 0.341 / 0.296 | ns |
| worst setup slack at 10 MHz, SDI and SLE arriving 50 to 70 ns after SCLK rising | 18.995 | 19.459 | ns |
| worst hold slack (rows `trim_slack_slow`, `trim_slack_fast`: the worse of the two) | 0.368 | 0.125 | ns |

The constraints take the serial port as SPI mode 0: the controller, or the filter ahead on a shared
line, launches SDI and SLE on SCLK falling, and RSTN is released while SCLK is low. The `trimload`
bench (section 10.5) loads a word at 10 MHz through 1 kΩ sources with 1 ns edges on the transistors at
each corner.

### 10.3 Layout (flow)

The routed register is shown below: the serial pins on the left edge, towards the pads, and TRIM0 to
TRIM5 in order on the bottom edge, towards `cgm_ref`, inside the stock power ring and stripes.
`layout/render.py` (`make logic-png`) drew the PNG from the flow's GDS, so it is generated.

![dalgem_trim routed](trim_layout.png)

Its figures from run J's `make logic` are listed in the table below.

| figure | value |
|---|---|
| die | 140 × 140 µm = 19 600 µm²; core 99.84 × 94.50 µm, 208 sites by 25 rows |
| cells | 44: 13 flip-flops (sg13g2_dfrbpq_1), 11 mux2, 1 a21oi, 1 nor2, 3 inverters, 3 clock buffers, 12 buffers; 2336 fill cells |
| cell area | 1005 µm², 11% of the core |
| routing | 0 violations after detailed routing (row `trim_route_violations`); 1237 µm of wire on Metal2 and Metal3, 248 vias |
| TRIM5 | stored inverted: the kit's flip-flop with reset resets to 0 only |
| flow time | 41 s wall on 2 cores (`make logic`, synthesis to GDS, slack and SPICE) |

- The die is set by the stock power grid, whose ring sits 20 µm inside the die and whose stripes want a
  core of about 100 µm, not by the cells; the macro that places both blocks comes later.
- The whole-circuit decks simulate the register from this run's routed netlist as the kit's stdcell
  subcircuits (`flow/spice.py` writes `build/logic/dalgem_trim.sp`); the flow's wiring parasitics are
  not carried into ngspice.

### 10.4 Static current (transistors, budget bench)

The table below gives run B3 (`signoff sim signoff/dalgem.toml budget` at each corner in run J's
clone): the register's own supply current with RSTN held low, as in every locked row, and with RSTN
released, holding its word, means over 30 to 50 µs and 55 to 60 µs; and the current into RSTN when it
is driven high, which the pull-down takes from the driver, not from VDD.

| corner | register, RSTN low | register, RSTN high | into RSTN, high |
|---|---|---|---|
| typ | 0.016 µA | 0.013 µA | 0.60 µA |
| slow_cold | 0.001 µA | 0.001 µA | 0.51 µA |
| fast_hot | 0.561 µA | 0.547 µA | 0.66 µA |
| slow_hot | 0.009 µA | 0.008 µA | 0.34 µA |

### 10.5 Rows

The register's rows are judged once each (logic and flow) or at every corner (`trimload`); the table
below gives run J's figures.

| row | bench | limit | run J |
|---|---|---|---|
| `trim_logic_failures` | `trim_logic`: the RTL against a reference model in Icarus, 4000 SCLK cycles from a fixed seed, 32 828 checks of TRIM and SDO on two registers chained through SDO; latches after 0, 1 to 5, 6 and more bits; resets inside a word from SCLK low and high and held over edges | max 0 | 0 |
| `trim_reset_unknown` | the same bench's reset test: outputs X or Z with RSTN low and the other inputs X or Z, with them known, and after RSTN's release | max 0 | 0 |
| `trim_route_violations` | `trim_flow`: the route log and DRC report of `make logic` | max 0 | 0 |
| `trim_slack_slow`, `trim_slack_fast` | `trim_flow`: section 10.2 | min 0 ns | 0.368 ns, 0.125 ns |
| `trimload_code` | `trimload`: TRIM bits read from the nets off 100000 after reset plus those off the word after the latch | max 0 | 0 at each corner |
| `trimload_current` | `trimload`: tail-unit current with the word loaded against the same filter with the word from sources | max 0.5% | at most 1.7·10⁻⁵ % |

The table below gives `trimload` at each corner (transistors, run J): a 1 µs supply ramp, RSTN released
at 1.5 µs, the word 010110 shifted in at 10 MHz from 6 µs through 1 kΩ sources with 1 ns edges and
latched at 6.6 µs, a 5 MHz sine of 50 mV peak at the input throughout; the codes are read from the
TRIM nets, the gains over 4 to 6 µs (reset code) and 12 to 14 µs (the word).

| corner | code after reset | code loaded | Iu loaded | Iu, word from sources | gain at 5 MHz, reset code | gain at 5 MHz, word | moved |
|---|---|---|---|---|---|---|---|
| typ | 32 | 22 | 3.907 µA | 3.907 µA | −3.55 dB | −4.75 dB | −1.20 dB |
| slow_cold | 32 | 22 | 2.369 µA | 2.369 µA | −6.11 dB | −7.63 dB | −1.51 dB |
| fast_hot | 32 | 22 | 6.104 µA | 6.104 µA | −1.97 dB | −2.74 dB | −0.77 dB |
| slow_hot | 32 | 22 | 6.017 µA | 6.017 µA | −2.32 dB | −3.05 dB | −0.73 dB |

The loaded filter's gain equals the one with the word from sources to the printed digit at every
corner: the cutoff moved to the word's.

## 11. Matching of an I and Q pair (transistors, iq bench)

A receiver runs an I and a Q filter side by side; they share one bias core and one trim word, so what
separates them is mismatch. The iq bench (`benches/iq.sp`, `make matching`, outside CI) builds two
channels (`dalgem_chan`: biquad, vcm_gen and both CM loops) on one `cgm_ref` at the typical searched
code 100000, each driven from the same source through 1 kΩ a side and loaded by its own next stage, and
runs 30 fixed-seed mismatch samples at typ with every block extracted; `tools/matching.py` gives each
figure's mean and σ over the samples. The table below gives run M (section 2 of "Dalgem design
review").

| figure | unit | mean | σ |
|---|---|---|---|
| differential output offset, I | mV | −0.24 | 5.27 |
| differential output offset, Q | mV | 1.80 | 4.53 |
| output CM over VCM, I | mV | 9.21 | 4.89 |
| output CM over VCM, Q | mV | 9.19 | 6.14 |
| cutoff, I | MHz | 4.913 | 0.089 |
| cutoff, Q | MHz | 4.910 | 0.094 |
| cutoff, Q against I | % | −0.06 | 0.54 |
| gain, Q against I, 1 MHz | dB | 0.006 | 0.049 |
| gain, Q against I, 2.5 MHz | dB | 0.006 | 0.048 |
| gain, Q against I, 4 MHz | dB | 0.003 | 0.056 |
| phase, Q against I, 1 MHz | ° | −0.011 | 0.093 |
| phase, Q against I, 2.5 MHz | ° | −0.036 | 0.202 |
| phase, Q against I, 4 MHz | ° | −0.064 | 0.210 |

- **Cutoff.** Each channel's cutoff spreads by 1.8% (σ) over the samples, which the part's own trim
  takes out for the pair together; the two channels of one part differ by 0.54% (σ), which one trim
  word cannot take out. At three sigma that is 0.17 dB of gain and 0.63° of phase between I and Q at
  4 MHz.
- **Output CM.** Both outputs sit 9.2 mV over VCM on average: the CM amplifier's systematic offset
  (the cm_amp bench alone reads 6.4 mV at typ). The window rows take
  the node CMs as they are, so this costs window margin and nothing else; it is recorded, not mended.
- **Output offset.** The differential offset, 5 mV (σ) at the output, comes mostly from the four
  pairs; it is referred to the input at the DC gain of about −0.43 dB.
- The mean cutoff over the samples, 4.91 MHz, lies 1.1% under the same bench without mismatch
  (4.970 MHz, output CM 10.1 mV over VCM; `signoff sim tools/matching.toml iq --corner typ --samples 0`
  at the same commit); why the samples' mean lies lower was not isolated.

## 12. Fourth-order channel filter (dalgem4)

A 10 MHz channel needs its neighbour taken down: the second-order filter gives 12 dB at 10 MHz, a
fourth-order Butterworth 24 dB. `dalgem4` is a second product beside `dalgem`, built from the same drawn
leaves, the same trimmed bias core and the same register: two sections at one f0 of 5.00 MHz,
`biquad_a` (Q 0.541) first and `biquad_b` (Q 1.307) second, so that blockers are taken down before the
section that peaks. One serial word sets both sections. The figures of this section come from run N1
of "Dalgem design review", section 2 (`signoff run signoff/dalgem4.toml` on commit 2fb861d), unless a
figure names another run; every analog block is simulated extracted from its drawing. Run N, the
clean-clone CI of commit 043026a, gave every figure of N1 again.

- Cutoff 4.89 MHz at typical at the reset code; at the searched code of every corner within 0.65% of
  the 5.034 MHz target, and over −40 to 85 °C and 1.08 to 1.32 V within 3.74% of 5.00 MHz (limit 4%).
- Passband within 0.43 dB of the fourth-order Butterworth at its own −3 dB point, at every corner,
  temperature and supply at the searched code, and within 0.36 dB over 30 mismatch samples.
- Attenuation at least 22.76 dB at 10 MHz and 46.54 dB at 20 MHz (limits 21 and 44 dB).
- 216.5 µW from 1.2 V at typical; output noise at most 286.9 µVrms at 85 °C; HD3 at most −42.4 dBc at
  100 mVpp out, 1 MHz; input-referred IIP3 of out-of-band tones at 11 and 18 MHz at least −7.4 dBVp.

### 12.1 Circuit

The top `cells/dalgem4.sp` places the sections in series: `biquad_a`'s outputs drive `biquad_b`'s gm1
gates directly, at VCM. One `cgm_ref` biases the eight cells, the eight `cm_amp`, `vcm_gen` and the next
stage, about twice the second-order filter's units on VBN and VBP. Each section has two common-mode
loops as in `dalgem`: on v1 one `cm_sense` and three `cm_amp`, on the output one of each.
`dalgem4_analog` brings TRIM0 to TRIM5 out for the benches; `dalgem4` holds the register and the
RSTN pull-down of `dalgem`, with the same pins (section 3).

Both sections have the biquad's topology, four equal gm_cell with one damping cell; Q is
√(C1/C2)·gm/gm4 lossless, and the node losses set the drawn ratios. The table below gives each
section's capacitors and its figures from its own configuration (`signoff run
signoff/biquad_a.toml`, `signoff/biquad_b.toml`: ideal bias and CM loops, its following load, every
block extracted, typical corner).

| section | Q, design | C1 : C2 a side (units) | C1, C2 a side | Q, extracted | f0, extracted | Q over four corners |
|---|---|---|---|---|---|---|
| `biquad_a` | 0.541 | 8 : 30 | 1.03 pF, 3.85 pF | 0.535 (−1.1%) | 5.035 MHz (+0.7%) | 0.532 to 0.535 (limit 0.525 to 0.557) |
| `biquad_b` | 1.307 | 26 : 10 | 3.34 pF, 1.28 pF | 1.302 (−0.4%) | 5.016 MHz (+0.3%) | 1.265 to 1.312 (limit 1.242 to 1.372) |

One unit `cap_cmim` of 9.2 µm (0.128 pF) serves both arrays. Its ratio residual is what one unit moves:
one unit more on `biquad_a`'s C1 moves its Q and f0 by about 4%, one more on `biquad_b`'s C2 moves f0
by 4% and Q by 3%; the counts chosen leave the two f0 0.4% apart at typical and 0.55% at most over the
corners, and the Qs within 1.1% of design. The drawn ratios lie off the lossless ones (8:30 = 0.27
against 0.29; 26:10 = 2.6 against 1.71) because v1 carries five cell terminals, a `cm_sense` and the
array's wiring (0.25 and 0.43 pF a side on C1, 0.40 and 0.22 pF on C2). A 0.31 pF unit could not hold
both ratios and one f0 ("Dalgem design failures", note 62).

### 12.2 Rows at each corner (transistors)

Every deck that judges the part as it ships finds its own code: at 27 °C and 1.2 V it bisects the TRIM
sources of `dalgem4_analog` on the cutoff (six AC runs and the nearer neighbour, `benches/search4.sp`),
prints the code, restores the corner's temperature and supply and then measures. The searched codes
are 35 (typ), 49 (slow_cold), 15 (fast_hot) and 19 (slow_hot), the same in every searched deck and in
the trim bench `trim4`, which sweeps all 64 codes. The table below gives each row's worst figure at each
corner in run N1, printed by `tools/results_table.py build/signoff/dalgem4`; rows are the project's own,
not locked, and marked as in the README's results.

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

- `cutoff4` and `passband4_reset` are judged at the reset code, as the part powers up: the reset code's
  shape holds at every corner (the sections' Q rests on ratios, not on the trim), and the damping fault
  aims there. `lowpass4` is the low-pass gate of review Q3 as a row: a fourth-order low-pass sits at
  −180° at its −3 dB point.
- `passband4`, `stop10`, `stop20` (`pass4` bench), `noise4`, `hd3_4`, `iip3_oob` and `window4` are
  judged at the searched code; the passband bench runs nine conditions (−40, 27 and 85 °C at 1.08, 1.2
  and 1.32 V), each with its own bias check.
- `hd3_4_reset` is the reset code's HD3, printed beside `hd3_4`: −38.41 dBc at slow_cold, where a slow
  part runs at its lowest current; the part as it ships reads −42.42 dBc there (stretch row, gates
  nothing; "Dalgem design failures", note 68).
- `iip3_oob` drives two tones of equal size at 11 and 18 MHz and reads IM3 at 4 MHz, at −30 and
  −24 dBVp each; the slope of IM3 between them is 2.98 to 3.00 dB/dB, so the figure is not read off a
  compressed point.
- `window4` is the smaller of the tails' room over their knee and the loads' room above each of the
  four node CMs; its three-sigma rows draw 30 samples at slow_cold and slow_hot (review Q5).
- `startup4_1us` and `startup4_100us` read the bias core's output as `startup` does; the signal path
  settles later, as in `dalgem` (section 5.2).
- `model4_cutoff` waits for the cascade's model (section 13).

### 12.3 Response at the searched code

The response at each corner's searched code, 27 °C and 1.2 V, is drawn below against the Butterworth
at 5.00 MHz, with the stopband limits and the passband band of ±0.5 dB from the Butterworth at each
response's own −3 dB point (`tools/plots.py build/signoff/dalgem4 "run N1" response4`, generated).

![dalgem4 response](response4.png)

The stopband, each corner's least attenuation over −40 to 85 °C and 1.08 to 1.32 V at its searched
code, is given in the table below (run N1, `pass4` bench).

| corner | fc at 27 °C, 1.2 V | fc over temperature and supply | at 10 MHz | at 20 MHz |
|---|---|---|---|---|
| typ | 5.056 MHz | 4.937 to 5.112 MHz | 22.76 dB | 46.54 dB |
| slow_cold | 4.999 MHz | 4.817 to 5.085 MHz | 22.86 dB | 46.64 dB |
| fast_hot | 5.028 MHz | 4.907 to 5.078 MHz | 23.02 dB | 46.84 dB |
| slow_hot | 5.054 MHz | 4.935 to 5.115 MHz | 22.81 dB | 46.62 dB |

The ideal fourth-order Butterworth at 5.00 MHz gives 24.1 dB at 10 MHz and 48.2 dB at 20 MHz; the
trimmed cutoff's spread and the sections' Q residual take about 1.3 dB of it.

### 12.4 Layout (layout)

The sections are drawn by `layout/biquad.py` from their netlists, as the biquad: the four cells in one
row over the bus channel and the capacitor array in common centroid, p and n interleaved, in a ring of
dummy units. The table below gives their figures from their configurations (DRC, LVS, capacitance
extraction and the Q row), run in the helper's tree at commit 7d886fc and again in run N.

| block | size | area | array | wiring | own row, four corners |
|---|---|---|---|---|---|
| `biquad_a` | 196.36 × 206.92 µm | 40631 µm² | 8 × 10 units, 76 used, 4 spare as dummies | 1189.9 fF | `q` 0.532 to 0.535 (0.525 to 0.557) |
| `biquad_b` | 211.96 × 181.38 µm | 38445 µm² | 6 × 12 units, 72 used | 1185.3 fF | `q` 1.265 to 1.312 (1.242 to 1.372) |
| the filter's blocks | both sections, one cgm_ref, one vcm_gen, four cm_sense, eight cm_amp | 123922 µm² | | | |

![biquad_a layout](biquad_a_layout.png) ![biquad_b layout](biquad_b_layout.png)

`biquad_a` (left) and `biquad_b` (right): gm1, gm4, gm3, gm2 at the top, the buses, the array.

### 12.5 Faults that sign-off plants

Each fault is a patch that sign-off applies to a copy of the project, rebuilding the drawing where the
patch reaches it; the table below gives what caught each in run N1.

| fault | patch | caught by |
|---|---|---|
| `biquad_b_straight` | `biquad_b`'s damping cell gm4 wired straight, in `cells/biquad_b.sp` and so in its drawing (`make layout`) | `passband4_reset`: 2.03 to 2.59 dB at the four corners (limit 0.5 dB), the response peaking |
| `rhigh_only4` | R drawn wholly in rhigh, as the second-order filter's `rhigh_only` | `trim4_band`: 12.51 to 13.82% at the four corners (limit 4%) |
| `biquad_b_c1_open` | one C1 unit of `biquad_b` drawn with its top plate open | LVS of `biquad_b` (run N) |

### 12.6 Cost of the checks

The configuration's CPU time was estimated from one corner before it joined CI. The table below gives
the CPU time of one run of each bench at typ (`signoff sim signoff/dalgem4.toml BENCH --corner typ
--samples 0`, user time, 2026-12-26, the helpers' and the working tree's runs while designing, every
block extracted but, for the rows marked †, the sections still schematic), and how many runs the
configuration makes of it.

| bench | CPU, one run at typ | runs in the configuration |
|---|---|---|
| `ac4` | 26 s | 4, and 4 more under the damping fault |
| `pass4` (search and nine conditions) | about 35 s | 4 + 30 samples |
| `trim4` (64 codes and 15 conditions) | 167 s | 4, and 4 more under the rhigh fault |
| `noise4` † | 40 s | 4 |
| `hd3_4` † | 46 s | 4 |
| `hd3_4r` † (the register's transistors) | 110 s | 4 |
| `iip3_oob` † | 56 s | 4 |
| `cmfb4` † | 31 s | 4 |
| `window4` † | 17 s | 4 + 2 × 30 samples |
| `startup4` † | 103 s | 4 |
| `psrr4` † | 31 s | 4 + 30 samples |
| `power4` † | 20 s | 1 |

That is about 80 CPU minutes, 10 to 12 minutes on this machine's 8 cores. Measured: the spec check
took 588 s alone on the machine (commit 4851fd6), and 1370 s with its faults' 329 s after it in run N1,
where the second-order filter's sign-off ran beside it (104 CPU minutes in all).

## 13. Open items

For `dalgem`, nothing is open: in run L every row is met at the four corners with every analog block
extracted, the register's rows included, every planted fault is caught, and the filter's and the six
blocks' configurations give SIGNOFF PASS. `signoff/pending` holds one row, `dalgem4`'s
`model4_cutoff`, whose bench comes with the cascade's model in a later part, so `dalgem4`'s
configuration reads SIGNOFF OPEN. Reported and not met:

- the stretch row `cutoff_spread`, which still reports the untrimmed spread at the reset code, 3.91 to
  6.19 MHz; the trim's own rows close it after trimming (section 6): 5.023 to 5.059 MHz at 27 °C and
  1.2 V, within 3.03% of 5.00 MHz over temperature and supply at every corner;
- the architecture's first-cut HD3 target of −46 dBc at slow_cold (a target, not a limit):
  −45.08 dBc;
- the 30-minute aim of CI: run N took 51 min 14 s, two thirds of it the second-order filter's own
  checks (README, section 7); and the architecture's budget of 150 CPU-minutes for `make test`: run
  N5 took 330 (row `cost_of_signoff` in `signoff/pending`);
- `dalgem4`'s stretch row `hd3_4_reset`, the reset code's HD3 at slow_cold: −38.41 dBc against
  −40 dBc; the searched code meets the row (−42.42 dBc, section 12.2); the linearised transconductor
  is the mend if the reset code must meet it;
- the stretch row `trim_band_mismatch`, the trimmed band over the mismatch samples: the worst of 30
  samples at typ, at its searched code, reaches 4.92% from 5.00 MHz (section 6.3; "Dalgem design
  failures", note 31).

Met with less room than before the blocks were drawn: `startup_1us` (at most 0.47%, limit 1%;
"Dalgem design failures", note 58) and PSRR (53.8 dB, limit 35 dB; the cause not isolated).
