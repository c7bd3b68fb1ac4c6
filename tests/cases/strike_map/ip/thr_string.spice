* ============================================================================
* thr_string.spice  strike-map parser case, string and muxes
* ============================================================================
.subckt thr_string VCC VSS VREF TH VTAP1 VTAP2 VTAP3
* T1..T4 is a string, not a family of paths
XR1 VREF T1 VSS rppd w=1u l=1u
XR2 T1 T2 VSS rppd w=1u l=1u
XR3 T2 T3 VSS rppd w=1u l=1u
XR4 T3 T4 VSS rppd w=1u l=1u
XMP T2 TH T3 VCC sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN1 T1 S_1 VTAP1 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN2 T1 S_2 VTAP2 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN3 T1 S_3 VTAP3 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI_1 S_1 TH VCC VSS sg13g2_inv_1
XI_2 S_2 TH VCC VSS sg13g2_inv_1
XI_3 S_3 TH VCC VSS sg13g2_inv_1
.ends thr_string
