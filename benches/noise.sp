* Dalgem bench noise: differential output noise from .noise, 10 kHz to 5 MHz (figure vn_uvrms)
* Flicker and resistor noise are in the kit's models. The default sparse solver is kept (KLU breaks
* .noise). The operating point is checked live first (design review R2). The density is integrated by
* the measurement module from 10 kHz to 5 MHz; ngspice's own total from 10 kHz to 10 MHz (the sweep) is
* printed beside it for reference.
.include cells/dalgem.sp

vdd vdd 0 {vdd}
vin vin 0 dc 0 ac 1
einp inp vcm vin 0 0.5
einn inn vcm vin 0 -0.5
xd inp inn outp outn vcm vdd 0 dalgem

* resistor-noise witness: a bare rppd strip (10 squares) fed 1 uA DC from an ideal (noiseless) source;
* its output noise at 1 MHz must be sqrt(4kTR), or the kit's r3_cmc resistors make no thermal noise here
vw nwa 0 dc 0 ac 0
xrw nwa nrw 0 rppd w=1u l=10u
irw 0 nrw 1u
crw nrw 0 0.1p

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
let vrw = v(nrw)
wrdata live.txt imon vsu vrw
noise v(outp,outn) vin dec 50 10k 10meg
setplot noise1
wrdata noise.txt onoise_spectrum
setplot noise2
let tot = onoise_total * 1e6
echo "vn_10k_10meg_ngspice_uvrms = $&tot"
noise v(nrw) vw lin 1 1meg 1meg
setplot noise3
wrdata rnoise.txt onoise_spectrum
.endc
.end
