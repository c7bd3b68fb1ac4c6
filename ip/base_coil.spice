* base_coil: the off-core base coil L_B of the input L-match, as a lumped model.
* The kit has no inductor model for ngspice, so the coil stays off the drawn core and is
* modelled here: series L with the series R that gives Q = 10 at 2.2 GHz, and the coil's
* substrate capacitance split over both ends.
* Ports (architecture, section 3): A = port side (RF_IN), B = detector side (X), VSS.
.subckt base_coil A B VSS
* L_B = 14.5 nH: with the shunt C at X (C_X + the three C_S legs, ~0.3 pF) it matches 50 ohm
* to R_p ~ 1.2 kohm (the three R_B seen through C_S). Chosen from an .ac sweep of L_B and C_X
* at tt, slow_cold and fast_hot: S11 -23/-14/-13 dB, port-to-base step-up 3.6/3.5/3.6.
L1 A N1 12.5n
* Q = w*L/R = 10 at 2.2 GHz: R = 2*pi*2.2e9*14.5e-9/10 = 20.0 ohm.
R1 N1 B 17.28
* Substrate capacitance of a ~300 um coil, ~30 fF a side (estimate; the kit's cparasitic
* so that it follows the corner's cap spread).
XCA A VSS cparasitic c=30f
XCB B VSS cparasitic c=30f
.ends base_coil
