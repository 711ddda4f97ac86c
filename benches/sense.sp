* ==================================================================================================
* sense.sp    Common-mode sense alone: strings and bypass
* ==================================================================================================

* --- node pair at 0.65 V +- 50 mV, CM held at 0.65 V through an ammeter ---------------------------
vop    op    0  dc 0.70 ac 1
von    on    0  dc 0.60 ac 0
vcm    cmi   0  dc 0.65
vtap   cmi   cm  0                                    ; ammeter on CM

* --- sense under test -----------------------------------------------------------------------------
xs     op on cm 0  cm_sense

* --- analysis: each string at DC, each side's coupling to CM at 5 MHz -----------------------------
.control
set num_threads=1
op
let r_p = (v(op) - v(cm)) / -i(vop)
let r_n = (v(cm) - v(on)) / i(von)
let r_mohm = min(r_p, r_n) / 1e6
let r_p_mohm = r_p / 1e6
let r_n_mohm = r_n / 1e6
let dr_pct = 200 * (r_p - r_n) / (r_p + r_n)
echo "r_mohm = $&r_mohm"
echo "r_p_mohm = $&r_p_mohm"
echo "r_n_mohm = $&r_n_mohm"
echo "dr_pct = $&dr_pct"
* OUTP driven, then OUTN: the current reaching CM, as a capacitance
ac lin 1 5meg 5meg
let c_p_ff = abs(imag(i(vtap))) / (2 * pi * 5e6) * 1e15
echo "c_byp_ff = $&c_p_ff"
alter vop acmag=0
alter von acmag=1
ac lin 1 5meg 5meg
let c_n_ff = abs(imag(i(vtap))) / (2 * pi * 5e6) * 1e15
echo "c_byp_ff = $&c_n_ff"
let dc_pct = 200 * (ac1.c_p_ff - c_n_ff) / (ac1.c_p_ff + c_n_ff)
echo "dc_byp_pct = $&dc_pct"
.endc
.end
