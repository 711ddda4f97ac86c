* Second review of the plan, case 1: the plan's vcm_gen, a diode-connected pair replica stacked on a tail
* replica gated by VBN, its current mirrored from VBN. Two current sources meet at one node, so VCM is set
* only by output conductances. Prints VCM at 1.2 V, with the mirror output 3% wide, and at 1.08 / 1.32 V.
* Typical process, 27 C, VBN from an ideal Iu = 5 uA into a tail unit. Run: make case1.
.lib cornerMOSlv.lib mos_tt
.param dw=0
vdd vdd 0 1.2
ib vdd vbn 5u
xb vbn vbn 0 0 sg13_lv_nmos w=8u l=2u
* Iu/2 from VBN, mirrored 1:1 (the output device scaled by 1 + dw)
xmr pd vbn 0 0 sg13_lv_nmos w=4u l=2u
xpd pd pd vdd vdd sg13_lv_pmos w=8u l=2u
xpo vcm pd vdd vdd sg13_lv_pmos w={8u*(1+dw)} l=2u
* pair replica (diode) on a tail replica gated by VBN, also Iu/2
xrep vcm vcm s 0 sg13_lv_nmos w=0.5u l=2u
xtl s vbn 0 0 sg13_lv_nmos w=4u l=2u
.control
set num_threads=1
op
let t0 = v(vcm)
echo "plan vcm_gen: VCM at 1.2 V = $&t0"
alterparam dw=0.03
reset
op
let t3 = v(vcm)
echo "plan vcm_gen: VCM with the mirror 3% wide = $&t3"
alterparam dw=0
reset
alter vdd 1.08
op
let t4 = v(vcm)
echo "plan vcm_gen: VCM at 1.08 V = $&t4"
alter vdd 1.32
op
let t5 = v(vcm)
echo "plan vcm_gen: VCM at 1.32 V = $&t5"
.endc
.end
