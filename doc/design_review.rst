Second review of the plan: cases that held
==========================================

The second review of the plan was made by reading the plan and the specification; nothing was simulated
there. Each case below was checked here by the shortest simulation that shows it, and is kept as a row of
the project's own sign-off configuration (``signoff/dalgem.toml``).

Case 1: vcm_gen stacked two current sources
-------------------------------------------

*Where:* the architecture's "Blocks and ports" (vcm_gen) and "Headroom (R6)".

*The case:* a diode-connected pair replica fed by a current mirrored from VBN, on a tail replica that
also sinks a current set by VBN, leaves the node between them to the two output conductances. A small
mirror mismatch then moves VCM far, and VCM follows VDD.

*Held:* yes. ``make case1`` (plain ngspice at typical, 27 °C, VBN from an ideal 5 µA into a tail unit;
decks in ``tests/cases/vcm_gen_case1/``, run 2026-12-25) gives for the plan's form:

============================  ===================  ======================
check                         plan's vcm_gen       project's vcm_gen
============================  ===================  ======================
VCM at 1.2 V                  1.080 V              0.711 V
output mirror 3% wide         +11.5 mV             +11.6 mV
VCM at 1.08 / 1.32 V          0.963 / 1.197 V      0.701 / 0.720 V
============================  ===================  ======================

In the plan's form the mirror wins outright: the tail replica cannot sink what is forced, VCM climbs
to 0.12 V below VDD and follows it almost one for one (0.98 V/V), so every tail and load would be
crushed. The mismatch shift is similar in both forms at this one point, but only the project's form is
defined by its own devices, at 80 mV/V of supply.

*Fix (in the circuit, no limit eased):* ``cells/vcm_gen.sp``. One current is forced into each branch by
the PMOS mirror. The lower device is a triode device, as the review suggested, but gated by a diode at a
fixed current ratio rather than by VCM: gated by VCM, its drop rose from 0.14 V cold to 0.29 V hot, since
both the current and the on-resistance rise hot. Its drop now follows the diode's overdrive, and so the
tails' saturation voltage. A rhigh resistor in the stack adds the margin and rises less than the current
hot.

*Kept as rows:* ``vcm_window`` (VCM and both node CMs inside the window at 1.08 V, −40 and 85 °C, every
process) and ``vcm_window_mismatch`` (the same in each of 30 fixed-seed mismatch samples at typical,
1.08 V). Both are met in the sign-off run of 2026-12-25 named in the README: smallest margins 37.5 mV and
18.6 mV.
