* ==================================================================================================
* project_vcm_gen.sp    Second review, case 1: the project's vcm_gen
* ==================================================================================================
* vcm_gen_under_test.sp is a copy of cells/vcm_gen.sp that make case1 writes beside this deck.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include vcm_gen_under_test.sp
* --- supply, VBN: ideal Iu into a tail unit, 27 C -------------------------------------------------
vdd vdd 0 1.2
ib vdd vbn 4u                                  ; Iu at typ
xb vbn vbn 0 0 sg13_lv_nmos w=16u l=4u         ; tail unit
* --- under test -----------------------------------------------------------------------------------
xv vcm vbn vdd 0 vcm_gen
* --- analysis (make case1) ------------------------------------------------------------------------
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
