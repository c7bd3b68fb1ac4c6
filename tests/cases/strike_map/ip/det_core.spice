* ============================================================================
* det_core.spice  strike-map parser case, detector
* ============================================================================
.subckt det_core VCC VSS IBIAS VREF OUT1 OUT2 OUT3
XRBQ IBIAS BQ VSS rppd w=1u l=2u
XQB IBIAS BQ VSS VSS npn13G2 Nx=1
XQ1 OUT1 B1 VSS VSS npn13G2 Nx=1
XQ2 OUT2 B2 VSS VSS npn13G2 Nx=1
+ le=0.9u
XQ3 OUT3 B3 VSS VSS npn13G2 Nx=1
* emitter above ground: the emitter collects electrons too
XQE VREF BE EM VSS npn13G2 Nx=1
XCE VREF VCC cap_cmim w=1u l=1u
.ends det_core
