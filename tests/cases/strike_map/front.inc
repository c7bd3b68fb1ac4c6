* ============================================================================
* front.inc  strike-map parser case, bench front end
* ============================================================================
.include ip/lerset_top.spice
XTOP VCC 0 IBIAS TH RAW1 RAW2 RAW3 lerset_top
