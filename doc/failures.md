# Design failures

Each failure met while building the design is listed with what failed, its cause and the fix.
Figures come from `signoff sim` runs of the named bench (schematic netlists) unless said otherwise.

## Detector and match

**Input match without a shunt capacitor at X.** With L_B = 14 nH and only the three C_S legs at X,
an .ac sweep (scratch bench, tt) gave Re(z_in) ≈ 107 Ω and S11 ≈ −2.8 dB, step-up 2.9.
Cause: the C_S legs alone give too little capacitance at X, so the L-section can't transform
50 Ω up to R_p. Fix: C_X = 160 fF (cap_cmim) at X and L_B = 14.5 nH, picked from an L_B × C_X
sweep at all three corners, which gave S11 of −23/−14/−13 dB and a step-up of 3.6/3.5/3.6
(tt/slow_cold/fast_hot).

**Threshold spread over its window (thr_mv).** With nine mirror units (QB) and nine reference units
the offset bench (40 samples, tt) gave V_REF − V_TAP 25.9–34.2 mV at 3σ against 30 ± 4 mV, and
with QB at 27 units 26.5–34.4 mV. Cause: V_TH = I_ref·R_tap carries the ratio of the reference units
to the mirror, 0.1·√(1/N_ref + 1/N_QB): 4.7 % with 9 and 9, where the plan counted only the
reference's 3.3 %. The nine reference units alone still leave 3σ near 4 mV. Fix: QB 27 units
(IBIAS 135 µA) and the reference path 18 units at the same 5 µA a unit (R_C and string units
halved, C_C and C_RB doubled) gave 27.4–33.2 mV, and each path's offset σ fell from 2.2–2.4 mV to
1.78–1.88 mV. Cost: +135 µA of supply (idd 0.67 mA at tt).

**Smaller C_C tried with the first comparator.** With C_C = 0.7 pF (τ_C ≈ 0.7 ns) the strike bench at
tt gave no voted flag (overdrive 77 mV·ns, but a shorter, taller pulse). Cause: the first comparator
integrated too slowly (see below). Fix: C_C kept at 1.1 pF (τ_C ≈ 1.1 ns, DR-7). A later
trial at 0.8 pF with the final comparator gained only 10 % of overdrive at fast_hot, and it was
not taken.

**Thin LNA-strike overdrive at fast_hot (open).** At fast_hot the strike bench's voted flag
rises (3.97 ns), but the overdrive above the tap is 27 mV·ns against the plan's budget of 60 mV·ns, and
V_REF − V_OUT peaks at only 42 mV (tap 27.4 mV). Cause: the plan's estimate (DR-7) took the
steady base swing; in the bench the base envelope builds with the match's own time constant
(Q ≈ 5, ≈ 0.7 ns) while the strike decays with 2 ns, so the base peaks near 70 % of its steady
swing, and x falls as 1/T at 85 °C. Not fixed in this first cut; listed on the pending list as a
budget miss for corner closure.

## Comparator

**First comparator too slow for the strike's overdrive.** With a plain diode-load mirror the det_ref
bench's late 30 mV strike (overdrive ≈ 18 mV for ≈ 2.5 ns) raised no flag at tt, and at fast_hot a
10 mV step took 13.3 ns (cmp_step). Cause: the inputs sit only ≈ 0.2 V under VCC, so
(VCC − V_CM) − V_SG(load) + V_GS(pair) left the pair 0.1–0.2 V of V_DS: triode, first-stage gain
≈ 5. Fix: NMOS source followers shift the mirror gates and the second-stage gate ≈ 0.3 V below the
pair's drains.

**Resistor-and-capacitor level shift.** With 40 kΩ and a 0.5 pF bypass the 10 mV step took
19–25 ns.
Cause: the second-stage gate creeps with R·C ≈ 28 ns, and the sink mismatch enters the offset.
Fix: the source followers above.

**Second stage as a long twin of the load.** A 1 µm-long PMOS took 5.4 ns at slow_hot. Cause: ≈ 0.2 pF
of gate on the follower output. Fix: 5.5 µm / 0.5 µm, sized for the sink current (systematic
offset −0.6 to +0.5 mV over five corners).

**Input pair at 25 µm².** 40 samples of cmp_step gave σ 1.48 mV (3σ 4.45 mV, budget 4 mV). Cause:
the pair alone takes 3.3 mV of the 4 mV. Fix: 32 µm / 1 µm (32 µm²), which gave 3σ 3.99 mV over 40
samples and |mean| + 3σ 4.30 mV, at the budget but not under it (open).

**Comparator at the common-mode floor, slow_hot (open).** At 0.68 V input common mode, ss, 1.08 V,
85 °C the 10 mV step takes 5.22 ns (budget 5 ns). Listed for corner closure.

**DC sweep for the offset.** `.dc` stopped with 'Timestep too small' in the ICMP mirror's HBT and
the measure read the sweep's edge as −9.65 mV. Fix: two slow ramps (0.3 mV/ns), the mean of the up
and down crossings.

## Threshold string

**Dummy comparator load on VREF (DR-4) sized against a stand-in.** First cut W = 2.4 µm from a
stand-in pair with an ideal tail (69 fF); the real comparator's INN showed 33–36 fF at the time.
Fix: resized to 1.1 µm × 2.5 µm (35 fF). The comparator's pair later grew to 32 µm² (≈ 0.13 pF a
gate at tt, from cmp_step's .ac): the dummy has not been resized to it (open).

**The dummy makes VTAP track worse, not better (open).** Scratch runs with three comparators on a
det_core-like column and V_L stepped −50 mV in 0.2 ns: OUT − VTAP dipped 8.5 mV with no dummy,
9.4 mV with the 1.1 µm dummy, 12.2 mV with 5 µm. Cause: VREF already carries VTAP's three gates
through C_T, more than an output carries. Kept as the plan asks; det_out's nbr_dip_mv, which
judges the result at the comparator pins, is 3.3 mV at tt (limit 5).

**VTAP settles slower than estimated.** In thr_dc VTAP came within 1 mV of a new tap in 18 ns
(tt) and 30 ns (slow_cold). Cause: the string, C_SB and VREF's R_C·C_C settle too, not only the mux. A
PMOS of 8 µm gave 14/21 ns, and 4 µm was kept (less junction C and injection). A tap is a static
setting, and tap_step judges the vote during the changes.

## Benches

**A .control block can't read the deck's .param.** det_out's charge check `meas ... from={t_hit-1n}`
failed, and the sign-off tool voided the run. Fix: literal times, with every hit bench striking at
40 ns (benches/lerset_hit.inc says so).

**Ammeter sign and FLAG timing in the block benches.** thr_dc printed −45 µA for the string
current, and the sign was fixed. logic_cells' "FLAG at the CLR edge" case first had FLAG 158 ps
late, so the raw edges were moved 150 ps earlier and the skew is printed.

**The curves' configuration still listed the hand-written vote and latch.** The first
`make curves` after the logic landed gave 0 of 5 S11 curves and 0 of 120 offset values, because
every run stopped at "unknown subckt ... lerset_logic". The CSV files recorded each case as a
failure. Cause: curves/curves.toml was written before the flow's netlist replaced vote and
event_latch. Fix: its library lists lerset_logic from build/logic, as signoff/lerset.toml does,
and `make curves` builds the flow first.

**Recorded runs named a changed tree.** The same target labelled its second and third CSV files
with the commit plus "-dirty", because the first CSV it wrote had already changed the tree. Fix:
the commit is read once, before any file is written.

## Strike opposing the tone (phi = pi) and the five corners

Figures in this section come from `signoff sim` runs of the strike bench at phi = pi, one corner
each, on the design branch of this landing. "Smoothed" means V_REF - V_OUT1 averaged over one
carrier period, read from the bench's wave file. Netlists are schematic unless said otherwise.

**The first cut flags no strike opposing the tone.** tt, fast_hot, slow_cold and slow_hot gave
no voted flag (overdrive above the tap 0.5 mV*ns at tt). Cause: the tone cancels part of the
strike's envelope, and with R_C*I_C ~ 42 mV the response at 85 C lies under the tap that the
cold quiet floor needs. The three attempts below are the record that the plan asks for.

**Attempt 1: R_C*I_C raised to ~75 mV with more units.** 14 units a path, 28 in the reference
and 28 in QB (offset sigma ~ R_C*I_C*0.1*sqrt(1/14 + 1/28)), string tap ~36 mV at tt. Smoothed
strike peak / tap: fast_cold 76.5 / 33.3 mV, slow_cold 72.1 / 38.7, tt 48.1 / 35.8,
fast_hot 34.2 / 33.0, slow_hot 32.4 / 38.3. Only the two cold corners flagged. The quiet
margin at fast_cold was 14.2 mV (3 sigma of offsets + 5 mV guard ~ 13 mV), so the tap could not
come down. Cause: normalised to R_C*I_C at each corner, the fast_cold floor needs a tap of
~0.47 of it and the slow_hot strike allows ~0.33. The path offsets scale with R_C*I_C, so more
units alone can't close that gap.

**Attempt 2: tau_C halved (C_C 0.75 -> 0.40 pF).** Smoothed peaks rose by 3-4 mV (tt 51.4,
fast_hot 37.2, slow_hot 36.0 mV) while the f0 ripple at fast_cold rose from 9.5 to 14.2 mV
peak to peak and its quiet margin fell to 13.6 mV. tt and the hot corners still gave no flag.
Cause: the strike's area above the CW level barely depends on C_C (design review R3-6).

**Attempt 3: a threshold that falls with temperature.** rppd is the specification's resistor
for the loads and the string, and the alternatives would not help anyway. An rhigh string has
a -2300 ppm/K coefficient, but its process spread (+-25 % against rppd's +-10 %) cancels it at
the locked corners, which pair wcs with 85 C and bcs with -40 C. Instead the comparator's preamp
pair was made 2:1 (64 um against 32 um). In weak inversion that gives a built-in offset of
about n*V_T*ln 2, proportional to absolute temperature and free of the resistor corner, which
lowers the effective threshold. The string was raised ~1.6x to keep the cold floor. All five
corners flagged at phi = pi (tt 2.31, slow_hot 3.20, fast_hot 1.80, slow_cold 2.41,
fast_cold 1.76 ns) and quiet held at fast_cold and slow_cold. Kept.

**Attempt 3 first overshot: no quiet margin at fast_hot.** With the 2:1 preamp the built-in
offset came to 30 mV at -40 C and 44 mV at 85 C (cmp_step), larger than n*V_T*ln 2, and the
whole-circuit run on the extracted core failed bias_strike, tap_step and vstep at fast_hot and
slow_hot. Cause: measured against the comparator's own trip point, the quiet margin at
fast_hot was 2.3 mV. The tap scales with the resistor corner (+-10 %) and the offset does not,
so a large offset on a large tap spreads the effective threshold across the corners. Fix: a
linear fit of the five corners' quiet levels, strike peaks, tap and offset gave the balance at
a ~34 mV tap and a ~15 mV offset at 27 C; every quiet row and every strike row then held at the
five corners (comparator as schematic, det_core extracted).

**Preamp ratio set by unequal fingers.** 44 um in 4 fingers against 32 um in 4 fingers gave a
27 mV offset at tt, 42 um in 6 fingers 11 mV, where n*V_T*ln r predicts ~10 mV for both.
Cause: the kit's narrow-width shift of V_T differs between 7, 8 and 11 um fingers. Fix: 21
against 16 fingers of 2 um, which gives 12.4 / 15.4 / 18.1 mV at -40 / 27 / 85 C.

**Low taps under the quiet floor.** With the string at 5 mV a unit and taps of 5-8 units, the
lowest tap tripped every comparator at fast_cold (tap_step bench). Fix: 13 units of ~3.4 mV with
taps at 8, 9, 10 (default) and 12 units.

**Raw flags under 2 ns at slow_hot.** At the balance the strike opposing the tone gave raw flags
of 1.76 ns at slow_hot (project row >= 2 ns). Fix: ~5 uA of hysteresis current into the preamp
while OUT is high, which gave 2.26 ns. It acts only after a trip, so the trip points and the
quiet rows are unchanged.

**Strike opposing the tone missed in mismatch at slow_hot (crossing, open).** `make crossings`
ran flag_delay_mc at slow_hot (10 samples, phi = pi, det_core extracted) and 5 of 10 samples
gave no voted flag. The least path's period-mean peak was 26.5-32.3 mV (33.5 mV nominal) and
the tap 34.1-37.3 mV, so about 12 mV over the effective threshold. That is too little for the
comparators on a pulse this short at ss, 1.08 V and 85 C. Raising the preamp loads from 5 to
7.5 kohm (more gain into the second stage) changed nothing (still 5 of 10). Lowering the tap
would take the same millivolts from the quiet margin at fast_hot and fast_cold, which is
8.0-8.5 mV. Cause: the window at phi = pi is ~24 mV where both sides need ~28 mV (doc/window.md).
Not fixed, and listed. With the flow's netlist in place of the hand-written vote and latch,
`make crossings` at c85c0b1 gave no voted flag in 3 of 10 samples.

**Comparator too slow for the short strike at phi = pi.** The first cut's comparator took
3.8-4.6 ns for a 10 mV step, and at slow_cold it missed a 13 mV*ns strike pulse. Cause: at
rest the input sits 20-40 mV past the trip, so the mirror-loaded stage is saturated (D2 0.33 V
from its trip point) and recovers at ~0.15 V/ns, through a follower that charges the mirror
gates from 5 uA. Doubling every current gained only 0.5 ns. Fix: a resistively loaded preamp
(gain ~5, 5 kohm loads from VCC) ahead of the stage, whose pair then shrinks to 8 um / 0.5 um,
with smaller mirror and follower devices. The preamp also carries the offset of attempt 3.

**Supply step sets every comparator (design review R3-4).** Fix: C_VL returns to VCC instead
of VSS, so V_L, the outputs, VREF and VTAP move with the comparators' own supply on a fast step,
while C_VL still holds V_L against a strike's rectified current.

**The drawn core detunes the input match.** With det_core extracted, S11 at tt fell from
-22.3 to -4.8 dB and the base swing from 17.9 to 11.8 mV at -35 dBm (cw bench). Cause: the
base nets of the common-centroid columns carry 61-68 fF of wiring each (8 fF estimated), which
appears at X through the 1.1 pF C_S legs. X carried 169 fF more, which over-tuned the
L-match's shunt arm. Fix: C_X (160 fF) removed from the core and L_B 13.5 -> 12.5 nH, swept on
the extracted core. S11 is -22.8 / -24.4 / -14.2 dB and the step-up 3.17 / 3.04 / 3.19
(tt / slow_cold / fast_hot).

## det_core layout

**Metal2 notches at the resistors' lower ends (M2.b, 4 errors).** The first build placed each
rppd 0.2 µm left of and 0.18 µm under its intended spot, so the lower terminal's Metal2 strap met
the via pad beside the generator's own pad with a step. Cause: Magic places a generated cell by
its poly, 0.43 µm past the body at each end, not by the outline that the GDS shows with pSD.
Fix: the script places rppd by its poly, and the kit deck then found nothing.

**Outputs coupled through the channel (extracted core).** With one Metal4 track a net at 2 µm
pitch, each running the whole 560 µm channel, `signoff extract` gave 28 fF from OUT1 to OUT2,
29 fF from OUT1 to VREF and 28 fF from X to VREF, against C_C of about 0.75 pF a path. Cause:
long parallel tracks side by side. Fix: each signal track spans only its own drops, the pitch
is 2.5 µm, and VSS tracks run between X, VREF and the outputs. The extracted netlist then shows
1.4 fF or less between any two of OUT1..3 and VREF, and no coupling from X to them.

**Load halves in one long row (τ_C +4.9 %).** The first common-centroid layout put the twelve
R_C halves in a row between the two halves of a row of twelve C_C halves (11.51 µm squares),
272 µm in all. On the extracted core, core_tau gave τ_C 0.726 ns against 0.692 ns at tt and
tau_ratio 0.930–0.953 over the five corners (0.956–0.978 before), and `signoff extract` gave
87 / 84 / 81 fF of wiring on OUT1..3 against 55 / 59 / 63 fF. Cause: each output track runs
from its first array column out to its outer half, at about 0.13 fF/µm against its VSS shields,
and the outer halves sat 90–210 µm past the ends of the old tracks. Fix: C_C halves 7 µm wide at a 9.8 µm pitch, the
resistors in a second row at the same pitch, the block right after C_S with C_RB moved past it,
and path 1, whose columns start furthest left, on the inner halves.

**Drops of VL and the output side by side (18.6 fF from OUT1 to VL).** With the resistor row over
the capacitor row, each half had four Metal5 drops, and the extraction gave 18.6 fF from OUT1 to
VL against 4.0 fF before, in parallel with C_C. Strapping each resistor's lower end over to its
capacitor's drop still left τ_C at 0.706 ns (+2.0 %) at tt. Cause: drops of the two ends of each
half ran up side by side, 1.25–1.6 µm apart. Fix: each resistor hangs under its own capacitor, its top end
on the bottom plate and its bottom end on the top plate's TopMetal1 lane, so that a half has one
drop a net. OUT1..3 then carry 60.5 / 61.2 / 62.2 fF of wiring and τ_C is 0.700 ns (+1.2 %) at
tt, of which about 3 fF is the body capacitance that the rppd model gives the longer halves.

**Capacitor halves 0.5 µm off (M5.b, 13 errors).** With the halves' width written 7, the
capacitors and their drops landed 0.5 µm from where the script meant, and bottom-plate drops came
within 0.2 µm of the resistors' Metal5 pads. Cause: Tcl's expr divides an integer by an integer as integers, so w/2 was 3
for w = 7. Fix: the halves' sizes are written 2.0 and 7.0.

**VREF shorted to VL by the load resistor R_L.** The first build with the halves failed LVS
("the ports VREF and VL are shorted"). Cause: the loop placed the capacitors first and the
resistors last, so the running x that places R_L ended inside the load block, and R_L landed on
the right-hand capacitors. Fix: x is set past the last capacitor once the block is placed.

## cmp_bias layout

**Metal1 area at XMIN's strips (M1.d, 2 errors).** The first build of layout/cmp_bias.tcl
failed the kit deck twice at XMIN (`signoff run signoff/cmp_bias.toml --only drc,lvs`,
2026-12-25). Cause: on a 0.3 µm finger the generator's source and drain Metal1 is 0.3 × 0.21 µm,
0.063 µm² against 0.09 µm². Fix: both strips run on 0.45 µm further on Metal1, away from the gate.

**TopMetal1 notch between the holds (TM1.b, 2 errors).** The two 70 µm holds sit at a 71.2 µm
pitch so that their bottom plates abut, which leaves their top plates 1.6 µm apart. A 10 µm
TopMetal1 bridge joined them, and the deck flagged the gap on either side of it against 1.64 µm
(same run). Fix: TopMetal1 fills the gap over the whole height of the plates.

**Wider NMOS fingers copied VBN low.** The redraw with fewer fingers first drew the NMOS diode
XMN0 as two 4 µm fingers and XMNS as one 6 µm finger. Cause: in the kit's PSP model a 4 µm
NMOS finger carries 12-18 % more current per µm than a 2 µm one at ~5 µA a unit, so the
comparators' 2 µm sink units would copy VBN that much low (~17.5 µA on the bench's copy at
−40 °C, under vbn_current's 18 µA). Fix: XMN0 and XMNS stay single 2 µm / 1 µm units.

**XMPB as two 24 µm fingers gave half its current.** Drawn as one 24 µm finger each side of
the mirror, XMPB gave 32 µA where 60 µA was meant (tt, same bias). Cause: the model's PMOS
current falls behind W above ~14 µm a finger. Fix: XMPB in 12 µm fingers, within 1 % of the
narrower fingers' current per µm.

**Metal2 notch at the mirror's gate via (M2.b).** The kit deck flagged 0.18 µm against 0.21 µm
where the mirror's gate via sat under the middle diffusion's VCC strip. Fix: the via moved to a
finger's centre, as on every other device.

## thr_string layout

**Top plates of C_R and C_T too close (TM1.b, 3 errors).** The first build hung each C_R right
under its C_T with the Metal5 frames abutting, to make VR_k one plate, and the kit deck found
the two TopMetal1 plates 1.6 µm apart against 1.64 µm, once a lane. Cause: the generator insets
the top plate 0.8 µm from the Metal5 frame on every side, and abutting frames leave twice that
between the top plates. Fix: C_R sits 0.2 µm lower, and a Metal5 strip joins the two bottom
plates across the gap.

**Default tap over the first window at tt (thr_tap_default1..3).** On the extracted string
alone (thr_tap bench, TH1:0 = 10, `signoff run signoff/thr_string.toml` on 317a02f, 2026-12-25)
the 40 mismatch samples at tt gave V_REF − V_TAP a mean of 20.46 mV and σ of 0.52 mV, so mean
± 3σ spanned 18.90–22.02 mV against the first window of 16.9–21.9 mV. Each tap gives the same
figure to 0.3 µV, and the schematic gives 18.90–22.02 mV as well. The table gives each corner
from `signoff sim signoff/thr_string.toml thr_tap` on the same commit, 40 samples a corner and
one nominal run (--samples 0).

| corner | nominal | mean | σ | mean ± 3σ |
|---|---|---|---|---|
| tt | 20.35 mV | 20.46 mV | 0.52 mV | 18.90–22.02 mV |
| slow_cold | 22.01 mV | 22.13 mV | 0.56 mV | 20.44–23.82 mV |
| fast_hot | 18.74 mV | 18.84 mV | 0.48 mV | 17.40–20.28 mV |
| slow_hot | 21.71 mV | 21.84 mV | 0.56 mV | 20.17–23.50 mV |
| fast_cold | 19.03 mV | 19.13 mV | 0.49 mV | 17.67–20.60 mV |

Cause: the first window was the whole circuit's thr_mv (19.4 mV within 13 %, 18.8 mV at tt in
the whole circuit, where the reference units carry less), while the bench feeds the string the
whole 140 µA through thr_dc's 28 to 28 npn13G2 mirror, which puts the default tap at 20.35 mV
at tt. σ is that mirror's, 2.5 % of the string current, while the 12 units to the tap vary by
0.10 %. Fix: the block's rows take the window of thr_tap10 (17.9–22.8 mV, 20.35 mV within
12 %), the row that judges the same stand-ins in thr_dc at every corner. The string and the
bench are unchanged.

## Path model

**Static step-up (model bench, first form).** With the base swing as g times the port voltage
(g = 3.09 from the .ac sweep at tt), the model peaked at 115 mV of V_REF − V_OUT under the 30 mV
strike at φ = π, against 51 mV on the transistors (+125 %); the CW level agreed within 3 %.
Cause: the strike starts at full amplitude, and the static form passes that onset to the base at
once, where the base network needs a few carrier periods to build it up (its group delay at f0
is 0.24 ns). Driven by the transistors' own base waveform, the collector equation gave 50.1 mV,
so the collector side was right. Fix: the base swing through a band-pass of peak gain g.

**Band-pass without the bases' own load (model bench, five corners).** With Q = π·f0·τ_g from
the network's group delay τ_g at f0, the errors were 10.9 % (tt), 24.6 % (slow_cold), 2.8 %
(fast_hot), 3.1 % (slow_hot) and 27.9 % (fast_cold), the model high every time. A -3 dB
bandwidth (1.52 GHz at tt) gave 14 % at tt. Cause: at the strike's peak the transistors' base
swing is 7 % (tt) to 10 % (fast_cold) under the linear band-pass, because the bases' input
current grows with the collector current's excess and drops across the network's impedance,
most where V_T is small (x ≈ 2.4 at −40 °C). Fix: the model subtracts that input current, with
its in-phase and charge parts per collector current taken from the base impedance at f0 at two
bias currents, on the network's impedance at f0 (all three bases driven): 0.3–4.8 % over the
five corners.

## Logic and its flow

**Power grid on a 25 µm core (PDN-0185).** The first floorplan, a 25 µm core for about
100 µm² of cells, stopped the flow at the power grid. Cause: the platform's TopMetal1 straps
(13.6 µm offset, 75.6 µm pitch) need a core wider than about 54 µm. Fix: a fixed 64 µm core,
mostly empty.

**FLAG at the CLR edge moved by the flow's buffers.** With the flow's netlist in logic_cells,
the "at the edge" FLAG came 144 ps after CLR and the ±0.3 ns cases 155 ps and 446 ps. Cause:
the flow buffers every input and output, so FLAG lags the raw flags by 0.36 ns at tt, not
0.2 ns. Fix: the raw edges of those cases start 140 ps earlier (skews 4, −295 and +305 ps).

## Rows left open after three attempts

Figures in this section come from `signoff sim` runs of the strike bench on a copy of commit
41d9eed with one change each (det_core extracted, other blocks schematic).

**Narrowest raw flag under 2 ns in one tt sample (strike_raw_width_mc).** In the 10 samples at
tt the strike opposing the tone gives one raw flag of 1.34 ns (sample 8, the others 2.5-3.8 ns).
Attempt 1 is the hysteresis above (~5 uA while OUT is high), which brought slow_hot from 1.76 to
2.26 ns but left sample 8 at 1.34 ns. Attempt 2 raised the hysteresis sink to ~7.5 uA (XMHS
3 um wide). Sample 8 gave 1.71 ns, and in samples 5, 7 and 10 one raw flag stayed high to the end
of the run, because the hysteresis then reaches past that path's quiet margin. Attempt 3 lowered the
default tap to TH1:0 = 01 (~31 mV). Sample 8 gave 2.30 ns, but raw flags in samples 7
and 10 stayed high after the strike, and the quiet margin at fast_cold would fall from 8.0 to
about 4.6 mV, under the 5 mV quiet_margin row. Cause: the width is set by how far the strike's
peak passes the effective threshold, and the window at phi = pi (~24 mV, doc/window.md) leaves
no room to lower the threshold or widen the hysteresis. Not fixed, though the vote and EVENT
rise in every sample.

**f0 ripple over a quarter of the quiet margin (ripple_share).** The ripple at the comparator
pins falls as 1/(2*pi*f0*tau_C). Attempt 1, the first cut's tau_C of ~0.86 ns, gave 9.5 mV
peak to peak at fast_cold on a 14.2 mV quiet margin (0.67). Attempt 2 halved tau_C to 0.43 ns
so that the strike opposing the tone is flagged at 85 C, and gave 14.2 mV on 13.6 mV (1.04).
After the comparator's PTAT trip the design gives 0.29-0.86 over the corners. Attempt 3 put an
RC low-pass between each output and its comparator pin (3 kohm rppd, 100 fF MIM to VCC,
~0.3 ns), which cuts the f0 ripple about four times. The smoothed strike peak at slow_hot then fell from 33.5 to
23.8 mV, only ~6 mV over the effective threshold (the 35.9 mV tap less the 18 mV built-in
offset), and slow_hot raised no flag (fast_cold still flagged in 2.28 ns). Cause: a quarter
of an 8-12 mV margin asks for tau_C of ~1.7 ns or an equal filter, and either takes the
strike's peak at slow_hot too close to the threshold (design review R3-6). Not fixed, though
the quiet rows hold at every corner and in the samples.

## Single-strike immunity and the step-up

Figures in this section come from `signoff sim` runs at the named corner with det_core
extracted from its layout, unless said otherwise.

**R_B of 26 kohm lost the operating point at slow_cold and fast_hot.** The plan's probe raised
R_B about seven times to let the coil's own loss set R_p at X. With R_B = 26 kohm the cw and s11
benches stopped at both corners with "Transient op failed, timestep too small" after gmin and
source stepping, and the HBT self-heating model reported a NaN temperature. More gmin or source
steps and a larger iteration limit did not help. Cause: with the bases fed through 26 kohm the
operating-point search passes through states that the kit's electro-thermal HBT model cannot
solve at those corners. 18 and 13 kohm converge. Fix: R_B = 13 kohm, which gives a step-up of
3.89 at tt against 4.0 with 26 kohm, so little was given up.

**The step-up stops near 4 on the extracted core.** An L_B sweep at tt with R_B = 26 kohm peaked
at a step-up of 3.9 (L_B 13 nH, S11 -13.5 dB), and R_B of 13 and 6.5 kohm gave 3.89 and 3.6.
Cause: the L-section can only match an R_p up to about (1/(2 pi f0 C_X))^2/50 Ohm, and C_X is
~0.34 pF: each C_S leg in series with 14 bases and their 64-69 fF of drawn wiring. Scaling that
wiring to 55 % in the extracted netlist gave 4.4 at tt. Fix: R_B, R_Bref, C_S and C_RB are
placed first in the resistor row, under the array, which cut the base wiring to ~56 fF. The
step-up is 3.56-3.98 over the five corners at L_B = 13.5 nH (budget 4, listed).

**The redrawn core did not widen the threshold window.** With the step-up at 3.6-4.0 the CW
level rose from 11.1 to 16.4 mV at fast_cold and the smoothed strike peak at phi = pi from 33.5
to 40.6 mV at slow_hot (old comparator in place), so the span from the coldest quiet level to
the weakest strike stayed ~24 mV. Cause: the CW level grows as x^2 and the strike's excess as
I0(x) - 1, but at the hot corner x is ~1/3 smaller than at the cold one, so the cold quiet
level gains as much as the hot strike. The window note gives the new balance.

**Trip-level ramps on all paths at once voted.** The first quiet bench with trip-level ramps
pulled all three outputs down together, which raised FLAG during the ramps, so the live strike
after them could have passed on a flag still high. Fix: one path at a time, and the bench prints
the vote between the quiet window and the live strike (quiet_ramp_vote).

**The landed comparator latched on the ramp.** On the tt quiet run the old comparator tripped
on its ramp and stayed high with OUT_k - VTAP_k back at +26 mV, so trip_margin_mv printed
failed. Cause: its tripping-direction offset and hysteresis (design review R4-3). Fixed by the
new comparator below.

**The isolation resistors alone did not isolate the taps.** thr_string's first cut gave each
comparator its own mux and rppd isolation resistors, so that no MOS diffusion sat on the string.
At tt under the tone, 0.3 pC pushed into any comparator's own tap node, mux node or isolated tap
input still raised all three raw flags. Cause: C_T ties each VTAP to VREF, so the charge went
straight into VREF, which had only ~1 pF to V_L, and VREF jumped 77-95 mV with every tap behind
it. Fix: C_VR, 59 pF from VREF to V_L in det_core (0.3 pC then moves the other paths 4.8-6.0 mV).
100 pF gave 3.8 mV and was not taken.

**Comparator: inverter-threshold output stage.** An inverter on the mirror output X gave a
built-in offset of 2-11 mV that moved with the supply. Cause: the NMOS mirror's drain sat at a
different voltage from its diode's at the trip point. Fix: the output stage copies the mirror,
so the 9 : 10 ratio alone sets the trip point.

**Comparator: follower offset.** The first 40-sample runs gave sigma 2.0 mV. Cause: the loads run
near triode, so a 2 um^2 follower's V_GS error reached the mirrors (0.9 mV alone). Fix: 8 um / 1 um
followers. A 2 um-long follower matched better but lost the 1 ns pulse at slow_hot.

**Comparator: speed against matching.** Large mirrors at low overdrive made the 10 mV step take
3.2-3.6 ns at slow_hot and gave no output on a 1 ns, 15 mV pulse. Fix: 0.6 um and 1.5 um mirror
fingers at ~0.3 V overdrive, 16 tail units and a short, wide output device so that X swings
less. Cross-coupled loads lowered the trip point and slowed the stage, and hysteresis switched
from the output stage made the pulse response worse, so neither was kept.

**Comparator: twice the bias current.** To speed up the slow_hot strike, cmp_bias was set to 1:2.
At slow_hot the trip point then fell to -2.4 mV and the tied-input row failed. Cause: the INN
side's mirror runs out of headroom as the currents grow (it already trips at +15 % of VBN at
slow_hot). Reverted.

**Comparator: a variable lost between two .dc runs.** In cmp_step a value set with `let` after
one `dc` was gone at the next, and ngspice stopped. Fix: `set` each trip point right after its
measure.

**Threshold for the new comparator.** With the comparator's own +5-6 mV trip point added to the
landed default tap (~32 mV), neither hot corner flagged the strike opposing the tone (smoothed
peaks 41.4 and 44.9 mV). A tap of 8 string units (of the landed 13) still missed slow_hot,
although its smoothed peak passed the trip level by ~9 mV. Cause: at phi = pi the pulse at the
pins stays above the tap for only ~2 ns, so the comparator sees ~8 mV for ~1 ns. 7 units flagged
with a 0.72 ns raw flag and 6 units with 1.69 ns, while the quiet margin to the trip point at
fast_cold fell from 19.1 mV (10 units) to 9.7 and 7.1 mV. Fix: the string in 26 half units with
the default at 12 (the old 6 units, 19.4 mV at tt) and the other taps at 10, 11 and 13.

**Longer or shorter tau_C at slow_hot.** With the 7-unit tap, C_C 0.64 pF gave raw flags peaking
at 0.44 of VDD at slow_hot and 0.30 pF 0.60, against 0.81 at 0.40 pF. Cause: a longer tau_C
lowers the peak faster than it widens the pulse, and a shorter one narrows a pulse that the
comparator already barely follows. C_C stays at 0.40 pF.

## Taps, VREF and the base feed

Figures in this section come from `signoff sim` runs at the named corner, on the schematic
netlists where said and otherwise with det_core extracted from its layout.

**The plan's tap candidate sat at the 1 mV row.** With each C_T (2 pF) returned to V_L, the
isolation resistors at ~50 kohm (R_I*C_T ~100 ns) and C_VR removed, 0.3 pC pushed into VTAP3 at
fast_cold (tap_hit, schematic) moved the period mean of OUT_j - VTAP_j on the other two paths by
0.97 mV (5.75 to 4.78 mV, 92 ns after the hit). VTAP1 and VTAP2 themselves rose 4.2 mV, with V_L,
because the push now lands on C_VL through C_T3, which every comparator input follows. Cause:
the drain lifts the string's tap node as well as VREF, by Q*(R_C/2 + R_tap)/tau (~0.61 kohm at
bcs), and bcs shortens tau to ~80 ns at fast_cold, so the neighbours see ~Q*R/(e*tau) = 0.85 mV
and more. Fix: R_I*C_T ~150 ns (3 pF with ~50 kohm gave 0.77 mV at fast_cold, schematic).

**The struck path stayed high too long for the live strike.** With 3 pF and ~50 kohm, 0.3 pC
lifted VTAP3 83 mV at slow_cold (schematic) and raw3 stayed high ~390 ns, since the tap drains
with ~190 ns there and the rest margin is ~7 mV. Cause: the push's own height Q/C_T. Fix: C_T
6 pF (63.2 um square) with R_I ~25 kohm, the same R_I*C_T, which halves the push (43-52 mV over the
corners) and brings raw3 down 211-326 ns after the hit (extracted).

**A hit 40 ns after the tone's start read the start-up as a move.** tap_hit at fast_cold with no
charge (q_hit = 0) printed 0.51 mV of input move from 40 to 500 ns, half of the row: V_L and
the outputs still settle from the tone's start with R_L*C_VL for ~100 ns. Fix: the hits of
tap_hit and bias_strike at 100 ns, where the start-up drift left over the window is under
0.05 mV.

**One bias_strike run with both hits judged the push inside the draw's recovery.** The draw at
40 ns and the push at 300 ns (fast_hot, schematic) left the bases 0.12 mV short of rest when the
push came, and the push read 0.41 mV. Cause: the star's R_S*C_ST of ~130 ns and the diode's 1/gm
make the bases recover over ~150 ns. Fix: one run for each sign (`at` hit_sign = 1, -1), each
from rest.

**thr_dc read the taps unsettled.** With R_I*C_T ~150 ns the 200 ns tap windows left VTAP
216 uV from its end value at slow_cold. Fix: each setting held 800 ns. A tap now settles within
1 mV in ~270 ns at slow_cold, against ~50 ns before.

**thr_dc's threshold dipped 2.6 mV on a tap change.** At tt the 00 to 01 step read
VREF - VTAP 2.6 mV under the lower tap for ~1 ns (0.025 mV before). Cause: the select edges
kick the mux's P nodes ~100 mV, which reaches the string and VREF through the isolation
resistors, and VREF no longer has the three C_T to hold it. VTAP itself moved 0.5 mV down, the
safe way, and no comparator sees VREF. Fix: the figure is read on VTAP, as its rise above the
higher of its two settled levels (0.010-0.014 mV over the corners).

## Hits on one path's bases

Figures in this section come from `signoff sim` runs of base_hit on the netlists of commit
ecf804c: 0.3 pC, then 5 halvings of [0, 0.3 pC], pushed into B2 under the tone, the vote read
over 10 ns after the hit. The critical charge is given as the largest charge that raised no
vote and the least that did.

**A push into one path's bases is an input event (design review R5-1).** With det_core
extracted, 0.3 pC pushed into B2 moves RF_IN by 25.7-37.7 mV and X by 94-125 mV over the five
corners (peak of the excursion with the tone taken out), which all three paths read as an LNA
strike. The critical charge is 0.056-0.066 pC at fast_cold, 0.075-0.084 pC at slow_cold,
0.103-0.113 pC at tt, 0.131-0.141 pC at fast_hot and 0.159-0.169 pC at slow_hot. The
base-collector hit from OUT2 to B2 gives the same within one halving. Cause: the charge that
reaches X sees C_X = 1/(ω0²·L_B), about 0.39 pF, so immunity at 0.3 pC would need C_X about
four times larger and L_B a quarter. A series L_B with a shunt C_X matches 50 Ω only while
ω0·C_X·50 Ω ≤ 1/2, that is C_X ≤ 0.72 pF at 2.2 GHz, where R_p is 100 Ω and the step-up
from the port to X is √2, so a four times larger C_X can't be matched at all.

Three attempts were made at tt on a scratch copy with det_core as a schematic, each with L_B
retuned for the best S11 at 2.2 GHz. The schematic lacks the drawn base wiring, so its own
baseline is a step-up of 4.92 at L_B = 22 nH (S11 −16.7 dB) with a critical charge of
0.047-0.056 pC. The table gives each attempt's figures.

| attempt | L_B | step-up | S11 | critical charge | RF_IN at 0.3 pC | 30 mV strike |
|---|---|---|---|---|---|---|
| (a) 100 Ω rppd in series with each C_S | 22 nH | 3.88 | −9.9 dB | 0.084-0.094 pC | 24.8 mV | flagged |
| (b) 0.33 pF shunt C_X at X | 9 nH | 3.12 | −10.4 dB | 0.141-0.150 pC | 36.3 mV | flagged |
| (c) 1 pF from each base to VSS, C_S 2.2 pF | 2.5 nH | 0.64 | −6.9 dB | above 0.3 pC | 22.4 mV | not flagged |

Each attempt buys critical charge with step-up, and the step-up sets the threshold window
(Threshold window, section 3). Attempt (c) reaches
0.3 pC only because the monitor no longer sees the specified strike. Not fixed: the critical
charge and the disturbance at RF_IN are stated in the datasheet, and base_hit holds them.

## Comparator rest state and the bias chain

Figures in this section come from `signoff sim` runs of the named bench on the schematic
comparator and cmp_bias, before the taps and base feed above were merged.

**Keepers that hold OUT low without bias cost the trip point or the pulse.** Always-on keepers
on X and Z raised the trip point by 1.2-1.7 mV and cut the 1 ns pulse at slow_hot to 0.79 of
VDD (0.70 ns wide). A keeper on Z alone left OUT high until ~190 ns after VCC valid at slow_cold,
and a VBN-gated device in series with M10 lost the pulse (0.30 of VDD). Cause: every one of them
loads X or Z while the comparator is biased. Fix: a sense node U of its own, high only while VBN
can't sink a weak keeper's current, which switches X low and Z high and is off once biased
(trip point moved 0.01 mV).

**The sense node rose too slowly.** Charged by the keeper's ~0.5 uA alone, U left OUT high until
~57 ns at slow_hot on a 50 ns supply ramp. Fix: 40 fF from U to VCC, so that U rises with the
supply.

**The start-up boost, first cut.** The boost that charges the VBN hold first read ICMP directly,
so a 0.3 pC pull from ICMP pushed VBN up 44 mV through it. An NMOS switch then turned off too
early at slow_cold, and a PMOS used as the sense's filter resistor lagged there. Fix: the sense
reads ICMP through 100 kohm of rppd and ~0.12 pF, and drives a PMOS switch through an inverter
(VBN moves 11.7-17.6 mV for 0.3 pC into or out of ICMP).

**cmp_step's VBN surge tripped tied inputs at tt.** The 1.3x surge case forced VBN from 0,
so it measured a recovery from no bias, not a surge. Fix: the surge starts from the biased VBN
(cmp_surge, to 1.1x), and cmp_surge_dc finds the largest surge that leaves tied inputs low at
DC (1.15x at slow_hot, 1.23x in the least of 40 samples at tt).

## Wake-up from valid supply

Figures in this section come from `signoff sim` runs of a long copy of the power_on bench (CLR
at 2.4 µs) with det_core extracted, on the merged taps, base feed, comparator and bias chain.
The wake-up is counted from VCC valid (0.95 of VDD) as power_on counts it.

**The stated 500 ns wake-up was missed at every corner.** With the star and the slow taps in
place, power_on with CLR at 550 ns left every raw flag high after CLR at fast_hot, and at
slow_cold and slow_hot the live strike raised no vote. The long runs gave 1735 / 2088 / 1392 /
1952 / 1506 ns (tt / slow_cold / fast_hot / slow_hot / fast_cold). Cause: three holds in a
row. IBIAS has to charge C_BB and, through R_S, C_ST (88 pF to ~0.8 V at 140 µA, ~500 ns at
slow_cold), so the comparator bias (VBN) settles at 670-845 ns. The bases then reach their
last millivolts through R_S·C_ST (~130 ns, from ~0.2 V away), so the detector's currents settle
at ~1.0-1.2 µs. Last, the taps follow the ~80 mV that VREF falls below V_L through R_I·C_T
(~150 ns, ~190 ns at slow_cold), and OUT_k − VTAP_k comes within 1 mV of its final value
0.4-0.9 µs later. Both time constants are what the tap and bias hits need (design review
R5-2, R5-3). Two other star designs were run at slow_cold: R_S ~8 kohm with C_ST 16 pF (IBIAS
no longer starved, VBN at 376 ns, but the bases' own tail longer, raw flags still high at
fast_hot 550 ns after power-up) and a two-pole star (1.5 kohm with 29 pF, then 6.5 kohm with
7.4 pF: 1901 ns against 2088 ns, same bases' move). Neither shortens the taps' part, and a
start-up switch across R_S or an isolation resistor would put a junction on BB or on the
string, which the map forbids. Fix: the wake-up is stated as 2.3 µs from VCC valid, and
power_on arms EVENT then.

## Integration method

**Gear at 20 ps under-reads the RF.** The strike bench at slow_hot gave a period-mean peak of
39.9 mV and raw flags of 1.75 ns with method=gear (reltol 1e-4, 20 ps), against 41.4-41.5 mV
and 1.90 ns with either gear or the trapezoidal rule at 5 ps, and 41.2 mV and 1.88 ns with the
trapezoidal rule at 20 ps. Cause: gear's numerical damping at ~23 steps a carrier period takes
a few per cent off the 2.2 GHz swing at the bases, which the exponential detectors magnify.
Fix: every bench runs the trapezoidal rule (ngspice's default) at reltol 1e-4. It is also 1.46
times faster (50 against 73 s for that run), which CI's time needs.

## Supply step with the taps on V_L

**A supply step tripped every comparator at fast_cold once C_T went to V_L.** vstep at fast_cold
(signoff sim, trapezoidal rule, det_core extracted) raised every raw flag to 1.07 of VDD for
~2 ns on the +0.1 V step. Cause: V_L follows VCC through C_VL, VTAP followed V_L at once by
~98 % through its 6 pF C_T, while OUT followed only ~88 % at once (C_C against OUT's own
capacitance to ground) and the rest over R_C·(C_C + C_OUT), so VTAP stood ~10 mV above OUT for
~2 ns. With C_T on VREF, which divides like an output, the two had moved alike. Fix: each C_T
returns to its own replica node VR_k, which hangs from V_L through a copy of an output's
R_C ‖ C_C, so VTAP follows V_L as OUT does: 1.7e-4 of VDD at fast_cold. For a fast edge C_T is
then in series with the copy's C_C, so 0.3 pC pushed into a tap lifts it ~290 mV for ~2 ns
(its own raw flag, which a per-path hit may raise); the other two inputs move 0.55 mV
(tap_hit at fast_cold).

**A tap change now kicks VTAP up to 6 mV.** thr_dc reads VTAP's rise above the higher of its
two settled levels at 3.9 / 2.1 / 6.1 / 2.2 / 6.1 mV (tt / slow_cold / fast_hot / slow_hot /
fast_cold) for ~2 ns on a select edge, against 0.010-0.014 mV with C_T on V_L (signoff run of
a7e98db's design). Cause: the mux's charge on a select edge lands on C_T in series with the
copy's C_C, not on C_T alone. All three taps switch together, so the kick is common to the
three comparators. It is shorter than the comparators' response: tap_step raises no raw flag
at fast_cold (kick 6.1 mV against a quiet margin of 6.8 mV) or slow_hot (1.8e-5 and 1.1e-5 of
VDD). Not repaired; the datasheet tells the host to clear EVENT after a tap change.

## Strike map windows with the taps on V_L

**The map's inputs were read against a tone started off its zero crossing.** The live strike of
a map deck fell at any time, and the tone, timed from it, started elsewhere in its period, which
left every comparator input up to ~6 mV off its rest for tens of ns: 11 / 14 / 6 windows of
decks 1-3 opened unsettled at fast_cold (`signoff sim` on the merged design). Fix: the live
strike goes on a 5 ns grid (11 carrier periods), as in every other bench: 1 / 2 / 1.

**A hit on one path's mux or tap moves the other two inputs 0.5-0.7 mV for 50-300 ns.** In the
signoff run of a7e98db's design, 1-2 windows a deck of decks 1-3 opened with the other two paths
0.53-0.69 mV off their rest (the map's band is 0.5 mV), each after a hit on a P, NA or NB node
or a tap, and in the sample decks the VBN hits settled later than the corner runs had shown.
Cause: the pushed charge drains into the string and out through VREF's R_C, an area Q·R_C/2 at
VREF, which the other taps' R_I·C_T (~150 ns) turn into a move of ~0.7 mV; for a tap push it
peaks ~250 ns after the hit (tap_hit: 0.46-0.55 mV at the inputs, within its 1 mV row). The
recovery table had been measured before the taps' final values, in windows too short to show
it. A first repair measured those hits again in 150 ns windows at the five corners (and the
VBN hits, in 60 ns windows, over the 10 samples at fast_cold): each settled within 3-27 ns on
its own, yet the regenerated decks still opened 1-2 windows unsettled in deck 1 at four
corners, in deck 6 at fast_hot and in one sample deck. Cause: a path's mux and tap hits leave
its own input 10-40 mV off, and the drain of that running sum into the string, not the last
hit alone, keeps the other inputs 0.5-0.6 mV off on the safe side; a VBN push that follows a
hit leaving 0.3 mV crossed back under 0.5 mV only after ~13 ns. Fix: every pull on a tap's
string side gets 40 ns (NA 50 ns) and a VBN push 25 ns: no unsettled window in the decks'
runs at the five corners and over the samples (`signoff sim`, map decks of this design).

## Recovery after a reference hit

**At slow_hot no strike is flagged within 600 ns after 0.3 pC into BR.** ref_hit gives 250 /
30 / 350 / none / 100 ns (tt / slow_cold / fast_hot / slow_hot / fast_cold) against the stated
400 ns (signoff run of a7e98db's design). Cause: BR rises ~85 mV, the reference current surges
and VREF with every tap falls ~0.46 V for ~15 ns; each VTAP integrates that through R_I·C_T into
37-80 mV on the safe side, which drains with ~250 ns at slow_hot (still 4.6 mV 590 ns after
the hit), and the slow_hot strike stays past its trip point for only 1.8 ns (strike_raw_width).
Three attempts were run at slow_hot on scratch copies of the netlists with det_core as a
schematic (`signoff sim` of ref_hit, and of tap_hit or core_tau for the cost). As a schematic
the design recovers in 350 ns there (7 of 23 strikes flagged, the inputs 36.7 mV on the safe
side at worst), against none within 600 ns extracted.

| attempt | recovery at slow_hot | safe-side excursion | cost |
|---|---|---|---|
| (a) C_RB four times larger (4 × 39 µm MIM) | 275 ns | 16.4 mV | τ_REF/τ_C 1.018; R_Bref·C_RB no longer equals the paths' base time constant |
| (b) 1 kΩ rppd and 14.8 pF from BR to VSS, in parallel with C_RB | 200 ns | 18.2 mV | τ_REF/τ_C 1.037; two 70 µm MIM squares more in det_core |
| (c) isolation resistors halved (R_I ≈ 12.5 kΩ) | 275 ns | 57.1 mV | the other inputs move 0.88 mV for a tap push at fast_cold (0.52 mV before, row 1 mV) |

Attempt (b) holds BR's fast excursion without moving its DC level or the slow common-mode
time constant much, and it was the candidate. (d) It was then drawn into det_core (R_SN and two
C_SN squares beside C_RB; DRC and LVS passed) and run extracted at the five corners (`signoff
sim` of ref_hit, 2026-12-25): 10 / 10 / 325 / none / 10 ns, against 250 / 30 / 350 / none /
100 without it. At slow_hot the inputs still sit 5.6-5.8 mV on the safe side of their level
before the hit 570 ns after it. A run of the slow_hot deck with BR, BB, VREF, SBOT and V_L
saved shows why: C_SN takes the hit's charge and gives it back through R_BR, so BR stays up
(+4.5 mV at 200 ns, +0.7 mV at 600 ns) and the reference current with it. Whatever capacitance
sits on BR, the charge leaves through the DC path, so ∫ΔV_BR dt ≈ Q·R_BR and the reference's
extra charge ≈ g_m·Q·R_BR (~10 pC for 0.3 pC at tt) are set by R_BR alone; R_BR = R_B/2 is what
gives the reference's bases the paths' I_B·R drop (~1.3 mV at tt, with β across corners). The
snubber also delays the reference at power-up (R_BR·(C_RB + C_SN) ~110 ns): power_on at tt
gave a wake-up of 2153 ns against 1747 ns. Since every corner but slow_hot already meets the
400 ns row without it, it was not kept. Not repaired: the row stays unmet at slow_hot and the
datasheet gives the figure per corner.

**The stronger β tracking lengthened the recovery at tt.** With 31 reference units on R_Bref + R_BX
of ~19 kΩ (threshold window on the drawn blocks, fourth attempt) and C_RB at 2.3 pF, ref_hit gave
450 / 275 / 600 / none / 300 ns (tt / slow_cold / fast_hot / slow_hot / fast_cold; signoff run of
signoff/lerset.toml on b1958b8), so tt, which had held at 350 ns, misses the row. Cause: BR's time
constant grew with its resistance, 1.7 times, and the hit's charge drains from BR through it. The
same extracted deck with C_RB at 55 and 70 µm gave 500 ns at tt, at 27 µm 375 ns and at 20 µm
325 ns; at 20 µm (~0.6 pF) the five corners gave 325 / 150 / 500 / 500 / 200 ns, and
(R_Bref + R_BX)·(C_RB + the bases) equalled R_B·(C_S + the bases). It was taken (5f28d19), and its
clean-clone CI run failed tau_ratio: VREF answered a bias change at 0.736 to 0.817 of τ_C, under
0.8 at three corners, against 0.87 to 0.93 with 2.3 pF. Not repaired: C_RB is back at 2.3 pF
(63e182d), and the row stays unmet at tt, fast_hot and slow_hot. On the same extracted decks with
only C_RB changed, 27 µm gave tau_ratio 0.792 at fast_cold, and 30 µm (~1.35 pF) gave 0.815 /
0.836 / 0.863 / 0.890 / 0.859 (fast_cold / slow_cold / fast_hot / slow_hot / tt) with a recovery of
375 ns at tt; it was not drawn or run whole in this session.

## CI time

**CI took 55.4 min on 8 cores against 40 (design review R5-7).** The CI run of 50243ad spent
23.4 ks of CPU in whole-circuit runs, power_on (4.3 ks, five runs of 2.42 µs for a wake-up
of 1.4-2.1 µs) and the quiet bench (3.9 ks, 15 runs of 690 ns, 11 of them for locked rows)
first. Three attempts: (1) the trapezoidal rule instead of gear, 1.46 times faster a run
(integration method, above); (2) a 30 or 40 ps step bound instead of 20 ps, 5 and 16 % faster
on the strike bench at slow_hot (76 / 72 / 64 s, peak 41.18 / 41.10 / 41.11 mV), since the step
is set by the local error, so not taken; (3) the rows of the longest benches listed first,
since signoff starts benches in the order of their rows (the locked rows' first): the spec
group went from 59.5 to 49.8 min. Cause: the whole circuit costs ~0.35-0.5 s of CPU per
simulated ns, and the rows need ~55 µs of simulated time. (4) A profile of the quiet bench
(tt, 100 ns, ngspice's rusage and perf) showed the step at its 20 ps bound almost everywhere,
~10 % of the steps rejected by the local-error test, three Newton iterations a step and 80 % of
the time in the devices' load (PSP103 half of it). With trtol 20 the rejections stop; KLU factors
faster on the whole circuit (sparse stays on the comparator benches, which run faster on it, on
.noise, which KLU refuses, and on the offset bench, where KLU left one sample without an
operating point). The quiet bench at tt took 143 s against 187 s with the same figures within
0.01 mV, the strike bench at slow_hot 27 s against 45 s with its peak 41.13 against 41.18 mV
and its raw flag 1.807 against 1.813 ns. A 25 or 30 ps bound on top ran 1.2 and 1.5 times faster
again but moved the slow_hot strike's peak by 0.3 and 0.5 mV, so the step stays at 20 ps.
(5) phase_delay and vtap_min, the two rows of strike_phase, run at the corner that decides each
at every phase (slow_hot and slow_cold in the five-corner run of a7e98db): 16 runs instead of 40.
Fixed: the CI run of df3068d took 34.5 min (signoff 1939 s, 14.3 ks of CPU in the whole-circuit
runs). KLU's operating point is less robust than sparse's: that run lost one offset sample
(timestep too small in the transient operating point), and a scratch strike run at slow_hot lost
one sample that sparse solved; the offset bench now runs sparse, and every run of the sign-off
uses fixed seeds, so CI meets the same operating points each time.

**CI took 53.1 min on 8 cores against 45 with the mismatch rows at the deciding corners.** The
CI run of 85efa80 (3184 s, signoff 3062 s, other work running at nice 19 beside it) spent ~19 ks
of CPU in ngspice, sampled every 5 s: the quiet bench 6.2 ks (35 runs of 690 ns, 20 of them the
cold mismatch rows), power_on 2.7 ks, the strike maps 3.1 ks, strike 1.3 ks (35 runs), base_hit,
ref_hit and tap_hit 0.7 ks each. About 6.2 runs went at a time on average, never 8. Cause: the
four mismatch rows add 40 whole-circuit runs, 20 of them 690 ns long, and sparse (which both
benches need, see the mismatch rows below) costs 4-11 % more a run. (6) The cold quiet rows moved
to quiet_cold, a deck that stops once they are read: 500 ns of tone, one ramp for all three trip
levels and the live strike, 590 ns in all, ~0.5 ks less. Fixed, just: the CI run of 3dd677b
took 45.0 min (2700 s, signoff 2569 s, three single `signoff sim` runs at nice 19 beside it).

**power_on at slow_hot passed its time-out in CI.** The CI run of 7b2fe92 (4563 s) lost power_on
at slow_hot: ngspice had not finished after the 30 min that signoff allows a run. Cause: the bench's
2420 ns at a 20 ps step take ~20 min of CPU at slow_hot on the current comparator and core (1175 s
beside seven other runs in a clean clone), and signoff/window.toml's three extracted runs beside
lerset.toml's eight put eleven runs on eight cores. Fix: power_on may run 60 min. In the clean-clone
`.ci/run` of cf50c45 it took 32 min, and CI 75.2 min (budget_ci_time).

**CI passed its 7200 s with the output hits at slow_cold and slow_hot.** The CI of 02bfb77 did not
finish within 7200 s. Cause: window.toml's out_hit bench gained 40 samples at slow_cold and 10 at
slow_hot, each ~330 s of CPU with every drawn block extracted (`signoff sim` at slow_cold, eight
runs at a time on an idle machine), ~17 ks of CPU on a CI that took 5570 s before; and window.toml
ran its 96 runs on 4 jobs beside lerset.toml's 8, about 2 hours of runs on 4 cores alone. Fix
(d2073c0): the mismatch samples run only where each row is decided, as the strike_phase rows do.
out_hit's samples at fast_cold and the cold crossing go, since their nearest inputs stood +7.39
and +4.55 mV from the tie against +1.07 mV at slow_cold and −0.64 mV at slow_hot; those two corners
keep their nominal runs. lerset.toml's strike samples at slow_hot go, since window.toml runs 20
there on the drawn blocks. quiet_cold's 20 runs of 590 ns move to the crossings configuration,
outside CI; in CI the out_hit samples read the tone with mismatch at slow_cold on every drawn
block. window.toml runs on 8 jobs at nice 10 beside the other configurations, so that power_on,
whose longest run comes nearest its 60 min time-out, keeps its cores. That failed: in the
clean-clone `.ci/run` of d2073c0 (8860 s on this machine) lerset.toml's spec group took 6703 s and
passed but for the listed rows, while window.toml's runs, started beside it at nice 10, got too
little CPU and passed signoff's 30 min time-out. Fix (b57f728): CI runs one configuration at a time,
each on every core, window.toml last. `signoff run` of window.toml alone on b57f728, in the same
clean clone, passed in 2471 s, so the whole of CI takes about 163 min on this machine (setup and
the block configurations 10 min, lerset.toml 111 min, window.toml 41 min). The CI of the landing
of fc1db4f took 5570 s for about the same runs: quiet_cold's 20 and 10 strike samples at slow_hot
then in lerset.toml, 32 fewer out_hit runs in window.toml. Still unmet (budget_ci_time).

**CI passed its 7200 s one configuration at a time.** The CI of the tree after b57f728 ran the
block configurations and lerset.toml whole and passed 7200 s in window.toml. Cause: the runs
above hold ~72 ks of CPU (lerset.toml 53 ks, window.toml 19 ks), 9000 s on 8 cores at best, so
running one configuration at a time only ended the time-outs. Fix: lerset.toml's project rows
on the long whole-circuit benches run only at the corners that decided them in the five-corner
run of d2073c0, with the figures in each row's reason: power_on (10.2 ks at five corners) and
base_hit at slow_cold, ref_hit, tap_quiet and the six strike map decks at slow_hot, tap_hit at
fast_cold, bias_strike at fast_hot and slow_hot, vstep and icmp_strike at slow_hot and fast_cold.
The strike map's 40 sample runs at fast_cold (6.0 ks), whose corner is open anyway
(mismatch_map_corner), move to crossings/mismatch_map.toml. Both sets run outside CI (`make
corners`, `make mismatch-map`). The locked rows and window.toml keep every run. Result: the
clean-clone `.ci/run` of c9008a6 took 3053 s on 8 cores (lerset.toml's spec group 1504 s with
11.8 ks in its runs, window.toml 1151 s), every figure equal to those of d2073c0 and b57f728. The
same runs took about twice as long in the run of d2073c0, which had window.toml's runs beside
lerset.toml's. `make corners` (1133 s) and `make mismatch-map` (255 s) on c9008a6 gave the cut
runs' figures of d2073c0 again. Still over the plan's 40 min (budget_ci_time).

## Offset sigma per path (stretch row)

**Offset σ 1.87 / 2.13 / 2.08 mV against 2 mV (extracted, 40 samples at tt).** Cause: the kit
draws each npn13G2 instance's area with 10 % σ, so at R_C·I_C ≈ 75 mV the offset is about
7.5 mV·√(1/N_path + 1/N_ref), 2.45 mV for 14 and 28 units. Three attempts on scratch copies of
the schematics, each scaling the units with R_C, C_C, R_B, R_L and the string's width so that
R_C·I_C, τ_C and the threshold stay (`signoff sim` of offset at tt with 40 samples and of strike
at slow_hot, det_core as a schematic, 2026-12-25; the schematic design gives σ 2.33 / 1.98 /
2.45 mV and a strike peak of 55.4 mV, raw flag 2.38 ns, at slow_hot):

| attempt | σ paths 1 / 2 / 3 | strike peak at slow_hot | raw flag at slow_hot |
|---|---|---|---|
| (1) 21 units a path, 42 reference, C_S × 1.5 | 1.66 / 1.47 / 1.94 mV | 42.5 mV | 1.92 ns |
| (2) the same with C_S kept at 1.1 pF | (same units) | 40.9 mV | 1.74 ns |
| (3) 18 units a path, 36 reference, C_S × 1.29 | 1.75 / 1.40 / 1.99 mV | 48.7 mV | 2.28 ns |

Every extra unit adds base capacitance that X sees through C_S, so the step-up and the strike
response fall (−12 % at 18 units, −23 % at 21 on the schematic), and the strike at slow_hot is
already the tightest row (strike_raw_width, 1.81 ns extracted). 18 units also take 100 µA more
from the supply and 20 more HBT units. Not taken: the stretch row gates nothing, while the
loss would land on the locked strike rows at slow_hot; the row stays on the pending list.

## The 20 mV strike at every corner (stretch row)

**The 20 mV strike opposing the tone raises the vote only at fast_cold (1.97 ns).** Its
period-mean peak is 21.1 / 32.0 / 15.8 / 14.5 / 33.0 mV (tt / slow_cold / fast_hot / slow_hot /
fast_cold, CI run of df3068d) against effective thresholds of 23.8-25.5 mV (tap 18.0-20.0 mV plus
the comparator's 5.2-6.1 mV trip point), which a ~2 ns pulse must pass by several mV before the
comparator switches (a 1 ns pulse needs 15 mV over the trip point, cmp_step). Three attempts:
(1) Tap 00, 3.1-3.3 mV lower (`signoff sim` of strike20 with tap 00 at four corners, extracted
det_core, 2026-12-25): the vote also rises at slow_cold (2.48 ns), but not at tt (peak 21.1 mV
against 15.7 + 5.6), fast_hot (15.8 against 15.0 + 5.9) or slow_hot (14.5 against 15.4 + 6.1);
tap 00 is not valid at fast_cold (quiet margin 4.9 mV).
(2) A threshold that falls with temperature, the string in rhigh (tc1 −2300 ppm/K in the kit's
model, against 170 ppm/K for rppd, which the loads are): estimated from the measured taps, the
tap at slow_hot falls 12.6 % and at fast_cold rises 16 %, so tap 00 at slow_hot gives
13.4 + 6.1 = 19.5 mV against the 14.5 mV peak. Not run: it misses on the estimate.
(3) More step-up: the probe in the design review's fourth round (R4-7: R_B × 7.3, L_B 22 nH,
step-up 4.55 at tt) raised the 30 mV strike's peak at slow_hot 1.68 times and the CW level at
fast_cold 2.1 times; scaled to this design the 20 mV peak at slow_hot would be ~24 mV against a
~24.5 mV threshold, while the fast_cold CW level would reach the threshold. Not run here.
Cause: at slow_hot the 20 mV strike's peak is smaller than the comparator's trip point plus any
tap that keeps the fast_cold tone quiet; the span from the coldest CW level to the weakest hot
strike is what the window lacks (threshold window note). Out of reach on this detector.

## Mismatch at the deciding corners

**One raw flag stays low on the slow_hot strike in 5 of 10 mismatch samples.** strike_raw_mc_hot
(30 mV strike opposing the tone, 10 fixed-seed samples, det_core extracted with its loads in
common centroid, `signoff sim` of the strike bench at slow_hot and fast_hot on 63d9741) gave a
least raw flag of 0.96 / 0.64 / 0.007 / 0.97 / 1.00 / 0.001 / 0.78 / 1.00 / 0.18 / 1.00 of VDD
at slow_hot (samples 1-10) against 0.8; the vote rose in all 10 (2.71-3.81 ns), and at fast_hot
every raw flag rose in every sample. Before the loads were split (16b0594) the same row missed
in 3 of 10. Cause: at slow_hot the nominal strike passes the trip point for only 1.8 ns
(strike_raw_width), and its peak clears the effective threshold by 16.6 mV, against 3 σ of
offsets (8.5 mV) plus the 15 mV that a 1 ns pulse needs (threshold window note, budget at every
corner): a path whose offset lies ~1.5 σ on the safe side misses. Not repaired: the row stands
on the pending list, with strike_raw_width and budget_overdrive, which share the cause.

**One raw flag rises on the quiet tone in 1 of 10 samples at fast_cold.** quiet_raw_mc_cold
(520 ns of the −35 dBm tone, 10 samples at fast_cold and at slow_cold, same run) gave 0.999 of
VDD on one comparator in sample 5 at fast_cold, whose margin to that comparator's trip point is
gone; the other 19 samples stay at or under 2.7e-5 of VDD with margins of 3.6-11.0 mV, and the
vote stays low in all 20. Cause: the nominal quiet margin at fast_cold is 6.8 mV, 2.4 σ of the
offsets, against the 3 σ + 5 mV of the plan (budget_quiet_guard); the tap cannot rise without
taking the same millivolts from the slow_hot strike above. Not repaired: listed.

**Under KLU one mismatch sample in ten found no operating point.** The strike bench at fast_hot
(sample 7) and at slow_hot (sample 4), and the quiet bench at slow_cold (sample 4), stopped with
"Transient op failed, timestep too small". Every run, with either solver, meets NaN in the HBTs'
self-heating limiter on its first iteration; sparse's gmin stepping recovers from it, while in
these samples KLU's gmin and source stepping did not, nor did itl1 = 500, gminsteps = 50,
srcsteps = 50 or noopiter. Fix: both benches ask for sparse, which found every operating point.
In the runs that both solvers completed the figures agree to the sixth digit, and sparse costs
4 % more CPU on the strike bench (30.3 against 29.1 s) and 11 % on the quiet bench (182 against
165 s).

## Comparator layout

**Wiring of the first drawn comparator.** The first cut of layout/comparator.tcl drew every
device in small units, interdigitated across 34 µm rows, with Metal3 tracks at 0.6 µm pitch and
the Metal4 spines side by side. Its extraction carried 38 fF of wiring on X, 25 fF on Z, 43 and
56 fF on D1 and D2 and 33 and 43 fF on G1 and G2, much of it between complementary nets (D1 to
D2 20 fF, X to Y 16 fF, G1 to G2 16 fF). `signoff sim` of cmp_step with that comparator
extracted (scratch configuration, uncommitted layout, 2026-12-25) took 3.81 ns for the 10 mV
step at tt and 4.67 ns at slow_hot, against 1.64 and 2.02 ns on the schematic without wire
loads, and the 1 ns pulse raised no OUT at either corner. Cause: every net spread over its
devices' whole row, and coupling between nets that move in opposite directions counts twice. On
the schematic at tt, 10 fF added on X cost 0.25 ns of step delay, on Z 0.17 ns, on D1 and D2
together 0.05 ns, and on any other net less. Fix: every device but the input pair drawn whole
and side by side with its match, tracks at 0.9 µm and spines at 1 µm pitch, no complementary
nets side by side, M7 and M8 in 2 µm fingers, and the output stage's NMOS row flipped to face
its PMOS row across one channel, with M10, M11 and M12 turned, so that X needs one track and Z
two. The extraction of f8f7f2e carries 7.0 fF on X, 5.9 fF on Z, 22 and 23 fF on D1 and D2, and
13 and 19 fF on G1 and G2.

**The 1 ns pulse at slow_hot with the comparator extracted.** `signoff sim` of cmp_step
at the five corners on a scratch configuration that lists the drawn comparator (extracted,
d1ad197) and cmp_bias's schematic (2026-12-25; cmp_step without its three device-current probes,
which need the schematic's device names) gave a 10 mV step delay of 2.11 / 2.04 / 2.16 / 2.60 /
1.70 ns (tt / slow_cold / fast_hot / slow_hot / fast_cold), and the 1 ns pulse 15 mV over the
trip point raised OUT to 0.29 of VDD at slow_hot against the 0.8 of cmp_pulse; it rose fully at
the other four corners. The schematic of ae9b005, with 5 fF estimated on each net, gave 1.92 and
2.39 ns at tt and slow_hot and passed the pulse. Cause: D1 and D2, G1 and G2, Y and T carry
about 3 to 7 times the estimates, and at slow_hot each fF on X still costs ~40 ps. Scratch runs
of cmp_step's first 205 ns at slow_hot saved ~0.3 ns with X's wiring taken out of the extracted
netlist and ~0.25 ns with Z's. The slow nodes are G1 and G2, which the
follower sinks charge. Attempts, each drawn, DRC and LVS clean, and `signoff sim` of cmp_step at
slow_hot with every drawn block extracted (uncommitted layouts, 2026-12-25): follower sinks of
6 units gave 0.54 of VDD, 8 units 0.64; 8 units with a tail of 20 units 1.00, but a 1.1x VBN
surge then tripped tied inputs (cmp_surge 0.92 of VDD); 8 units with a tail of 18 units 0.96,
the surge row met (7.5e-4), the 10 mV step in 2.41 ns and the trip point 6.05 mV. Fix: the last,
~50 uA more a comparator; at fast_cold the same run gives 1.00, 1.59 ns and 5.36 mV.

**DRC on the smallest devices.** The first builds failed M1.d (Metal1 area) at the via pads of
the 0.15 µm and 0.3 µm devices, M1.b at MU2, whose generator drew its gate contact along the
whole 10 µm gate 0.145 µm from the strips, and V2.b where stubs of one net from the two facing
rows land 0.375 µm apart. Fix: the via pads reach away from the gate by 0.15 µm, MU2's gate
contact covers 20 % of the gate, and such stubs are joined on the track under one via.

**Tail in wide fingers.** The redraw with fewer, wider fingers first put XMT in eight 6 µm
fingers, and `signoff sim` of cmp_dc on the schematic with ng=8 gave a tolerated VBN surge of
1.057x at slow_hot against 1.115x with ng=24 (cmp_surge_dc, 1.1x), and a trip point of 4.53 mV
against 5.93 mV. Cause: at the bias diode's V_GS a 6 µm finger carries 1.18-1.39 times the
current a µm of a 2 µm one over the five corners, so the tail ran at ~30 units of the diode.
Fix: XMT keeps the diode's 2 µm fingers in two facing rows of twelve. The follower sinks carry
1.26-1.53 times the current a µm in 8 µm fingers (~55 µA at tt against 40) and changed neither
figure, so they are drawn wide.

**Metal3 area on short tracks (M3.d, 4 errors).** The first build left G1's track in the gate
channel and D1's and D2's in the follower gates' channel 0.5 µm long, 0.1 µm² against 0.144 µm².
Cause: each net had one stub there, right under its spine. Fix: every track is at least 0.8 µm
long.

**VCC and VSS shorted (LVS).** Once strips joined the tie beside their row on Metal1, the
channel between the followers and the loads tied the loads' VCC strips to the VSS tie. Cause:
the script chose the tie of a channel from the first strip it recorded, not from each strip's
own side. Fix: each strip joins the tie on its own side.

**Ties reached only through the substrate (LVS).** With every strip on Metal1, three ties had no
via between their Metal1 and their track, and LVS found devices that reached VSS or VCC only
through the well or substrate. Fix: each tie's Metal1 runs on to its spine and meets its track
there under via1 and via2, with a 0.4 µm Metal2 pad (M2.d refused 0.3 µm).

**Metal2 space at M10's drain (M2.b, 2 errors).** M10's drain leaves past its own gate contact,
so that Z stays in the channel of X, Y and Z, and the first via sat 0.2 µm from the gate's
Metal2 pad against 0.21 µm. Fix: the via sits 0.6 µm inside the cell's edge, and a 0.6 µm Metal2
jog takes the stub away from the gate.

**Trip point over mismatch at fast_hot (cmp_trip_tied 11.42 mV).** With M7 and M8 at 6 µm / 1 µm
the drawn comparator gave mean + 3σ of 11.42 mV at fast_hot against 11 (σ 1.60 mV over its 40
samples). Cause: the sizes, not the drawing: at fast_hot 300 samples gave 10.69 mV on that
layout, 10.65 mV on the layout before the redraw and 11.26 mV on the schematic. Without their
mismatch (100 samples, schematic) the pair takes ~1.0 mV of the 1.64 mV σ, M7 and M8 0.84 mV,
M3 to M6 0.82 mV and the followers and sinks 0.56 mV. A 1 % narrower M8, which takes the trip
point down, left a 1.1x VBN surge within 0.1 % of tripping tied inputs at slow_hot (cmp_surge_dc
1.099x). Fix: M7 and M8 at 8 µm / 1 µm, whose lower V_GS gives M6 the headroom for a 1.1x surge
(1.38x or more at every corner), and M8 2.5 % narrower than M7, which takes the trip point to
4.4-5.4 mV (cmp_dc on the schematic).

**A wider M7 and M8 crossed X's track.** Drawn as four 2 µm fingers each, M7 and M8 widened their
row, and the build stopped where M7's Y stub met M5's X drains on the shared Metal2 track of Y, X
and Z. Three 2.67 µm fingers kept the row's width but left a 0.14 µm Metal1 notch under M8's gate
join (M1.b). Fix: four 2 µm fingers, the row moved 1.6 µm left and M9, M11 and KZ 3.2 µm right,
so that each net's stubs stay over its own stretch of the track.

## Drawn blocks in the whole-circuit benches

**Extracted, the comparator, string and bias made every whole-circuit run 2.5-3 times slower.**
With all four drawn blocks extracted (capacitance only), the strike bench at slow_hot took 97 s
alone against ~35 s with the comparator, string and bias as schematics, and a quiet_cold run
~320 s against ~150 s (`signoff sim` on d0bf088, 2026-12-25), which puts CI near 110 min against
60. Cause: Magic extracts each finger as its own device, so the drawn comparator holds 136 MOS
against the schematic's 26 (its input pair alone 48, dummies included), and cmp_bias 59 against
13; PSP's load dominates the run time. The same runs also showed the drawn blocks' effect: the
strike at slow_hot gave raw flags of 1.68 ns (1.80 ns on the schematics) and, over 10 samples,
no vote in samples 7 and 9, where two comparators missed (the samples draw other values, since
the extracted netlists hold other devices). Not repaired: lerset.toml simulates the three as
schematics, listed as drawn_blocks_in_benches. Next: the comparator and bias drawn with fewer,
wider fingers, and the slow_hot strike margin (budget_overdrive).

**KLU found no operating point at fast_hot with the larger comparator.** In the CI run of 636fd73,
after the comparator's tail went to 18 units and its follower sinks to 8, every whole-circuit
bench that solved with KLU stopped at fast_hot with "Transient op failed, timestep too small"
(19 runs, cw, s11, det_out, det_ref, the strike maps, the hits, vstep, core_tau among them); the
benches on sparse (strike, quiet, quiet_cold, offset) ran, and so did every other corner. Cause:
as in the mismatch samples above, KLU's gmin and source stepping do not recover from the HBTs'
self-heating limiter where sparse's do. Fix: the sign-off options ask for sparse for every bench;
cw at fast_hot then gives 7.99 mV, as before.

**The base hit's critical charge fell under 0.05 pC at fast_cold with the faster comparator.**
In the CI run of 64b9d61 base_hit gave 0.047 pC at fast_cold (base and base-collector hits)
against 0.05, and 0.056 pC with the earlier comparator (CI run of 3dd677b). Cause: the larger
tail and follower sinks that the drawn wiring needs at slow_hot let the comparators follow the
hit's RF_IN disturbance, an input event of 25-38 mV, sooner. Not repaired: listed; the base hit
stays an input event (hits on one path's bases, above).

## The threshold window on the drawn blocks

Figures in this section come from `signoff sim` runs, with every drawn block extracted (capacitance
only) where the run is of signoff/window.toml, and from a scratch bench that drives one comparator
(schematic, with the extracted wiring of the drawn cell added as capacitors) with the inputs that a
whole-circuit run gave, its input shifted in steps to find the shift at which the raw flag no longer
reaches VDD/2 on the strike (the strike margin) and at which it rises under the tone (the quiet
margin).

**The specified strike was missed at slow_hot on the drawn blocks.** With the strike's carrier
starting at a crest, as the locked limits write it, and the comparator, string and bias extracted as
well as det_core, the 30 mV strike opposing the tone raised no vote at slow_hot (least raw flag 0.54
of VDD for 0.31 ns) and, at ss MOS, wcs HBT, bcs rppd and MIM, 1.08 V and 85 °C, no raw flag at all
(0.008 of VDD); with the three blocks as schematics both raised every raw flag (1.33 and 0.92 ns).
The same netlists with the comparator alone extracted gave 0.50 of VDD, and with the string and bias
alone extracted 1.00. Cause: the drawn comparator's wiring. In the scratch bench at slow_hot the
schematic needed the strike's period mean to pass its trip point by ~9 mV, the schematic with the
drawn wiring by ~11 mV, and removing the wiring on X alone restored a full swing; the strike passes
the trip point by ~11 mV for ~1.5 ns there. The crest onset gives a narrower pulse than the
zero-crossing onset the benches had used (raw flags of 1.33 against 1.82 ns at slow_hot on the
schematics). The benches had not shown it: they started the carrier at a zero crossing, simulated
the comparator, string and bias as schematics, moved the HBT corner with the passives in every
crossing, and hit no output collector in the mismatch samples.

**First attempt: a faster comparator and a tighter drawing.** On the scratch bench the sum of the
two margins (slow_hot strike, fast_cold tone) was 7.4 mV with the drawn wiring, and at the crossing
pair (slow HBTs with fast passives hot, fast HBTs with slow passives cold) 3.3 mV. Tried, each
against its trip point's range with tied inputs and the 1.1x VBN surge: a tail of 24 to 30 units,
loads and mirrors 1.5 and 2 times wider, the NMOS mirror at 1 µm instead of 1.5 µm or 1.5 times
wider, M10 1.5 and 2 times wider, follower sinks of 10 and 12 units, and a PMOS from Z into X for
positive feedback. The feedback slowed X through its gate-drain capacitance; tails of 28 and 30
units, the loads twice as wide, and a 26-unit tail with the NMOS mirror at 1.5 µm let a 1.1x VBN
surge take the trip point below zero at slow_hot; the NMOS mirror at 6 µm / 1 µm bore only 1.099x
(cmp_surge_dc, 1.1x) once M8 was narrowed to bring the fast_hot trip point within the tied-input row
(cmp_trip_tied, 11.42 mV against 11 at 3σ before). Kept: a tail of 24 units, loads and mirrors 1.5
times wider, the NMOS mirror 8 µm / 1 µm, M5's fingers 2 % wider than M6's and M10 1.5 times wider,
drawn with short X, Y and Z (comparator layout, above): the sums became ~9.7 and ~5.4 mV on the old
wiring, and the drawn wiring of X, Y and Z fell from 7.0, 14.8 and 5.9 fF to 4.1, 7.4 and 2.2 fF.

**Second attempt: a threshold that follows the HBT corner and temperature.** The strike's peak and
the tone's level move ±13 % with the HBT corner beyond the base swing (cw bench, −40 °C: 13.3 mV at
wcs HBT with bcs passives against 21.7 mV at bcs HBT with wcs passives), while the tap follows rppd
alone (~R^0.75, since a quarter of a string unit is its contacts). A resistor in series with the
reference bases (R_BX) drops their base current, which grows as β falls: slow and hot, where the
strike is weakest, the reference current and the threshold fall, and with fast HBTs and cold, where
the tone is strongest, they rise. Offset bench, DC, det_core as a schematic: 29 units and 4.7 kΩ
move the threshold by −2.5 mV at slow_hot, −1.5 mV at the hot crossing, +1.7 mV at fast_cold and
+1.8 mV at the cold crossing (−0.8 mV at wcs HBT and −40 °C), with V_REF = V_OUT within 0.2 mV at 27
°C; 30 units with 9.5 kΩ gave −4.3 / −2.5 / +3.8 / +4.1 mV and 31 to 34 units up to ±9 mV, but they
put the extracted core's zero-power offset at slow_hot past +10 mV at 3σ (core_offset, +9.13 mV with
29 units). Kept: 29 units with R_BX = 4.7 kΩ.

**Third attempt: the tap.** With both parts in, every drawn block extracted (window bench
configuration, no mismatch), tap 01 in place of 10 widened the raw flags on the strike from 1.82 to
2.01 ns at slow_hot and from 1.44 to 1.65 ns at the hot crossing, and took the cold crossing's
nearest comparator input under the tone from +0.98 to −0.83 mV of its tie, and fast_cold's from
+3.22 to +1.65 mV: one half unit trades one end of the window for the other. Kept: tap 10.

**Fourth attempt: a stronger β tracking.** The R_BX drop can only move the threshold as far as it
takes reference units' share off at 27 °C, where V_REF must equal V_OUT: one unit's share with 29
units. With 31 units (the middle column's rows 2 and 4 beside the centre unit) and R_Bref + R_BX
at 50 + 32 squares of 1 µm (~21 kΩ) the threshold (tap less zero-power offset, DC, det_core as a
schematic, scratch bench from the offset bench) moved by −4.4 mV at slow_hot, −2.7 mV at the hot
crossing, +3.4 mV at fast_cold and +3.5 mV at the cold crossing from the 29-unit design, and a run
of signoff/window.toml on that tree raised every raw flag in all 20 samples at slow_hot (1.58 to
2.58 ns) and took the nearest input of sample 5 at the cold crossing from 7.0 to 3.3 mV past its
tie, with no vote on any output hit. It also moved
slow_cold by −1.7 mV, where tap 00 keeps 5.5 mV of quiet margin against its 5 mV row, and fast_hot
by +2.2 mV. Kept: R_BX at 42 squares (~19 kΩ), which trades 1.7 mV of the hot end for a threshold
~1 mV higher everywhere: −2.7 / −1.4 / +3.9 / +4.2 mV at the same four corners, −0.3 mV at
slow_cold (tap 00's margin 5.27 mV, `signoff sim` of tap_quiet at slow_cold, det_core extracted)
and +2.8 mV at fast_hot, with V_REF ~1 mV under V_OUT at zero power at tt.

**What stands.** The run of signoff/window.toml on b1958b8 (2026-12-26, every drawn block
extracted) gives, at slow_hot without mismatch, the vote in 2.72 ns with raw flags of 2.10 ns, and
at the hot crossing 2.83 ns and 1.58 ns. Over 20 samples at slow_hot every raw flag rises (1.25 to
2.37 ns) and the vote rises in 2.50-3.02 ns. Under the tone no raw flag rises in the 10 samples at
fast_cold or at the cold crossing (2.0e-5 of VDD at most), and no single output hit raises the vote
(1.0e-4 of VDD at most); sample 5 at the cold crossing, whose path-1 input sat at its trip point, is
now 2.8 mV past its tie, about 4 mV short of the trip. In the run of signoff/lerset.toml on the
same tree every raw flag rises in the 10 samples at slow_hot (strike_raw_mc_hot, 0.50 of VDD in
sample 2 before). The strike at fast_hot is now the narrowest: raw flags of 1.53 ns, and 0.71 ns in
one of 10 samples, where every raw flag still reaches 0.986 of VDD. The clean-clone CI run of
5f28d19 gave the same rows with its own extraction within 0.5 mV and 0.05 ns.

**The base hit's critical charge fell at every corner with the faster comparator.** In the run of
signoff/lerset.toml in the same clone, a push into B2 raised the vote from 0.066 / 0.038 / 0.103 /
0.103 / 0.038 pC (tt / slow_cold / fast_hot / slow_hot / fast_cold), against 0.113 / 0.084 /
0.141 / 0.169 / 0.066 pC in the CI run of 3dd677b, so base_hit_qcrit (0.05 pC) now misses at both
cold corners. Cause: the hit is an input event of ~3 mV at RF_IN for every 0.03 pC, shorter than
the strike, and the comparator that flags the 1 ns strike on its drawn wiring also follows that
shorter disturbance. Not repaired: a slower comparator loses the strike at slow_hot. Listed.

## Output hits under the tone at slow_cold

Figures in this section come from `signoff sim` runs with every drawn block extracted
(capacitance only) where the run is of signoff/window.toml, and with det_core alone extracted
where it is of signoff/lerset.toml.

**A raw flag stood under the tone at slow_cold, and one output hit then raised the vote.** An
outside run of the whole IP with every drawn block extracted held RAW3 at VCC through 520 ns of
the −35 dBm tone in two of 40 mismatch samples at slow_cold, and 0.3 pC drawn from OUT1 then raised
FLAG and set EVENT. Cause: the reference's β tracking takes the threshold lowest with wcs HBTs,
while the tone is largest cold, so the quiet margin (7.6 mV without mismatch, quiet bench on
b1958b8) was about 2.6σ of the paths', taps' and comparators' offsets. The benches had hit the
output collectors with mismatch only at fast_cold and at the cold crossing, 10 samples each, and
the quiet samples at slow_cold had run on schematic blocks with no hit. The out_hit bench at
slow_cold with 40 samples (window.toml, fc1db4f) kept every raw flag low in the 28 samples that
were read, with the nearest comparator input −4.91 to +4.39 mV from its tie (mean about +0.5 mV,
σ about 2.4 mV); the other 12 were lost with the machine and not run again on that design.

**Fix: a threshold that falls with temperature.** The margin is I_REF·(R_tap + R_C/2) − I_C·R_C +
the trip point − the tone's level, so an output load that falls against the reference's when cold
moves the threshold up there and down when hot, where the strike is small but the tone smaller.
Each output half of R_C now starts with 470 Ω of rsil (+3100 ppm/K against rppd's +170 ppm/K) in
series with a shorter rppd, still 2.13 kΩ at 27 °C, and the reference's halves stay all rppd. A
first cut of 337 Ω (schematic out_hit, no mismatch) moved the nearest input at slow_cold from +0.74
to +3.25 mV and at slow_hot from +5.95 to +3.49 mV, so the rsil was lengthened to 470 Ω. On d03b7c8
(det_core extracted, no mismatch) the quiet margin is 10.78 mV at slow_cold (7.57 before), 16.51 mV
at fast_cold (12.3) and 9.10 mV at slow_hot (12.3), and tap 00 keeps 6.95 mV at slow_hot. The
strike at fast_hot peaks at 44.9 mV against 42.4 mV, with raw flags of 1.77 ns against 1.53 ns.
Over 40 samples at slow_cold with every drawn block extracted no raw flag rises under the tone
(2.2e-5 of VDD at most), no output hit raises the vote (6.4e-5 at most), and the nearest input
sits +1.8 to +8.5 mV from its tie (mean +4.2 mV, σ 1.9 mV). The new instances change the order of
the mismatch draws, so sample k is not the same draw on the two designs; only the spreads compare.

**The trade at the hot end.** The same rsil takes ~3 mV of quiet margin at slow_hot, which is now
the least of the five corners, so the out_hit bench runs 10 samples there too: on d03b7c8 the
nearest input in samples 1-3 and 5-8 and 10 sat −0.64 to +3.01 mV from its tie, with no raw flag
under the tone and no vote on any output hit. At fast_hot, where the strike clears the threshold
least, `signoff sim` of the strike with every drawn block extracted raised every raw flag to 0.998
of VDD or more without mismatch and in samples 1-9, narrowest 0.92 ns (sample 9), the vote in 1.94
to 2.46 ns; a window.toml row of 20 samples there was left out for CI time.

**Strike sample 4 at slow_hot found no operating point on the drawn blocks.** In the CI runs of
02bfb77 and d2073c0, window.toml's strike run of sample 4 at slow_hot stopped with "Transient op
failed": the first Newton iterations of the operating point reached NaN in an HBT's self-heating
limiter (HICUM's temperature limiting function), and dynamic gmin, true gmin and source stepping
all failed from there. The same sample on lerset.toml's netlists, whose device order gives other
draws, solved. Cause: a numerical one, the plain Newton start from zero for that draw; gmin=1e-9
and itl1 = 1000 with 100 gmin and source steps failed the same way. Fix (b57f728): window.toml's
options add noopiter, so the operating point begins with gmin stepping, which converged on a
scratch op run of that deck (VREF 0.911 V); KLU's gmin stepping converged too.

**What stands.** In the clean-clone CI run of d2073c0 (2026-12-27), signoff/lerset.toml gives a
quiet margin of 14.7 / 10.8 / 18.5 / 9.1 / 16.5 mV and a strike margin of 32.3 / 51.9 / 19.8 / 22.1
/ 51.8 mV at tt / slow_cold / fast_hot / slow_hot / fast_cold, against 14.6 / 7.6 / 20.4 / 12.3 /
12.3 and 32.4 / 56.2 / 17.3 / 18.2 / 57.8 mV before, and raw flags on the strike of 1.77 ns at
fast_hot (1.53 ns before). The critical charge of a hit on one path's bases rose cold (0.0375 pC
at slow_cold against 0.0281) and fell hot (0.0656 pC at slow_hot against 0.0750), and
base_hit_qcrit stays unmet at both cold corners. The quiet_cold samples, in the CI run of 02bfb77,
kept 6.48 mV of trip margin at slow_cold at worst (3.86 mV before, in other draws). `signoff run`
of signoff/window.toml on b57f728, every drawn block extracted: over the 40 samples at slow_cold no
raw flag under the tone (2.2e-5 of VDD at most), no vote on an output hit (6.4e-5 at most), nearest
input +1.07 to +8.53 mV from its tie; over the 10 at slow_hot no raw flag and no vote, nearest input
−0.81 to +3.91 mV; fast_cold and the cold crossing without mismatch +11.22 and +9.05 mV (their 10
samples in the CI run of 02bfb77: +7.39 to +12.55 and +4.55 to +10.58 mV, against +0.40 and
−2.82 mV at worst before). The strike at slow_hot raised every raw flag without mismatch (2.57 ns)
and at the hot crossing (1.87 ns), and in all 20 samples (narrowest 1.79 ns, vote in 2.37 to
2.88 ns).
