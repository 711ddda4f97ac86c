* Dalgem bench psrr: differential output PSRR at 1 MHz (figure psrr_db) and offset (offset_mv)
* Both AC runs in one deck run, so both see the same mismatch draw (design review R8): first 1 V AC on
* VDD with the input quiet, then 1 V AC on the differential input with VDD quiet. PSRR is the signal
* gain over the supply-to-differential-output gain. The differential output offset at the operating
* point is printed too: it must differ between mismatch samples, or the run drew no mismatch.
.include cells/dalgem.sp

vdd vdd 0 dc {vdd} ac 0
vin vin 0 dc 0 ac 0
einp inp vcm vin 0 0.5
einn inn vcm vin 0 -0.5
xd inp inn outp outn vcm vdd 0 dalgem

* bias monitor: one tail unit on VBN, drain held at 0.6 V
vmon nmon 0 0.6
xmon nmon xd.vbn 0 0 sg13_lv_nmos w=8u l=2u

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
let imon = -i(vmon)
let vsu = v(xd.xbias.sug) - v(xd.xbias.sus)
let vod = v(outp) - v(outn)
wrdata live.txt imon vsu vod
alter vdd acmag=1
alter vin acmag=0
ac lin 3 0.9meg 1.1meg
let hs = v(outp) - v(outn)
wrdata supply.txt hs
alter vdd acmag=0
alter vin acmag=1
ac lin 3 0.9meg 1.1meg
let hi = v(outp) - v(outn)
wrdata signal.txt hi
.endc
.end
