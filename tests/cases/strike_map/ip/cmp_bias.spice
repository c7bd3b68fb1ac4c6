* ============================================================================
* cmp_bias.spice  strike-map parser case, comparator bias
* ============================================================================
.subckt cmp_bias VCC VSS VBN
XMN VBN VBN VSS VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* a PMOS in its own well: the well collects electrons
XMP VBN G VCC WELL sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends cmp_bias
