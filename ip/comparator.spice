* comparator: continuous-time, open-loop comparator of lerset_sensor (one per path).
* OUT high when V(INP) > V(INN) (Design review DR-11; in the product INP = VTAP, INN = OUTi).
*
* NMOS pair M1/M2, PMOS current-mirror load M3/M4, PMOS common-source second stage M5 with an
* NMOS sink M6 mirrored from VBN, CMOS inverter M8/M9. Polarity: the mirror's input side is the
* INP side (D1), the first-stage output the INN side (D2). INP > INN: D2 rises, M5 turns off,
* X falls, OUT rises.
*
* Level-shifted mirror (headroom): the inputs sit only ~0.2 V under VCC. With a plain diode
* load the pair keeps V_DS = (VCC - V_CM) - V_SG(load) + V_GS(pair) ~ 0.2 - 0.55 + 0.4 < 0.1 V
* and sits in triode (a first cut did: first-stage gain ~5 and 13 ns for the 10 mV step at fast_hot). Here NMOS
* followers S1, S2 drive the mirror gates G1 (from D1) and M5's gate G2 (from D2) one V_GS
* (~0.3 V) under the drains, so M3/M4 keep V_SD ~0.25-0.35 V and the pair ~0.2-0.35 V over the
* corners. S1 draws no current from D1, so the followers add no first-order offset; S2's
* mismatch is divided by the first-stage gain (~15).
*
* Ports (architecture, section 3): VCC VSS INP INN VBN OUT
.subckt comparator VCC VSS INP INN VBN OUT

* ---- preamp: resistive loads, gain ~6
XMA1 PA INP TP VSS sg13_lv_nmos w=42u l=1u ng=21 ad=6.16e-12 as=6.74e-12 pd=12.7e-6 ps=14.8e-6
XMA2 PB INN TP VSS sg13_lv_nmos w=32u l=1u ng=16 ad=4.64e-12 as=5.22e-12 pd=9.7e-6 ps=11.8e-6
XMA7 TP VBN VSS VSS sg13_lv_nmos w=32u l=1u ng=16 ad=7.68e-12 as=8.08e-12 pd=7.68e-6 ps=16.08e-6
XRA1 VCC PA VSS rppd w=2u l=38u
XRA2 VCC PB VSS rppd w=2u l=38u
XWPA PA VSS cparasitic c=5f
XWPB PB VSS cparasitic c=5f
XWTP TP VSS cparasitic c=5f

* ---- Input pair: W*L = 32 um^2 each (32 um / 1 um, 4 fingers). Kit A_VT = 3.9 mV*um
* (sg13g2_lv_nmos_delvto_mm): sigma(V_T) = 0.69 mV a device, 0.98 mV the pair; with the load's
* and the followers' shares ~1.15 mV, 3 sigma ~3.4 mV (the ~25 um^2 first cut: 3.75 mV by Pelgrom,
* 4.1 mV in a 40-sample DC run). W/L = 32 at ~20 uA a side: near weak inversion, highest gm/I.
XM1 D1 PB T VSS sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.92e-12 as=2.72e-12 pd=0.96e-6 ps=9.36e-6
XM2 D2 PA T VSS sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.92e-12 as=2.72e-12 pd=0.96e-6 ps=9.36e-6
* ---- Tail: 16 um / 1 um, 8 fingers = 4x the bias diode's 2 fingers (~40 uA; >= 20 uA at
* slow_cold); wide, so it stays saturated with ~0.3 V across it at the 0.68 V common-mode floor.
XM7 T VBN VSS VSS sg13_lv_nmos w=16u l=1u ng=8 ad=3.84e-12 as=4.24e-12 pd=3.84e-6 ps=8.24e-6

* ---- PMOS mirror load, ~20 uA each: 8 um / 1 um (W*L = 8 um^2, kit A_VT 2.2 mV*um:
* sigma(V_T) = 0.78 mV, referred to the input by gm_p/gm_n ~ 0.4); W/L = 8: V_SG ~0.6 V at tt.
XM3 D1 G1 VCC VCC sg13_lv_pmos w=4u l=0.5u ng=2 ad=0.96e-12 as=1.36e-12 pd=0.96e-6 ps=5.36e-6
XM4 D2 G1 VCC VCC sg13_lv_pmos w=4u l=0.5u ng=2 ad=0.96e-12 as=1.36e-12 pd=0.96e-6 ps=5.36e-6
* ---- Level-shift followers: 8 um / 1 um near weak inversion at ~5 uA (V_GS ~0.3 V with body
* effect); twins, so G2 = G1 when D2 = D1. W*L = 8 um^2: the pair S1/S2 adds ~0.15 mV sigma.
XS1 VCC D1 G1 VSS sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.96e-12 as=1.36e-12 pd=0.96e-6 ps=5.36e-6
XS2 VCC D2 G2 VSS sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.96e-12 as=1.36e-12 pd=0.96e-6 ps=5.36e-6
* ---- Follower sinks: 2 um / 1 um, one finger = 0.5x the bias diode (~5 uA).
XM10 G1 VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=2 ad=0.96e-12 as=1.36e-12 pd=0.96e-6 ps=5.36e-6
XM11 G2 VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=2 ad=0.96e-12 as=1.36e-12 pd=0.96e-6 ps=5.36e-6

* ---- Second stage: PMOS common source on G2. 5.5 um / 0.5 um carries the sink's ~25 uA at
* G2 = G1: the trip point in the block bench sits at -0.6 to +0.5 mV over tt, slow_cold,
* fast_hot, slow_hot and fast_cold. A 1 um-long twin of M3 (3.6x the gate area on G2) was
* ~1.4 ns slower at slow_hot.
XM5 X G2 VCC VCC sg13_lv_pmos w=5.5u l=0.5u ng=2 ad=1.32e-12 as=1.87e-12 pd=0.96e-6 ps=6.86e-6
* ---- Second-stage sink: 10 um / 1 um, 5 fingers = 2.5x the bias diode (~25 uA, >= 20 uA at
* slow_cold).
XM6 X VBN VSS VSS sg13_lv_nmos w=10u l=1u ng=5 ad=1.64e-12 as=3.56e-12 pd=3.64e-6 ps=5.56e-6

* ---- Output inverter, minimum L: a 3 um PMOS against a 0.5 um NMOS puts its trip at 0.53-0.59 of
* VCC, so X has less to fall on the event edge (OUT rising); the 0.5 um NMOS still pulls two
* sg13g2_nand2_1 inputs plus 20 fF to VCC/2 in ~0.15 ns after a fast X edge.
XM8 OUT X VCC VCC sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02e-12 as=1.02e-12 pd=6.68e-6 ps=6.68e-6
XM9 OUT X VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6

* ---- hysteresis: ~5 uA pulled from PA while OUT is high
XMH  PA OUT NH VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6
XMHS NH VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68e-6 ps=4.68e-6

* ---- Estimated wire loads on the inner nets (a compact block, ~20-40 um of Metal1-2 each).
XWT T VSS cparasitic c=5f
XWD1 D1 VSS cparasitic c=5f
XWD2 D2 VSS cparasitic c=5f
XWG1 G1 VSS cparasitic c=5f
XWG2 G2 VSS cparasitic c=5f
XWX X VSS cparasitic c=5f
.ends comparator
