* Dalgem bench power: supply current averaged over a settled transient, times vdd (figure p_uw)
* Never from an operating point: the supply ramps from 0 V in 1 us (uic), the filter settles, and the
* mean supply current from 30 to 50 us is taken. The input is quiet at VCM. The bias must be live and
* the start-up branch off at the end of the record (design review R2).
.include cells/dalgem.sp

vdd vdd 0 pwl(0 0 1u {vdd})
vin vin 0 dc 0
einp inp vcm vin 0 0.5
einn inn vcm vin 0 -0.5
xd inp inn outp outn vcm vdd 0 dalgem

* bias monitor: one tail unit on VBN, fed from its own source so it is not counted in the supply
vmon nmon 0 0.6
xmon nmon xd.vbn 0 0 sg13_lv_nmos w=8u l=2u

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 10n 50u 0 50n uic
let idd = -i(vdd)
let imon = -i(vmon)
let vsu = v(xd.xbias.sug) - v(xd.xbias.sus)
let vsup = v(vdd)
wrdata power.txt idd imon vsu vsup
.endc
.end
