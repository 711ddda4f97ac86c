* Dalgem bench startup: bias current 5 us after a supply ramp against the live current
* (figures err_1us_pct, err_100us_pct). The whole filter starts from all nodes at 0 V (uic); VDD ramps
* 0 -> vdd in 1 us, and in a second run in 100 us. The live current comes from a third run in the same
* deck: the loop is kicked live by a current pulse into M1's diode node and settles for 200 us. A dead or
* latched reference then reads as a large error instead of agreeing with itself (design review R2).
* The bias current is read from a monitor tail unit on VBN with its drain held at 0.6 V.
.include cells/dalgem.sp

.param tramp=1u ikick=0
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vin vin 0 dc 0
einp inp vcm vin 0 0.5
einn inn vcm vin 0 -0.5
xd inp inn outp outn vcm vdd 0 dalgem

* bias monitor: one tail unit on VBN, drain held at 0.6 V
vmon nmon 0 0.6
xmon nmon xd.vbn 0 0 sg13_lv_nmos w=8u l=2u

* kick: 20 uA for 0.5 us into M1's diode node, 1 us after the ramp (zero except in the third run)
ikick 0 xd.xbias.n1 pulse(0 {ikick} 2u 10n 10n 0.5u 1)

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* run 1: 1 us ramp
tran 10n 8u 0 20n uic
let imon = -i(vmon)
let vsu = v(xd.xbias.sug) - v(xd.xbias.sus)
wrdata ramp1us.txt imon vsu
* run 2: 100 us ramp
alterparam tramp=100u
reset
tran 10n 108u 0 50n uic
let imon = -i(vmon)
let vsu = v(xd.xbias.sug) - v(xd.xbias.sus)
wrdata ramp100us.txt imon vsu
* run 3: kicked live, settled for 200 us
alterparam tramp=1u
alterparam ikick=20u
reset
tran 10n 203u 0 100n uic
let imon = -i(vmon)
let vsu = v(xd.xbias.sug) - v(xd.xbias.sus)
wrdata kicked.txt imon vsu
.endc
.end
