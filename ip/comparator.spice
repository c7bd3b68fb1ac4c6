* ============================================================================
* comparator.spice  continuous-time comparator, one per path
* ============================================================================
* OUT rises when V(INP) - V(INN) exceeds a small positive trip point, +4 to +7 mV over the
* corners and input common modes (cmp_step, cmp_tied), so with its inputs tied OUT is low.
* The trip point comes from the mirror ratio M5 : M6 = 9 : 10. No hysteresis. Without bias
* (VBN at 0) OUT is held low.
.subckt comparator VCC VSS INP INN VBN OUT

* ---- input pair
* 40 um^2 a side in 2.9 um / 0.7 um fingers: near weak inversion at 40 uA a side, so the ratio
* sets a trip point that barely moves with the corner. The pair's share of its sigma is ~0.8 mV.
* 20 fingers a side, not 29 of 2 um (same 58 um): the layout's common centroid, ten two-finger
* units a side in ABAB over BABA rows, needs an even count.
XM1 D1 INP T VSS sg13_lv_nmos w=58u l=0.7u ng=20 ad=11.02e-12 as=19.72e-12 pd=7.6e-6 ps=71.6e-6
XM2 D2 INN T VSS sg13_lv_nmos w=58u l=0.7u ng=20 ad=11.02e-12 as=19.72e-12 pd=7.6e-6 ps=71.6e-6

* ---- tail, 18 units of the bias diode, ~90 uA
* 16 units lost the 1 ns pulse at slow_hot once the wiring was drawn; 20 let a 1.1x VBN surge
* trip tied inputs
XMT T VBN VSS VSS sg13_lv_nmos w=36u l=1u ng=18 ad=8.64e-12 as=9.04e-12 pd=8.64e-6 ps=13.04e-6

* ---- PMOS loads, level-shifted
* The pair's drains sit ~0.35 V under VCC, so NMOS followers drive the load gates (G1, G2) one
* V_GS lower and keep the pair out of triode at VCC - 0.12 V. Near the top of the input range
* the loads run close to triode, so a follower's V_GS error reaches the mirrors: 8 um^2 keeps
* it near 0.2 mV, and a longer follower loses the 1 ns pulse at slow_hot.
XS1  VCC D1 G1 VSS sg13_lv_nmos w=8u l=1u ng=4 ad=1.92e-12 as=2.32e-12 pd=1.92e-6 ps=6.32e-6
XS2  VCC D2 G2 VSS sg13_lv_nmos w=8u l=1u ng=4 ad=1.92e-12 as=2.32e-12 pd=1.92e-6 ps=6.32e-6
* follower sinks, 8 units, ~40 uA: they charge G1 and G2, the slow nodes of the drawn comparator
XMS1 G1 VBN VSS VSS sg13_lv_nmos w=16u l=1u ng=8 ad=3.84e-12 as=4.24e-12 pd=3.84e-6 ps=8.24e-6
XMS2 G2 VBN VSS VSS sg13_lv_nmos w=16u l=1u ng=8 ad=3.84e-12 as=4.24e-12 pd=3.84e-6 ps=8.24e-6
* 1 um / 0.6 um fingers at V_ov ~0.3 V: low g_m/I_D for matching, small gates for speed
XM3  D1 G1 VCC VCC sg13_lv_pmos w=5u l=0.6u ng=5 ad=1.3e-12 as=1.3e-12 pd=3.6e-6 ps=3.6e-6
XM4  D2 G2 VCC VCC sg13_lv_pmos w=5u l=0.6u ng=5 ad=1.3e-12 as=1.3e-12 pd=3.6e-6 ps=3.6e-6

* ---- current mirrors into X
* X is sourced by 9/5 of I(M1) and sunk by 10/5 of I(M2), so it rises once I(M1) exceeds
* 10/9 of I(M2): +6 to +8 mV of the trip point.
XM5  X G1 VCC VCC sg13_lv_pmos w=9u l=0.6u ng=9 ad=2.26e-12 as=2.26e-12 pd=5.52e-6 ps=5.52e-6
XM6  Y G2 VCC VCC sg13_lv_pmos w=10u l=0.6u ng=10 ad=2.4e-12 as=2.6e-12 pd=4.8e-6 ps=7.2e-6
* 9 um^2 a side at V_ov ~0.3 V: ~0.55 mV of the sigma; longer loads the pulse at slow_hot
* 3 fingers of 2 um, not 6 of 1 um (same 6 um): M8 is drawn half as wide, and so is X's track
XM7  Y Y VSS VSS sg13_lv_nmos w=6u l=1.5u ng=3 ad=1.44e-12 as=1.44e-12 pd=3.44e-6 ps=3.44e-6
XM8  X Y VSS VSS sg13_lv_nmos w=6u l=1.5u ng=3 ad=1.44e-12 as=1.44e-12 pd=3.44e-6 ps=3.44e-6

* ---- output stage
* NMOS common source on X against a copy of I(M2) from G2. M10 is a short, wide replica of M7
* at lower current density, so Z switches with X 0.01-0.13 V under Y and X swings less from its
* resting level. M8's lower V_DS there takes 0.2-2.9 mV off the trip point, most when hot.
XM9  Z G2 VCC VCC sg13_lv_pmos w=2u l=0.6u ng=2 ad=0.48e-12 as=0.68e-12 pd=0.96e-6 ps=3.36e-6
XM10 Z X VSS VSS sg13_lv_nmos w=0.8u l=0.3u ng=1 ad=0.272e-12 as=0.272e-12 pd=1.48e-6 ps=1.48e-6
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
