* ==================================================================================================
* search4.sp    Searched trim code: bisection on the cutoff
* ==================================================================================================
* Placed after the analog top's fixture (benches/top4s.sp) and before a deck's own .control: the
* part is judged as it ships, at the code its test would load. A higher code, a higher cutoff.
* Hazard: the deck's input source must carry `ac 1`; with a DC-only input the search's response is
* zero and its dB fails.
.control
set num_threads=1
* KLU: a whole-filter AC about 2.5 times faster; a deck that runs .noise sets `option sparse` again
* (KLU breaks .noise).
option klu
* --- the corner's temperature and supply, restored after the search -------------------------------
op
let tcnow = v(ntemp)
let vcnow = v(vdd)
set tcorner = "$&tcnow"
set vcorner = "$&vcnow"
* --- target: 5.00 MHz centred over -40 to 85 C, 1.08 to 1.32 V ------------------------------------
* 5.00 MHz / (1 - 0.68%): the typical band's centre against its 27 C, 1.2 V cutoff (bench trim4).
set ftarget = 5.034e6
option temp=27
alter vdd dc=1.2
alter vddl dc=1.2
alter et5 gain=0
* --- bisection, most significant bit first: a bit stays set while fc is at or below the target ----
set code = 0
set clo = -1
set flo = 0
set chi = 64
set fhi = 0
foreach k 5 4 3 2 1 0
  alter et$k gain=1
  ac dec 50 10k 30meg
  let mag = db(v(outp) - v(outn))
  meas ac search_g0_b$k find mag at=10k
  let g3 = search_g0_b$k - 3
  meas ac search_fc_b$k when mag=g3 fall=1
  let fc = search_fc_b$k
  let try = $code + 2^$k
  if fc > $ftarget
    alter et$k gain=0
    set chi = "$&try"
    set fhi = "$&fc"
  else
    set code = "$&try"
    set clo = "$&try"
    set flo = "$&fc"
  end
end
* --- code 0, not yet run when every try lay above the target --------------------------------------
* The last try above the target is always code + 1: the two neighbours are known but for code 0.
if $clo < 0
  ac dec 50 10k 30meg
  let mag = db(v(outp) - v(outn))
  meas ac search_g0_lo find mag at=10k
  let g3 = search_g0_lo - 3
  meas ac search_fc_lo when mag=g3 fall=1
  set clo = 0
  set flo = "$&search_fc_lo"
end
* --- the nearer neighbour; the corner's temperature and supply, the TRIM bits following it --------
let elo = abs($flo / $ftarget - 1)
let ehi = abs($fhi / $ftarget - 1)
if ($chi < 64) & (ehi < elo)
  set code = $chi
  set fcode = $fhi
else
  set code = $clo
  set fcode = $flo
end
option temp=$tcorner
alter vdd dc=$vcorner
alter vddl dc=$vcorner
foreach k 0 1 2 3 4 5
  let bit = floor($code / 2^$k) - 2 * floor($code / 2^($k + 1))
  if bit > 0.5
    alter et$k gain=1
  else
    alter et$k gain=0
  end
end
let trim_fc_mhz = $fcode / 1e6
let trim_target_mhz = $ftarget / 1e6
let trim_err_pct = abs($fcode / $ftarget - 1) * 100
echo "trim_lo_code = $clo"
echo "trim_hi_code = $chi"
echo "trim_code = $code"
echo "trim_fc_mhz = $&trim_fc_mhz"
echo "trim_target_mhz = $&trim_target_mhz"
echo "trim_err_pct = $&trim_err_pct"
.endc
