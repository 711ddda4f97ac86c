* Dalgem bench hd3: third harmonic at 100 mVpp differential output, 1 MHz (figure hd3_dbc)
* An AC run at 1 MHz sizes the input for 50 mV peak differential output; a transient from the checked
* operating point (design review R2) runs 8 periods of 1 us, and the post script takes the FFT of the
* last 4 whole periods, sampled every 1 ns (a coherent record, no window). The settled fundamental is
* also checked, so a filter with right-half-plane poles (R1) can't pass as quiet, and the bias is
* checked live again at the end of the transient, whose operating point is solved anew after reset.
.include cells/dalgem.sp

.param ain=0.01
vdd vdd 0 {vdd}
vin vin 0 dc 0 ac 1 sin(0 {ain} 1meg)
einp inp vcm vin 0 0.5
einn inn vcm vin 0 -0.5
xd inp inn outp outn vcm vdd 0 dalgem

* bias monitor: one tail unit on VBN, drain held at 0.6 V
vmon nmon 0 0.6
xmon nmon xd.vbn 0 0 sg13_lv_nmos w=8u l=2u

.option method=gear reltol=1e-5
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set numdgt=15
op
let imon = -i(vmon)
let vsu = v(xd.xbias.sug) - v(xd.xbias.sus)
wrdata live.txt imon vsu
ac lin 1 1meg 1meg
let g = mag(v(outp) - v(outn))
let a = 0.05 / g
alterparam ain = $&a
reset
tran 1n 8u 0 1n
let imon = -i(vmon)
let vsu = v(xd.xbias.sug) - v(xd.xbias.sus)
wrdata hd3_live.txt imon vsu
linearize v(outp) v(outn)
let vod = v(outp) - v(outn)
wrdata hd3.txt vod
.endc
.end
