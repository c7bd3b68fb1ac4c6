* ============================================================================
* base_coil.spice  off-core base coil of the input match, lumped
* ============================================================================
* The kit has no inductor model for ngspice, so the coil stays off the drawn core.
.subckt base_coil A B VSS

* ---- coil
* 13.5 nH matches 50 ohm to the extracted core at X. The ~0.34 pF there (the three C_S legs
* in series with the bases and their wiring) caps the step-up near 4 whatever R_B is.
L1 A N1 13.5n
* Q = 10 at 2.2 GHz
R1 N1 B 18.66

* ---- substrate capacitance, ~30 fF a side
XCA A VSS cparasitic c=30f
XCB B VSS cparasitic c=30f
.ends base_coil
