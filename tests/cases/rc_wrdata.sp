* RC step and .ac port: checks the wrdata format that tools/lerset_meas.py reads
* 1 kohm, 1 pF (tau = 1 ns); a 1.2 V step at 1 ns; the port current is written as
* the current from the source into the network, as the s11 bench must write it.
V1 in 0 PULSE(0 1.2 1n 1p 1p 20n 40n) AC 1
R1 in out 1k
C1 out 0 1p
.control
tran 10p 10n
let flag = v(out)
let isup = i(v1)
set wr_singlescale
set wr_vecnames
wrdata rc_tran.dat flag isup
ac lin 3 2.1e9 2.3e9
let vin = v(in)
let iin = -i(v1)
let vout = v(out)
wrdata rc_ac.dat vin iin vout
.endc
.end
