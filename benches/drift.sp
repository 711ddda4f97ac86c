* Dalgem bench drift: largest |fc(T)/fc(27 C) - 1| over -40 to 85 C (figure fc_drift_pct)
* The whole filter at this process and supply corner, re-run at each temperature inside one deck.
* A bare rhigh resistor carries 1 uA beside the filter: its -2300 ppm/K between -40 and 85 C shows that
* the temperature reaches the kit models (design review R12); the post script checks it before it
* trusts the sweep. Every temperature's operating point is checked live (R2) and every response must
* be a stable low-pass (R1).
.include cells/dalgem.sp

vdd vdd 0 {vdd}
vin vin 0 dc 0 ac 1
einp inp vcm vin 0 0.5
einn inn vcm vin 0 -0.5
xd inp inn outp outn vcm vdd 0 dalgem

* bias monitor: one tail unit on VBN, drain held at 0.6 V
vmon nmon 0 0.6
xmon nmon xd.vbn 0 0 sg13_lv_nmos w=8u l=2u

* temperature witness: 1 uA through a bare rhigh strip (10 squares)
irh 0 nrh 1u
xrh nrh 0 0 rhigh w=1u l=10u

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
foreach t -40 -15 27 55 85
  option temp=$t
  op
  let imon = -i(vmon)
  let vsu = v(xd.xbias.sug) - v(xd.xbias.sus)
  let vrh = v(nrh)
  wrdata live_{$t}.txt imon vsu vrh
  ac dec 100 10k 100meg
  let h = v(outp) - v(outn)
  wrdata ac_{$t}.txt h
end
.endc
.end
