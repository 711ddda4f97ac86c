* ==================================================================================================
* window.sp    Common-mode headroom at -40 and 85 C (R6)
* ==================================================================================================
.include benches/top.sp

* --- supplies -------------------------------------------------------------------------------------
vdd    vdd   0  {vdd}
vddl   vddl  0  {vdd}                                 ; next stage's own

* --- input ----------------------------------------------------------------------------------------
vin    vin   0  dc 0

* --- probes, replicas, analysis -------------------------------------------------------------------
.include benches/window_op.sp
.end
