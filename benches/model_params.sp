model_params: operating point and small-signal parameters of the three detector paths
* ============================================================================
* model_params.sp  parameters of each path's model
* ============================================================================
* Run by tools/model_bench.py in the run folder, after model_env.inc (models and cells).
.include model_env.inc
.include benches/model_block.inc
.param a_strike=0 t_strike=1 p_dbm=-300 phi=0 ac_mag=2

* ---- output injection
* 1 A into every output at once: V_L moves alike under all four paths, so each
* V_OUTk - V_REF is path k's own impedance
IINJ1 0 OUT1 dc 0 ac 1
IINJ2 0 OUT2 dc 0 ac 1
IINJ3 0 OUT3 dc 0 ac 1

* ---- base injection
* 1 A into every base at once, as a strike drives all three: each base's impedance at f0, and
* its change with the bias, is the bases' own input admittance
IJB1 0 XDUT.B1 dc 0 ac 1
IJB2 0 XDUT.B2 dc 0 ac 1
IJB3 0 XDUT.B3 dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames

* ---- operating point at the bench current
op
let vl = v(vl)
let vref = v(vref)
let out1 = v(out1)
let out2 = v(out2)
let out3 = v(out3)
let b1 = v(xdut.b1)
let b2 = v(xdut.b2)
let b3 = v(xdut.b3)
print vl vref out1 out2 out3 b1 b2 b3 > op_nominal.txt

* ---- port to base, port driven from the matched EMF (1 V into 50 ohm)
alter iinj1 ac = 0
alter iinj2 ac = 0
alter iinj3 ac = 0
alter ijb1 ac = 0
alter ijb2 ac = 0
alter ijb3 ac = 0
ac lin 571 0.3g 6g
let b1 = v(xdut.b1)
let b2 = v(xdut.b2)
let b3 = v(xdut.b3)
wrdata base_ac.dat b1 b2 b3

* ---- output impedance, no RF
alter vac ac = 0
alter iinj1 ac = 1
alter iinj2 ac = 1
alter iinj3 ac = 1
ac dec 40 1meg 10g
let z1 = v(out1) - v(vref)
let z2 = v(out2) - v(vref)
let z3 = v(out3) - v(vref)
wrdata out_ac.dat z1 z2 z3

* ---- base impedance at f0, at the bench current and 10 % more
alter iinj1 ac = 0
alter iinj2 ac = 0
alter iinj3 ac = 0
alter ijb1 ac = 1
alter ijb2 ac = 1
alter ijb3 ac = 1
ac lin 3 2.19g 2.21g
let z1 = v(xdut.b1)
let z2 = v(xdut.b2)
let z3 = v(xdut.b3)
wrdata base_z_nominal.dat z1 z2 z3
alter ib = 154e-6
ac lin 3 2.19g 2.21g
let z1 = v(xdut.b1)
let z2 = v(xdut.b2)
let z3 = v(xdut.b3)
wrdata base_z_high.dat z1 z2 z3

* ---- operating point at 10 % more, for n_F
op
let vl = v(vl)
let vref = v(vref)
let out1 = v(out1)
let out2 = v(out2)
let out3 = v(out3)
let b1 = v(xdut.b1)
let b2 = v(xdut.b2)
let b3 = v(xdut.b3)
print vl vref out1 out2 out3 b1 b2 b3 > op_high.txt
.endc
.end
