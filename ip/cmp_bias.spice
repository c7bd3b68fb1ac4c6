* cmp_bias: bias for the three comparators of lerset_sensor.
* ICMP is sunk out of this block by 4 npn13G2 units in det_core (~20 uA, varies with corner).
* A PMOS diode takes it, a PMOS mirror sources half of it into an NMOS diode, which gives VBN.
* VBN drives the NMOS current sinks of the three comparators (tail, second-stage sink and two
* follower sinks each, all 2 um fingers of L = 1 um like the diode): tail 4x, second stage
* 2.5x, followers 0.5x the diode's ~10 uA.
*
* Ports (architecture, section 3): VCC VSS ICMP VBN
.subckt cmp_bias VCC VSS ICMP VBN

* ---- PMOS diode: takes ICMP. 16 um / 1 um in 8 fingers of 2 um: W/L = 16 keeps V_SG small
* (~0.57 V at slow_cold), so the ICMP collectors keep V_CE ~0.5 V at 1.08 V, -40 C, ss;
* L = 1 um for mirror accuracy.
XMP0 ICMP ICMP VCC VCC sg13_lv_pmos w=16u l=1u ng=8 ad=3.84e-12 as=4.24e-12 pd=3.84e-6 ps=8.24e-6
* ---- PMOS mirror 1:2 (4 of MP0's 8 fingers): sources ICMP/2 (~10 uA) into the NMOS diode,
* which saves 10 uA against a 1:1 copy at the same VBN.
XMP1 VBN ICMP VCC VCC sg13_lv_pmos w=8u l=1u ng=4 ad=1.92e-12 as=2.32e-12 pd=1.92e-6 ps=6.32e-6
* ---- NMOS diode: gives VBN. 4 um / 1 um in 2 fingers of 2 um, the unit finger of every sink
* mirrored from it.
XMN0 VBN VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=2 ad=0.96e-12 as=1.36e-12 pd=0.96e-6 ps=5.36e-6

* ---- Strike hold on ICMP: 10 pF (81.6 um square cap_cmim) from ICMP to VCC. A 0.3 pC strike
* drawn from the ICMP collectors moves the PMOS gate by ~0.3 pC / 10 pF = 30 mV instead of
* collapsing it, so no charge burst reaches VBN and trips all three comparators at once.
XCIC ICMP VCC cap_cmim w=81.6u l=81.6u
* ---- VBN hold to VSS: 3 pF (44.7 um square) against the kick of the 12 NMOS gates' C_gd when
* the comparators' tails, second stages and followers swing.
XCBN VBN VSS cap_cmim w=44.7u l=44.7u

* ---- Estimated wire loads: ICMP runs from the det_core array (~100 um of Metal2);
* VBN runs to the three comparators (~200 um).
XWIC ICMP VSS cparasitic c=15f
XWBN VBN VSS cparasitic c=30f
.ends cmp_bias
