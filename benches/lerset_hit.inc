* ============================================================================
* lerset_hit.inc  charge check of the strike current
* ============================================================================
* IHIT is EXP(0 I2 t_hit 20p t_hit 200p) = I2*(exp(-t/200p) - exp(-t/20p)), I2 = Q/180 ps,
* whose integral is Q. Every deck that includes this file strikes at t_hit = 40 ns, because a
* .control block can't read the deck's .param.
.save @ihit[current]
.control
meas tran q_hit integ @ihit[current] from=39n to=50n
let q_hit_pc = q_hit*1e12
print q_hit_pc
.endc
