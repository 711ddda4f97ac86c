# Dalgem design failures

One note a failure met while designing: what failed, its cause and its fix. Figures come from block decks
run while designing (2026-12-25) unless a sign-off run is named; runs are named in section 2 of "Dalgem
design review".

## 1. Bias core (cgm_ref)

1. **Reference current followed the supply (7.5% over 1.08 to 1.32 V).** Cause: M2's drain follows VDD
   through the PMOS diode, and at L = 2 µm its output resistance is low. Fix: a cascode on M2; 0.93%
   worst now.
2. **The first cascode bias put M2 in triode when cold (drift 11%).** Cause: a weak NMOS diode (L = 8 µm)
   as the cascode gate rose from 0.45 to 0.65 V over temperature. Fix: the cascode gate is a replica of
   the cascode device stacked on a low-density diode, holding M2's drain near 0.32 V everywhere.
3. **A second cascode bias failed over corners.** Cause: an M1-unit diode over an rppd resistor gives
   Iu·R, which moves about 4x across corners and temperature. Fix: the replica stack of note 2.
4. **The tails copied Iu 25% high at ff, 85 °C, and the cutoff rose 3.8% hot.** Cause: the first cut held
   the VBN diode's drain with a cascode whose source fell from 0.21 V cold to 0.09 V hot, into the
   triode edge of a weak-inversion device, while the tails rose from 0.15 to 0.24 V; the tail current
   over 4·I(M1) went from 0.98 to 1.18 (ff, 1.32 V), and lengthening the tails alone made it 1.25 (drift
   6.6%). Fix: a plain VBN diode (drain at VBN, 0.19 to 0.28 V) and tail units at L = 4 µm (w=16u l=4u)
   in every block: the copy now stays within 0.91 to 1.03 of I(M1) over corners and temperature.
5. **Gm(T) bows down at both ends, so the rppd:rhigh split only tilts it.** Cause: the core's own bow
   and the pair's body effect in moderate inversion (pair gm over M1's gm rises 9% from −40 to 85 °C).
   Kept: the split is set against the whole filter over all four corners (note 9).

## 2. Transconductors, CM loops and VCM

6. **The common-mode window closed at 1.08 V and 85 °C in the first designs.** Cause: Vgs(pair) +
   Vdsat(tail) + Vsdsat(load) + 25 mV exceeded 1.08 V hot. Fix then: tail and load units at low density
   (w=8u and w=16u at Iu); superseded by note 12.
7. **Node losses come from the pairs, not the loads (G1 about 12% of Gm).** Cause: at L = 2 µm, fixed by
   M1's density, a pair's output conductance is about 3% of its gm. Fix: C1/C2 = 0.6 instead of 0.5, so
   Q is about 0.707 with the losses counted.
8. **vcm_gen with its triode device gated by VCM put VCM too low cold and too high hot.** Cause: the
   triode drop is Iu·Ron, and both rise hot. Fix: the triode device gated by a diode at a fixed current
   ratio, plus a rhigh margin resistor.
9. **Drift reached 5.7% at slow_cold with rhigh 30% of R (first cut).** Cause: the filter's cutoff rises
   with temperature more than a bare pair's Gm. Fix then: rhigh 12% of R, later 10%; now 20% (note
   25), set by the drift bench over the four locked corners and three supplies each.
10. **VCM spread about 20 mV (one sigma) in the mismatch run; the window was one sigma deep (F5).**
    Cause: small devices at Iu/4 and Iu/2 in vcm_gen and a small cmfb pair. Fix: vcm_gen's reference
    branch two tail-unit quarters at L = 4 µm, its pair replica at twice M1's area (M1's density at
    Iu/2) and the cmfb pair at four times (M1's W/L): VCM sigma 12.5 mV, node CM sigma 14.8 mV.
11. **The CM loops lost 25 to 50 mV to VCM at 85 °C and had 9 dB of DC gain at slow_hot (F6).** Cause: the
    loads sat at the edge of saturation, so the loops ran out of drive. Fixed by note 12's headroom: loop
    gains in run S2 are 20.0 dB (loop 1) and 26.9 dB (loop 2) at their lowest (slow_hot, 1.08 V), and
    node CMs within 17 mV of VCM at the four corners. The
    window rows take the node CMs as they are, so the remaining CM error is inside their margins; the
    amplifier was not changed.

## 3. Headroom at slow_hot (F1)

12. **Drift 9.6% at ss, res bcs, 1.08 V, 85 °C (F1).** Cause: the constant-gm bias lifts the pair's Vgs
    by about 120 mV from −40 to 85 °C (its current nearly doubles as mobility falls) and the pair sat at
    gm/ID 7.7; at 85 °C the loads kept 0.22 V and the tails 0.23 V, both within 50 mV of their knees, and
    the loads' output conductance took 10% of Gm per output (DC gain −1.1 dB). Fix: every NMOS at M1's
    density at a third less density (M1 unit w=1.5u l=2u, pair w=3u): the pair's Vgs there falls from
    0.635 to 0.51 V, loads keep 0.30 V, DC gain −0.46 dB, drift 1.12% at slow_hot. Iu falls from 5.0 to
    4.0 µA at typ, and power from 159 to 123 µW.
13. **With the wider unit and 12% rhigh the cutoff rose 4.4% from −40 to 85 °C.** Cause: gm·R of the
    reference falls less steeply at the lower density, and note 4's over-copy added to it. Fix: note 4,
    then rhigh 10% of R: worst drift 2.10% over every corner and supply (fast_hot, 1.08 V).
14. **The window criterion passed a filter that was losing gain (F1).** Cause: a knee at gds/Id = 1/V
    lets a load pair take about 10% of Gm. Fix: the knee is chosen per unit for the filter's figures:
    1/V for tails (their current moves under 1% per 10 mV of CM) and 0.2/V for loads (a load pair then
    costs under 2% of Gm an output). The weak-inversion NMOS tail at L = 4 µm never falls below 0.3/V
    (drain-induced rise), so a common knee of 0.2/V cannot serve both.
15. **HD3 margin at slow_cold fell from 10 dB to 5 dB.** Cause: the lower density raises gm/ID, most
    where it is already highest (cold, slow). Kept: −45.1 dBc against −40 dBc; the architecture's
    target of −46 dBc is missed by 0.9 dB.
16. **VCM rises faster with temperature than the window (fixed by note 24).** At slow_hot's process,
    VCM rose 189 mV from −40 to 85 °C while the window's centre rose about 50 mV: the tails limited the
    window cold and the loads hot (27 mV smallest margin at slow_hot, 18 mV at three sigma at typ).
    Cause: the rhigh margin resistor carried Iu/2, which nearly doubles over the range. Left open until
    the trim (note 23) made it fail a row.

## 4. Benches

17. **The first window criterion called cold tails unsaturated.** Cause: a 2% deficit under a line fitted
    from 0.4 to 0.5 V reads the drain-induced rise of a weak-inversion NMOS as lost saturation. Fix: the
    knee where gds/Id falls below a bound (note 14 for the bounds).
18. **A quiet supply on the next-stage load lost 15 dB of PSRR.** Cause: the load cell's PMOS gates
    (about 0.4 pF) sit on VBP; with its own supply held quiet in the PSRR run, they pin VBP instead of
    letting it follow VDD, and the filter's loads see the ripple. Fix: the load's supply carries the same
    AC as VDD in the psrr bench (it is the same rail in the receiver); worst sample 49.6 dB before, 65.2 dB after (63.8 dB in run S2).
    The README states that the next stage's loads must share the filter's supply.

## 5. Model

19. **The first model read the cutoff 0.74 to 0.80% low at typical.** Cause: each cell's Gm was taken
    as the real part of its forward admittance at 5 MHz, leaving out the pair's transcapacitance
    (about 15 fF: Im(Y21) = −0.52 µS against Gm = 80.7 µS at typical, 27 °C), a phase lag of
    0.37° that raises Q. Fix: Gm(s) = gm − s·c_m in the model, c_m from the same two-port run; the
    error is now 0.10% at typical and at most 0.115% at the four corners (model bench runs while
    designing, `signoff sim signoff/dalgem.toml model`).
20. **The model's drift row could not catch the rhigh fault at slow_cold.** Cause: the block deck
    judged its bias by a tail unit with its drain at VBN, which reads about 16% below the benches'
    monitor (drain at 0.6 V); with R wholly rhigh it read 1.69 µA at −40 °C, under the 2 µA floor,
    so the bench refused to print and the fault counted as no catch. Fix: the block deck uses the
    benches' monitor, so its guard judges what every other bench's does; the model then reads 14.68%
    drift there (transistors 14.67%).

## 6. Layout build

21. **A planted fault's layout build failed with a missing `/tmp/rfnmos_code_pre.py`.** Cause: the
    kit's PCell library writes and removes fixed file names in the temp folder, and the three core
    faults build their layouts at once. Fix: `layout/pcell.py` gives each process a temp folder of its
    own.

## 7. Trimmed R

Figures in notes 22 to 27 come from `signoff sim` runs of the working tree while designing, with the
core's schematic, unless run H is named.

22. **The first ladder turned back at its top codes.** With dR = 1.3% of R (range 0.60 to 1.42 of R)
    the cutoff at ss, res/cap bcs, 27 °C, 1.2 V peaked at 8.89 MHz near code 60 and fell to 8.82 MHz at
    code 63; at the other corners the last steps shrank to 0.1 to 0.3%. Cause: at 0.6 of R, Iu is 2.3
    times its reset value (12.4 against 5.5 µA), VCM rose to 1.04 V and the loads kept 0.16 V. Fix
    then: dR = 1.12% (range 0.66 to 1.36); superseded by note 24, which keeps VCM off the loads, so dR
    is 1.3% again and every step rises (run H).
23. **The trimmed slow part lost 6.6% of its cutoff at 85 °C and 1.08 V.** At ss, res/cap wcs the
    search picked code 49 (R at 0.81 of nominal); over −40 to 85 °C and 1.08 to 1.32 V its cutoff ran
    from −6.63% to +1.96% of 5.00 MHz (the trim row allows 4%). Cause: vcm_gen's margin was Iu/2
    through 110 kΩ of rhigh. The trim raises Iu where R's corner is high, and rhigh's +25% corner put
    VCM 122 mV above the untrimmed ss, bcs part at the same current (0.891 against 0.769 V at
    6.9 µA), leaving the loads 0.21 V. Fix: note 24.
24. **VCM flat over temperature and resistor corner.** Fix: vcm_gen's margin is a weak-inversion NMOS
    diode at Iu/2 (w=20u l=1u), whose Vgs falls hot, over 12 kΩ of rhigh (was 110 kΩ). VCM at typ,
    1.08 V is 0.642 V at −40 °C and 0.663 V at 85 °C (run H; 0.548 and 0.731 V in run S2). The
    smallest window margin over the four corners is 35.9 mV (slow_hot; 27.05 mV in run S2), 45.4 mV
    at three sigma at typ (20.3 mV in run D), and the trimmed slow part's band is 2.02% (run H).
25. **With VCM flat the cutoff fell 3.8% from −40 to 85 °C (typ, 1.2 V, reset code).** Cause: the
    cells' output conductance no longer rises with VCM hot, so the rise that 10% rhigh balanced was
    gone. Fix: rhigh 20% of R, set by the drift and trim benches over the four corners: drift at most
    1.77%, trimmed band at most 3.15% (run H).
26. **A carry step reached 2.52% in one of 30 mismatch samples.** Cause: unit strips 0.5 µm wide, where
    the kit's rppd mismatch (sheet 1.5%, width 0.01 µm absolute) gives about 2.5% a unit; the carry
    110111 → 111000 sums six units' errors on a 1.95% nominal step. Fix: unit strips 1 µm wide
    (w=1u l=4.36u, the same 1.19 kΩ), about half the mismatch: the worst step over 30 samples is
    2.11% (run H).
27. **The regenerated rhigh_only fault was caught by 0.07%.** Cause: with the trim segments left rppd,
    only R's fixed part (60% of R at the reset code) went to rhigh: drift 6.07% at slow_cold and at
    most 4.45% elsewhere (run G). Fix: the fault draws R wholly in rhigh, each unit strip too
    (w=1u l=0.70u): 10 to 11% at every corner.
31. **The trimmed band reaches 4.73% in one of 30 mismatch samples at typ (open).** Sample 28, whose
    untrimmed cutoff lies 8.2% high, is trimmed to code 25 and then runs from −3.50% (85 °C, 1.08 V)
    to +4.73% (−40 °C, 1.32 V) of 5.00 MHz; the other 29 stay within 3.33% (run H). Cause, as far as
    the run shows: the samples whose untrimmed cutoff lies highest spread most over temperature
    (samples 28, 27 and 21: +8.2%, +4.1% and +2.5% untrimmed, 8.2%, 6.4% and 5.5% spread), so the
    mismatch that moves the cutoff also moves its slope, which a trim at 27 °C cannot take out; the
    devices that carry it were not isolated. Not fixed: the project's band row is judged at the
    corners, and the stretch row `trim_band_mismatch` reports the samples.
32. **The 3σ window at ss, res/cap bcs fell to −7.5 mV at its crossing (closed; see the end of this note).** With its 30 mismatch
    samples drawn there (run X2), the window at slow process and low-resistance poly is bound by the
    loads hot: VCM 0.786 V at 85 °C, 1.08 V, where the ceiling is 0.818 V (run H). Cause: vcm_gen's diode
    (note 24) adds a second NMOS threshold to VCM, while the window's floor holds one (the pair's) and
    its ceiling none, so VCM sits high at slow process and low at fast. The project's 3σ row binds at
    typical, where it reads 45.4 mV; it read 5.5 mV at this crossing before (run X). Not fixed here: a
    margin element that follows the pair's overdrive rather than its threshold is the next change to
    vcm_gen. Closed by the repaired vcm_gen (notes 50 to 59): at the same crossing, 30 samples at 1.08 V,
    the window reads 14.49 mV at 3σ and at least 14.19 mV in every sample (run X3 of "Dalgem design
    review", section 2).

## 8. Core layout with the trim

28. **Metal1 notch (M1.b, four errors) under the strip ends.** Cause: 0.2 µm risers from a strip end to
    its strap left 0.175 µm between the end and the via landing. Fix: risers from strip ends as wide as
    the landing (0.29 µm).
29. **LU.b broken by the trim row.** Cause: the trim row under the reference row put the reference
    row's N+ 25.36 µm from the nearest substrate tie. Fix: a p-tap bar across the NMOS region between the
    two rows: 15.06 µm at worst (run H).
30. **TRIM labels unreadable in the core's PNG.** Cause: six labels stacked 0.6 µm apart at the right
    edge, and KLayout's headless bitmap font ignores rotation. Fix: each label over its own switch, the
    TRIM straps in alternating order so neighbouring labels stand at least 1.2 µm apart, a taller image.

## 9. Trim register and the whole circuit with its logic

33. **Every transient deck slowed down once the register was in it: hd3 at slow_cold went from 12 s to
    over 5 minutes a supply, and the whole spec check from 178 s to 639 s.** Cause: the register's 44 cells
    hold 624 transistors, against about 110 device lines of the filter and its load; in that hd3 run the
    device load time rose from 9.4 s to 89 s, and ngspice's default solver (SPARSE) spent 150 s
    factoring the matrix, against 0.9 s without the register. Fix: the transient
    decks (hd3, startup, power, ibias, trimload, budget) use KLU: the same hd3 figures to the printed
    digit, the factoring 55 times faster. The noise decks keep SPARSE, since KLU breaks `.noise`.
34. **The start-up bench's kicked run stopped on "timestep too small" at slow_cold, 1.2 V.** It stopped
    0.37 µs into the 1 µs ramp, naming the driver's node, with SPARSE and with KLU alike. With the
    register's cells replaced by fixed levels the same deck ran through. The first two runs of the
    bench, with the same ramp at 20 ns and 50 ns steps at most, ran through. Fix: the kicked run's step
    limit from 100 ns to 50 ns, as its 100 µs run; it then runs through with either solver (57 s with
    KLU). The cause inside the step control was not isolated.
35. **The reset test read every output as X in Icarus with RSTN low from the start.** Cause: the RTL's
    asynchronous reset acts on RSTN's falling edge, as synthesis reads it; a declaration's initial value
    or a continuous assignment of 0 makes no edge at time 0. Fix: the reset test drives RSTN to 0 in an
    `initial` block (an X to 0 edge, as a driver gives); the transistor decks hold RSTN low from their
    source and read the reset code from the TRIM nets (bench `trimload`).
36. **The routed register's pin labels piled up in its PNG.** Cause: the flow's random pin placement put
    the serial pins and the TRIM pins side by side. Fix: `flow/pins.tcl`, serial pins on the west edge
    towards the pads, TRIM in order on the south edge towards `cgm_ref`, 12 µm apart.
37. **The flow moved the register's core with a warning.** Cause: the first core corner was off the
    site grid (0.48 × 3.78 µm). Fix: the core at 20.16, 22.68 to 120.00, 117.18 µm, 208 sites by 25 rows.

## 10. The filter drawn

38. **The biquad's own bench read a DC gain of −55 dB.** Cause: its ideal CM loops had no limit, so
    VCMFB settled near 51 V and held the loads off. Fix: the bench's loops clamped to the rails.
39. **Extraction pulled the cutoff down 6.4%, from 5.011 to 4.691 MHz (typ).** Cause: about 0.2 pF of
    wiring a node, from buses 1.2 µm apart, Metal4 tracks 1 µm apart under the capacitor array and the
    cells' spines. Fix: buses at a 2 µm pitch with a quiet bus beside every pair, array tracks 3 µm
    apart, and the unit capacitor re-centred from 14.3 to 13.75 µm: 5.004 MHz with both drawn.
40. **TM1.b failed at a 13.8 µm unit.** Cause: the kit's top plate overhangs its MIM by 0.03 µm at that
    size but sits 0.22 µm inside at 14.3 µm. Fix: the array's spacing comes from the PCell's own
    TopMetal1 box.
41. **V3.a failed where two Metal4 lines of one net sat 0.17 µm apart and their vias merged.** Fix: the
    clash check covers every net; the script searches one cell pitch and start against the array's
    lines, and the VSS links come from the corner dummies only.
42. **The model bench counted the cells' wiring twice (model_cutoff 1.20% at typ).** Cause: the flat,
    extracted biquad holds its four cells' wiring in the node passives, and the two-ports on the drawn
    gm_cell hold it again; read from the schematic caps alone, the model missed the wiring (5.87%).
    Fix: every capacitor on the four nodes from the extracted biquad, less what the placed gm_cell
    hold on their outputs (−114 fF on C1 and −46 fF on C2 a side): 0.45%.
43. **The ABBA pair costs 6 mV of window.** Cause: at the same input CM the tail sits 6.1 mV lower with
    the pair as two 1.5 µm units a side, the narrow-width threshold rise; Gm at fixed Iu fell 0.7%.
    Not mended: the window at typ went from 66.96 to 60.27 mV, and vcm_gen's replica is now the pair's
    unit size.
44. **A comment gave the sense strings 1.77 MΩ, and a first row copied its 1.3 MΩ floor.** Cause: the
    kit narrows rhigh by 0.04 µm a side: 1.94 MΩ typ, 1.46 MΩ at res bcs and 27 °C, 1.28 MΩ at bcs and
    85 °C (−2300 ppm/K); the row missed at fast_hot and slow_hot. Fix: the comment gives the kit's
    figures; cm_sense's own row judges the bypass capacitance against the 50 to 100 fF of review R3,
    and the resistance is printed at every corner.
45. **A four-finger tail carried 44% less current.** Cause: split into four 4 µm fingers, cm_amp's tail
    drew 2.23 µA in place of 4.0 µA (typ, ideal bias): the tails run in weak inversion (VBN 0.23 V),
    where narrow fingers shift the threshold. Fix: one 16 µm finger, as the filter's tails; hazard
    comments in the cell and its layout script.
46. **The first cm_sense drawing had a 10.9% bypass imbalance.** Cause: the OUTP, OUTN and CM spines ran
    side by side over the block, so OUTN coupled 9 fF to both neighbours. Fix: ports on the top tracks
    beside the caps, CM's spine between the others, cap order and Metal4 levels set by extraction:
    0.24% at typ.
47. **The segmented sense raised the model's error from 0.10% to 0.33% (typ).** Cause: the kit's rhigh
    puts a strip's substrate capacitance at its two ends; twelve segments read 18.1 fF and 0.642 µS at
    5 MHz where one 600 µm strip read 28.5 fF and 0.515 µS, and the model takes that reading as a
    fixed conductance. Not mended: well inside the 3% row.
48. **A dummy strip landed on cm_sense's ptap ring (Gat.c, Cnt.j; LVS failed).** Cause: the ring's width
    came from the strap ends, and dummies have none. Fix: the width comes from the placed devices.
49. **TM1.a failed on cm_sense's 7 µm caps.** Cause: the bias core's cap routine put the top-plate tab
    7 µm in, leaving a thin TopMetal1 strip beyond a 7 µm plate. Fix: the shared routine keeps the tab
    inside the plate; the bias core's 18 µm caps draw as before.
50. **vcm_gen's first follower took its current as a difference (sink less replica): VCM's σ was 3.8
    to 4.1 mV, and the margin spread with DIBL.** Cause: the reference's and the PMOS mirror's errors
    were multiplied by that difference. Fix: a flipped follower whose sink is driven from the
    follower's drain: σ 2.0 to 2.5 mV from the cell's own devices.
51. **The follower fell into triode at 85 °C (Vds 1.5 mV) and the margin collapsed hot.** Cause: a wide
    sink whose Vgs pinned N to X. Fix: the sink narrow and long (w=1 µm, l=8 µm).
52. **A 160 µm single-finger follower gave an offset that moved with corner and temperature.** Cause:
    the kit's threshold width effect (a 16 µm against a 160 µm finger: 44 against 21 mV at tt, 42
    against 11 mV at ff). Fix: the follower as fingers of the tail unit's 16 µm.
53. **The follower loop rang near 1 MHz: 16 mV of overshoot for a 0.1 V supply step at 85 °C.** Fix:
    0.3 pF MIM between N and X.
54. **`make case1` stopped on `cap_cmim`.** Cause: the case deck loaded no capacitor library, and
    vcm_gen now holds a MIM. Fix: the case deck loads the kit's typical capacitor corner.
55. **vcm_gen's supply straps stopped short of their ring (LVS open, M2.d area).** Cause: with no supply
    spine, nothing carried the straps to the ring's via. Fix: the supply straps run left onto their ring.
56. **The window bench lost mismatch sample 30 at ss, res/cap bcs, −40 °C.** The operating point
    converged, but the DC sweep's first point failed with SPARSE whatever its start value, itl1 or
    itl2. Fix: KLU in the window's shared analysis (`benches/window_op.sp`): the same operating point
    within 1e−8 V, and the crossing's run fell from 12 to 2.7 minutes.
57. **With the repaired vcm_gen the drift grew and `trim_band` missed at slow_cold (4.06%, limit 4%).**
    Cause: the tails now sit at their knee plus the margin, 0.15 V cold and 0.25 V hot, where the old
    VCM held them higher; their drain-voltage dependence tilts the cutoff low when cold (drift at most
    2.82% at slow_cold, 1.08 V, against 1.77%), and the quantised code cannot centre a 7.1% band. Fix:
    R's rhigh share from 20% to 15% (xrp 10.18 kΩ, xrh 3.47 kΩ, R unchanged at 22.9 kΩ), which nulls
    the new tilt; the planted faults' patches re-based on it.
58. **Start-up margin shrank: `startup_1us` 0.37% at typ, 0.38% at worst (limit 1%), against about
    1e−6% before (open, met).** Cause, as far as the runs show: the follower loop, about 16 nA on
    0.3 pF, still settles 5 µs after the ramp and pulls VBN through the follower's gate.
59. **With the ABBA pair drawn, VCM sat 42.9 mV over the floor at −40 °C (typ), under the 45 mV that
    review V1 asks.** Cause: the pair's narrow units sit 6 mV lower than the single device that
    vcm_gen was sized against (note 43). Fix: the follower from 12 to 16 tail fingers, at 12 nA each.
60. **The hd3 bench's operating point failed at slow_cold, 1.2 V, with every block extracted (run K).**
    Gmin and source stepping both failed, naming the driver's node; more DC iterations or a larger gmin
    did not help (a copy of the deck, 2026-12-25). Fix: `rshunt=1e12` in the hd3 deck, 1 TΩ on every
    node, a millionth of the smallest conductance on the signal nodes; the operating point then
    converges and the transient runs through.
61. **The trim bench refused 2 of 60 mismatch samples at slow_cold (run K).** Its check that the window
    deck runs on the band deck's mismatch draw compared their bias currents within 1e−4; in samples 7
    and 11 they differed by 0.30% at −40 °C, with the same code. A different draw moves Iu by 2% (σ over
    the samples at slow_cold). Fix: the check's tolerance to 0.5%; why the two decks' operating points
    differ by 0.3% there (KLU in the window deck, SPARSE in the band deck, are the decks' one
    difference besides the saturation replicas) was not isolated.

## 11. Fourth-order channel filter (dalgem4)

Figures in notes 62 to 71 come from `signoff sim` runs and the sections' own configurations while
designing, 2026-12-26, named where they set a size.

62. **One 0.31 pF unit could not give both sections one f0.** Cause: biquad_b's C2 is about four such
    units, so one unit moves its f0 by about 4%, and the node losses push b's drawn C1/C2 to about 2.6
    rather than the lossless 1.71; the best 14.1 to 14.3 µm units left the two f0 3.4 to 6.6% apart.
    Fix: one 9.2 µm unit (0.128 pF) for both arrays, C1:C2 of 8:30 (a) and 26:10 (b): f0 5.035 and
    5.016 MHz, Q 0.535 and 1.302 extracted at typ (section benches).
63. **The first extraction pulled f0 to 4.69 MHz (a) and 4.82 MHz (b) with 10.45 µm units.** Cause: the
    sections' arrays carry about twice the biquad's wiring, 0.23 to 0.43 pF a node. Fix: counts picked
    again with each node's wiring taken from that extraction.
64. **layout/biquad.py refused unit counts that do not fill four rows.** Fix: rows and columns chosen
    from the count (the fewest places with the dummy ring), spare places drawn as dummies; a first rule
    (fewest spares) gave a 38 × 2 array 590 µm tall. The biquad's GDS is unchanged.
65. **No one cell pitch kept the cells' stubs clear of the denser array tracks; then TM1.b and V3.a.**
    Causes: the tracks under a column crowd at 26 units; tabs at ±4.5 µm overhung a 10.45 µm plate; the
    shrunk pitch fell off the 10 nm grid (0.185 µm vias). Fixes: the narrowest row of free places as a
    fall-back, the track pitch shrunk so every tab stays over its plate, and floored to 0.01 µm.
66. **The section bench stopped when run extracted ("unknown subckt gm_cell").** Cause: the next-stage
    load places gm_cell alone, as in D1. Fix: gm_cell listed in both sections' configurations; the
    bench body includes cm_sense, which those configurations do not list.
67. **The noise deck at the searched code printed no figure ("no such plot named noise1").** Cause: the
    search's AC runs renumber ngspice's plots, and the deck picked its noise plots by name. Fix: by
    position; the second-order filter's noise spectra are unchanged byte for byte.
68. **At the reset code the fourth order misses HD3 at slow_cold: −38.64 dBc against −40 (open,
    stretch row `hd3_4_reset`).** Cause, as review Q2 expects: the sections' third harmonics add, at
    the low current of a slow part at the reset code. The part as it ships, at its searched code,
    reads −44.32 dBc (row `hd3_4`). A mend for the reset code is the linearised transconductor.
69. **The IIP3 deck's record window was tied to a 1 ns step.** Found while checking the step (a 0.5 ns
    copy), before any run failed. Fix: the window takes its step from the record.
70. **A whole-filter AC of dalgem4 took 7 s of its 11.6 s run (trim bench, one code).** Cause: 400
    frequencies on the SPARSE solver with every block extracted. Fix: KLU in the trim and search decks
    (the same response within 3e−7, the run 4.5 s); the second-order trim bench's figures are unchanged
    to six digits. The trim's band and window decks now share one solver, which note 61 named as their
    one difference.
71. **A searched deck with a DC-only input stopped in its search (`db(0)`).** Cause: the search reads
    the response of the deck's own input source. Fix: the window deck's input carries `ac 1`, which
    moves neither its operating point nor its sweeps; the search's header names the hazard.
72. **cmfb4 took 89 s of CPU for its eight whole-filter AC runs with the register's transistors.** Fix:
    KLU; the margins the same within 1e−4°, 31 s.
73. **The damping fault went uncaught: every run of the reset-code response gave no value.** Cause: the
    deck printed its passband figure and then refused the response at the low-pass gate (phase 21.7°
    at fc, not −180 ± 30°), and sign-off voids every figure of a run whose post exits non-zero, so the
    row read "no value" rather than failed. Fix: on the reset-code deck the gate is a row of its own
    (`lowpass4`, on the printed phase), and the post no longer refuses there; the second-order `ac`
    deck keeps its refusal and its rows read as before.
74. **The window missed at slow_cold on the first capacitor counts: −4.99 mV, −21.98 mV at 3σ.** Cause:
    the first counts put the cutoff 11% low, so the search landed on code 56 at slow_cold, whose extra
    current raises the loads' knee and VCM hot; the same deck at code 49 gave 33.94 mV. Fix: the sized
    sections (note 62), whose searched code at slow_cold is 49.
75. **Some operating points of the searched passband deck and the window deck failed gmin and source
    stepping and were found by ngspice's transient operating point (open, guarded).** Where: at the
    jump from −40 to 85 °C; in run N, 4 of 30 passband samples at typ and 8 of 60 window samples
    (sign-off notes it for both benches). A transient operating point can leave a self-biased core
    dead. Guard: the passband deck checks the bias live at every temperature and supply, as the window
    deck already did at each temperature, so such a run fails rather than prints; every one passed its
    check. Their passband figures lie inside the other samples' range; window sample 18 is the lowest of
    its 30 at both slow_cold (17.83 mV) and slow_hot (29.42 mV). A copy of that slow_cold run with an
    operating point at 27 °C before each extreme (ngspice by hand on run N's flattened deck) still fell
    back to the transient operating point and gave the same margin, 17.8328 mV, to six digits. Not
    mended in the decks.
76. **The second-order filter's mismatch rows moved when the fixture lost its filter line (not a
    failure; every row still met).** Cause: a fixed seed draws each device's mismatch in the order
    the flattened deck lists the devices, and `benches/top.sp` now places the filter before the
    fixture's lines, so each seed draws another sample of the same spread. psrr's worst of 30 moved
    from 53.78 to 56.77 dB, `vcm_window_mismatch` from 48.81 to 47.93 mV, its 3σ from 47.9 to
    47.49 mV; every corner figure is unchanged to four digits but start-up errors below 1e−4 % and
    `model_cutoff` at slow_hot, 0.7117 to 0.7116% (run N1's companion run of `dalgem`, against run L).
77. **The search's AC runs carry no bias check of their own (open, found in review).** A core dead at
    27 °C and 1.2 V would read every try below the target and push the code to 63; the deck's own
    analysis then checks the bias live at the corner and prints the code and its error, but only the
    passband deck's error is a row (with samples), and `trim4` checks its own runs. Mend, not made in
    this part: an operating point with the live check at the searched code before the search restores
    the corner.

## 12. Documents

These notes record statements of the README and the datasheet that claimed more than the circuit does;
no row was missed, and no circuit, layout, bench or row changed. No run of the project is behind them.

78. **The operating conditions held every figure over trim codes 0 to 63.** Cause: the trim bench
    sweeps the 64 codes only at 27 °C and 1.2 V, and the window rows read the reset and searched codes
    only, so no run reads a high code hot at 1.08 V, where its currents, and VCM with them, starve the
    PMOS loads. Production trim does not land there. Fix: the datasheet's operating conditions hold the
    figures at the reset and searched codes and name that hazard.
79. **The start-up row read as the filter being ready.** Cause: the row reads the bias core's output, a
    tail unit on VBN with its drain at 0.6 V; VCM, the common-mode loops and the transconductors' own
    tails settle later, on vcm_gen's follower loop (note 58), and no row bounds that. Fix: the README
    and the datasheet say what the row reads and that the signal path settles later.
80. **The next-stage supply hazard kept note 18's size.** Cause: that size was taken on the circuit
    before its blocks were drawn, and no run of the present circuit repeats it. Fix: the README, the
    datasheet and the PSRR deck's comment give the direction only.
