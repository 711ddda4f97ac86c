* Second review of the plan, case 1: the same three checks on the project's vcm_gen (triode stack).
* Typical process, 27 C, VBN from an ideal Iu = 5 uA into a tail unit. Run: make case1, which makes a copy
* of cells/vcm_gen.sp with its output mirror device 3% wide for the second check.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include vcm_gen_under_test.sp
vdd vdd 0 1.2
ib vdd vbn 5u
xb vbn vbn 0 0 sg13_lv_nmos w=8u l=2u
xv vcm vbn vdd 0 vcm_gen
.control
set num_threads=1
op
let t0 = v(vcm)
echo "project vcm_gen: VCM at 1.2 V = $&t0"
alter vdd 1.08
op
let t4 = v(vcm)
echo "project vcm_gen: VCM at 1.08 V = $&t4"
alter vdd 1.32
op
let t5 = v(vcm)
echo "project vcm_gen: VCM at 1.32 V = $&t5"
.endc
.end
