ref_hit: 0.3 pC pushed into the reference bases under the tone, then 30 mV LNA strikes at rising delays
* ============================================================================
* ref_hit.sp  reference bases struck: no raw flag, and the recovery time
* ============================================================================
* The push raises the reference current, so VREF, the string and every tap fall: the safe
* direction, but the monitor is blind until the taps come back. Each live strike opposes the
* tone (a whole number of carrier periods after t_hit, with phi = pi), the phase of least
* response. A strike is a current of EMF/50 ohm into RF_IN, which is the same as its EMF in
* series with the 50 ohm source. tools/hit_benches.py ref_hit reads wave.dat.
.include lerset_front.inc
.param phi=3.14159265358979 a_strike=0 t_strike=30n
.param t_hit=30n q_hit=0.3p a_live=30m
.func live(t, ts) {t >= ts ? 2*a_live*exp(-(t-ts)/tau_s)*cos(2*pi*f0*(t-ts))/50 : 0}

* ---- hit on the reference bases
IHIT 0 xtop.xdet.br EXP(0 {q_hit/180p} {t_hit} 20p {t_hit} 200p)

* ---- live strikes, t_hit + N carrier periods
BST1 0 RF_IN I={live(time, t_hit+22/f0)}
BST2 0 RF_IN I={live(time, t_hit+44/f0)}
BST3 0 RF_IN I={live(time, t_hit+66/f0)}
BST4 0 RF_IN I={live(time, t_hit+88/f0)}
BST5 0 RF_IN I={live(time, t_hit+132/f0)}
BST6 0 RF_IN I={live(time, t_hit+176/f0)}
BST7 0 RF_IN I={live(time, t_hit+220/f0)}
BST8 0 RF_IN I={live(time, t_hit+275/f0)}
BST9 0 RF_IN I={live(time, t_hit+330/f0)}
BST10 0 RF_IN I={live(time, t_hit+385/f0)}
BST11 0 RF_IN I={live(time, t_hit+440/f0)}
BST12 0 RF_IN I={live(time, t_hit+495/f0)}
BST13 0 RF_IN I={live(time, t_hit+550/f0)}
BST14 0 RF_IN I={live(time, t_hit+605/f0)}
BST15 0 RF_IN I={live(time, t_hit+660/f0)}
BST16 0 RF_IN I={live(time, t_hit+715/f0)}
BST17 0 RF_IN I={live(time, t_hit+770/f0)}
BST18 0 RF_IN I={live(time, t_hit+825/f0)}
BST19 0 RF_IN I={live(time, t_hit+880/f0)}
BST20 0 RF_IN I={live(time, t_hit+990/f0)}
BST21 0 RF_IN I={live(time, t_hit+1100/f0)}
BST22 0 RF_IN I={live(time, t_hit+1210/f0)}
BST23 0 RF_IN I={live(time, t_hit+1320/f0)}

.tran 20p 645n 0 20p
.save v(flag) v(raw1) v(raw2) v(raw3) v(xtop.vtap1) v(xtop.vtap2) v(xtop.vtap3) v(xtop.out1) v(xtop.out2) v(xtop.out3) @ihit[current]
.control
run
let flag = v(flag)
let raw1 = v(raw1)
let raw2 = v(raw2)
let raw3 = v(raw3)
let vtap1 = v(xtop.vtap1)
let vtap2 = v(xtop.vtap2)
let vtap3 = v(xtop.vtap3)
let out1 = v(xtop.out1)
let out2 = v(xtop.out2)
let out3 = v(xtop.out3)
set wr_singlescale
set wr_vecnames
wrdata wave.dat flag raw1 raw2 raw3 vtap1 vtap2 vtap3 out1 out2 out3

* ---- charge of the hit, 0.3 pC
meas tran q_hit integ @ihit[current] from=29n to=39n
let q_hit_pc = q_hit*1e12
print q_hit_pc
.endc
