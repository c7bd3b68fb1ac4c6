* ============================================================================
* lerset_front.inc  whole-circuit bench front end
* ============================================================================
* A deck sets a_strike (V, 0 for none) and t_strike (s). A setting that has a default here
* (phi, p_dbm, ac_mag, tap, tap_steps, t_tap, t_gap, supply_steps, power_ramp, t_ramp, t_clr)
* goes after the include, because the later .param wins.
.include ../ip/lerset_top.spice
.param f0=2.2e9 tau_s=2n p_dbm=-35 ibias=140u
.param tap=2 tap_steps=0 t_tap=100n t_gap=40n
* tone amplitude into a matched 50 ohm load
.param a_cw={sqrt(2*50*1e-3*pwr(10, p_dbm/10))}

* ---- supply, 1 ohm of package and wiring
.param supply_steps=0 power_ramp=0 t_ramp=50n
.if (power_ramp == 1)
* power_on bench, VCC from 0 over t_ramp
VSUP VS 0 PWL(0 0 {t_ramp} {vdd})
.elseif (supply_steps == 0)
VSUP VS 0 {vdd}
.else
* vstep bench, +0.1 V at 20 ns and -0.1 V at 70 ns in 1 ns, each back over 20 ns
VSUP VS 0 PWL(0 {vdd} 20n {vdd} 21n {vdd+0.1} 40n {vdd+0.1} 60n {vdd} 70n {vdd} 71n {vdd-0.1} 90n {vdd-0.1} 110n {vdd})
.endif
RSUP VS VCC 1

* ---- RF source, an EMF behind 50 ohm
* The strike A*exp(-t/tau)*cos(2*pi*f0*t) starts at t_strike with its carrier at a crest.
* phi = pi opposes the tone to it (the tone stands at its opposite crest), which is the phase of
* least response. The tone grows in over t_on from the start of the run, since a tone switched
* on at a crest is a step at the input that sets raw flags for ~15 ns.
.param phi=3.14159265358979 t_on=1n
* Keep the tone term free of spaces: signoff looks for a row's at = {phi} in the expression only
* up to its first space.
* The tap_step bench strikes at the end of each tap's hold, the first at t_strike; t_tap + t_gap
* must be a whole number of carrier periods, so that every strike meets the tone at one phase.
.if (tap_steps == 0)
BEMF EMF0 0 V={2*a_cw*(1-exp(-time/t_on))*cos(2*pi*f0*(time-t_strike)+phi) + (time >= t_strike ? 2*a_strike*exp(-(time-t_strike)/tau_s)*cos(2*pi*f0*(time-t_strike)) : 0)}
.else
BEMF EMF0 0 V={2*a_cw*(1-exp(-time/t_on))*cos(2*pi*f0*(time-t_strike)+phi) + (time >= t_strike ? 2*a_strike*exp(-(time-t_strike)/tau_s)*cos(2*pi*f0*(time-t_strike)) : 0) + (time >= t_strike+t_tap+t_gap ? 2*a_strike*exp(-(time-t_strike-t_tap-t_gap)/tau_s)*cos(2*pi*f0*(time-t_strike-t_tap-t_gap)) : 0) + (time >= t_strike+2*(t_tap+t_gap) ? 2*a_strike*exp(-(time-t_strike-2*(t_tap+t_gap))/tau_s)*cos(2*pi*f0*(time-t_strike-2*(t_tap+t_gap))) : 0) + (time >= t_strike+3*(t_tap+t_gap) ? 2*a_strike*exp(-(time-t_strike-3*(t_tap+t_gap))/tau_s)*cos(2*pi*f0*(time-t_strike-3*(t_tap+t_gap))) : 0)}
.endif
* small-signal drive of the s11 and noise benches, 0 V in every transient
.param ac_mag=0
VAC EMF EMF0 dc 0 ac {ac_mag}
RS EMF RF_IN 50

* ---- bias current into IBIAS
.if (power_ramp == 1)
* A PMOS mirror on VCC, fed by a bench current to ground that rises with the supply. IBIAS sits
* ~0.3 V under VCC at slow_cold, so the mirror is wide and long: it gives 136-141 uA.
IREF PD 0 PWL(0 0 {t_ramp} {ibias})
XPD PD PD VCC VCC sg13_lv_pmos w=160u l=2u ng=32 ad=38.4e-12 as=39.6e-12 pd=40.3e-6 ps=45.1e-6
XPM PM PD VCC VCC sg13_lv_pmos w=160u l=2u ng=32 ad=38.4e-12 as=39.6e-12 pd=40.3e-6 ps=45.1e-6
VIBM PM IBIAS 0
.else
IB VS IBIAS {ibias}
.endif

* ---- digital inputs through kit inverters
* TH1:0 held at tap (0 to 3 for 00 to 11) from the start, 10 by default, unless tap_steps = 1
.if (tap_steps == 0)
VTH1 TH1A 0 {vdd*(1-floor(tap/2))}
VTH0 TH0A 0 {vdd*(1-tap+2*floor(tap/2))}
.else
* tap_step bench: 10 -> 00 -> 01 -> 11 -> 10, a change every t_tap + t_gap from 20 ns. Each tap is
* held t_tap and then struck (BEMF below), and the strike has t_gap to settle.
VTH1 TH1A 0 PWL(0 0 20n 0 20.1n {vdd} {20e-9+2*(t_tap+t_gap)} {vdd} {20.1e-9+2*(t_tap+t_gap)} 0)
VTH0 TH0A 0 PWL(0 {vdd} {20e-9+t_tap+t_gap} {vdd} {20.1e-9+t_tap+t_gap} 0 {20e-9+3*(t_tap+t_gap)} 0 {20.1e-9+3*(t_tap+t_gap)} {vdd})
.endif
XDTH1 TH1 TH1A VS 0 sg13g2_inv_1
XDTH0 TH0 TH0A VS 0 sg13g2_inv_1
* one CLR pulse at t_clr, 2 ns wide, arms EVENT
.param t_clr=4n
VCLR CLRA 0 PWL(0 {vdd} {t_clr} {vdd} {t_clr+0.1n} 0 {t_clr+2n} 0 {t_clr+2.1n} {vdd})
XDCLR CLR CLRA VS 0 sg13g2_inv_1

* ---- device under test
XTOP VCC 0 RF_IN IBIAS TH0 TH1 CLR RAW1 RAW2 RAW3 FLAG EVENT lerset_top

* ---- output loads, 20 fF each
CLR1 RAW1 0 20f
CLR2 RAW2 0 20f
CLR3 RAW3 0 20f
CLFL FLAG 0 20f
CLEV EVENT 0 20f
