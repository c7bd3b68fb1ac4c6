* ============================================================================
* comparator.spice  continuous-time comparator, one per path
* ============================================================================
* OUT rises when V(INP) - V(INN) exceeds a small positive trip point, +5 to +6.5 mV over the
* corners and input common modes (cmp_step, cmp_tied), so with its inputs tied OUT is low.
* The trip point comes from the mirror ratio M5 : M6 = 9.18 : 10. No hysteresis. Without bias
* (VBN at 0) OUT is held low.
.subckt comparator VCC VSS INP INN VBN OUT

* ---- input pair
* 40 um^2 a side in 7.25 um / 0.7 um fingers: near weak inversion at 60 uA a side, so the ratio
* sets a trip point that barely moves with the corner. The pair's share of its sigma is ~1 mV.
* 8 fingers a side: the layout's common centroid, four two-finger units a side in ABAB over
* BABA rows, needs an even count.
XM1 D1 INP T VSS sg13_lv_nmos w=58u l=0.7u ng=8 ad=11.02e-12 as=19.72e-12 pd=3.04e-6 ps=63.44e-6
XM2 D2 INN T VSS sg13_lv_nmos w=58u l=0.7u ng=8 ad=11.02e-12 as=19.72e-12 pd=3.04e-6 ps=63.44e-6

* ---- tail, 24 units of the bias diode, ~120 uA
* With 18 the drawn comparator needed ~11 mV over its trip point for the strike at slow_hot;
* 24, with the wider loads and the shorter NMOS mirror below, ~2 mV less.
* Drawn in the bias diode's 2 um fingers: a 6 um finger carries 1.2-1.4x the current per um,
* and eight of them bore only a 1.06x VBN surge at slow_hot (cmp_dc).
XMT T VBN VSS VSS sg13_lv_nmos w=48u l=1u ng=24 ad=9.12e-12 as=10.32e-12 pd=9.12e-6 ps=18.32e-6

* ---- PMOS loads, level-shifted
* The pair's drains sit ~0.35 V under VCC, so NMOS followers drive the load gates (G1, G2) one
* V_GS lower and keep the pair out of triode at VCC - 0.12 V. Near the top of the input range
* the loads run close to triode, so a follower's V_GS error reaches the mirrors: 8 um^2 keeps
* it near 0.2 mV, and a longer follower loses the 1 ns pulse at slow_hot.
XS1  VCC D1 G1 VSS sg13_lv_nmos w=8u l=1u ng=1 ad=2.72e-12 as=2.72e-12 pd=8.68e-6 ps=8.68e-6
XS2  VCC D2 G2 VSS sg13_lv_nmos w=8u l=1u ng=1 ad=2.72e-12 as=2.72e-12 pd=8.68e-6 ps=8.68e-6
* follower sinks, 8 units' width in two 8 um fingers, ~55 uA: they charge G1 and G2, the slow
* nodes of the drawn comparator. An 8 um finger carries 1.3-1.5x the current per um of the bias
* diode's 2 um unit.
XMS1 G1 VBN VSS VSS sg13_lv_nmos w=16u l=1u ng=2 ad=3.04e-12 as=5.44e-12 pd=0.76e-6 ps=17.36e-6
XMS2 G2 VBN VSS VSS sg13_lv_nmos w=16u l=1u ng=2 ad=3.04e-12 as=5.44e-12 pd=0.76e-6 ps=17.36e-6
* 1.5 um / 0.6 um fingers at V_ov ~0.25 V, so that M6 stays out of triode at slow_hot with
* the larger tail; low g_m/I_D for matching
XM3  D1 G1 VCC VCC sg13_lv_pmos w=7.5u l=0.6u ng=5 ad=1.65e-12 as=1.65e-12 pd=3.7e-6 ps=3.7e-6
XM4  D2 G2 VCC VCC sg13_lv_pmos w=7.5u l=0.6u ng=5 ad=1.65e-12 as=1.65e-12 pd=3.7e-6 ps=3.7e-6

* ---- current mirrors into X
* X is sourced by 9.18/5 of I(M1) and sunk by 10/5 of I(M2), so it rises once I(M1) exceeds
* 10/9.18 of I(M2): +5 to +6 mV of the trip point. M5's fingers are 2 % wider than M6's,
* which keeps the fast_hot mean 3 sigma under 11 mV with M7 and M8 at 8 um.
XM5  X G1 VCC VCC sg13_lv_pmos w=13.77u l=0.6u ng=9 ad=2.85e-12 as=2.85e-12 pd=5.32e-6 ps=5.32e-6
XM6  Y G2 VCC VCC sg13_lv_pmos w=15u l=0.6u ng=10 ad=2.85e-12 as=3.3e-12 pd=3.8e-6 ps=7.4e-6
* 8 um / 1 um: Y sits one V_GS of ~0.68 V up at slow_hot, which leaves M6 the headroom to bear
* a 1.1x VBN surge with tied inputs (6 um / 1.5 um tripped with a larger tail)
* 4 fingers of 2 um, not 8 of 1 um (same 8 um): M8 is drawn half as wide, and so is X's track
XM7  Y Y VSS VSS sg13_lv_nmos w=8u l=1u ng=4 ad=1.922e-12 as=1.922e-12 pd=4.59e-06 ps=4.59e-06
XM8  X Y VSS VSS sg13_lv_nmos w=8u l=1u ng=4 ad=1.922e-12 as=1.922e-12 pd=4.59e-06 ps=4.59e-06

* ---- output stage
* NMOS common source on X against a copy of I(M2) from G2. M10 is a short, wide replica of M7
* at lower current density, so Z switches with X 0.01-0.13 V under Y and X swings less from its
* resting level. M8's lower V_DS there takes a few mV off the trip point, most when hot.
XM9  Z G2 VCC VCC sg13_lv_pmos w=3u l=0.6u ng=2 ad=0.57e-12 as=1.02e-12 pd=0.76e-6 ps=4.36e-6
XM10 Z X VSS VSS sg13_lv_nmos w=1.2u l=0.3u ng=1 ad=0.408e-12 as=0.408e-12 pd=1.88e-6 ps=1.88e-6
* inverter, OUT high when Z falls
XM11 OUT Z VCC VCC sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68e-12 as=0.68e-12 pd=2.68e-6 ps=2.68e-6
XM12 OUT Z VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=1.68e-6 ps=1.68e-6

* ---- rest state without bias
* With VBN at 0 every device above is off: X keeps what the supply ramp coupled into it and Z
* floats, so OUT rested high. U is high while VBN cannot sink the keeper's ~0.3-1 uA (under
* ~1/5 of a bias unit's current), and then X is pulled down and Z up. Biased, U sits near 0 and
* both switches are off, so the trip point and the speed do not see them. Every switch acts in
* the safe direction, so a hit on U or UB can only hold OUT low.
XMU1 U  VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68e-6 ps=4.68e-6
XMU2 U  VSS VCC VCC sg13_lv_pmos w=0.15u l=10u ng=1 ad=0.05e-12 as=0.05e-12 pd=0.9e-6 ps=0.9e-6
* ~40 fF to VCC, so that U rises with a fast supply ramp instead of at the keeper's current
XCU  U  VCC cap_cmim w=5u l=5u
XMU3 UB U   VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1e-12 as=0.1e-12 pd=1.28e-6 ps=1.28e-6
XMU4 UB U   VCC VCC sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.2e-12 as=0.2e-12 pd=1.88e-6 ps=1.88e-6
* minimum switches, so that X and Z carry no extra load
XKX  X  U   VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.05e-12 as=0.05e-12 pd=0.9e-6 ps=0.9e-6
XKZ  Z  UB  VCC VCC sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.05e-12 as=0.05e-12 pd=0.9e-6 ps=0.9e-6

.ends comparator
