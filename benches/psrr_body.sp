* ==================================================================================================
* psrr_body.sp    Supply and signal gains, output offset
* ==================================================================================================

* --- supplies -------------------------------------------------------------------------------------
* The load's PMOS gates sit on VBP: on a quiet load rail they pin VBP, and the PSRR falls.
vdd    vdd   0  dc {vdd} ac 0
vddl   vddl  0  dc {vdd} ac 0                         ; same ripple: one rail

* --- input ----------------------------------------------------------------------------------------
vin    vin   0  dc 0 ac 0

* --- analysis -------------------------------------------------------------------------------------
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* live bias (R2), offset
op
let imon = -i(vmon)
let vsu = v(xd.xo.xbias.sug) - v(xd.xo.xbias.sus)
let vod = v(outp) - v(outn)
wrdata live.txt imon vsu vod
* Both AC runs stay in one deck run, so they share one mismatch draw (R8).
* supply to output
alter vdd acmag=1
alter vddl acmag=1
alter vin acmag=0
ac dec 20 10k 100meg
let hs = v(outp) - v(outn)
wrdata supply.txt hs
* input to output
alter vdd acmag=0
alter vddl acmag=0
alter vin acmag=1
ac dec 20 10k 100meg
let hi = v(outp) - v(outn)
wrdata signal.txt hi
.endc
