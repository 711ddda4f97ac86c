* Dalgem bench noise: differential output noise from .noise, 10 kHz to 5 MHz (figure vn_uvrms)
* Flicker and resistor noise are in the kit's models. The default sparse solver is kept (KLU breaks
* .noise). The operating point is checked live first (design review R2). The density is integrated by
* the measurement module; ngspice's own total over the same band is printed beside it as a cross-check.
.include cells/dalgem.sp

vdd vdd 0 {vdd}
vin vin 0 dc 0 ac 1
einp inp vcm vin 0 0.5
einn inn vcm vin 0 -0.5
xd inp inn outp outn vcm vdd 0 dalgem

* bias monitor: one tail unit on VBN, drain held at 0.6 V
vmon nmon 0 0.6
xmon nmon xd.vbn 0 0 sg13_lv_nmos w=2u l=2u

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
let imon = -i(vmon)
let vsu = v(xd.xbias.sug) - v(xd.xbias.sus)
wrdata live.txt imon vsu
noise v(outp,outn) vin dec 50 10k 5meg
setplot noise1
wrdata noise.txt onoise_spectrum
setplot noise2
let tot = onoise_total * 1e6
echo "vn_ngspice_uvrms = $&tot"
.endc
.end
