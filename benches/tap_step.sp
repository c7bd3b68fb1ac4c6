tap_step: TH1:0 stepped through every tap under the -35 dBm tone, then a 30 mV LNA strike (project row tap_step)
* Whole circuit. The tap-select drivers' inputs (TH = NOT input) step 10 -> 00 -> 01 -> 11 -> 10 at
* 20, 40, 60 and 80 ns with 100 ps edges: no vote may rise from 10 ns to 100 ns. The strike at
* 100 ns (default tap) must raise the flag.
.include lerset_front.inc
* The liveness strike may meet the tone in phase: it only shows the circuit alive.
.param phi=0
.param a_strike=30m t_strike=100n
.param tap_steps=1
.tran 20p 130n 0 20p
.include lerset_probes.inc
