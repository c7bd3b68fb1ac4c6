Design review table
===================

Each finding of the plan's design reviews is listed below with the bench, row, test or run that
covers it and the figure it gave. Unless a line names another run, figures come from the CI
run of commit 32c4440 (``.ci/run`` on a clean clone, 2026-12-24), on det_core extracted from its
layout (capacitance only), the logic as the flow's routed netlist and the other blocks as
schematics, over the corners tt, slow_cold, fast_hot, slow_hot and fast_cold. Design failures
met on the way are in the design failures note.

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
     - mean ± 3σ within −7.74 … +7.34 mV (limit ±10); σ 1.76–2.45 mV, so the stretch row
       (≤ 2 mV) is missed on paths 1 and 2 and listed
   * - DR-2
     - threshold on one unit
     - row thr_mv (offset bench, 40 samples, default tap now 34 mV, ±13 % as before)
     - 31.56 … 36.58 mV (29.5 … 38.5); held
   * - DR-3
     - V_L dips under a strike
     - row vtap_min, now the worst over the eight phases of strike_phase (R3-8)
     - 0.806 V at slow_cold, φ = 0 (floor + 50 mV = 0.73 V); held
   * - DR-4
     - VTAP lags VREF
     - row nbr_dip (det_out, each output struck in turn)
     - ≤ 2.38 mV (≤ 5); held
   * - DR-5
     - reference base and mirror recover slower
     - rows bias_strike_raw, det_ref_raw
     - raw peak ≤ 3.7e-4 of VDD on the mirror strike, ≤ 2.5e-4 on the reference strike; held
   * - DR-6
     - no room in the threshold window cold
     - rows quiet, quiet_mc, quiet_margin; the threshold window note; crossing quiet_mc at
       fast_cold (the crossings table)
     - vote ≤ 4.6e-6 of VDD at every corner and in 10 samples; margin at the pins ≥ 14.2 mV;
       quiet_mc at fast_cold in the crossings ≤ 1.7e-6; the margin to the comparator's own trip
       point (8.0–11.6 mV) misses the plan's 3σ + 5 mV guard (14.0 mV), listed
   * - DR-7
     - hot strike too short for the comparator
     - row flag_delay; rows strike_raw_width and strike_raw_width_mc; cmp_step (block bench)
     - flag 3.70 ns at slow_hot, φ = π; raw flags ≥ 2.31 ns at the corners, one sample at tt
       1.38 ns, out of reach after three recorded attempts (listed). The overdrive budget of
       60 mV·ns is not met (listed), because the strike at φ = π is short
   * - DR-8
     - CW row at fast_hot, coil match
     - rows cw_diff, s11
     - CW ≥ 5.24 mV (≥ 2); S11 −26.8 … −14.2 dB (≤ −8); held. The step-up on the extracted
       core is 3.0–3.2 against 3.4–3.9 (listed)
   * - DR-9
     - latch loses strikes during CLR
     - command bench logic (rtl/lerset_logic.sv in Icarus): FLAG inside a held CLR, at its
       rising edge and 0.3 ns either side; rows logic_bench and logic_reset; fault
       event_clr_level (EVENT cleared by CLR's level); row event_set with the flow's netlist
     - 0 of 114 checks failed, 0 unknown outputs after the first CLR edge; the fault fails
       logic_bench; EVENT ≥ 0.9991 of VDD after the strike at every corner; closed
   * - DR-10
     - stays-low rows pass on a dead circuit
     - rows det_out_late, det_ref_late, quiet_late, bias_strike_late, icmp_strike_late,
       tap_step_late, vstep_late; strike_charge
     - late flag ≥ 0.999 of VDD on every stays-low bench at every corner; charge
       0.2995–0.2999 pC; held
   * - DR-11
     - comparator polarity
     - tests/test_netlists.py; rows det_out_raw, det_ref_raw; fault cmp1_inputs_swapped
     - the swapped-input fault fails det_ref_raw; held
   * - DR-12
     - CI time
     - the CI run of commit 32c4440
     - 18 min 7 s on 8 cores (limit 30 min); held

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
     - bench icmp_strike, rows icmp_strike_raw and icmp_strike_late; cmp_bias holds ICMP with
       10 pF to VCC and VBN with 3 pF
     - raw peak ≤ 1.7e-4 of VDD at every corner; held
   * - 2
     - the strike and offset rows on the extracted core
     - signoff/lerset.toml gives det_core its layout key, so every whole-circuit bench
       simulates the core extracted from the GDS that ``make layout`` builds in the same CI
       run; a missing GDS fails
     - flag_delay, flag_delay_mc and offset_p1..3 above are extracted figures; closed

3. Review of the first landing (R3-1 to R3-10)
-----------------------------------------------

The last table covers the review of the first landing.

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
       (eight phases, every corner)
     - flag within 1.72–3.70 ns at all 40 phase-corner runs; fixed by the design changes in
       the design failures note (more units, shorter τ_C, a comparator whose trip falls with
       temperature)
   * - R3-2
     - no strike margin at slow_hot
     - slow_hot and fast_cold are CI corners; the threshold window note
     - flag 3.70 ns at slow_hot, φ = π; but flag_delay_mc at slow_hot in the crossings
       (``make crossings`` at c85c0b1) gave no flag in 3 of 10 samples: open, listed, with the
       window analysis in the threshold window note
   * - R3-3
     - a dead comparator passes every row
     - rows strike_raw, strike_raw_width, strike_raw_skew and their 10-sample twins; det_out
       strikes each output in turn
     - least raw peak ≥ 0.997 of VDD, width ≥ 2.31 ns, skew ≤ 0.043 ns (samples: ≥ 0.990,
       1.38 ns in one of ten, listed, ≤ 0.45 ns). A comparator with INP tied to VSS failed
       strike_raw in a scratch copy of the earlier circuit, run once when the rows were written
   * - R3-4
     - a fast supply droop sets EVENT
     - bench vstep, rows vstep_raw, vstep_vote, vstep_late; C_VL returned to VCC; cmp_step's
       supply step
     - raw peak ≤ 6.7e-3 of VDD for ±0.1 V in 1 ns at every corner; held
   * - R3-5
     - capacitors over the kit's MIM area
     - C_VL and C_BB as 70 µm units; drc in signoff/det_core.toml
     - DRC clean; held
   * - R3-6
     - shortening τ_C alone cannot open the window
     - attempt 2 in the design failures note
     - τ_C halved gained 3–4 mV of strike peak, not enough alone; taken with the other levers
   * - R3-7
     - the ripple is at f0
     - quiet bench: ripple_mv (peak to peak of OUT − VTAP at the pins) and row ripple_share
     - 0.29–0.86 of the pin margin against the budget of 0.25: out of reach after three
       recorded attempts, listed
   * - R3-8
     - vtap_min read at the phase where V_L dips least
     - row vtap_min on strike_phase (worst of eight phases); C_VL 59 pF for 350 µA
     - 0.806 V (≥ 0.73); held
   * - R3-9
     - a tie ring around the HBT array cannot meet LU.b
     - each cell's p+ ring contacted to VSS from the parent (layout/det_core.tcl);
       ``make rules`` (tools/ihp_rules.py lub) in CI
     - every N+ area within 2.10 µm of a tie (limit 20 µm); held
   * - R3-10
     - a separate bypass cell cannot reach V_L
     - C_VL and C_BB inside the drawn core; the ICMP hold stays in cmp_bias; lvs in
       signoff/det_core.toml
     - LVS match; held

4. Review of the drawn, modelled and flowed design (R4-1 to R4-8)
-----------------------------------------------------------------

Figures in this table come from ``signoff sim`` runs of the named benches at the five corners
on the design of commit 64c0ffd (det_core extracted, the other blocks schematic), and the CI run
of that commit judges the same rows.

.. list-table::
   :header-rows: 1
   :widths: 7 20 40 33

   * - id
     - finding
     - covered by
     - figure, status
   * - R4-1
     - the threshold network was one node for all three comparators
     - thr_string gives each comparator its own isolation resistors, mux, select buffers and
       C_T (VTAP1..3), with no MOS diffusion on the string; det_core holds VREF with C_VR
       (59 pF to V_L); strike map benches strike_map1..5 (every junction net of det_core,
       thr_string, cmp_bias and the comparators, 0.3 pC of each polarity, rows
       strike_mapN_votes and strike_mapN_late); tests/test_strike_map.py checks that the map
       covers every junction net of the netlists
     - no shared net votes at any corner; every tap, mux and select net votes nowhere on its
       own (NA_1 alone: no vote at 0.3 pC, ``make qcrit`` at tt). Open: B2 pushed up votes
       through X (critical charge 0.11 pC at tt), listed
   * - R4-2
     - the bias bases were soft
     - QB and the ICMP sink take their bases from IBIAS itself (tests/test_netlists.py); the map
       hits IBIAS both ways, BR, ICMP and VBN; bias_strike and icmp_strike
     - IBIAS, ICMP and VBN hits raise no raw flag beyond their own path and no vote; bias_strike
       raw peak ≤ 1.6e-5 of VDD. Open: BR pushed up moves the taps 0.46 V the safe way and
       leaves the monitor blind for ~50 ns (strike_map3_late), listed
   * - R4-3
     - a comparator tripped with its inputs equal
     - the comparator of the specification (NMOS pair, PMOS loads through followers, CMOS
       output stage, no resistor: tests/test_netlists.py); bench cmp_tied, rows cmp_tied and
       cmp_tied_live; cmp_step
     - trip point +4.95 to +6.08 mV over the corners, tied OUT ≤ 2e-5 of VDD from either state;
       σ 1.41 mV over 40 samples (budget 1.33 mV, listed)
   * - R4-4
     - the quiet rows could not see a comparator at its trip point
     - quiet bench: rows quiet_raw and quiet_raw_mc judge every raw flag; each output is pulled
       down on a slow ramp after the quiet window, and quiet_margin is the margin to each
       comparator's own trip level read there; quiet_ramp_vote
     - raw peak ≤ 1.5e-5 of VDD; margin to the trip point 13.8 / 9.6 / 16.0 / 18.2 / 7.1 mV
       (tt / slow_cold / fast_hot / slow_hot / fast_cold); held
   * - R4-5
     - the collector loads are not in common centroid
     - not built in this issue
     - listed as layout_loads_centroid
   * - R4-6
     - taps 00 and 01 were not valid at the fast corners
     - string in 26 half units, taps at 10 to 13 half units; tap_step holds each tap 100 ns,
       row tap_step_raw
     - no raw flag at any tap and corner (≤ 2.4e-5 of VDD); tap 00 leaves 5.1 mV to the trip
       point at fast_cold (quiet), tap 11 still flags the strike at slow_hot (raw flags
       1.36 ns); held
   * - R4-7
     - the window under mismatch was short at slow_hot
     - R_B 13 kΩ, L_B 13.5 nH, base network placed by the array; the threshold window note
     - step-up 3.56-3.98 (budget 4, listed), S11 −12.4 to −18.3 dB; the window from the
       coldest quiet level to the weakest strike is still ~24 mV, and the mismatch crossings
       are the next issue's rows (listed)
   * - R4-8
     - start-up under the tone raised every raw flag
     - bench power_on (VCC and IBIAS ramped over 1 µs under the tone, CLR after a stated
       500 ns, then a live strike), rows power_on_wake, _vote, _event, _late, _event_set;
       cmp_bias holds cut so that the comparator bias starts during the ramp
     - wake-up 189 ns at slow_cold and 0 at the other corners; no vote or EVENT after CLR; the
       live strike sets EVENT at every corner; held
