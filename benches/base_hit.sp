base_hit: critical charge of a hit on one path's bases under the tone, and its disturbance at RF_IN and X
* ============================================================================
* base_hit.sp  one path's bases struck: critical charge and input disturbance
* ============================================================================
* A push into B2 reaches X through C_S2 and the other bases within half a carrier period, so
* the three paths read it as an input event. Two hits: holes pushed into B2 (base), and the
* units' base-collector current from OUT2 to B2 (bc). Each case runs first at 0.3 pC, whose
* waves give the disturbance at RF_IN and X, then a bisection of [0, 0.3 pC] by halvings;
* a last run takes the 30 mV LNA strike in phase with the tone instead of a hit. Every run
* starts from the operating point and strikes at t_hit, when the tone's rectified shift is
* within 0.3 mV of its rest. tools/hit_benches.py base_hit reads trials.txt, base.dat and bc.dat.
.include lerset_front.inc
.param phi=0 a_strike=0 t_strike=30n
.param t_hit=30n q_max=0.3p q_base=0 q_bc=0
.csparam vdd_c={vdd}

* ---- hits on path 2
IHB  0         xtop.xdet.b2 EXP(0 {q_base/180p} {t_hit} 20p {t_hit} 200p)
IHBC xtop.out2 xtop.xdet.b2 EXP(0 {q_bc/180p} {t_hit} 20p {t_hit} 200p)

.save v(rf_in) v(xtop.x) v(flag) v(raw1) v(raw2) v(raw3) v(xtop.xdet.b2) @ihb[current] @ihbc[current]
.control
set wr_singlescale
set wr_vecnames
echo "case q_c vote_frac" > trials.txt

* ---- case 0: base push, case 1: base-collector hit; 5 halvings each
let halvings = 5
let c = 0
while c < 2
  let low = 0
  let high = 0.3e-12
  let q = high
  let n = 0
  while n <= halvings
    if c eq 0
      alterparam q_base = $&q
      alterparam q_bc = 0
    else
      alterparam q_base = 0
      alterparam q_bc = $&q
    end
    reset
    tran 20p 40n 0 20p
    meas tran vote_v max v(flag) from=30n to=40n
    let vote_frac = vote_v/vdd_c
    echo "$&c $&q $&vote_frac" >> trials.txt
    if n eq 0
      if c eq 0
        meas tran q_base_chk integ @ihb[current] from=29n to=40n
        let q_hit_pc = q_base_chk*1e12
        wrdata base.dat v(rf_in) v(xtop.x) v(flag) v(raw1) v(raw2) v(raw3) v(xtop.xdet.b2)
      else
        meas tran q_bc_chk integ @ihbc[current] from=29n to=40n
        let q_hit_pc = q_bc_chk*1e12
        wrdata bc.dat v(rf_in) v(xtop.x) v(flag) v(raw1) v(raw2) v(raw3) v(xtop.xdet.b2)
      end
      print q_hit_pc
      if vote_frac < 0.2
        let n = halvings
      end
    else
      if vote_frac > 0.2
        let high = q
      else
        let low = q
      end
    end
    let q = (low + high)/2
    let n = n + 1
  end
  let c = c + 1
end

* ---- live strike, no hit
alterparam q_base = 0
alterparam q_bc = 0
alterparam a_strike = 30m
reset
tran 20p 40n 0 20p
meas tran live_v max v(flag) from=30n to=40n
let live_frac = live_v/vdd_c
echo "live 0 $&live_frac" >> trials.txt
.endc
