* Dalgem bench ibias: bias current against supply (figure supply_dev_pct)
* After start-up at 1.2 V, VDD moves slowly (10 mV/us, far slower than the bias loop) down to 1.08 V and
* up to 1.32 V in one transient; the largest deviation of the monitored bias current from its 1.2 V value
* is printed. The corner's own supply is not used: the sweep covers the whole supply range.
.include cells/dalgem.sp

vdd vdd 0 pwl(0 0 1u 1.2 20u 1.2 32u 1.08 40u 1.08 64u 1.32 72u 1.32)
vin vin 0 dc 0
einp inp vcm vin 0 0.5
einn inn vcm vin 0 -0.5
xd inp inn outp outn vcm vdd 0 dalgem

* bias monitor: one tail unit on VBN, drain held at 0.6 V
vmon nmon 0 0.6
xmon nmon xd.vbn 0 0 sg13_lv_nmos w=8u l=2u

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 10n 72u 0 50n uic
let imon = -i(vmon)
let vsu = v(xd.xbias.sug) - v(xd.xbias.sus)
let vsup = v(vdd)
wrdata ibias.txt imon vsu vsup
.endc
.end
