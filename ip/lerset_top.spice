* ============================================================================
* lerset_top.spice  the whole lerset_sensor IP, included by the benches
* ============================================================================
* IBIAS takes 140 uA, 28 mirror units at 5 uA.
.subckt lerset_top VCC VSS RF_IN IBIAS TH0 TH1 CLR RAW1 RAW2 RAW3 FLAG EVENT

* ---- base coil, off the drawn core
XCOIL RF_IN X VSS base_coil

* ---- detector, read as V_REF - V_OUTk
XDET VCC VSS X IBIAS VREF OUT1 OUT2 OUT3 SBOT ICMP VL det_core

* ---- threshold string from VREF
XTHR VCC VSS VREF SBOT VL TH0 TH1 VTAP1 VTAP2 VTAP3 thr_string

* ---- comparator bias from ICMP
XBIAS VCC VSS ICMP VBN cmp_bias

* ---- comparators
* INP = VTAPk and INN = OUTk, so that RAWk rises when V_REF - V_OUTk exceeds the threshold.
* Each comparator has its own tap node, so a hit on one tap reaches one comparator only.
XCMP1 VCC VSS VTAP1 OUT1 VBN RAW1 comparator
XCMP2 VCC VSS VTAP2 OUT2 VBN RAW2 comparator
XCMP3 VCC VSS VTAP3 OUT3 VBN RAW3 comparator

* ---- vote and event latch, the flow's netlist in kit cells
XLOGIC VCC VSS RAW1 RAW2 RAW3 CLR FLAG EVENT lerset_logic

* ---- estimated wire loads
* ~50-100 um of Metal2-3 at ~0.1 fF/um, as the kit's cparasitic so that they follow the corner
XWRF RF_IN VSS cparasitic c=10f
XWX X VSS cparasitic c=10f
XWVT1 VTAP1 VSS cparasitic c=10f
XWVT2 VTAP2 VSS cparasitic c=10f
XWVT3 VTAP3 VSS cparasitic c=10f
XWVR VREF VSS cparasitic c=8f
XWO1 OUT1 VSS cparasitic c=8f
XWO2 OUT2 VSS cparasitic c=8f
XWO3 OUT3 VSS cparasitic c=8f
XWSB SBOT VSS cparasitic c=5f
XWIC ICMP VSS cparasitic c=5f
XWBN VBN VSS cparasitic c=10f
XWR1 RAW1 VSS cparasitic c=5f
XWR2 RAW2 VSS cparasitic c=5f
XWR3 RAW3 VSS cparasitic c=5f
XWFL FLAG VSS cparasitic c=5f
.ends lerset_top
