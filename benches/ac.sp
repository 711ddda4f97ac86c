* Dalgem bench ac: -3 dB cutoff of the differential response (figure fc_mhz)
* The whole filter on transistors. The input is driven differentially around the VCM pin, as the
* driving stage does. The deck first checks that the bias is live (design review R2); the post script
* prints fc only for a stable low-pass: positive low-frequency gain and phase at fc within -90 +/- 30 deg
* (design review R1).
.include cells/dalgem.sp

vdd vdd 0 {vdd}
vin vin 0 dc 0 ac 1
einp inp vcm vin 0 0.5
einn inn vcm vin 0 -0.5
xd inp inn outp outn vcm vdd 0 dalgem

* bias monitor: one tail unit on VBN, drain held at 0.6 V; it carries Iu while the reference is live
vmon nmon 0 0.6
xmon nmon xd.vbn 0 0 sg13_lv_nmos w=8u l=2u

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
let imon = -i(vmon)
let vsu = v(xd.xbias.sug) - v(xd.xbias.sus)
wrdata live.txt imon vsu
ac dec 100 10k 100meg
let h = v(outp) - v(outn)
wrdata ac.txt h
.endc
.end
