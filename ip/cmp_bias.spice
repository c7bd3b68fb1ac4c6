* ============================================================================
* cmp_bias.spice  bias of the three comparators from det_core's ICMP sink
* ============================================================================
* ICMP is sunk in det_core by 4 npn13G2 units (~20 uA).
.subckt cmp_bias VCC VSS ICMP VBN

* ---- PMOS diode and mirror
* W/L = 16 keeps V_SG small, so the ICMP collectors keep ~0.5 V at 1.08 V, -40 C, ss
XMP0 ICMP ICMP VCC VCC sg13_lv_pmos w=16u l=1u ng=8 ad=3.84e-12 as=4.24e-12 pd=3.84e-6 ps=8.24e-6
* 1:2, ~10 uA into the NMOS diode
XMP1 VBN ICMP VCC VCC sg13_lv_pmos w=8u l=1u ng=4 ad=1.92e-12 as=2.32e-12 pd=1.92e-6 ps=6.32e-6

* ---- NMOS diode
* 2 um fingers of L = 1 um, the unit of every comparator sink
XMN0 VBN VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=2 ad=0.96e-12 as=1.36e-12 pd=0.96e-6 ps=5.36e-6

* ---- strike holds
* ICMP to VCC, 2 x 5 pF: a 0.3 pC strike on the ICMP collectors moves the PMOS gate ~30 mV
* instead of collapsing it, so no burst reaches all three comparators. Each square stays under
* MIM.g's 75 um.
XCIC1 ICMP VCC cap_cmim w=57.7u l=57.7u
XCIC2 ICMP VCC cap_cmim w=57.7u l=57.7u
* VBN to VSS, 3 pF, against the kick of the sinks' C_gd when the comparators swing
XCBN VBN VSS cap_cmim w=44.7u l=44.7u

* ---- estimated wire loads
XWIC ICMP VSS cparasitic c=15f
XWBN VBN VSS cparasitic c=30f
.ends cmp_bias
