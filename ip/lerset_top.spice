* ============================================================================
* lerset_top.spice  the whole lerset_sensor IP, included by the benches
* ============================================================================
* IBIAS takes 140 uA (28 mirror units at 5 uA). TH1:0 = 10 is the default tap (~34 mV).
.subckt lerset_top VCC VSS RF_IN IBIAS TH0 TH1 CLR RAW1 RAW2 RAW3 FLAG EVENT
* Off-core base coil into the detector's RF node X.
XCOIL RF_IN X VSS base_coil
* Detector: three output paths and the shared reference path, read as V_REF - V_OUTk.
XDET VCC VSS X IBIAS VREF OUT1 OUT2 OUT3 SBOT ICMP det_core
* Threshold string referenced to VREF: VTAP = VREF - I_ref*R_tap.
XTHR VCC VSS VREF SBOT TH0 TH1 VTAP thr_string
* Comparator bias from the detector's ICMP sink.
XBIAS VCC VSS ICMP VBN cmp_bias
* Comparators: INP = VTAP, INN = OUTk, so RAWk is high when V_OUTk < V_TAP, i.e. when
* V_REF - V_OUTk exceeds the threshold.
XCMP1 VCC VSS VTAP OUT1 VBN RAW1 comparator
XCMP2 VCC VSS VTAP OUT2 VBN RAW2 comparator
XCMP3 VCC VSS VTAP OUT3 VBN RAW3 comparator
* 2-of-3 vote and sticky event latch: the flow's netlist of rtl/lerset_logic.sv in kit cells.
XLOGIC VCC VSS RAW1 RAW2 RAW3 CLR FLAG EVENT lerset_logic
* Estimated wire loads of the nets between blocks (~50-100 um of Metal2-3 at ~0.1 fF/um),
* the kit's cparasitic so they follow the corner.
XWRF RF_IN VSS cparasitic c=10f
XWX X VSS cparasitic c=10f
XWVT VTAP VSS cparasitic c=10f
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
