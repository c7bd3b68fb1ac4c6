# ============================================================================
# test_strike_map.py  strike-map nets, decks, figures and critical charge
# ============================================================================

import glob
import re
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import strike_map as sm  # noqa: E402

CASE = ROOT / "tests" / "cases" / "strike_map"
VDD = 1.2
NS = 1e-9


# ---------------------------------------------------------------- netlist parsing

def case_nets():
    cells = sm.kit_cells(str(CASE / "kit.spice"))
    return {n.node: n for n in sm.circuit_nets(str(CASE / "ip"), str(CASE / "front.inc"), cells)}


def test_junction_polarities():
    nets = case_nets()
    expect = {
        "ibias": ("dn",),                   # HBT collector
        "xtop.xdet.bq": ("up",),            # HBT base
        "xtop.xdet.em": ("dn",),            # HBT emitter above ground
        "xtop.vref": ("dn",),               # collector reached through a port
        "xtop.xthr.t1": ("dn",),            # NMOS diffusions
        "xtop.xthr.t2": ("up",),            # PMOS diffusions
        "xtop.xbias.well": ("dn",),         # PMOS well
        "xtop.vbn": ("dn", "up"),           # NMOS diode and PMOS drain
        "xtop.xthr.s_1": ("dn", "up"),      # kit inverter output
        "raw1": ("dn", "up"),               # comparator output, a port of lerset_top
    }
    for node, pols in expect.items():
        assert nets[node].pols == pols, node


def test_nets_without_junctions_left_out():
    nets = case_nets()
    # gates, rppd, MIM and cparasitic only; supplies
    for node in ("th", "xtop.xthr.t4", "xtop.xbias.g", "xtop.vcc", "vcc", "0", "xtop.vss"):
        assert node not in nets


def test_shared_and_per_path():
    nets = case_nets()
    shared = {n for n, v in nets.items() if v.shared}
    assert shared == {"ibias", "xtop.xdet.bq", "xtop.xdet.be", "xtop.xdet.em", "xtop.vref",
                      "xtop.xthr.t1", "xtop.xthr.t2", "xtop.xthr.t3", "xtop.vbn",
                      "xtop.xbias.well"}
    assert (nets["xtop.out2"].path, nets["xtop.out2"].kind) == (2, "out")
    assert (nets["xtop.xdet.b3"].path, nets["xtop.xdet.b3"].kind) == (3, "det_core.b")
    assert (nets["xtop.xthr.s_1"].path, nets["xtop.xthr.s_1"].kind) == (1, "thr_string.s_")
    assert (nets["xtop.xcmp2.d1"].path, nets["xtop.xcmp2.d1"].kind) == (2, "comparator.d1")
    assert (nets["raw3"].path, nets["raw3"].kind) == (3, "raw")


def test_collector_base_pairs():
    _, pairs = sm.read_circuit(str(CASE / "ip"), str(CASE / "front.inc"),
                               sm.kit_cells(str(CASE / "kit.spice")))
    got = {(p.collector, p.base): (p.path, p.kind) for p in pairs}
    assert got == {("ibias", "xtop.xdet.bq"): (0, ""),
                   ("xtop.vref", "xtop.xdet.be"): (0, ""),
                   ("xtop.out1", "xtop.xdet.b1"): (1, "out:det_core.b"),
                   ("xtop.out2", "xtop.xdet.b2"): (2, "out:det_core.b"),
                   ("xtop.out3", "xtop.xdet.b3"): (3, "out:det_core.b")}


def case_circuit():
    return sm.read_circuit(str(CASE / "ip"), str(CASE / "front.inc"),
                           sm.kit_cells(str(CASE / "kit.spice")))


def test_all_hits_cover_every_shared_polarity_and_each_kind_once():
    nets, pairs = case_circuit()
    hits = sm.all_hits(nets, pairs)
    shared, kinds = sm.required(nets, pairs)
    assert {(h.node, h.pol) for h in hits if not h.path} == shared
    got = [(h.kind, h.pol) for h in hits if h.path]
    assert sorted(got) == sorted(kinds)
    assert {h.path for h in hits if h.path} == {1, 2, 3}
    bc = [h for h in hits if h.pol == "bc" and not h.path]
    assert {(h.node, h.base) for h in bc} == {("ibias", "xtop.xdet.bq"), ("xtop.vref", "xtop.xdet.be")}


def test_map_leaves_base_and_reference_hits_to_their_benches(monkeypatch):
    nets, pairs = case_circuit()
    monkeypatch.setattr(sm, "REF_NET", "xtop.xdet.be")
    hits = sm.map_hits(nets, pairs)
    assert not [h for h in hits if h.kind in ("det_core.b", "out:det_core.b")]
    assert ("xtop.xdet.be", "up") not in {(h.node, h.pol) for h in hits}
    # the reference unit's bc hit stays in the map
    assert ("xtop.vref", "bc") in {(h.node, h.pol) for h in hits}


def test_special_nets_must_exist(monkeypatch):
    nets, pairs = case_circuit()
    monkeypatch.setattr(sm, "REF_NET", "xtop.xdet.nowhere")
    with pytest.raises(sm.MapError, match="REF_NET"):
        sm.map_hits(nets, pairs)
    monkeypatch.setattr(sm, "REF_NET", "xtop.xdet.be")
    monkeypatch.setattr(sm, "INPUT_KIND", "det_core.q")
    with pytest.raises(sm.MapError, match="INPUT_KIND"):
        sm.map_hits(nets, pairs)


# ---------------------------------------------------------------- planning

def tap_hit(kind, pol, path=1):
    alts = {k: (f"xtop.{kind}{k}", "") for k in (1, 2, 3)}
    return sm.Hit(alts[path][0], pol, path, kind, alts=alts)


TABLE = {"a_up": (5, 5, -50), "a_dn": (5, 5, 48), "b_up": (5, 5, -30), "b_dn": (6, 5, 31),
         "c_up": (5, 5, -40), "q_dn": (5, 5, 0), "r_up": (8, 5, 1),
         "ibias_up": (150, 150, 0), "sbot_dn": (120, 5, 0), "vbn_up": (6, 6, 0)}


def rec(h):
    return sm.recovery(h, TABLE)


def planned():
    hits = [tap_hit(k, p, path) for k, p, path in [("a", "up", 1), ("a", "dn", 2), ("b", "up", 3),
                                                    ("b", "dn", 1), ("c", "up", 2), ("q", "dn", 3),
                                                    ("r", "up", 1)]]
    hits += [sm.Hit("ibias", "up"), sm.Hit("xtop.sbot", "dn"), sm.Hit("xtop.vbn", "up")]
    return hits, sm.plan(hits, rec)


def test_plan_deck_shapes():
    hits, decks = planned()
    assert sorted(h.key for d in decks for h in d) == sorted(h.key for h in hits)
    for d in decks:
        paths = [h.path for h in d]
        # shared hits first, then hits on one path only
        first_path = next((i for i, k in enumerate(paths) if k), len(paths))
        assert all(k == 0 for k in paths[:first_path])
        assert len(set(paths[first_path:])) <= 1 and 0 not in paths[first_path:]
    # sbot saves more than a deck's overhead by clearing only, so it closes a deck of shared hits
    sbot = [d for d in decks if any(h.node == "xtop.sbot" for h in d)]
    assert len(sbot) == 1 and sbot[0][-1].node == "xtop.sbot" and all(not h.path for h in sbot[0])


def test_plan_keeps_the_own_offsets_small():
    _, decks = planned()
    # the offsets add up to -41 mV: c_up's -40 mV closes a deck, the rest cancel
    lasts = [d[-1] for d in decks if d[-1].path]
    assert "c_up" in {h.key for h in lasts}
    for d in decks:
        sums = np.cumsum([rec(h)[2] for h in d if h.key != "c_up"])
        assert abs(sums[-1]) <= 3, [x.key for x in d]
        assert np.all(np.abs(sums) <= 50), [x.key for x in d]


def test_plan_offsets_either_sign():
    # the same hits with every offset's sign turned: the mirror image of the plan
    flipped = {k: (s, c, -o) for k, (s, c, o) in TABLE.items()}
    hits, _ = planned()
    decks = sm.plan(hits, lambda h: sm.recovery(h, flipped))
    lasts = {d[-1].key for d in decks if d[-1].path}
    assert "c_up" in lasts


def test_plan_puts_each_deck_on_its_path_nodes():
    _, decks = planned()
    for d in decks:
        for h in d:
            if h.path:
                assert h.node == f"xtop.{h.kind}{h.path}"


def test_place_gives_windows_and_the_last_only_clears():
    hits, decks = planned()
    deck = next(d for d in decks if d[-1].node == "xtop.sbot")
    t_strike = sm.place(deck, rec)
    assert deck[0].t == pytest.approx(sm.T_FIRST)
    for a, b in zip(deck, deck[1:]):
        assert b.t - a.t == pytest.approx(rec(a)[0], abs=1e-10)
    gap = t_strike - deck[-1].t
    assert 5e-9 - 1e-10 <= gap < 5e-9 + sm.TONE_GRID
    assert t_strike / sm.TONE_GRID == pytest.approx(round(t_strike / sm.TONE_GRID), abs=1e-6)
    assert deck[-1].window == pytest.approx(gap, abs=1e-10)
    assert sm.deck_length(deck, rec) == pytest.approx(t_strike + sm.T_LIVE, abs=1e-10)


def test_unknown_key_gets_the_default_window():
    h = sm.Hit("xtop.nowhere", "up")
    assert sm.recovery(h, {}) == (sm.DEFAULT_WINDOW[0] * NS, sm.DEFAULT_WINDOW[1] * NS, 0.0)
    assert sm.recovery(h, {}, uniform=80e-9) == (80e-9, 80e-9, 0.0)


def test_unknown_device_fails(tmp_path):
    sub = sm.Subckt("thr_string", ["vcc", "vss", "a"], [("xd1", ["a", "vss"], "dantenna")])
    with pytest.raises(sm.MapError, match="dantenna"):
        sm.block_junctions(sub, {})


def test_wrong_node_count_fails():
    sub = sm.Subckt("det_core", ["vcc", "vss"], [("xm1", ["a", "b", "c"], "sg13_lv_nmos")])
    with pytest.raises(sm.MapError, match="needs d g s b"):
        sm.block_junctions(sub, {})


def test_missing_block_fails(tmp_path):
    ip = tmp_path / "ip"
    ip.mkdir()
    for f in (CASE / "ip").iterdir():
        if f.name != "cmp_bias.spice":
            (ip / f.name).write_text(f.read_text())
    with pytest.raises(sm.MapError, match="cmp_bias"):
        sm.circuit_nets(str(ip), str(CASE / "front.inc"), sm.kit_cells(str(CASE / "kit.spice")))


# ---------------------------------------------------------------- the map against the netlists

def map_decks(pattern="strike_map[0-9]*.sp"):
    decks = sorted(glob.glob(str(ROOT / "benches" / pattern)))
    assert decks, f"no benches/{pattern}: run python3 tools/strike_map.py gen"
    return decks


def map_hits():
    return [h for d in map_decks() for h in sm.deck_hits(Path(d).read_text())]


_CURRENT = re.compile(r"i\w*\s+(\S+)\s+(\S+)\s+exp\(")


def bench_hits(name):
    """(node, pol) of the hit currents of a hand-written bench: up, dn, or bc by collector."""
    found = set()
    for line in sm.spice_lines((ROOT / "benches" / f"{name}.sp").read_text()):
        m = _CURRENT.match(line)
        if m:
            plus, minus = m.groups()
            found.add((minus, "up") if plus == "0" else (plus, "dn") if minus == "0" else (plus, "bc"))
    assert found, f"benches/{name}.sp has no hit current"
    return found


def test_map_covers_every_junction_net():
    """The netlists as they are now: every shared net with each polarity and each bc pair,
    each per-path kind with each polarity, in the map decks, base_hit (one path's bases) and
    ref_hit (the reference bases). After a netlist change, python3 tools/strike_map.py gen."""
    nets, pairs = sm.read_circuit()
    shared, kinds = sm.required(nets, pairs)
    by_node = {n.node: n for n in nets}
    pair_kind = {p.collector: p.kind for p in pairs if not p.shared}
    hits = {(h.node, h.pol) for h in map_hits()}
    hits |= bench_hits("base_hit") | bench_hits("ref_hit")
    missing = shared - hits
    assert not missing, f"shared nets not hit: {sorted(missing)}"

    def kind(node, pol):
        return pair_kind.get(node) if pol == "bc" else by_node[node].kind

    have = {(kind(n, p), p) for n, p in hits if n in by_node and by_node[n].path or
            (p == "bc" and n in pair_kind)}
    missing = kinds - have
    assert not missing, f"per-path kinds not hit: {sorted(missing)}"


def test_base_and_reference_benches_hit_what_the_map_leaves_out():
    nets, pairs = sm.read_circuit()
    base = bench_hits("base_hit")
    kinds = {n.node: n.kind for n in nets}
    assert {kinds[n] for n, p in base if p == "up"} == {sm.INPUT_KIND}
    bc = [(n, p) for n, p in base if p == "bc"]
    assert len(bc) == 1 and any(q.collector == bc[0][0] and sm.input_event(q.kind) for q in pairs)
    assert bench_hits("ref_hit") == {(sm.REF_NET, "up")}
    assert not [h for h in map_hits() if sm.input_event(h) or h.node == sm.REF_NET]


def test_map_hits_are_current():
    nets = {n.node: n for n in sm.circuit_nets()}
    for h in map_hits():
        if h.pol == "bc":
            continue
        assert h.node in nets, f"{h.node} is no junction net now"
        assert h.pol in nets[h.node].pols, f"{h.node} has no {h.pol} junction now"
        assert h.path == nets[h.node].path, f"{h.node}: deck says path {h.path}"


def test_map_decks_as_generated():
    """The committed decks are what gen writes from the netlists and the table now."""
    nets, pairs = sm.read_circuit()
    import tempfile
    with tempfile.TemporaryDirectory() as out:
        written, _ = sm.generate(out, nets, pairs)
        for path in written:
            name = Path(path).name
            assert (ROOT / "benches" / name).read_text() == Path(path).read_text(), \
                f"benches/{name} is stale: run python3 tools/strike_map.py gen"


def test_map_decks_are_signed_off():
    """The map decks in the whole circuit's configuration, their sample decks outside CI."""
    def read(path):
        config = tomllib.loads((ROOT / path).read_text())
        rows = {}
        for r in config["spec"]:
            rows.setdefault(r["figure"], []).append(r)
        return {b["name"]: b for b in config["bench"]}, rows
    lerset, samples = read("signoff/lerset.toml"), read("crossings/mismatch_map.toml")
    assert not any(name.startswith("strike_map_mc") for name in lerset[0])
    for deck in map_decks() + map_decks("strike_map_mc[0-9]*.sp"):
        name = Path(deck).stem
        benches, rows = samples if "_mc" in name else lerset
        assert benches[name]["deck"] == f"benches/{name}.sp"
        assert f"--deck benches/{name}.sp" in benches[name]["post"]
        want = {"votes": ("max", 0), "unsettled": ("max", 0), "raw_frac": ("max", 0.2),
                "late_flag_frac": ("min", 0.8)}
        for figure, (side, limit) in want.items():
            found = rows.get(f"{name}.{figure}")
            assert found, f"no row on {name}.{figure}"
            assert found[0].get(side) == limit
            if "_mc" in name:
                assert found[0].get("samples") == 10 and found[0].get("corners") == ["fast_cold"]
            else:
                assert "samples" not in found[0] and found[0].get("corners") == ["slow_hot"]


def test_sample_decks_simulate_the_whole_circuit_as_signed_off():
    """crossings/mismatch_map.toml copies lerset.toml's library, cells and solver options."""
    lerset = tomllib.loads((ROOT / "signoff" / "lerset.toml").read_text())
    samples = tomllib.loads((ROOT / "crossings" / "mismatch_map.toml").read_text())
    for key in ("library", "cell", "spice"):
        assert samples[key] == lerset[key], f"crossings/mismatch_map.toml: {key} differs"
    corners = {c["name"]: c for c in tomllib.loads(
        (ROOT / "signoff" / "lerset.limits.toml").read_text())["corner"]}
    for corner in samples["corner"]:
        assert corner == corners[corner["name"]]


def test_q_deck_holds_every_map_hit():
    q = sm.deck_hits((ROOT / "benches" / "strike_map_q.sp").read_text())
    assert sorted(h.gate for h in q) == list(range(1, len(q) + 1))
    assert {(h.node, h.pol) for h in map_hits()} <= {(h.node, h.pol) for h in q}


# ---------------------------------------------------------------- deck reading

DECK = """strike_map test deck
.include lerset_front.inc
.param a_strike=30m t_strike=115n q_hit=0.3p
IHIT_S_DET_BQ_UP 0 xtop.xdet.bq EXP(0 {q_hit/180p} 40n 20p 40n 200p)
IHIT_S_IBIAS_DN ibias 0 EXP(0 {q_hit/180p} 65n 20p 65n 200p)
IHIT_P2_VTAP2_UP 0 xtop.vtap2 EXP(0 {q_hit/180p} 90n 20p 90n 200p)
.tran 20p 145n 0 20p
"""


def test_deck_hits_read():
    hits = sm.deck_hits(DECK)
    assert [(h.node, h.pol, h.path) for h in hits] == [
        ("xtop.xdet.bq", "up", 0), ("ibias", "dn", 0), ("xtop.vtap2", "up", 2)]
    assert [h.t for h in hits] == pytest.approx([40e-9, 65e-9, 90e-9], rel=1e-9)
    assert sm.deck_param(DECK, "t_strike") == pytest.approx(115e-9)


def test_bc_hit_read_and_written():
    hit = sm.Hit("xtop.icmp", "bc", base="ibias", t=40e-9)
    line = sm.source_line(hit, "q_hit/180p")
    assert line.startswith("IHIT_S_ICMP_IBIAS_BC xtop.icmp ibias EXP(")
    got = sm.deck_hits(DECK.replace(DECK.splitlines()[3], line))[0]
    assert (got.node, got.base, got.pol, got.path) == ("xtop.icmp", "ibias", "bc", 0)


@pytest.mark.parametrize("bad, why", [
    ("IHIT_S_DET_BQ_UP xtop.xdet.bq 0 EXP(0 {q_hit/180p} 40n 20p 40n 200p)", "pushes the node dn"),
    ("IHIT_S_DET_BQ_UP 0 xtop.xdet.bq EXP(0 {q_hit/180p} 40n 200p 40n 20p)", "20p"),
    ("IHIT_S_DET_BQ_UP 0 xtop.xdet.bq EXP(0 {q_hit/18p} 40n 20p 40n 200p)", "amplitude"),
    ("IHIT_S_DET_BR_UP 0 xtop.xdet.bq EXP(0 {q_hit/180p} 40n 20p 40n 200p)", "does not match"),
    ("IHIT_S_DET_BQ_UP 0 xtop.xdet.bq PULSE(0 1m 40n 20p 200p 1n 2n)", "not understood"),
    ("IHIT_S_ICMP_IBIAS_BC ibias xtop.icmp EXP(0 {q_hit/180p} 40n 20p 40n 200p)", "does not match"),
    ("IHIT_S_ICMP_BC xtop.icmp 0 EXP(0 {q_hit/180p} 40n 20p 40n 200p)", "not to ground"),
])
def test_bad_hit_source_fails(bad, why):
    with pytest.raises(sm.MapError, match=why):
        sm.deck_hits(DECK.replace(DECK.splitlines()[3], bad))


def test_deck_without_hits_fails():
    with pytest.raises(sm.MapError, match="no hit"):
        sm.deck_hits("title\n.tran 20p 100n\n")


# ---------------------------------------------------------------- figures on known waves

def pulse(t, t_on, t_off, level=VDD):
    return np.where((t >= t_on) & (t < t_off), level, 0.0)


def write_waves(path, cols):
    names = ["time"] + list(cols)
    rows = np.column_stack([T] + [cols[n] for n in cols])
    lines = [" " + " ".join(names)] + [" " + " ".join(f"{x: .8e}" for x in r) for r in rows]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


T = np.arange(0, 145e-9, 0.05e-9)
PERIOD = 1 / sm.F0


def known_waves(swap_margins=False):
    """Inputs out_k - vtap_k rest at 30 mV, with a 2 mV ripple at f0 that the period mean
    takes out. Hit 1 (40 ns, shared): no flag, bq rises 50 mV, the inputs go to 10/12/6 mV
    from 45 to 50 ns. Hit 2 (65 ns, shared): raw1, raw2 and the vote rise from 69 to 76 ns,
    ibias falls 30 mV, the inputs go to -6/-5/30 mV from 68 to 74 ns. Hit 3 (90 ns, path 2):
    vtap2 steps up 20 mV for good, raw2 and raw3 rise to 0.5 and 0.3 of vdd. Live strike at
    115 ns: the vote rises."""
    flag = pulse(T, 70e-9, 75e-9) + pulse(T, 118e-9, 145e-9)
    raw1 = pulse(T, 69e-9, 76e-9) + pulse(T, 117e-9, 145e-9)
    raw2 = pulse(T, 69e-9, 76e-9) + pulse(T, 92e-9, 95e-9, 0.5 * VDD) + pulse(T, 117e-9, 145e-9)
    raw3 = pulse(T, 93e-9, 96e-9, 0.3 * VDD) + pulse(T, 117e-9, 145e-9)
    ripple = 0.001 * np.sin(2 * np.pi * sm.F0 * T)
    vtap = np.full_like(T, 0.9)
    vtap2 = vtap + pulse(T, 90.5e-9, 200e-9, 0.02)
    quiet, low = (0.010, 0.012, 0.006), (-0.006, -0.005, 0.030)
    first, second = (low, quiet) if swap_margins else (quiet, low)
    outs = [0.93 + ripple + pulse(T, 45e-9, 50e-9, first[k] - 0.03)
            + pulse(T, 68e-9, 74e-9, second[k] - 0.03) for k in range(3)]
    out1, out2, out3 = outs
    return {"flag": flag, "raw1": raw1, "raw2": raw2, "raw3": raw3,
            "vtap1": vtap, "vtap2": vtap2, "vtap3": vtap, "out1": out1, "out2": out2, "out3": out3,
            "v_det_bq": 0.7 + pulse(T, 41e-9, 43e-9, 0.05),
            "v_ibias": 0.7 - pulse(T, 66e-9, 67e-9, 0.03)}


def meas(tmp_path, capsys, cols, deck=DECK):
    (tmp_path / "deck.sp").write_text(deck)
    wave = write_waves(tmp_path / "wave.dat", cols) if cols is not None else str(tmp_path / "none.dat")
    rc = sm.main(["meas", "--deck", str(tmp_path / "deck.sp"), "--file", wave, "--vdd", "1.2"])
    out = capsys.readouterr().out
    return rc, dict(tuple(s.strip() for s in line.split("=")) for line in out.splitlines())


def test_figures_known_answer(tmp_path, capsys):
    rc, f = meas(tmp_path, capsys, known_waves())
    assert rc == 0
    assert f["hits"] == "3"
    assert f["votes"] == "1"
    assert f["unsettled"] == "0"
    assert float(f["rest_min_mv"]) == pytest.approx(30, abs=0.05)
    # the vote belongs to the second hit's window, not the first's or the third's
    assert float(f["det_bq_up_vote"]) == 0
    assert float(f["ibias_dn_vote"]) == pytest.approx(1.0)
    assert float(f["vtap2_up_vote"]) == 0
    assert float(f["ibias_dn_raw2"]) == pytest.approx(1.0)
    assert float(f["ibias_dn_raw3"]) == 0
    # a shared hit's raw flags count, a path-2 hit's own raw2 does not, its raw3 does
    assert float(f["raw_frac"]) == pytest.approx(1.0)
    assert float(f["vtap2_up_raw2"]) == pytest.approx(0.5)
    # each struck node in its own direction
    assert float(f["det_bq_up_dv_mv"]) == pytest.approx(50, abs=0.01)
    assert float(f["ibias_dn_dv_mv"]) == pytest.approx(30, abs=0.01)
    assert float(f["vtap2_up_dv_mv"]) == pytest.approx(20, abs=0.01)
    assert float(f["det_bq_up_margin_mv"]) == pytest.approx(9, abs=0.1)
    assert float(f["ibias_dn_margin_mv"]) == pytest.approx(-6, abs=0.1)
    assert float(f["vote_margin_mv"]) == pytest.approx(-6, abs=0.1)
    assert float(f["late_flag_frac"]) == pytest.approx(1.0)
    # recoveries: inputs back at 50 ns (and one period of the mean), flags down at 76 ns
    assert float(f["det_bq_up_settle_ns"]) == pytest.approx(10 + PERIOD / NS, abs=0.06)
    assert float(f["det_bq_up_clear_ns"]) == pytest.approx(10 + PERIOD / NS, abs=0.06)
    assert float(f["ibias_dn_settle_ns"]) == pytest.approx(11, abs=0.06)
    # path 2's own step is not watched; raw3 (0.3 of vdd) is, up to 96 ns
    assert float(f["vtap2_up_settle_ns"]) == pytest.approx(6, abs=0.06)
    assert float(f["vtap2_up_own_mv"]) == pytest.approx(-20, abs=0.05)


def test_clear_allows_the_safe_side(tmp_path, capsys):
    cols = known_waves()
    # after the first hit path 1 sits 3 mV on the safe side until 60 ns
    cols["out1"] = cols["out1"] + pulse(T, 50e-9, 60e-9, 0.003)
    _, f = meas(tmp_path, capsys, cols)
    # the period mean leaves the 0.5 mV band once 1/6 of its period holds the 3 mV
    tail = PERIOD / NS * (1 - 0.5 / 3)
    assert float(f["det_bq_up_settle_ns"]) == pytest.approx(20 + tail, abs=0.06)
    assert float(f["det_bq_up_clear_ns"]) == pytest.approx(10 + PERIOD / NS, abs=0.06)
    # the same move toward trip holds clear as long as settle
    cols["out1"] = cols["out1"] - pulse(T, 50e-9, 60e-9, 0.006)
    _, f = meas(tmp_path, capsys, cols)
    assert float(f["det_bq_up_clear_ns"]) == pytest.approx(20 + tail, abs=0.06)


def test_slow_recovery_shows_as_unsettled(tmp_path, capsys):
    cols = known_waves()
    for name in ("flag", "raw1", "raw2"):
        cols[name] = np.maximum(cols[name], pulse(T, 70e-9, 92e-9))
    _, f = meas(tmp_path, capsys, cols)
    assert f["votes"] == "2"
    assert f["unsettled"] == "1"
    assert f["ibias_dn_settle_ns"] == "failed"
    assert float(f["vtap2_up_vote"]) == pytest.approx(1.0)


def test_an_input_off_its_rest_is_unsettled(tmp_path, capsys):
    cols = known_waves()
    # path 3 still 0.8 mV toward trip when the second hit starts
    cols["out3"] = cols["out3"] - pulse(T, 50e-9, 66e-9, 0.0008)
    _, f = meas(tmp_path, capsys, cols)
    assert f["unsettled"] == "1"
    # 0.3 mV is inside the 0.5 mV band
    cols = known_waves()
    cols["out3"] = cols["out3"] - pulse(T, 50e-9, 66e-9, 0.0003)
    _, f = meas(tmp_path, capsys, cols)
    assert f["unsettled"] == "0"


def test_own_path_may_recover_under_a_hit_on_it(tmp_path, capsys):
    deck = DECK.replace("IHIT_S_IBIAS_DN ibias 0", "IHIT_P2_VTAP2_DN xtop.vtap2 0")
    cols = known_waves()
    cols["flag"] = pulse(T, 118e-9, 145e-9)
    cols["raw1"] = pulse(T, 117e-9, 145e-9)
    cols["raw2"] = pulse(T, 60e-9, 66e-9) + pulse(T, 117e-9, 145e-9)
    cols["out1"] = cols["out1"] - pulse(T, 68e-9, 74e-9, -0.03)
    # path 2 still off when the path-2 hit at 65 ns starts: allowed
    cols["out2"] = 0.93 + pulse(T, 50e-9, 66e-9, -0.01)
    cols["out3"] = 0.93 + 0 * T
    _, f = meas(tmp_path, capsys, cols, deck)
    assert f["unsettled"] == "0"
    # the same path-2 leftover under a shared hit is not
    _, f = meas(tmp_path, capsys, cols)
    assert f["unsettled"] == "1"


def test_vote_stuck_at_the_live_strike_is_no_life(tmp_path, capsys):
    cols = known_waves()
    cols["flag"] = np.maximum(cols["flag"], pulse(T, 100e-9, 145e-9))
    rc, f = meas(tmp_path, capsys, cols)
    assert rc == 0
    assert f["late_flag_frac"] == "failed"


def test_least_margin_either_order(tmp_path, capsys):
    _, f = meas(tmp_path, capsys, known_waves(swap_margins=True))
    assert float(f["det_bq_up_margin_mv"]) == pytest.approx(-6, abs=0.1)
    assert float(f["ibias_dn_margin_mv"]) == pytest.approx(9, abs=0.1)
    assert float(f["vote_margin_mv"]) == pytest.approx(-6, abs=0.1)


def test_dead_circuit_shows(tmp_path, capsys):
    cols = known_waves()
    cols["flag"] = np.zeros_like(T)
    _, f = meas(tmp_path, capsys, cols)
    assert f["votes"] == "0"
    assert float(f["late_flag_frac"]) == 0


@pytest.mark.parametrize("defect", ["missing", "garbled", "short", "no_flag"])
def test_bad_wave_file_fails(tmp_path, capsys, defect):
    cols = known_waves()
    if defect == "missing":
        rc, f = meas(tmp_path, capsys, None)
    else:
        if defect == "no_flag":
            del cols["flag"]
        rc, f = meas(tmp_path, capsys, cols)
        text = (tmp_path / "wave.dat").read_text().splitlines()
        if defect == "garbled":
            text[5] = text[5].replace("e", "x", 1)
        if defect == "short":
            text = text[: len(text) // 2]
        (tmp_path / "wave.dat").write_text("\n".join(text) + "\n")
        rc = sm.main(["meas", "--deck", str(tmp_path / "deck.sp"), "--file",
                      str(tmp_path / "wave.dat"), "--vdd", "1.2"])
        f = capsys.readouterr().out
    assert rc == 1
    assert not f


def test_windows_too_close_fail(tmp_path, capsys):
    rc, f = meas(tmp_path, capsys, known_waves(), DECK.replace("65n 20p 65n", "42n 20p 42n"))
    assert rc == 1 and not f


def test_gated_deck_picks_its_hit(tmp_path, capsys):
    deck = DECK.replace("{q_hit/180p} 65n 20p 65n", "{hit_sel==2?q_hit/180p:0} 65n 20p 65n")
    deck = deck.replace("{q_hit/180p} 40n", "{hit_sel==1?q_hit/180p:0} 40n")
    deck = "\n".join(line for line in deck.splitlines() if "VTAP2" not in line)
    (tmp_path / "deck.sp").write_text(deck)
    wave = write_waves(tmp_path / "wave.dat", known_waves())
    rc = sm.main(["meas", "--deck", str(tmp_path / "deck.sp"), "--file", wave, "--vdd", "1.2",
                  "--select", "2"])
    out = capsys.readouterr().out
    assert rc == 0
    assert "ibias_dn_vote = 1" in out and "det_bq" not in out


# ---------------------------------------------------------------- recovery table

def test_recovery_table_takes_the_worst_either_order():
    nets, pairs = case_circuit()
    deck = DECK.replace("IHIT_S_IBIAS_DN ibias 0", "IHIT_S_IBIAS_DN ibias 0")
    slow = {"det_bq_up_settle_ns": 30.0, "det_bq_up_clear_ns": 2.0, "ibias_dn_settle_ns": 4.0,
            "ibias_dn_clear_ns": 4.0, "vtap2_up_settle_ns": 1.0, "vtap2_up_clear_ns": 1.0,
            "vtap2_up_own_mv": -40.0}
    fast = {"det_bq_up_settle_ns": 10.0, "det_bq_up_clear_ns": 5.0, "ibias_dn_settle_ns": None,
            "ibias_dn_clear_ns": 3.0, "vtap2_up_settle_ns": 2.0, "vtap2_up_clear_ns": 0.5,
            "vtap2_up_own_mv": 25.0}
    for runs in ([(deck, slow), (deck, fast)], [(deck, fast), (deck, slow)]):
        table = sm.recovery_table(runs, nets, pairs)
        assert table["det_bq_up"] == (30.0, 5.0, 0.0)
        assert table["ibias_dn"] == (None, 4.0, 0.0)
        assert table["vtap_up"] == (2.0, 1.0, -40.0)


def test_recovery_table_needs_the_figures():
    nets, pairs = case_circuit()
    with pytest.raises(sm.MapError, match="settle_ns"):
        sm.recovery_table([(DECK, {"hits": 3.0})], nets, pairs)


# ---------------------------------------------------------------- critical charge

def test_bisect_known_threshold():
    calls = []

    def votes_at(q):
        calls.append(q)
        return q >= 0.1234e-12

    low, high = sm.bisect(votes_at, 0.3e-12, 6)
    assert low < 0.1234e-12 <= high
    assert high - low == pytest.approx(0.3e-12 / 64)
    assert len(calls) == 7


def test_bisect_no_vote_at_full_charge():
    assert sm.bisect(lambda q: False, 0.3e-12, 6) is None


def test_qcrit_fails_on_a_failed_run(monkeypatch, capsys):
    def broken(*args):
        raise sm.MapError("run at q_hit = 3e-13 C failed")

    monkeypatch.setattr(sm, "run_signoff", broken)
    node = sm.deck_hits((ROOT / "benches" / "strike_map_q.sp").read_text())[0]
    rc = sm.main(["qcrit", "--net", node.node, "--pol", node.pol, "--corner", "tt"])
    cap = capsys.readouterr()
    assert rc == 1 and "failed" in cap.err and "qcrit" not in cap.out


def test_qcrit_fails_on_a_dead_circuit(monkeypatch, capsys):
    node = sm.deck_hits((ROOT / "benches" / "strike_map_q.sp").read_text())[0]
    label = f"{sm.node_label(node.node)}_{node.pol}"
    monkeypatch.setattr(sm, "run_signoff", lambda *a: {f"{label}_vote": "0.01",
                                                       "late_flag_frac": "0.02"})
    rc = sm.main(["qcrit", "--net", node.node, "--pol", node.pol, "--corner", "tt"])
    cap = capsys.readouterr()
    assert rc == 1 and "not alive" in cap.err


def test_qcrit_known_threshold(monkeypatch, capsys):
    node = sm.deck_hits((ROOT / "benches" / "strike_map_q.sp").read_text())[0]
    label = f"{sm.node_label(node.node)}_{node.pol}"

    def fake(config, corner, gate, charge, out):
        assert gate == node.gate and corner == "slow_hot"
        return {f"{label}_vote": "0.9" if charge >= 0.2e-12 else "0.05", "late_flag_frac": "0.99"}

    monkeypatch.setattr(sm, "run_signoff", fake)
    rc = sm.main(["qcrit", "--net", node.node, "--pol", node.pol, "--corner", "slow_hot"])
    out = capsys.readouterr().out
    figs = dict(re.findall(r"(\w+) = (\S+)", out))
    assert rc == 0
    assert float(figs["qcrit_low_pc"]) < 0.2 <= float(figs["qcrit_high_pc"])
    assert float(figs["qcrit_high_pc"]) - float(figs["qcrit_low_pc"]) == pytest.approx(0.3 / 64, rel=1e-3)


def test_qcrit_unknown_net_fails(capsys):
    assert sm.main(["qcrit", "--net", "xtop.nowhere", "--pol", "up", "--corner", "tt"]) == 1
