* ==================================================================================================
* plan_vcm_gen.sp    Second review, case 1: the plan's vcm_gen
* ==================================================================================================
* Two current sources meet at VCM: only their output conductances set it.
.lib cornerMOSlv.lib mos_tt
.param dw=0
* --- supply, VBN: ideal Iu = 5 uA into a tail unit, 27 C ------------------------------------------
vdd vdd 0 1.2
ib vdd vbn 5u
xb vbn vbn 0 0 sg13_lv_nmos w=8u l=2u
* --- mirror: Iu/2 from VBN, 1:1, output scaled by 1 + dw ------------------------------------------
xmr pd vbn 0 0 sg13_lv_nmos w=4u l=2u
xpd pd pd vdd vdd sg13_lv_pmos w=8u l=2u
xpo vcm pd vdd vdd sg13_lv_pmos w={8u*(1+dw)} l=2u
* --- pair replica (diode) on a tail replica, Iu/2 -------------------------------------------------
xrep vcm vcm s 0 sg13_lv_nmos w=0.5u l=2u
xtl s vbn 0 0 sg13_lv_nmos w=4u l=2u
* --- analysis (make case1) ------------------------------------------------------------------------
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
