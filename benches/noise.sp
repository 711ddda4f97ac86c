* ==================================================================================================
* noise.sp    Differential output noise, 10 kHz to 5 MHz
* ==================================================================================================
.include benches/top.sp

* --- supplies -------------------------------------------------------------------------------------
vdd    vdd   0  {vdd}
vddl   vddl  0  {vdd}                                 ; next stage's own

* --- input ----------------------------------------------------------------------------------------
vin    vin   0  dc 0 ac 1

* --- resistor-noise witness -----------------------------------------------------------------------
vw     nwa   0  dc 0 ac 0
xrw    nwa   nrw 0  rppd w=1u l=10u                   ; bare rppd, 10 squares
irw    0     nrw  1u                                  ; ideal, noiseless feed
crw    nrw   0  0.1p

* --- analysis -------------------------------------------------------------------------------------
* Default sparse solver kept: KLU breaks .noise.
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* live bias (R2), witness resistance
op
let imon = -i(vmon)
let vsu = v(xd.xo.xbias.sug) - v(xd.xo.xbias.sus)
let vrw = v(nrw)
wrdata live.txt imon vsu vrw
* output noise, 10 kHz to 10 MHz
noise v(outp,outn) vin dec 50 10k 10meg
setplot noise1
wrdata noise.txt onoise_spectrum
setplot noise2
let tot = onoise_total * 1e6
echo "vn_10k_10meg_ngspice_uvrms = $&tot"
* witness at 1 MHz: must be sqrt(4kTR)
noise v(nrw) vw lin 1 1meg 1meg
setplot noise3
wrdata rnoise.txt onoise_spectrum
.endc
.end
