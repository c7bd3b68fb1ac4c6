* ============================================================================
* cmp_bias.spice  bias of the three comparators from det_core's ICMP sink
* ============================================================================
* ICMP is sunk in det_core by 4 npn13G2 units (~20 uA).
.subckt cmp_bias VCC VSS ICMP VBN

* ---- PMOS diode and mirror
* W/L = 16 keeps V_SG small, so the ICMP collectors keep ~0.5 V at 1.08 V, -40 C, ss
* Two 8 um fingers each, drawn A B B A between end dummies with every drain at a diffusion end.
XMP0 ICMP ICMP VCC VCC sg13_lv_pmos w=16u l=1u ng=2 ad=5.44e-12 as=3.04e-12 pd=33.36e-6 ps=16.76e-6
* 1:1, ~20 uA into the NMOS diode
XMP1 VBN ICMP VCC VCC sg13_lv_pmos w=16u l=1u ng=2 ad=5.44e-12 as=3.04e-12 pd=33.36e-6 ps=16.76e-6

* ---- NMOS diode
* 4 units of 2 um / 1 um at ~5 uA each, the unit of every comparator sink
* Drawn as single fingers interleaved with XMNS's about one centre. Keep the 2 um fingers: at
* this bias a 4 um finger carries ~15 % more current per um, which the sinks would not copy.
XMN0 VBN VBN VSS VSS sg13_lv_nmos w=8u l=1u ng=4 ad=1.92e-12 as=2.32e-12 pd=1.92e-6 ps=6.32e-6

* ---- VBN hold
* 2 x 7.3 pF to VSS: 0.3 pC of either polarity moves VBN ~17-20 mV. ICMP has no hold of its
* own. A 1:1 mirror passes a hit's whole charge on ICMP into VBN either way, so a hold there
* only spread it in time, and it charged at the sink's 20 uA ahead of this one (~0.2 us).
XCBN1 VBN VSS cap_cmim w=70u l=70u
XCBN2 VBN VSS cap_cmim w=70u l=70u

* ---- start-up boost
* At power-up the hold would charge at the mirror's 20 uA (~0.3 us at slow_cold). A 3x copy
* of the mirror charges it as well while the sense finds VBN low: a 5/8 copy of the mirror
* (12.5 uA) against 3/4 of the NMOS diode (15 uA at the final VBN), so S is high only while VBN
* is a few per cent under its final value. Biased, S is low, SB high and the switch off.
* The sense reads ICMP through 100 kohm and ~0.12 pF (~12 ns), so that the sub-ns collapse of
* ICMP under a hit does not open the switch. A push into S opens it for a few ns, which moves
* VBN less than a push into VBN itself (cmp_step).
XRF  ICMP F   VSS rppd w=0.5u l=192u
XCF  F    VCC cap_cmim w=6u l=6u
* one finger, within 1 % of 5/8 of the mirror's 8 um fingers
XMPS S    F   VCC VCC sg13_lv_pmos w=10u l=1u ng=1 ad=3.4e-12 as=3.4e-12 pd=20.68e-6 ps=20.68e-6
XMNS S    VBN VSS VSS sg13_lv_nmos w=6u l=1u ng=3 ad=1.44e-12 as=1.84e-12 pd=1.44e-6 ps=5.84e-6
XMIN SB   S   VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1e-12 as=0.1e-12 pd=1.28e-6 ps=1.28e-6
XMIP SB   S   VCC VCC sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.2e-12 as=0.2e-12 pd=1.88e-6 ps=1.88e-6
* XMPB is drawn in two halves of two 12 um fingers, one each side of the mirror. Wider
* fingers leave the model's range: a PMOS finger's current falls behind w from ~14 um.
XMPB M    ICMP VCC VCC sg13_lv_pmos w=48u l=1u ng=4 ad=9.12e-12 as=16.32e-12 pd=49.52e-6 ps=98.72e-6
XMSW VBN  SB  M   VCC sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68e-6 ps=8.68e-6
.ends cmp_bias
