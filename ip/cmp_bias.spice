* ============================================================================
* cmp_bias.spice  bias of the three comparators from det_core's ICMP sink
* ============================================================================
* ICMP is sunk in det_core by 4 npn13G2 units (~20 uA).
.subckt cmp_bias VCC VSS ICMP VBN

* ---- PMOS diode and mirror
* W/L = 16 keeps V_SG small, so the ICMP collectors keep ~0.5 V at 1.08 V, -40 C, ss
XMP0 ICMP ICMP VCC VCC sg13_lv_pmos w=16u l=1u ng=8 ad=3.84e-12 as=4.24e-12 pd=3.84e-6 ps=8.24e-6
* 1:1, ~20 uA into the NMOS diode
XMP1 VBN ICMP VCC VCC sg13_lv_pmos w=16u l=1u ng=8 ad=3.84e-12 as=4.24e-12 pd=3.84e-6 ps=8.24e-6

* ---- NMOS diode
* 4 units of 2 um / 1 um at ~5 uA each, the unit of every comparator sink
XMN0 VBN VBN VSS VSS sg13_lv_nmos w=8u l=1u ng=4 ad=1.92e-12 as=2.32e-12 pd=1.92e-6 ps=6.32e-6

* ---- strike holds
* ICMP to VCC, one 7.3 pF unit: a 0.3 pC hit on the ICMP collectors or the PMOS diode moves
* the mirror gate ~40 mV instead of collapsing it. Two units were dragged up with VCC during a
* 1 us power-up ramp faster than the 20 uA sink could pull them down, so the comparators had
* no bias until ~1 us after the ramp.
XCIC1 ICMP VCC cap_cmim w=70u l=70u
* VBN to VSS, 2 x 7.3 pF: 0.3 pC of either polarity moves VBN ~20 mV. A push up raises every
* comparator's current at once, and each X sees its sourcing mirror rise ahead of its sinking one.
XCBN1 VBN VSS cap_cmim w=70u l=70u
XCBN2 VBN VSS cap_cmim w=70u l=70u

* ---- estimated wire loads
XWIC ICMP VSS cparasitic c=15f
XWBN VBN VSS cparasitic c=30f
.ends cmp_bias
