* Dalgem bench ibias: bias current against supply (figure supply_dev_pct)
* After start-up at the corner's supply, VDD moves slowly (20 mV/us at most, far slower than the bias
* loop) to 1.2 V, where the reference value is taken, then down to 1.08 V and up to 1.32 V in the same
* transient; the largest deviation of the monitored bias current from its 1.2 V value is printed.
.include cells/dalgem.sp

vdd vdd 0 pwl(0 0 1u {vdd} 20u {vdd} 26u 1.2 30u 1.2 42u 1.08 46u 1.08 70u 1.32 74u 1.32)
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
tran 10n 74u 0 50n uic
let imon = -i(vmon)
let vsu = v(xd.xbias.sug) - v(xd.xbias.sus)
let vsup = v(vdd)
wrdata ibias.txt imon vsu vsup
.endc
.end
