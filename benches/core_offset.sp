core_offset: zero-power V_REF - V_OUT1 of det_core alone
* ============================================================================
* core_offset.sp  det_core offset at its operating point, no RF
* ============================================================================

* ---- supply and bias
VSUP VS 0 {vdd}
RSUP VS VCC 1
IB VS IBIAS 140u

XDUT VCC 0 X IBIAS VREF OUT1 OUT2 OUT3 SBOT ICMP VL det_core

* ---- loads
* thirteen 24 ohm units, the threshold string's 26 half units in pairs, so SBOT sits where
* lerset_top puts it
XS1 VREF S1 0 rppd w=12u l=0.85u
XS2 S1 S2 0 rppd w=12u l=0.85u
XS3 S2 S3 0 rppd w=12u l=0.85u
XS4 S3 S4 0 rppd w=12u l=0.85u
XS5 S4 S5 0 rppd w=12u l=0.85u
XS6 S5 S6 0 rppd w=12u l=0.85u
XS7 S6 S7 0 rppd w=12u l=0.85u
XS8 S7 S8 0 rppd w=12u l=0.85u
XS9 S8 S9 0 rppd w=12u l=0.85u
XS10 S9 S10 0 rppd w=12u l=0.85u
XS11 S10 S11 0 rppd w=12u l=0.85u
XS12 S11 S12 0 rppd w=12u l=0.85u
XS13 S12 SBOT 0 rppd w=12u l=0.85u
VIC ICMP 0 {vdd - 0.57}
* X to VSS through the base coil and the 50 ohm source
RX X 0 70

.control
op
let p1_mv = (v(vref) - v(out1))*1e3
let p2_mv = (v(vref) - v(out2))*1e3
let vout1_v = v(out1)
print p1_mv p2_mv vout1_v
.endc
.end
