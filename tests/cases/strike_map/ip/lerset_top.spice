* ============================================================================
* lerset_top.spice  strike-map parser case, whole circuit
* ============================================================================
.subckt lerset_top VCC VSS IBIAS TH RAW1 RAW2 RAW3
XDET VCC VSS IBIAS VREF OUT1 OUT2 OUT3 det_core
XTHR VCC VSS VREF TH VTAP1 VTAP2 VTAP3 thr_string
XBIAS VCC VSS VBN cmp_bias
XCMP1 VCC VSS VTAP1 OUT1 VBN RAW1 comparator
XCMP2 VCC VSS VTAP2 OUT2 VBN RAW2 comparator
XCMP3 VCC VSS VTAP3 OUT3 VBN RAW3 comparator
XWVR VREF VSS cparasitic c=8f
.ends lerset_top
