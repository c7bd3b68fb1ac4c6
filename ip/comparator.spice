* ============================================================================
* comparator.spice  continuous-time comparator with a PTAT trip, one per path
* ============================================================================
* OUT rises when V(INP) - V(INN) exceeds -V_os. In the product INP = VTAP and INN = OUTk,
* so a raw flag rises when V_REF - V_OUT passes the string's tap less V_os. The preamp pair is
* 21 : 16 fingers of one width, so V_os ~ n*V_T*ln(21/16) plus the stages' own share: ~12 mV
* at -40 C, 15 mV at 27 C and 18 mV at 85 C (cmp_step). It lowers the effective threshold most
* where the detector's response is weakest (hot), and it does not follow the resistor corner.
.subckt comparator VCC VSS INP INN VBN OUT

* ---- preamp: resistive loads from VCC, gain ~5, output pole ~0.3 ns
* Equal 2 um fingers on both sides: with unequal finger widths the kit's narrow-width shift
* of V_T moved the trip point by 15 mV against the ratio's own n*V_T*ln(r).
XMA1 PA INP TP VSS sg13_lv_nmos w=42u l=1u ng=21 ad=6.16e-12 as=6.74e-12 pd=12.7e-6 ps=14.8e-6
XMA2 PB INN TP VSS sg13_lv_nmos w=32u l=1u ng=16 ad=4.64e-12 as=5.22e-12 pd=9.7e-6 ps=11.8e-6
* tail 8x the bias diode, ~80 uA
XMA7 TP VBN VSS VSS sg13_lv_nmos w=32u l=1u ng=16 ad=7.68e-12 as=8.08e-12 pd=7.68e-6 ps=16.08e-6
* 5 kohm: output common mode ~0.2 V under VCC, where the next pair wants its inputs
XRA1 VCC PA VSS rppd w=2u l=38u
XRA2 VCC PB VSS rppd w=2u l=38u

* ---- second stage pair
* 4 um^2 a device: its mismatch is divided by the preamp's gain
XM1 D1 PB T VSS sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.92e-12 as=2.72e-12 pd=0.96e-6 ps=9.36e-6
XM2 D2 PA T VSS sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.92e-12 as=2.72e-12 pd=0.96e-6 ps=9.36e-6
* tail 4x the bias diode, ~40 uA
XM7 T VBN VSS VSS sg13_lv_nmos w=16u l=1u ng=8 ad=3.84e-12 as=4.24e-12 pd=3.84e-6 ps=8.24e-6

* ---- PMOS mirror load, level-shifted
* The pair's drains sit ~0.2 V under VCC, so NMOS followers drive the mirror gates (G1) and
* the second stage's gate (G2) one V_GS lower, which keeps both pairs out of triode.
* Small gates (2 um^2): the follower charges G1 in a fraction of a ns.
XM3 D1 G1 VCC VCC sg13_lv_pmos w=4u l=0.5u ng=2 ad=0.96e-12 as=1.36e-12 pd=0.96e-6 ps=5.36e-6
XM4 D2 G1 VCC VCC sg13_lv_pmos w=4u l=0.5u ng=2 ad=0.96e-12 as=1.36e-12 pd=0.96e-6 ps=5.36e-6
XS1 VCC D1 G1 VSS sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.96e-12 as=1.36e-12 pd=0.96e-6 ps=5.36e-6
XS2 VCC D2 G2 VSS sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.96e-12 as=1.36e-12 pd=0.96e-6 ps=5.36e-6
* follower sinks 1x the bias diode, ~10 uA
XM10 G1 VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=2 ad=0.96e-12 as=1.36e-12 pd=0.96e-6 ps=5.36e-6
XM11 G2 VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=2 ad=0.96e-12 as=1.36e-12 pd=0.96e-6 ps=5.36e-6

* ---- output stage
* PMOS common source on G2 against a 25 uA sink
XM5 X G2 VCC VCC sg13_lv_pmos w=5.5u l=0.5u ng=2 ad=1.32e-12 as=1.87e-12 pd=0.96e-6 ps=6.86e-6
XM6 X VBN VSS VSS sg13_lv_nmos w=10u l=1u ng=5 ad=1.64e-12 as=3.56e-12 pd=3.64e-6 ps=5.56e-6
* inverter tripping at ~0.55 VCC
XM8 OUT X VCC VCC sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02e-12 as=1.02e-12 pd=6.68e-6 ps=6.68e-6
XM9 OUT X VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6

* ---- hysteresis
* ~5 uA pulled from PA while OUT is high holds a tripped comparator a few mV longer, so a
* strike opposing the tone at 85 C still gives a raw flag over 2 ns wide.
XMH  PA OUT NH VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6
XMHS NH VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68e-6 ps=4.68e-6

* ---- estimated wire loads
XWPA PA VSS cparasitic c=5f
XWPB PB VSS cparasitic c=5f
XWTP TP VSS cparasitic c=5f
XWT  T  VSS cparasitic c=5f
XWD1 D1 VSS cparasitic c=5f
XWD2 D2 VSS cparasitic c=5f
XWG1 G1 VSS cparasitic c=5f
XWG2 G2 VSS cparasitic c=5f
XWX  X  VSS cparasitic c=5f
.ends comparator
