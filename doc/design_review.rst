Design review table
===================

Each finding of the plan's design reviews is listed below with the bench, row, test or run that
covers it and the figure it gave. Unless a line names another run, figures come from
``signoff run signoff/lerset.toml`` in the CI run of commit df3068d (``.ci/run`` on a clean clone
with an empty HOME, 2026-12-25), on det_core extracted from its layout (capacitance only), the
logic as the flow's routed netlist and the other blocks as schematics, over the corners tt,
slow_cold, fast_hot, slow_hot and fast_cold. Figures given for every corner follow that order.
That run lost one of the offset bench's 40 mismatch samples to an operating point that KLU did
not find, so the offset rows (offset_p1..3, offset_sigma_p1..3 and thr_mv) come from
``signoff sim signoff/lerset.toml offset --corner tt`` on commit 2d44e39 (40 samples on sparse),
which gave the same figures as the signoff run of commit a7e98db. The rows phase_delay and
vtap_min now run only at slow_hot and slow_cold, and their figures at the other corners are
those of the signoff run of a7e98db. Design failures met on the way are in the design failures
note, and findings marked listed stand on the pending list.

1. Review of the plan (DR-1 to DR-12)
-------------------------------------

The first table covers the twelve findings of the plan's review.

.. list-table::
   :header-rows: 1
   :widths: 7 20 40 33

   * - id
     - finding
     - covered by
     - figure, status
   * - DR-1
     - HBT matching
     - tests/test_netlists.py (separate Nx = 1 units, 14 a path, 28 in the reference and in
       QB, no m=); rows offset_p1..3 (offset bench, 40 samples, tt); core_offset in
       signoff/det_core.toml (det_core alone, extracted)
     - mean ± 3σ within −7.17 … +6.72 mV (limit ±10); σ 2.22 / 2.32 / 2.16 mV (offset run
       of 815c0ed, loads in common centroid), so the stretch row (≤ 2 mV) is missed and
       listed, with three recorded attempts (design failures note, offset sigma per path). core_offset, run on det_core alone in the same CI run, gives
       −6.39 … +5.95 mV
   * - DR-2
     - threshold on one unit
     - row thr_mv (offset bench, 40 samples, default tap now 19.4 mV, ±13 % as before)
     - 17.16 … 20.55 mV (16.9 … 21.9), from the offset run of 2d44e39; held
   * - DR-3
     - V_L dips under a strike
     - row vtap_min, now the worst over the eight phases of strike_phase at slow_cold, its
       deciding corner (R3-8)
     - 0.844 V at slow_cold, φ = 7π/4 (floor + 50 mV = 0.73 V); held
   * - DR-4
     - VTAP lags VREF
     - row nbr_dip (det_out, each output struck in turn)
     - ≤ 0.67 mV (≤ 5); held
   * - DR-5
     - reference base and mirror recover slower
     - rows bias_strike_raw (0.3 pC pushed into and drawn from IBIAS), det_ref_raw; row
       tau_ratio (core_tau, τ_REF against τ_C from .ac)
     - raw peak ≤ 1.51e-5 of VDD on the IBIAS hits, ≤ 2.0e-5 on the reference strike;
       τ_REF/τ_C 0.956–0.978 (0.8–1.2); held
   * - DR-6
     - no room in the threshold window cold
     - rows quiet, quiet_mc, quiet_margin; the threshold window note; crossing quiet_mc at
       fast_cold (the crossings table)
     - vote ≤ 4.82e-6 of VDD at every corner and ≤ 1.9e-6 in 10 samples at tt; margin to the
       comparator's own trip point ≥ 6.8 mV (fast_cold); the crossing of quiet_mc at
       fast_cold was not run on this design. The margin at fast_cold and slow_cold (6.8 and
       8.8 mV) misses the plan's 3σ + 5 mV guard (13.1 mV in the threshold window note),
       listed
   * - DR-7
     - hot strike too short for the comparator
     - row flag_delay; rows strike_raw_width and strike_raw_width_mc; cmp_step (block bench,
       row cmp_pulse)
     - flag 3.16 ns at slow_hot, φ = π; raw flags 1.81 ns at slow_hot against 2 ns, missed
       after the attempts in the design failures note (listed), 2.25–3.40 ns at the other
       corners and 2.27–2.92 ns over the 10 samples at tt; a 1 ns pulse 15 mV over the trip
       point raises OUT at every corner. The overdrive budget of 60 mV·ns is not met at tt,
       fast_hot and slow_hot (29.2 mV·ns at slow_hot, listed), because the strike at φ = π
       is short
   * - DR-8
     - CW row at fast_hot, coil match
     - rows cw_diff, s11; step-up from the model bench's AC run
     - CW ≥ 7.38 mV (≥ 2); S11 −17.6 … −12.2 dB (≤ −8); held. The step-up on the extracted
       core is 3.48–3.90 against 4 (listed)
   * - DR-9
     - latch loses strikes during CLR
     - command bench logic (rtl/lerset_logic.sv in Icarus): FLAG inside a held CLR, at its
       rising edge and 0.3 ns either side; rows logic_bench and logic_reset; fault
       event_clr_level (EVENT cleared by CLR's level); row event_set with the flow's netlist
     - 0 of 114 checks failed, 0 unknown outputs after the first CLR edge; the fault fails
       logic_bench (10 checks); EVENT ≥ 0.9987 of VDD after the strike at every corner;
       closed
   * - DR-10
     - stays-low rows pass on a dead circuit
     - rows det_out_late, det_ref_late, quiet_late, bias_strike_late, icmp_strike_late,
       tap_step_late, vstep_late, tap_hit_late, tap_quiet_late, power_on_late; strike_charge
     - late flag ≥ 1.002 of VDD on every stays-low bench at every corner; charge
       0.3002–0.3024 pC; held
   * - DR-11
     - comparator polarity
     - tests/test_netlists.py; rows det_out_raw, det_ref_raw; fault cmp1_inputs_swapped
     - the swapped-input fault fails det_ref_raw (0.99992 of VDD at slow_cold); held
   * - DR-12
     - CI time
     - the clean-clone CI run of c9008a6
     - 3053 s (51 min) on 8 cores (lerset.toml's spec group 1504 s, window.toml 1151 s), with
       some project rows at their deciding corners only, against 40 min for all of CI (R5-7);
       open, listed (budget_ci_time, ci_corners)

2. Cases from the second review of the plan
-------------------------------------------

Both cases of the second review are closed.

.. list-table::
   :header-rows: 1
   :widths: 7 20 40 33

   * - case
     - finding
     - covered by
     - figure, status
   * - 1
     - a strike on the comparator-bias HBTs (ICMP)
     - bench icmp_strike, rows icmp_strike_raw and icmp_strike_late; cmp_bias has no ICMP
       hold and holds VBN with 2 × 7.3 pF; cmp_step's hits on VBN, ICMP and the start-up
       sense (row cmp_bias_hit)
     - raw peak ≤ 1.72e-5 of VDD at every corner; comparator OUT ≤ 3.3e-4 of VDD under the
       cmp_step hits; held
   * - 2
     - the strike and offset rows on the extracted core
     - signoff/lerset.toml gives det_core its layout key, so every whole-circuit bench
       simulates the core extracted from the GDS that ``make layout`` builds in the same
       run; a missing GDS fails
     - flag_delay, flag_delay_mc and offset_p1..3 above are extracted figures; closed

3. Review of the first landing (R3-1 to R3-10)
-----------------------------------------------

The third table covers the review of the first landing.

.. list-table::
   :header-rows: 1
   :widths: 7 20 40 33

   * - id
     - finding
     - covered by
     - figure, status
   * - R3-1
     - the strike is flagged only at a favourable phase
     - strike and strike20 at φ = π (the locked rows); bench strike_phase, row phase_delay
       (eight phases at slow_hot, where the flag was latest at every phase)
     - flag within 2.21–3.16 ns at the eight phases at slow_hot, and within 1.04–2.16 ns at
       the other four corners in the signoff run of a7e98db (40 of 40 phase-corner runs
       flagged); fixed by the design changes in the design failures note (more units,
       shorter τ_C, a comparator whose trip falls with temperature)
   * - R3-2
     - no strike margin at slow_hot
     - slow_hot and fast_cold are CI corners; the threshold window note
     - flag 3.16 ns at slow_hot, φ = π; but flag_delay_mc at slow_hot in the crossings
       (``make crossings`` at c85c0b1, not run on this design) gave no flag in 3 of 10
       samples: open, listed, with the window analysis in the threshold window note
   * - R3-3
     - a dead comparator passes every row
     - rows strike_raw, strike_raw_width, strike_raw_skew and their 10-sample twins; det_out
       strikes each output in turn
     - least raw peak ≥ 0.99995 of VDD, width ≥ 1.81 ns (slow_hot, listed), skew ≤ 0.0243 ns
       (samples: ≥ 1.002, 2.27–2.92 ns, ≤ 0.213 ns). A comparator with INP tied to VSS failed
       strike_raw in a scratch copy of the earlier circuit, run once when the rows were written
   * - R3-4
     - a fast supply droop sets EVENT
     - bench vstep, rows vstep_raw, vstep_vote, vstep_late; C_VL returned to VCC; each C_T
       returned to its replica node VR_k (design failures note, supply step with the taps on
       V_L)
     - raw peak ≤ 3.4e-4 of VDD and vote ≤ 1.83e-4 for ±0.1 V in 1 ns at every corner; held
   * - R3-5
     - capacitors over the kit's MIM area
     - C_VL, C_BB, C_ST and the VBN hold as 70 µm units; drc in signoff/det_core.toml, and
       for the VBN hold, drawn as two 70 µm MIM in cmp_bias, in signoff/cmp_bias.toml
     - every cap_cmim in the netlists is at most 70 µm square; det_core's DRC passed in the
       same CI run, and cmp_bias's in the CI run of 636fd73
   * - R3-6
     - shortening τ_C alone cannot open the window
     - attempt 2 in the design failures note
     - τ_C halved gained 3–4 mV of strike peak, not enough alone; taken with the other levers
   * - R3-7
     - the ripple is at f0
     - quiet bench: ripple_mv (peak to peak of OUT − VTAP at the pins) and row ripple_share
     - 8.4–16.5 mV peak to peak, 0.49–2.43 of the margin to the trip point against the
       budget of 0.25; missed after three recorded attempts on the earlier design and
       C_C 0.64 pF on this one, listed
   * - R3-8
     - vtap_min read at the phase where V_L dips least
     - row vtap_min on strike_phase (worst of eight phases, at slow_cold); C_VL 59 pF for
       350 µA
     - 0.844 V (≥ 0.73); held
   * - R3-9
     - a tie ring around the HBT array cannot meet LU.b
     - each cell's p+ ring contacted to VSS from the parent (layout/det_core.tcl);
       ``make rules`` (tools/ihp_rules.py lub) in CI, on the GDS of every drawn block
     - LU.b passed in the same CI run (every N+ area within 2.1 µm of a substrate tie, limit
       20 µm), and on the comparator, thr_string and cmp_bias in the CI run of 636fd73
   * - R3-10
     - a separate bypass cell cannot reach V_L
     - C_VL, C_BB and C_ST inside the drawn core; no ICMP hold, and the VBN hold in
       cmp_bias; lvs in signoff/det_core.toml and signoff/cmp_bias.toml
     - det_core's LVS passed in the same CI run; netgen's compare of det_core's extraction
       in the whole-circuit run against its schematic: circuits match uniquely; cmp_bias's
       LVS, the VBN hold included, passed in the CI run of 636fd73

4. Review of the drawn, modelled and flowed design (R4-1 to R4-8)
-----------------------------------------------------------------

The fourth table covers the review of the drawn, modelled and flowed design.

.. list-table::
   :header-rows: 1
   :widths: 7 20 40 33

   * - id
     - finding
     - covered by
     - figure, status
   * - R4-1
     - the threshold network was one node for all three comparators
     - thr_string gives each comparator its own isolation resistors (~25 kΩ), mux, select
       buffers and C_T (VTAP1..3), with no MOS diffusion on the string; each C_T returns to
       that comparator's own replica node VR_k, which follows V_L through a copy of an
       output's R_C and C_C; C_VR is removed, so only the reference's own R_C and C_C hold
       VREF (tests/test_netlists.py); strike map benches strike_map1..6 (every shared
       junction net of det_core, thr_string, cmp_bias and the comparators and each per-path
       kind on one path, 0.3 pC of each polarity, rows strike_mapN_votes,
       strike_mapN_unsettled and strike_mapN_late) and the sample decks strike_map_mc1..4
       (10 samples at fast_cold); tests/test_strike_map.py checks that the map covers every
       junction net of the netlists
     - votes 0 and unsettled 0 in every deck at every corner and sample. The unsettled
       counts of the signoff run of a7e98db (1–2 a deck in decks 1–3 and in the sample decks
       3 and 4) were repaired by windows measured again (design failures note, strike map
       windows). One path's bases left the map for base_hit (R5-1); held
   * - R4-2
     - the bias bases were soft
     - QB and the ICMP sink take their bases from IBIAS itself, and the path and reference
       bases hang from the R_S·C_ST star BB (tests/test_netlists.py); the map hits IBIAS both
       ways, ICMP, VBN, SBOT and the base-collector hits from ICMP to IBIAS and from SBOT to
       BR, and the sample decks add BR pushed up; bias_strike (IBIAS, both signs) and
       icmp_strike; ref_hit for BR
     - bases move ≤ 0.41 mV (≤ 0.5) and raw peak ≤ 1.51e-5 of VDD on the IBIAS hits,
       ≤ 1.72e-5 on the ICMP strike; no vote in the map. Open: 0.3 pC pushed into BR moves
       the taps the safe way, and every later strike is flagged from 250 / 30 / 350 ns /
       none within 600 ns / 100 ns against 400 ns (ref_hit); slow_hot listed. Three attempts
       on the schematic and a fourth, the snubber R_SN + C_SN drawn on BR and extracted
       (10 / 10 / 325 / none / 10 ns, but a wake-up of 2153 ns at tt against 1747 ns, not
       kept), are in the design failures note (recovery after a reference hit)
   * - R4-3
     - a comparator tripped with its inputs equal
     - the comparator of the specification (NMOS pair, PMOS loads through followers, CMOS
       output stage, no resistor: tests/test_netlists.py); bench cmp_tied, rows cmp_tied,
       cmp_tied_live and cmp_unbiased; cmp_dc, rows cmp_trip and cmp_offset_sigma; cmp_step;
       the drawn comparator extracted alone, bench cmp_trip from tied inputs, row
       cmp_trip_tied (signoff/comparator.toml, 40 samples at each corner)
     - trip point +4.96 to +6.07 mV over the corners, tied OUT ≤ 1.7e-5 of VDD from either
       state; σ 1.53 mV over 40 samples (budget 1.33 mV, listed); on the drawn comparator,
       with its tail at 18 units and its follower sinks at 8, cmp_trip_tied's mean ± 3σ
       within 0 … 11 mV at every corner, lowest 2.24 mV at fast_cold (CI run of 636fd73)
   * - R4-4
     - the quiet rows could not see a comparator at its trip point
     - quiet bench: rows quiet_raw and quiet_raw_mc judge every raw flag; each output is pulled
       down on a slow ramp after the quiet window, and quiet_margin is the margin to each
       comparator's own trip level read there; quiet_ramp_vote
     - raw peak ≤ 1.5e-5 of VDD (samples ≤ 9.12e-6); margin to the trip point
       13.2 / 8.8 / 15.7 / 17.1 / 6.8 mV; held
   * - R4-5
     - the collector loads are not in common centroid
     - layout/det_core.tcl: R_C and C_C of each output as two halves, the reference's as four,
       ordered D 3 2 1 R R | R R 1 2 3 D about one centre with end dummies; test_netlists
       checks the halves; rows offset_p1..3, offset_sigma_p1..3 and core_offset run on the
       extracted core
     - in the CI run of 3dd677b, on det_core extracted (capacitance only): offset mean ± 3σ
       −6.80 … +6.53 / −7.17 … +6.72 / −6.54 … +6.40 mV on paths 1 / 2 / 3 (limit ±10),
       σ 2.22 / 2.32 / 2.16 mV over 40 samples at tt (stretch row ≤ 2 mV, listed); det_core's
       DRC, LVS and core_offset passed in the same run. The det_core sign-off of 815c0ed
       counted 152 devices, and there the outputs' wiring spreads 1.7 fF across the paths
       against 7.9 fF before; held
   * - R4-6
     - taps 00 and 01 were not valid at the fast corners
     - string in 26 half units, taps at 10 to 13 half units; tap_step holds each tap 100 ns
       and ends each hold with a strike, rows tap_step_raw, tap_step_vote and tap_step_late
       at fast_cold and slow_hot; the tap rows of R5-6
     - no raw flag at any tap (≤ 1.8e-5 of VDD); taps 01 / 10 / 11 leave 5.8 / 6.8 / 8.0 mV
       to the trip point at fast_cold, tap 00 leaves 4.9 mV there (``signoff sim`` of
       tap_quiet at fast_cold on the same design), so tap 00 is stated valid at the other
       four corners; tap 11 still flags the strike at slow_hot (raw flags 1.49 ns, vote
       3.32 ns); held
   * - R4-7
     - the window under mismatch was short at slow_hot
     - R_B 13 kΩ, L_B 13.5 nH, base network placed by the array; the threshold window note;
       rows flag_delay_mc_hot and strike_raw_mc_hot (strike bench, 10 samples at fast_hot),
       the threshold window's strike samples at slow_hot and output-hit samples at slow_cold
       and slow_hot on the drawn blocks; quiet_mc_cold, quiet_raw_mc_cold and
       quiet_late_mc_cold (quiet_cold bench: 500 ns of tone, one ramp for the three trip
       levels, then a live strike, 10 samples at fast_cold and at slow_cold), outside CI in
       the crossings configuration since d2073c0
     - in the clean-clone CI run of d2073c0, on det_core extracted (capacitance only): step-up
       3.48–3.89 on path 1 (budget 4, listed), S11 −17.5 to −12.3 dB; quiet margin 9.1 mV at
       slow_hot and strike margin 19.8 mV at fast_hot against the guards that every offset
       needs (threshold window note, budget at every corner; listed). flag_delay_mc_hot votes
       in every sample at fast_hot (1.84–2.17 ns) with every raw flag ≥ 0.999 of VDD; on the
       drawn blocks (``signoff/window.toml`` on b57f728) the vote rises in all 20 samples at
       slow_hot (2.37–2.88 ns), and no raw flag or vote rises under the tone or an output hit
       in the 40 samples at slow_cold and 10 at slow_hot; quiet_cold kept every flag low in
       its 20 samples in the CI run of 02bfb77 (≤ 2.31e-5 of VDD); held
   * - R4-8
     - start-up under the tone raised every raw flag
     - bench power_on (VCC from 0 in 50 ns under the tone, IBIAS from a PMOS mirror, wake-up
       counted from VCC valid, CLR at the stated 2.3 µs, then a live strike), rows
       power_on_wake, _vote, _event, _late, _event_set; cmp_bias's start-up boost charges
       the VBN hold, and an unbiased comparator rests low (cmp_unbiased)
     - wake-up 1747 / 2082 / 1404 / 1956 / 1518 ns (≤ 2300); no vote or EVENT after CLR
       (≤ 8.98e-6 of VDD); the live strike sets EVENT at every corner (≥ 0.9986 of VDD);
       held

5. Review of the per-comparator taps and the specification's comparator (R5-1 to R5-8)
--------------------------------------------------------------------------------------

The fifth table covers the review of the per-comparator taps and the specification's
comparator.

.. list-table::
   :header-rows: 1
   :widths: 7 20 40 33

   * - id
     - finding
     - covered by
     - figure, status
   * - R5-1
     - a hit on one path's bases is an input event
     - bench base_hit (0.3 pC, then five halvings of [0, 0.3 pC], pushed into B2 under the
       tone and as a base-collector hit from OUT2 to B2), rows base_hit_qcrit,
       base_hit_qcrit_bc and base_hit_live; the base nets left the map; three attempts in the
       design failures note (hits on one path's bases); the datasheet states the critical
       charge and the disturbance at RF_IN
     - critical charge 0.103 / 0.075 / 0.131 / 0.159 / 0.056 pC (≥ 0.05), base-collector
       0.113 / 0.075 / 0.141 / 0.169 / 0.056 pC; 0.3 pC moves RF_IN by
       32.5 / 28.8 / 34.6 / 37.9 / 25.6 mV; held as an input event
   * - R5-2
     - a push into one tap reached both neighbours through C_T and VREF
     - each C_T returns to its comparator's own replica node VR_k, which follows V_L
       through a copy of an output's R_C and C_C, behind ~25 kΩ of isolation
       (tests/test_netlists.py); bench tap_hit (0.3 pC into VTAP3), rows tap_hit_move,
       tap_hit_tap_move, tap_hit_raw, tap_hit_vote and tap_hit_late; the tap push in the
       sample deck strike_map_mc1 at fast_cold
     - the other paths' inputs move 0.45 / 0.47 / 0.49 / 0.38 / 0.55 mV and the other taps
       against V_L 0.62 / 0.58 / 0.67 / 0.57 / 0.68 mV (≤ 1); raw flags 1 and 2 ≤ 1.23e-4 and
       vote ≤ 8.8e-5 of VDD; no vote in the sample deck; held
   * - R5-3
     - C_VR made VREF 74 times slower than the outputs
     - C_VR removed, so only the reference's own R_C and C_C hold VREF: four load halves,
       each a 7 × 18.9 µm MIM to V_L beside its rppd, in the common-centroid row, which is
       R_C/2 with 2·C_C and so τ_C again; the bases fed from IBIAS through the R_S·C_ST star (~130 ns); bench core_tau,
       row tau_ratio; bench bias_strike (0.3 pC pushed into and drawn from IBIAS), rows
       bases_move, bias_strike_raw, bias_strike_settled and bias_strike_late; the IBIAS hits
       in the sample decks strike_map_mc1 and strike_map_mc4 at fast_cold
     - τ_REF/τ_C 0.910 / 0.934 / 0.883 / 0.894 / 0.918 (0.8–1.2; τ_REF 0.52–0.78 ns against
       τ_C 0.56–0.87 ns, so VREF answers a change of the reference current as fast as the
       outputs); bases move 0.29 / 0.19 / 0.42 / 0.29 / 0.28 mV (≤ 0.5); raw peak ≤ 2.11e-5 of
       VDD; ≤ 0.39 mV left on the inputs at the live strike; no vote in the sample decks (all
       from ``signoff run`` of ``signoff/lerset.toml`` in the clean-clone CI run of d2073c0,
       2026-12-27, det_core extracted, comparators and string as schematics); held
   * - R5-4
     - the wake-up held only for a slow ramp and an ideal bias source
     - bench power_on (VCC from 0 in 50 ns, IBIAS from a PMOS mirror, row power_on_ibias),
       wake-up counted from VCC valid, rows power_on_wake, power_on_vote, power_on_event and
       power_on_event_set; an unbiased comparator rests low (cmp_tied, row cmp_unbiased;
       cmp_step, row cmp_vbn_zero); the wake-up stated at 2.3 µs, since two shorter star
       designs left the taps' settling as it was (design failures note, wake-up from valid
       supply)
     - wake-up 1747 / 2082 / 1404 / 1956 / 1518 ns (≤ 2300); IBIAS 136–141 µA; unbiased OUT
       ≤ 8.9e-5 of VDD; no vote or EVENT after CLR; held
   * - R5-5
     - the strike map's windows were shorter than the recoveries they follow
     - tools/strike_map.py starts each hit once the vote, the raw flags and the comparator
       inputs that judge it have settled within 0.5 mV, with windows from measured
       recoveries and per-path hits last; rows strike_mapN_unsettled and
       strike_map_mcN_unsettled; base_hit and ref_hit take one path's bases and the reference
       bases
     - votes 0 at every corner and sample. The unsettled counts of the signoff run of
       a7e98db (1–2 a deck in decks 1–3 and in the sample decks 3 and 4) were repaired by
       windows measured again (design failures note, strike map windows): the regenerated
       decks, at the five corners and over their 10 samples at fast_cold, give 0 unsettled,
       0 votes, other paths' raw flags ≤ 3.80e-4 of VDD and live strikes ≥ 0.999 of VDD;
       held
   * - R5-6
     - only the default tap was judged
     - tap_quiet (each tap held from the start), rows tap_quiet_margin, tap_quiet_raw,
       tap_quiet_ramp_vote and tap_quiet_late at fast_cold and their _00 twins at slow_cold;
       tap_strike at slow_hot, rows tap_strike_raw and tap_strike_vote; thr_dc, rows
       thr_tap00..11; tap_step ends each hold with a strike; tap 00 stated valid at tt,
       slow_cold, fast_hot and slow_hot (the datasheet, threshold)
     - quiet margin 5.8 / 6.8 / 8.0 mV at fast_cold for taps 01 / 10 / 11 and 6.7 mV for
       tap 00 at slow_cold (≥ 5); tap 00 leaves 4.9 mV at fast_cold (``signoff sim`` of
       tap_quiet at fast_cold on the same design); the strike at slow_hot votes in
       2.93 / 3.04 / 3.16 / 3.32 ns for taps 00 / 01 / 10 / 11; every thr_dc tap within 12 %
       at every corner; held
   * - R5-7
     - CI spent most of its time on long decks for short figures
     - the trapezoidal rule in every bench (design failures note, integration method), the
       longest benches started first, the comparator's offset samples on the DC bench
       cmp_dc, tap_step at its two deciding corners, tap 00's rows at slow_cold; then trtol
       20 and KLU (1.3–1.7 times faster a run, figures within 0.1 mV) and strike_phase's
       rows at their deciding corners (16 runs instead of 40), in the design failures note
       (CI time); the mismatch samples only at the corners that decide each row and
       quiet_cold outside CI (d2073c0); one configuration at a time (b57f728); the project
       rows of the long benches at their deciding corners and the strike map's samples
       outside CI (c9008a6)
     - CI of commit df3068d took 34.5 min on 8 cores; since then the comparator, the drawn
       det_core in every bench and the drawn blocks' window raised a run's cost to ~0.37 s of
       CPU per simulated ns with det_core extracted and ~0.69 s with every block extracted.
       The clean-clone CI run of c9008a6 took 3053 s (51 min; lerset.toml's spec group
       1504 s, window.toml 1151 s); open, listed (budget_ci_time, ci_corners)
   * - R5-8
     - the documents described the previous design
     - this table, the datasheet and the threshold window note, each naming the run above
     - held

6. Issues after the fifth review
--------------------------------

The sixth table covers the issues filed on the fifth review's landing. Its figures come from
``signoff/lerset.toml`` in the clean-clone CI run of d2073c0 and ``signoff/window.toml`` on b57f728
(2026-12-27).

.. list-table::
   :header-rows: 1
   :widths: 7 20 40 33

   * - id
     - finding
     - covered by
     - figure, status
   * - window
     - drawn blocks miss the strike slow and hot; tone nears trip cold
     - ``signoff/window.toml``; faster comparator; 31 reference units whose bias tracks β
     - every raw flag and the vote in 20 of 20 samples at slow_hot; no output hit votes in 50;
       strike margin now least at fast_hot (raw flags 1.77 ns), listed
   * - documents
     - strike waveform, vote scope, supply current
     - datasheet and README from these runs
     - 2.21 mA at tt; held
   * - slow_cold
     - tone held a raw flag at slow_cold; one output hit voted
     - rsil in each output load half; ``out_hit`` at slow_cold and slow_hot
     - no raw flag or vote in 40 + 10 samples; quiet margin 10.8 / 9.1 mV; held
