* ============================================================================
* lerset_front.inc  whole-circuit bench front end
* ============================================================================
* The deck sets a_strike (V, 0 for none) and t_strike (s), and may set phi, p_dbm, ac_mag,
* tap_steps and supply_steps. A setting with a default here goes after the include, because
* the later .param wins.
.include ../ip/lerset_top.spice
.param f0=2.2e9 tau_s=2n p_dbm=-35 ibias=140u
* Tone amplitude into a matched 50 ohm load: sqrt(2*50*P).
.param a_cw={sqrt(2*50*1e-3*pwr(10, p_dbm/10))}

* Supply through a real source impedance (1 ohm of package and wiring).
.param supply_steps=0
.if (supply_steps == 0)
VSUP VS 0 {vdd}
.else
* The vstep bench: +0.1 V in 1 ns at 20 ns, back over 20 ns from 40 ns, -0.1 V in 1 ns at 70 ns,
* back over 20 ns from 90 ns; {vdd} again from 110 ns.
VSUP VS 0 PWL(0 {vdd} 20n {vdd} 21n {vdd+0.1} 40n {vdd+0.1} 60n {vdd} 70n {vdd} 71n {vdd-0.1} 90n {vdd-0.1} 110n {vdd})
.endif
RSUP VS VCC 1

* RF source: an EMF behind 50 ohm. The strike,
* 2*A*exp(-(t-ts)/tau)*sin(2*pi*f0*(t-ts)), starts at a zero crossing of its own carrier at ts;
* the tone is 2*A_cw*sin(2*pi*f0*(t-ts) + phi). phi = pi opposes the tone to the strike (the tone
* crosses zero falling as the strike's carrier crosses zero rising), the phase of least response.
.param phi=3.14159265358979
* Keep the tone term free of spaces: signoff looks for a row's at = {phi} in the expression only
* up to its first space.
BEMF EMF0 0 V={2*a_cw*sin(2*pi*f0*(time-t_strike)+phi) + (time >= t_strike ? 2*a_strike*exp(-(time-t_strike)/tau_s)*sin(2*pi*f0*(time-t_strike)) : 0)}
* VAC carries the small-signal drive of the s11 bench (ac_mag = 2 gives 1 V into a matched load);
* it is 0 V in every transient.
.param ac_mag=0
VAC EMF EMF0 dc 0 ac {ac_mag}
RS EMF RF_IN 50

* Bias: a bench current of 140 uA into the IBIAS pin (from the bench supply).
IB VS IBIAS {ibias}

* Digital inputs through kit inverters (real CMOS edges and drive; TH = NOT the source): TH1:0 = 10,
* the default tap, unless the deck sets tap_steps = 1.
.param tap_steps=0
.if (tap_steps == 0)
VTH1 TH1A 0 0
VTH0 TH0A 0 {vdd}
.else
* The tap_step bench: 10 -> 00 -> 01 -> 11 -> 10 at 20, 40, 60 and 80 ns, 100 ps edges.
VTH1 TH1A 0 PWL(0 0 20n 0 20.1n {vdd} 60n {vdd} 60.1n 0)
VTH0 TH0A 0 PWL(0 {vdd} 40n {vdd} 40.1n 0 80n 0 80.1n {vdd})
.endif
XDTH1 TH1 TH1A VS 0 sg13g2_inv_1
XDTH0 TH0 TH0A VS 0 sg13g2_inv_1
* CLR: one clean pulse at 4-6 ns (after the operating point, before any strike) arms EVENT.
VCLR CLRA 0 PWL(0 {vdd} 4n {vdd} 4.1n 0 6n 0 6.1n {vdd})
XDCLR CLR CLRA VS 0 sg13g2_inv_1

XTOP VCC 0 RF_IN IBIAS TH0 TH1 CLR RAW1 RAW2 RAW3 FLAG EVENT lerset_top

* Output loads: 20 fF on each CMOS output
CLR1 RAW1 0 20f
CLR2 RAW2 0 20f
CLR3 RAW3 0 20f
CLFL FLAG 0 20f
CLEV EVENT 0 20f
