* Dalgem bench cmfb: stability of the two common-mode loops (figure pm_deg, the worse loop)
* The filter is assembled from its blocks as in the top cell, with a Tian loop-gain probe in each VCMFB
* net: a 0 V source in series between the cmfb output and the loads it drives, and a current source
* into the driving side. Per loop, two AC runs (voltage, then current injection) give the return ratio
* T; the post script prints for each loop its DC sign, phase margin, crossover and loop gain at 1 MHz
* (design review R3), and pm_deg only if both loops are negative feedback at DC.
.include cells/dalgem.sp

vdd vdd 0 {vdd}
vin vin 0 dc 0
einp inp vcm vin 0 0.5
einn inn vcm vin 0 -0.5

xcore inp inn outp outn v1p v1n fb1g fb2g vbn vbp vdd 0 dalgem_core
xbias vdd 0 vbn vbp cgm_ref
xvcm vcm vbn vdd 0 vcm_gen
xcm1 v1p v1n vcm fb1 vbn vdd 0 cmfb k=3
xcm2 outp outn vcm fb2 vbn vdd 0 cmfb k=1

* Tian probes: driving side fb*, load side fb*g
vp1 fb1 fb1g dc 0 ac 0
ip1 0 fb1 dc 0 ac 0
vp2 fb2 fb2g dc 0 ac 0
ip2 0 fb2 dc 0 ac 0

* bias monitor: one tail unit on VBN, drain held at 0.6 V
vmon nmon 0 0.6
xmon nmon vbn 0 0 sg13_lv_nmos w=8u l=2u

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
let imon = -i(vmon)
let vsu = v(xbias.sug) - v(xbias.sus)
wrdata live.txt imon vsu
* loop 1 (v1 node, cmfb1)
alter vp1 acmag=1
ac dec 50 1k 10g
let vx = v(fb1)
let ix = i(vp1)
wrdata loop1_v.txt vx ix
alter vp1 acmag=0
alter ip1 acmag=1
ac dec 50 1k 10g
let vx = v(fb1)
let ix = i(vp1)
wrdata loop1_i.txt vx ix
alter ip1 acmag=0
* loop 2 (output node, cmfb2)
alter vp2 acmag=1
ac dec 50 1k 10g
let vx = v(fb2)
let ix = i(vp2)
wrdata loop2_v.txt vx ix
alter vp2 acmag=0
alter ip2 acmag=1
ac dec 50 1k 10g
let vx = v(fb2)
let ix = i(vp2)
wrdata loop2_i.txt vx ix
.endc
.end
