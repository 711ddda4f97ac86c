=====================
Dalgem design review
=====================

1. Scope
========

This document holds every finding of the reviews of Dalgem and what covers it here: R1 to R12 of
"Dalgem design review of the first plan", case 1 of the second review of the plan, F1 to F8 of "Review
of the first cut" and F9 to F13 of "Review of the plan for the drawn core, the faults and the model".
Design failures met while building, each with its cause and fix, are kept in "Dalgem design failures".
The fifth review, "Review of the plan for the trimmed cutoff", adds T1 to T5 and its minor notes; all
are covered here, T4 and the notes on the register since the register landed (run J). After the
trimmed R, vcm_gen's margin and R's rhigh share changed ("Dalgem design failures", notes 24 and 25), so
run H repeats every row's run on the present circuit; the rows below name the run that covered each
finding when it was closed, and H's figure where the change moved it. Run J adds the register to every
whole-circuit deck; every figure that H and J share is equal to four digits but those that section 2
names under J.
The review of the plan for the drawn filter core adds D1 to D5 and its minor notes, and the review of
the trimmed R as built adds V1; runs K and L cover them, with every analog block drawn and extracted, and
run M gives the I and Q pair's matching. The review of the plan for the fourth-order channel filter adds
Q1 to Q5 and its minor notes; run N1 covers them, the whole of ``dalgem4``'s configuration with every
analog block extracted, and run N, the clean-clone CI of both filters, repeats every figure.


2. Runs
=======

Every figure below comes from one of these runs, all on 2026-12-25 on this machine (8 cores). S1, S2 and
U are one ``make test`` in a clean clone of commit 5ebe8fe outside the project folder, so no lock copy
sat beside it and both lock checks read "not applicable" there; the lock is compared in the CI run that
the README records. Run D sat beside the specification's folder, and both its lock checks passed. The
circuits of 5ebe8fe and 63677ec differ in comments only; every figure that S2 and D share is equal.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - run
     - command
     - outcome
   * - S1
     - ``signoff run signoff/cgm_ref.toml``
     - SIGNOFF PASS: DRC no violation; LVS 24 devices and 4 ports match; 218.9 fF of wiring extracted;
       row ``iu`` 2.47 to 6.28 µA over the four corners; fault ``m2_strap`` caught by LVS
   * - S2
     - ``signoff run signoff/dalgem.toml``, ``cgm_ref`` extracted
     - SIGNOFF OPEN: 12 of 13 spec items met at the four corners, only ``model_cutoff`` open (on
       ``signoff/pending``); fault ``mirror_image`` caught by spec:cutoff
   * - U
     - ``make test``: pytest, then ``layout/rules.py`` on the drawn core
     - 67 passed; LU.b 19.110 µm (limit 20 µm), wide-metal margin 0.110 µm (Metal4); rules PASS
   * - B
     - ``signoff sim signoff/dalgem.toml budget``, same clone
     - supply current by block at the four corners (README, section 4)
   * - K
     - ``make case1``, same clone
     - the plan's vcm_gen against the project's (section 5)
   * - D
     - a clean clone of commit 63677ec: ``make layout``, ``signoff run signoff/cgm_ref.toml``,
       ``signoff run signoff/dalgem.toml``, ``layout/rules.py`` on the drawn core
     - both SIGNOFF PASS: 14 of 14 spec items of the filter met at the four corners, ``model_cutoff``
       at most 0.115%; faults ``mirror_image``, ``rhigh_only`` (on drift and on the model's drift) and
       ``m2_strap`` caught; core figures as S1; rules as U. Repeated on the same commit after the
       review mends, to redraw the plots: both verdicts, both results tables and every PNG but the
       restyled drift plot came out the same
   * - G
     - a clean clone of commit b76e3f5 beside the specification's folder: ``make layout``,
       ``signoff run signoff/cgm_ref.toml``, ``signoff run signoff/dalgem.toml``
     - core SIGNOFF PASS; filter SIGNOFF OPEN with only the five trim-register rows open; typical band
       centre of the trim bench −0.33%, the constant of its target; fault ``rhigh_only`` (then R's fixed
       part only) caught by drift at 6.07%, slow_cold alone ("Dalgem design failures", note 27)
   * - H
     - a clean clone of commit b33e5d3 beside the specification's folder: ``make layout``, pytest,
       ``layout/rules.py`` on the drawn core, ``signoff run signoff/cgm_ref.toml``,
       ``signoff run signoff/dalgem.toml`` (3 min 6 s)
     - 119 pytest cases passed; rules PASS (LU.b 15.060 µm, wide-metal margin 0.110 µm); core SIGNOFF
       PASS (DRC no violation, LVS 47 devices and 10 ports, 330.0 fF of wiring, ``iu`` 2.36 to 6.56 µA,
       ``m2_strap`` caught); filter SIGNOFF OPEN: every row met at the four corners but the five
       trim-register rows on ``signoff/pending``; faults ``mirror_image`` (9.71 MHz), ``rhigh_only``
       (drift 10.19 to 10.81%) and ``rhigh_only_model`` (10.20 to 10.79%) caught; results table equal
       to G's
   * - I
     - a clean clone of commit a8a3944 beside the specification's folder: ``make layout``,
       ``signoff run signoff/cgm_ref.toml``, ``signoff run signoff/dalgem.toml`` (3 min 34 s)
     - the same verdicts as H; every figure, both results tables and every fault's figure equal to
       H's; the stretch row ``trim_band_mismatch`` added: 4.73% (missed, gates nothing)
   * - N
     - ``.ci/run`` on a clean clone of commit 043026a beside the specification's folder, empty HOME,
       2026-12-26: ``make layout`` (eight blocks), pytest, ``make rules``, ``make logic``, ``signoff
       run`` on the eight blocks' configurations, ``dalgem`` and ``dalgem4``
     - exit 0 in 51 min 14 s (``make test`` 3073 s; ``dalgem`` spec 1358 s, faults 716 s; ``dalgem4``
       spec 614 s, faults 183 s); 153 pytest cases passed; rules PASS on eight blocks; every block
       SIGNOFF PASS, ``biquad_b_c1_open`` caught by ``biquad_b``'s LVS; ``dalgem`` SIGNOFF PASS, 31 of
       31 items, its five faults caught, every figure equal to its run beside N1 (the mismatch rows of
       the fixture's decks drew other samples after its split, "Dalgem design failures", note 76:
       ``psrr`` 56.77 dB, ``vcm_window_mismatch`` 47.93 mV, 3σ 47.49 mV); ``dalgem4`` SIGNOFF OPEN,
       only ``model4_cutoff`` open, both faults caught, every figure equal to N1's
   * - N3
     - the same as N on a clean clone of commit f7ce821 (the review's mend: the Butterworth magnitude in
       one place, the response plots' shared frame)
     - exit 0 in 56 min 5 s (``make test`` 3362 s; ``dalgem`` spec 1503 s, faults 779 s; ``dalgem4``
       spec 706 s, faults 185 s); the same verdicts as N; every figure of both filters equal to N's
   * - N4
     - the same as N on a clean clone of commit 33deb9c (documents and one bench comment since N3)
     - exit 0 (``make test`` 3268 s; ``dalgem`` spec 1434 s, faults 782 s; ``dalgem4`` spec 622 s,
       faults 217 s); 153 pytest cases passed; the same verdicts as N; figures not compared one by one
   * - N5
     - the same as N on a clean clone of commit 3890e96, without ``make rules`` (W2), its HOME empty
       but for the KLayout folders and Yosys history that run N4 left there; ``.ci/run`` prints
       ``make test``'s CPU time
     - exit 0 (``make test`` 3313 s wall, 19782 s CPU: 330 CPU-minutes against the budget of 150;
       ``dalgem`` spec 1517 s, faults 762 s; ``dalgem4`` spec 674 s, faults 215 s); 125 pytest cases
       passed; every block's DRC (kit deck) without a violation; the same verdicts as N; figures not
       compared one by one
   * - N2
     - the same as N on a clean clone of commit 7c7d8dd (the layout scripts' import lists rewrapped,
       comments and docs since 043026a)
     - exit 0 in 54 min 45 s (``make test`` 3284 s; ``dalgem`` spec 1388 s, faults 787 s; ``dalgem4``
       spec 711 s, faults 215 s); the same verdicts as N; every figure of both filters equal to N's
   * - N1
     - ``signoff run signoff/dalgem4.toml`` in the working tree at commit 2fb861d, 2026-12-26, beside
       ``signoff run signoff/dalgem.toml`` on the same tree (28 min 20 s; spec check 1370 s, faults
       329 s)
     - SIGNOFF OPEN: 21 of 22 spec items met at the four corners, ``model4_cutoff`` open on
       ``signoff/pending`` (no bench yet); faults ``biquad_b_straight`` (``passband4_reset`` 2.03 to
       2.59 dB) and ``rhigh_only4`` (``trim4_band`` 12.51 to 13.82%) caught; the figures of the
       README's fourth-order table and the datasheet's section 12. Alone on the machine at commit
       4851fd6, the spec check took 588 s
   * - L
     - ``.ci/run`` on a clean clone of commit 82e1455 beside the specification's folder, empty HOME:
       ``make layout`` (six blocks), pytest, ``make rules``, ``make logic``, ``signoff run`` on
       ``cgm_ref``, ``gm_cell``, ``biquad``, ``cm_sense``, ``cm_amp``, ``vcm_gen`` and the filter
     - 147 pytest cases passed; rules PASS on the six blocks; each block SIGNOFF PASS as K; filter
       SIGNOFF PASS with every analog block extracted: 31 of 31 spec items met at the four corners,
       ``trim_window`` and ``trim_window_3sigma`` included, ``signoff/pending`` empty; faults
       ``mirror_image`` (9.89 MHz), ``rhigh_only`` (drift 11.99 to 13.52%), ``rhigh_only_model``
       (12.02 to 13.53%), ``trim_lsb_first`` (19647) and ``trim_lsb_first_load`` (2 bits at every
       corner) caught, ``m2_strap`` caught by the core's LVS; 45 min 28 s (spec check 1890 s, faults
       705 s)
   * - K
     - the same on a clean clone of commit 7951475 (the blocks as in L)
     - 147 pytest cases passed; rules PASS on the six blocks; each block's configuration SIGNOFF PASS
       (README, section 4); the filter's spec check ERROR on two items after 1851 s: ``hd3`` gave no
       value at slow_cold, 1.2 V (its operating point failed) and ``trim_window_3sigma`` lost 2 of 60
       samples to the trim bench's same-draw check ("Dalgem design failures", notes 60 and 61); the
       run was stopped in its faults, and both were mended for run L
   * - M
     - ``make matching`` in the working tree at commit 7951475 (the circuits of L): ``signoff sim tools/matching.toml iq
       --corner typ --samples 30``, every block extracted, then ``tools/matching.py``
     - the I and Q pair's offsets, cutoffs and gain and phase match as mean and σ (datasheet,
       section 11)
   * - J
     - a clean clone of commit 9b3b3c7 beside the specification's folder: ``make layout``,
       ``make logic`` (the register through the stock flow, 41 s on 2 cores), pytest, ``make rules``,
       ``signoff run signoff/cgm_ref.toml``, ``signoff run signoff/dalgem.toml`` (15 min 13 s in all;
       the filter's spec check 502 s, its faults 333 s)
     - 145 pytest cases passed; rules PASS as H; core SIGNOFF PASS as H; filter SIGNOFF PASS: every row
       met at the four corners, the register's five locked rows and the ``trimload`` rows included,
       ``signoff/pending`` empty; faults as H, and ``trim_lsb_first`` caught by the logic bench (19647
       disagreements) and by ``trimload_code`` (010110 read as 011010 at every corner); every figure
       equal to H's to four digits but the start-up errors (below 0.0001% in both), the window's
       mismatch rows at typ (55.15 and 45.34 mV, H 54.92 and 45.41 mV) and the drift at slow_cold
       (0.451%, H 0.4511%)
   * - X3
     - ``signoff sim tools/crossings.toml window --corner x_ss_bcs_cold --at vdd=1.08`` in the working
       tree at commit 82e1455, 30 samples
     - the crossing of note 32 on the repaired vcm_gen with every block extracted: ``vcm_window``
       38.48 mV, every sample at least 14.19 mV, 14.49 mV at 3σ (was −7.5 mV in X2)
   * - B4
     - ``signoff sim signoff/dalgem.toml budget`` at the four corners, same tree
     - supply current by block with every block extracted (README, section 5)
   * - B3
     - ``signoff sim signoff/dalgem.toml budget`` at the four corners, J's clone
     - supply current by block with the register on its own source, RSTN low and released, and the
       current into RSTN (README, section 5; datasheet, section 10.4)
   * - X2
     - ``make crossings`` in H's clone: ``tools/crossings.toml``, circuits of commit b33e5d3
     - nine crossings, every binding row met; the project's ``vcm_window_3sigma`` missed at ss with
       res/cap bcs (−7.5 mV), where its 30 samples run at that crossing (section 4)
   * - B2
     - ``signoff sim signoff/dalgem.toml budget`` at the four corners, H's clone
     - supply current by block (README, section 5)
   * - X
     - ``make crossings``: ``tools/crossings.toml``, circuits and configuration of commit 5ebe8fe
     - nine crossings, every binding row met (section 4); the first crossing ran through the target,
       the other eight through its command in a shell loop after the old target stopped on the
       cutoff's miss off typical (mended in commit 3d6ee32)

3. Findings
===========

Each finding has one row: its failing case, severity, the fix or the reason for none, and the test or
run that covers it with the figure it gave.

.. list-table::
   :header-rows: 1
   :widths: 7 25 9 31 28

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - gm4 wired without a cross: right-half-plane poles with the same \|H\|
     - serious
     - gm_cell polarity stated; gm3 and gm4 crossed; fc printed only with phase at fc −90 ± 30° and
       positive gain
     - S2 ac: phase at fc −91.0 to −93.1°, DC gain −0.41 to −0.52 dB; pytest
       ``test_lowpass_check_rejects_rhp_pair``
   * - R2
     - dead reference reads 0% start-up error; benches start from a dead ``op``
     - serious
     - kicked run in the start-up deck; every bench checks the live bias first or prints nothing
     - S2 startup: worst 1.8e-4% (slow_cold, 1 µs); fault ``mirror_image`` caught at 8.05 MHz
   * - R3
     - one cmfb for two unlike loops: loop 1 at 6 to 20° of phase margin
     - serious
     - ``cmfb`` sized by k (3 on v1, 1 on vout); sense resistors bypassed
     - S2 cmfb: worse loop 60.05° (fast_hot, 1.32 V), both loops negative feedback
   * - R4
     - the model's ω0 is not the −3 dB point of the lossy biquad
     - serious
     - C1/C2 = 0.6 with the losses counted; fc measured at −3 dB; the model solves the lossy biquad
       for its −3 dB point, each cell's Gm(s) = gm − s·c_m with its transcapacitance
     - D ``model_cutoff``: at most 0.115% at the four corners; pytest ``test_lossless_matches_closed_form``,
       ``test_lossy_cutoff_is_half_power_point``
   * - R5
     - the planted drift fault moves drift by only 1 to 5%
     - serious
     - fault ``rhigh_only``: R drawn wholly in rhigh at the same 22.9 kΩ, netlist and layout, listed on
       ``spec:drift`` and on the project's ``model_drift``
     - D: caught by drift (12.47 to 14.67%, 12 of 12 runs outside) and by the model's drift (12.66 to
       14.68%, 4 of 4 corners outside); clean drift at most 2.10%, model drift at most 1.73%
   * - R6
     - the input CM window closes hot at fast process and 1.08 V
     - serious
     - low-density tails and loads; vcm_gen a pair replica on a triode stack; window bench at every
       process, 1.08 V, −40 and 85 °C
     - S2 ``vcm_window``: smallest margin 27.05 mV (slow_hot); X: 27.0 mV smallest
   * - R7
     - HD3 worst at slow_cold
     - serious
     - pair budgeted at slow_cold; hd3 at every corner and supply
     - S2 hd3: −45.13 dBc at slow_cold, 1.08 V (5.1 dB to −40 dBc; target −46 missed, "Dalgem design
       failures", note 15)
   * - R8
     - load mismatch sets PSRR; identical samples pass falsely
     - serious
     - VBP decoupled to VDD; both AC runs in one deck; offset printed
     - S2 psrr: worst of 30 samples 63.78 dB; offsets −6.4 to +9.5 mV
   * - R9
     - power budget short by 35 µA
     - serious
     - budget 160 µA
     - S2 power 122.8 µW at typ; B 102.3 µA in all at typ
   * - R10
     - flicker noise from 10 kHz not budgeted
     - risk
     - shared L of 2 µm; noise integrated from 10 kHz with flicker and resistor noise
     - S2 noise: worst 171.5 µVrms (slow_cold); 167.0 and 170.2 µVrms at 85 °C
   * - R11
     - reference current follows VDD through M2's short L
     - risk
     - M2 cascoded
     - S2 ibias_supply: worst 0.94% (slow_hot's process, 27 °C)
   * - R12
     - the drift sweep may not reach the kit's models
     - risk
     - a bare rhigh strip in the drift deck, checked against the kit's coefficient first
     - S2 drift: −1993 ppm/K in all 12 drift runs
   * - case 1
     - vcm_gen as two stacked current sources: VCM at 1.08 V, follows VDD
     - serious
     - one current forced into each branch; triode device gated by a diode (section 5)
     - K; S2 ``vcm_window``, ``vcm_window_mismatch``, ``vcm_window_3sigma``
   * - F1
     - drift 9.6% at ss, res bcs, 1.08 V, 85 °C; DC gain −1.1 dB
     - serious
     - locked corner slow_hot; every NMOS a third less dense; tails at L = 4 µm from a plain VBN diode;
       rhigh 10% of R; window knees 1/V for tails, 0.2/V for loads
     - S2 drift at slow_hot 1.51%, worst 2.10% (fast_hot, 1.08 V); X: worst 2.10%
   * - F2
     - no output load; 0.2 pF moves fc by −6%
     - serious
     - every bench loads OUTP and OUTN with ``benches/next_stage.sp``; C2 re-centred
     - S2 cutoff 5.026 MHz at typ with the load
   * - F3
     - inputs driven with no source impedance
     - moderate
     - 1 kΩ a side in ``benches/driver.sp``, used by every bench
     - S2, every bench
   * - F4
     - no wire capacitance on undrawn nets
     - moderate
     - an estimated wire capacitance on each undrawn net of ``cells/dalgem.sp``, length stated; none
       inside the drawn core, whose extraction supplies it
     - S2 (218.9 fF of core wiring from S1's extraction)
   * - F5
     - VCM window one sigma deep under mismatch
     - serious
     - vcm_gen's pair replica at twice M1's area, the cmfb pairs at four times; the project's row at 3σ
     - S2 ``vcm_window_3sigma`` 20.3 mV, worst of 30 samples 34.66 mV
   * - F6
     - CM loops with 9 dB of DC gain; node CMs 25 to 50 mV below VCM
     - moderate
     - the headroom of F1 restores the gain; the amplifier is unchanged; window rows use the node CMs
     - S2 cmfb: lowest DC gains 20.0 dB (loop 1) and 26.9 dB (loop 2), phase margin ≥ 60.05°; node CMs
       within 17 mV of VCM
   * - F7
     - two review records in two folders
     - minor
     - one ``doc/`` folder; this table
     - this document
   * - F8
     - no ruled banners; long comments
     - minor
     - every source file restyled: ruled banner with name and a short description, ruled section
       titles, label comments. The ngspice data files of the read-back cases keep no banner, since
       ``read_wrdata`` takes their first line as the vector names; the locked limits file is the
       specification owner's
     - reading the opening of every tracked source file; pytest on the restyled modules
   * - F9
     - a core fault patches the netlist only; inner nets renamed
     - serious
     - fault patches cover ``cells/cgm_ref.sp`` and ``layout/cgm_ref.py`` with ``build = "make layout"``;
       n1, sug, sus labelled
     - D faults: ``mirror_image`` caught by spec:cutoff, 8.05 MHz (limit 5.5 MHz); ``rhigh_only``
       caught by spec:drift and spec:model_drift
   * - F10
     - a model fed from one cell at VCM misses slow_hot
     - serious
     - each cell's two-port run at its own node CMs from the whole filter's operating point in the same
       bench and temperature; C2 counts the next stage's input (60 to 67 fF a side)
     - D ``model_cutoff`` at slow_hot 0.112%, at most 0.115% anywhere
   * - F11
     - the load cell floats; its current lands in the power row
     - moderate
     - load outputs held at VCM, VCMFB on VBP, its own supply source
     - S2 power (load excluded); B: load 17.5 µA at typ on its own source
   * - F12
     - one source strap shorts R
     - moderate
     - two straps (VSS for M1 and dummies, s2 for the M2 units)
     - S1 LVS match; S1 fault ``m2_strap`` caught by LVS
   * - F13
     - a fault aimed at a failing row proves nothing
     - moderate
     - the mirror fault is aimed at cutoff, met clean; the rhigh fault at drift and the model's drift,
       both met clean at every corner
     - D: cutoff 5.026 MHz clean, 8.05 MHz with the mirror fault; drift at most 2.10% and model drift at
       most 1.73% clean, above 12% with the rhigh fault
   * - T1
     - five bits give neither the range nor a 2.5% step
     - serious
     - six bits, ΔR = 1.3% of R (298 Ω) from 1 µm wide 1.19 kΩ unit strips, reset 100000 at nominal R,
       range 0.60 to 1.42 of R; vcm_gen's margin made flat so the top codes keep the loads' headroom
       ("Dalgem design failures", notes 22 to 24, 26); reach counted in percent of cutoff
     - H trim: steps at most 2.03% at the corners and 2.11% over 30 samples at typ, no step falling,
       reach at least 9.33% below (fast_hot) and 27.95% above (slow_cold) the target, error at the
       searched code at most 0.33% at the corners and 0.59% over the samples; pytest
       ``tests/test_trim.py``
   * - T2
     - the trimmed band is one-sided: an ff die trimmed to 5.00 MHz lands at −4.2% hot at 1.08 V
     - serious
     - target 5.00 MHz moved by the typical band's centre (−0.34%, run G): 5.017 MHz; the band judged at
       the searched code over −40 to 85 °C and 1.08 to 1.32 V; segments all rppd, since rhigh at a
       unit's share is below its end resistance, so R's rhigh share is 20% at the reset code and moves
       with the code; rhigh re-set with the drift and trim benches (note 25)
     - H ``trim_band``: 1.99% (typ), 2.02% (slow_cold), 3.15% (fast_hot), 2.80% (slow_hot), limit
       4%; trimmed slow part 6.63% before note 24
   * - T3
     - long or narrow switches break the MSB step and add Ron's temperature coefficient
     - serious
     - switches sg13_lv_nmos w=32u l=0.13u ng=4: Ron about 22 Ω at typ and 28 Ω at ss, 1.08 V, −40 °C
       (ΔR/4 = 75 Ω); six on 0.95% of R at code 63 at typ, 1.2% at ss, 1.08 V, −40 °C, past the
       architecture's 1% budget, whose purpose (Ron's coefficient in the drift) the band row judges; the
       MSB step printed on its own. An open switch leaks 24 nA at 70 mV at ff, 85 °C (5.3 nA at tt; a
       block deck while designing), not the plan's 0.4 nA: about 0.3% of Iu shunting an open segment,
       inside the band figures
     - H trim: MSB step 1.46 to 1.59% at the corners, every step rising; core LVS matches the ng=4
       switches
   * - T4
     - a committed transistor netlist of the register drifts from its RTL, so the decks sign off old
       gates and the RTL fault never reaches them
     - serious
     - ``make logic`` (``flow/logic.sh``) runs the stock flow from the RTL into ``build/logic/`` and
       writes the register's SPICE subcircuit from that run's routed netlist (``flow/spice.py``);
       ``cells/dalgem.sp`` includes the built file; nothing generated is committed; ``trim_flow`` reads
       the same run's reports; ``make test`` runs ``make logic`` before sign-off; the logic fault has
       ``build = "make logic"`` and a second entry on ``trimload_code``
     - J: fault ``trim_lsb_first`` caught by ``trim_logic_failures`` (19647) and, through the rebuilt
       gates, by ``trimload_code`` at every corner; ``git ls-files build`` empty
   * - T-minor
     - SDO on the rising edge leaves no hold between two filters on one line; floating RSTN, SCLK, SDI
       and SLE make the operating point singular; the register's latches after a failed ``op``; the
       CPU time of the register in every deck
     - moderate
     - SDO launched on SCLK falling; RSTN's pull-down (sg13_lv_nmos w=0.15 µm l=40 µm, gate at VDD);
       every whole-circuit deck holds RSTN low and SCLK, SDI and SLE low through 1 kΩ
       (``benches/serial.sp``, ``benches/fixture.sp``, the cmfb and budget benches); the word is loaded
       only in a transient (``trimload``, from a ramp with ``uic``); the transient decks on KLU
       ("Dalgem design failures", note 33)
     - J: the logic bench checks SDO after both edges with two registers chained, 0 failures; SDO
       leaves 0.296 to 0.805 ns after SCLK falling, 50 ns before the next filter samples it, whose SDI
       hold is at most 0.043 ns (datasheet, section 10.2); every locked
       row met with the register in the deck; CPU: spec check 502 s against the plan's 4 to 5 min,
       ``trimload`` 60 to 65 s a corner against about 2 min, the flow 41 s against about 3 min; the
       whole run 15 min 13 s against the plan's 12 to 16 min
   * - T5
     - the model would read the trim bench's result
     - moderate
     - the model stays at the reset code with its own whole-filter comparison; the trim bench shares
       no file with it (``benches/command.py`` holds only the shared deck and ngspice code)
     - H ``model_cutoff`` at most 0.113% at the four corners; ``model_drift`` at most 1.77%
   * - D1
     - ``gm_cell`` vanishes when ``biquad`` replaces it: the next-stage load and the model's two-ports
       place it alone, so every deck stops on an unknown subcircuit
     - serious
     - ``gm_cell`` stays listed with its own ``layout`` key beside ``biquad``, which arrives flat with
       its four cells inside; every block that a bench places alone is listed
     - L: every bench, the next-stage load and the model's two-ports ran on the drawn ``gm_cell``;
       ``gm_cell`` SIGNOFF PASS on its own (K)
   * - D2
     - an extracted ``cmfb`` has no parameter ``k``: ``cmfb k=3`` stops ngspice, or three k = 1 cells
       put three sense pairs on v1
     - serious
     - ``cmfb`` split into two leaves with no parameter, ``cm_sense`` and ``cm_amp``; cmfb1 is one sense
       and three amplifiers, cmfb2 one of each, both drawn and signed off on their own
     - L: ``cmfb_pm`` 59.37 to 66.32° at the four corners (limit 45°); ``vcm_window_mismatch``
       48.81 mV over 30 samples at typ, 47.9 mV at 3σ; both blocks SIGNOFF PASS on their own (K)
   * - D3
     - the model bench's filter deck lacks ``biquad`` and its passives reader finds no C1 or C2 in
       ``dalgem_core``; pointed at schematic caps it misses the wiring
     - serious
     - ``biquad`` in the bench's cells; node passives read from the corner's netlist, every capacitor on
       V1P, V1N, OUTP and OUTN of the extracted ``biquad`` and the top's runs between blocks, driven
       differentially, less the wiring that the placed ``gm_cell`` hold in their own two-ports ("Dalgem
       design failures", note 42)
     - L: ``model_cutoff`` at most 0.72% at the four corners (limit 3%, aim 1%); ``rhigh_only``
       caught by ``model_drift`` (12.02 to 13.53%)
   * - D4
     - the window bench's tail probes name the cells' inner nets, which an extracted ``biquad`` renames
     - serious
     - TAIL1 to TAIL4 are ``biquad`` ports labelled on metal and nets of ``dalgem_open``; the window and
       trim benches share one probe list (``benches/window_op.sp``)
     - L: ``vcm_window`` 38.48 to 56.45 mV at the four corners, ``vcm_window_mismatch`` 48.81 mV,
       ``vcm_window_3sigma`` 47.9 mV, the probes on TAIL1 to TAIL4
   * - D5
     - single C1 and C2 squares cannot be an array in LVS, and a coarse unit moves the cutoff
     - moderate
     - one unit ``cap_cmim`` of 13.75 µm (0.286 pF) for schematic and drawing, C1 ``m=6`` and C2
       ``m=10``, re-centred with the drawn wiring; dummy units with both plates on VSS
     - K: ``biquad`` LVS, 32 devices and 16 ports match; L: ``cutoff`` 4.97 MHz at typ
   * - D-minor
     - wire loads vanish with the drawing; a plain row gm1 gm4 gm3 gm2 exposes gain and Q to a
       gradient; TopMetal1 plates need 1.64 µm; the rule script's wide-metal check stops at Metal5
     - minor
     - the wire-load lines of the top shrink to the runs between blocks, each with the length it
       assumes; the four cells share one row at one pitch (a mirrored row of half cells not drawn); the
       array's spacing from the PCell's own TopMetal1 box ("Dalgem design failures", note 40);
       TopMetal1 left to the kit's deck
     - K: DRC of every block with no violation
   * - V1
     - the window of a trimmed slow part is never judged, and VCM stacks two thresholds
     - serious
     - ``vcm_gen`` holds one threshold: the pair replica over a follower of twenty tail fingers gated by
       VBN, so VCM follows the tails' knee plus a margin; R's rhigh share to 15% to null the drift this
       brought ("Dalgem design failures", notes 57 and 59); new rows ``trim_window`` and
       ``trim_window_3sigma`` at the searched code
     - L: ``trim_window`` 33.94 to 56.58 mV at the four corners, ``trim_window_3sigma`` 47.8 mV (typ) and 17.8 mV (slow_cold);
       the pair's tail 48.3 mV over its knee cold at worst; K: ``vcm_sigma`` at most 2.25 mV; X3:
       14.49 mV at 3σ at the ss, res/cap bcs crossing

   * - Q1
     - noise of the cascade at 85 °C: the second section passes the first's noise at unity in band and
       peaks it by up to 3 dB, and a doubled damping cell in ``biquad_a`` adds its own: about 340 µVrms
       against 300
     - serious
     - ``biquad_a`` takes its low Q from C1/C2 with one damping cell (8 : 30 units drawn); row
       ``noise4`` at 350 µVrms, 85 °C, searched; the lever of ``biquad_b`` at 1.5 times gm and C not
       taken, the row met without it
     - N1: ``noise4`` 269.7 to 286.9 µVrms at the four corners
   * - Q2
     - the sections' third harmonics add nearly in phase: about −39 dBc at slow_cold at the reset code
     - serious
     - ``hd3_4`` judged at the searched code, the part as it ships; the reset code's figure printed
       beside it (stretch row ``hd3_4_reset``, its own deck on the register held in reset); the
       linearised transconductor not taken, the row met without it
     - N1: ``hd3_4`` −42.42 dBc at worst (slow_cold, code 49); ``hd3_4_reset`` −38.41 dBc there,
       missed and gating nothing ("Dalgem design failures", note 68)
   * - Q3
     - the second-order ``ac`` gate (−90 ± 30° at fc) refuses every healthy fourth order, and a
       refusal of the damping fault catches nothing; a netlist-only patch never reaches the extracted
       block
     - serious
     - the gate takes the order (−45°·n ± 30°, ``dalgem/measure.py``) and the phase is printed; the
       passband and stopband figures are printed before any refusal; on the reset-code deck ``ac4``
       the gate is a row, ``lowpass4``, since sign-off voids every figure of a run whose post refuses
       ("Dalgem design failures", note 73); the fault patches ``cells/biquad_b.sp``, which
       ``layout/biquad.py`` draws from, with ``build = "make layout"``
     - N1: ``lowpass4`` −180.1 to −172.0°; ``biquad_b_straight`` caught by ``passband4_reset``, 2.03 to
       2.59 dB at the four corners; ``dalgem``'s ``ac`` rows as in L (4.97 MHz at typ)
   * - Q4
     - plain decks share no results, so passband, stopband, HD3, IIP3, noise and window would run at
       the reset code (``stop10`` about 16 dB at fast_hot)
     - serious
     - ``benches/search4.sp``: each searched deck bisects the TRIM sources of ``dalgem4_analog`` in
       ``.control`` at 27 °C and 1.2 V, keeps the nearer neighbour, prints the code and restores the
       corner; a sample keeps its draw (one ngspice run); ``trim4`` sweeps every code; the spec check's
       time measured alone before CI (588 s)
     - N1: searched codes 35, 49, 15, 19 in every searched deck, equal to ``trim4``'s; ``stop10``
       22.76 dB and ``stop20`` 46.54 dB at worst; ``trim4_err`` at most 0.65%, 0.69% over 30 samples
   * - Q5
     - the 3σ window ran at typ, where it cannot fail, around a small VCM margin
     - serious
     - VCM at least 45 mV over the floor in the ``vcm_gen`` repair (V1); ``window4`` at each of the
       four node CMs at the searched code, 1.08 V, −40 and 85 °C, with its 3σ over 30 samples at
       slow_cold and slow_hot
     - N1: ``window4`` 33.94 to 56.56 mV; ``window4_3sigma`` 11.17 mV (slow_cold) and 34.02 mV
       (slow_hot); ``vcm_gen``'s own ``vcm_margin`` at least 47.1 mV with the pair as drawn
   * - Q-minor
     - heavier bias nets for start-up; passband against the low-frequency gain; one unit for both
       sections; the window and CM-loop decks; the I and Q pair's core
     - minor
     - ``startup4`` at every corner (slow_cold run first while designing); ``passband4`` against the
       low-frequency gain; one unit for both arrays, 9.2 µm (0.128 pF) rather than 0.31 pF, which
       could not hold one f0 ("Dalgem design failures", note 62); ``window4.sp`` and ``cmfb4.sp``
       ``dalgem4``'s own decks; the I and Q pair of ``dalgem4`` follows in a later part
     - N1: ``startup4_1us`` at most 0.76% (fast_hot), 0.48% at slow_cold; the sections' f0 0.4% apart
       at typ, 0.55% at most; ``cmfb4_pm`` at least 59.6° on the worst of the four loops
   * - E1
     - documents claim every figure over codes 0 to 63, the start-up row as the filter ready, and an
       earlier circuit's PSRR loss
     - minor
     - words only ("Dalgem design failures", notes 78 to 80)
     - no run: documents only
   * - W2
     - a rule script of the project's own measures LU.b and the spacing beside wide metal, which
       sign-off's DRC already runs with the kit's deck
     - minor
     - ``layout/rules.py``, its tests and ``make rules`` go; DRC's zero errors is the figure
     - N5: DRC of every block without a violation

4. Crossings
============

The first table gives the crossings between the locked corners on the circuits of run H, each at
1.08 V (run X2); the second gives them on the first drawn core, before the trim and the flat VCM (run
X). With every block drawn and vcm_gen repaired, only the crossing that note 32 of "Dalgem design
failures" names was rerun (run X3): ss with res/cap bcs at −40 °C, 1.08 V, 30 samples, window
38.48 mV, 14.49 mV at 3σ, every sample at least 14.19 mV; the other crossings were not rerun. fc,
DC gain and window come from 1.08 V; drift, HD3, phase margin and start-up are the worst of 1.08, 1.2
and 1.32 V; the window and drift benches sweep −40 and 85 °C themselves, so a hot and a cold crossing of
one process share them. cutoff binds at typical only and is not counted as a miss. Both tables are
printed by ``tools/crossings_table.py``.

======================  ==========  ======  =======  =======  =========  =========  ============  ==========  =================
crossing                DC gain dB  fc MHz  drift %  HD3 dBc  CM PM deg  window mV  window 3s mV  start-up %  rows missed
======================  ==========  ======  =======  =======  =========  =========  ============  ==========  =================
ff, res/cap bcs, 85 C   -0.51       6.16    1.70     -61.7    60.3       50.5       29.4          1.1e-06     none
ss, res/cap bcs, -40 C  -0.41       6.17    1.77     -50.8    62.2       35.9       -7.5          1.4e-06     vcm_window_3sigma
ss, res/cap wcs, 85 C   -0.47       4.01    0.45     -57.0    67.7       86.7       64.3          3.8e-06     none
ff, res/cap wcs, -40 C  -0.41       4.13    0.89     -44.8    66.2       32.5       10.9          2.4e-05     none
ff, res/cap wcs, 85 C   -0.49       4.08    0.89     -56.4    66.6       32.5       10.9          2.1e-06     none
sf, 85 C                -0.49       4.92    0.91     -59.2    64.8       82.3       61.5          1.2e-06     none
sf, -40 C               -0.41       4.98    0.91     -47.6    64.8       82.3       61.5          1.7e-06     none
fs, 85 C                -0.48       4.92    1.04     -58.8    64.3       52.9       31.1          1.0e-06     none
fs, -40 C               -0.40       5.00    1.04     -47.2    64.4       52.9       31.1          3.8e-06     none
======================  ==========  ======  =======  =======  =========  =========  ============  ==========  =================

No block stopped working and no binding row missed at a crossing in run X2. The project's 3σ window row
binds at typical (45.4 mV in run H); at ss with res/cap bcs, where the crossing draws its 30 samples,
it reads −7.5 mV (5.5 mV in run X). The flat VCM moved that process's window onto its loads: vcm_gen's
diode adds a second NMOS threshold to VCM, so at slow process VCM sits high ("Dalgem design failures",
note 32). The drift at every crossing fell (at most 1.77%, was 2.10%), and so did the spread of VCM
over temperature.

Run X, first drawn core (commit 5ebe8fe):

======================  ==========  ======  =======  =======  =========  =========  ============  ==========  ===========
crossing                DC gain dB  fc MHz  drift %  HD3 dBc  CM PM deg  window mV  window 3s mV  start-up %  rows missed
======================  ==========  ======  =======  =======  =========  =========  ============  ==========  ===========
ff, res/cap bcs, 85 C   -0.52       6.07    2.10     -61.4    60.0       51.3       25.2          1.5e-06     none
ss, res/cap bcs, -40 C  -0.42       5.92    1.51     -49.9    60.6       27.0       5.5           1.8e-06     none
ss, res/cap wcs, 85 C   -0.47       4.02    1.57     -57.0    67.2       38.6       10.3          4.8e-06     none
ff, res/cap wcs, -40 C  -0.42       4.20    1.31     -45.1    66.4       66.3       35.1          8.2e-06     none
ff, res/cap wcs, 85 C   -0.48       4.16    1.31     -56.7    66.3       66.3       35.1          3.1e-06     none
sf, 85 C                -0.50       4.88    1.10     -59.1    64.4       42.5       17.1          6.0e-07     none
sf, -40 C               -0.42       4.89    1.10     -47.3    63.9       42.5       17.1          2.0e-06     none
fs, 85 C                -0.49       4.92    1.36     -58.8    64.0       53.0       24.9          9.3e-07     none
fs, -40 C               -0.41       4.97    1.36     -47.1    64.1       53.0       24.9          2.0e-06     none
======================  ==========  ======  =======  =======  =========  =========  ============  ==========  ===========

No block stopped working and no binding row missed at a crossing. The thinnest figure is the 3σ window
at ss with res/cap bcs (5.5 mV, still met): there the 30 mismatch samples run at that crossing, while
the project's row binds at typical (20.3 mV in S2). The crossings with slow process and low-resistance
poly are the locked slow_hot corner's neighbours, where VCM rises faster than the window ("Dalgem design
failures", note 16).

5. Case 1: vcm_gen stacked two current sources
==============================================

*Where:* the architecture's "Blocks and ports" (vcm_gen) and "Headroom (R6)".

*The case:* a diode-connected pair replica fed by a current mirrored from VBN, on a tail replica that
also sinks a current set by VBN, leaves the node between them to the two output conductances. A small
mirror mismatch then moves VCM far, and VCM follows VDD.

*Held:* yes. Run K (plain ngspice at typical, 27 °C, VBN from an ideal 5 µA into a tail unit; decks in
``tests/cases/vcm_gen_case1/``) gives the figures in the table below.

============================  ===================  ======================
check                         plan's vcm_gen       project's vcm_gen
============================  ===================  ======================
VCM at 1.2 V                  1.080 V              0.649 V
output mirror 3% wide         +11.5 mV             +11.5 mV
VCM at 1.08 / 1.32 V          0.963 / 1.197 V      0.640 / 0.657 V
============================  ===================  ======================

In the plan's form the mirror wins outright: the tail replica cannot sink what is forced, VCM climbs to
0.12 V below VDD and follows it almost one for one (0.98 V/V), so every tail and load would be crushed.
The mismatch shift is the same in both forms at this one point, but only the project's form is defined
by its own devices, at 68 mV/V of supply.

*Fix (in the circuit, no limit eased):* ``cells/vcm_gen.sp``. One current is forced into each branch by
the PMOS mirror. The lower device is a triode device gated by a diode at a fixed current ratio rather
than by VCM: gated by VCM, its drop rose from 0.14 V cold to 0.29 V hot. Its drop now follows the
diode's overdrive, and so the tails' saturation voltage; a rhigh resistor in the stack adds margin.

*Kept as rows:* ``vcm_window`` (every process at 1.08 V, −40 and 85 °C), ``vcm_window_mismatch`` (each
of 30 fixed-seed samples at typical, 1.08 V) and ``vcm_window_3sigma`` (the same samples at 3σ). In S2:
27.05 mV, 34.66 mV and 20.3 mV.
