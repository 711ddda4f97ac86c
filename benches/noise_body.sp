* ==================================================================================================
* noise_body.sp    Differential output noise at the code in place
* ==================================================================================================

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
* Sparse solver: KLU breaks .noise, and a search before this deck's analysis leaves KLU set.
.control
set num_threads=1
option sparse
set wr_vecnames
set wr_singlescale
* live bias (R2), witness resistance
op
let imon = -i(vmon)
let vsu = v(xd.xo.xbias.sug) - v(xd.xo.xbias.sus)
let vrw = v(nrw)
wrdata live.txt imon vsu vrw
* output noise, 10 kHz to 10 MHz
* Plots by position, not name: a search's runs before this one renumber the noise plots.
noise v(outp,outn) vin dec 50 10k 10meg
set ntotal = $curplot
setplot previous
wrdata noise.txt onoise_spectrum
setplot $ntotal
let tot = onoise_total * 1e6
echo "vn_10k_10meg_ngspice_uvrms = $&tot"
* witness at 1 MHz: must be sqrt(4kTR) at the deck's temperature
* One frequency: ngspice makes the spectrum plot only, and leaves it current.
noise v(nrw) vw lin 1 1meg 1meg
wrdata rnoise.txt onoise_spectrum
.endc
