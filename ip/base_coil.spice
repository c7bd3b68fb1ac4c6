* ============================================================================
* base_coil.spice  off-core base coil of the input match, lumped
* ============================================================================
* The kit has no inductor model for ngspice, so the coil stays off the drawn core.
.subckt base_coil A B VSS

* ---- coil
* 12.5 nH matches 50 ohm to the drawn core's R_p at X. It was swept on the extracted core,
* whose base wiring replaced the schematic's shunt capacitor C_X.
L1 A N1 12.5n
* Q = 10 at 2.2 GHz
R1 N1 B 17.28

* ---- substrate capacitance, ~30 fF a side
XCA A VSS cparasitic c=30f
XCB B VSS cparasitic c=30f
.ends base_coil
