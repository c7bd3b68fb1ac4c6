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


def test_plan_hits_every_shared_polarity_and_each_kind_once():
    nets = list(case_nets().values())
    hits = sm.plan(nets)
    shared, kinds = sm.required(nets)
    assert {(h.node, h.pol) for h in hits if not h.path} == shared
    by_node = {n.node: n for n in nets}
    got = [(by_node[h.node].kind, h.pol) for h in hits if h.path]
    assert sorted(got) == sorted(kinds)
    assert {h.path for h in hits if h.path} == {1, 2, 3}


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

def map_decks():
    decks = sorted(glob.glob(str(ROOT / "benches" / "strike_map[0-9]*.sp")))
    assert decks, "no benches/strike_map*.sp: run python3 tools/strike_map.py gen"
    return decks


def map_hits():
    return [h for d in map_decks() for h in sm.deck_hits(Path(d).read_text())]


def test_map_covers_every_junction_net():
    """The netlists as they are now: every shared net with each polarity, each per-path kind
    with each polarity. After a netlist change, python3 tools/strike_map.py gen."""
    nets = sm.circuit_nets()
    shared, kinds = sm.required(nets)
    hits = map_hits()
    by_node = {n.node: n for n in nets}
    missing = shared - {(h.node, h.pol) for h in hits if not h.path}
    assert not missing, f"shared nets not hit: {sorted(missing)}"
    have = {(by_node[h.node].kind, h.pol) for h in hits if h.node in by_node and h.path}
    missing = kinds - have
    assert not missing, f"per-path kinds not hit: {sorted(missing)}"


def test_map_hits_are_current():
    nets = {n.node: n for n in sm.circuit_nets()}
    for h in map_hits():
        assert h.node in nets, f"{h.node} is no junction net now"
        assert h.pol in nets[h.node].pols, f"{h.node} has no {h.pol} junction now"
        assert h.path == nets[h.node].path, f"{h.node}: deck says path {h.path}"


def test_map_decks_are_short_and_signed_off():
    config = tomllib.loads((ROOT / "signoff" / "lerset.toml").read_text())
    benches = {b["name"]: b for b in config["bench"]}
    rows = {(r["figure"], r.get("max"), r.get("min")) for r in config["spec"]}
    for deck in map_decks():
        name = Path(deck).stem
        assert len(sm.deck_hits(Path(deck).read_text())) <= sm.HITS_A_DECK
        assert benches[name]["deck"] == f"benches/{name}.sp"
        assert f"--deck benches/{name}.sp" in benches[name]["post"]
        assert (f"{name}.votes", 0, None) in rows
        assert (f"{name}.late_flag_frac", None, 0.8) in rows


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


@pytest.mark.parametrize("bad, why", [
    ("IHIT_S_DET_BQ_UP xtop.xdet.bq 0 EXP(0 {q_hit/180p} 40n 20p 40n 200p)", "pushes the node dn"),
    ("IHIT_S_DET_BQ_UP 0 xtop.xdet.bq EXP(0 {q_hit/180p} 40n 200p 40n 20p)", "20p"),
    ("IHIT_S_DET_BQ_UP 0 xtop.xdet.bq EXP(0 {q_hit/18p} 40n 20p 40n 200p)", "amplitude"),
    ("IHIT_S_DET_BR_UP 0 xtop.xdet.bq EXP(0 {q_hit/180p} 40n 20p 40n 200p)", "does not match"),
    ("IHIT_S_DET_BQ_UP 0 xtop.xdet.bq PULSE(0 1m 40n 20p 200p 1n 2n)", "not understood"),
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


def known_waves(swap_margins=False):
    """Hit 1 (40 ns): nothing votes, bq rises 50 mV, margins 10 mV. Hit 2 (65 ns): raw1 and
    raw2 and the vote rise, ibias falls 30 mV, the middle margin -5 mV. Hit 3 (90 ns, path 2):
    raw2 and raw3 rise to 0.5 and 0.3 of vdd. Live strike at 115 ns: the vote rises."""
    flag = pulse(T, 70e-9, 75e-9) + pulse(T, 118e-9, 145e-9)
    raw1 = pulse(T, 69e-9, 76e-9) + pulse(T, 117e-9, 145e-9)
    raw2 = pulse(T, 69e-9, 76e-9) + pulse(T, 92e-9, 95e-9, 0.5 * VDD) + pulse(T, 117e-9, 145e-9)
    raw3 = pulse(T, 93e-9, 96e-9, 0.3 * VDD) + pulse(T, 117e-9, 145e-9)
    vtap = np.full_like(T, 0.9)
    quiet, low = (0.010, 0.012, 0.006), (-0.006, -0.005, 0.030)
    first, second = (low, quiet) if swap_margins else (quiet, low)
    outs = [0.93 + pulse(T, 45e-9, 50e-9, first[k] - 0.03) + pulse(T, 68e-9, 74e-9, second[k] - 0.03)
            for k in range(3)]
    out1, out2, out3 = outs
    return {"flag": flag, "raw1": raw1, "raw2": raw2, "raw3": raw3,
            "vtap1": vtap, "vtap2": vtap, "vtap3": vtap, "out1": out1, "out2": out2, "out3": out3,
            "v_det_bq": 0.7 + pulse(T, 41e-9, 43e-9, 0.05),
            "v_ibias": 0.7 - pulse(T, 66e-9, 67e-9, 0.03),
            "v_vtap2": 0.9 + pulse(T, 90.5e-9, 91e-9, 0.02)}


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
    # the vote belongs to the second hit's window, not the first's or the third's
    assert float(f["det_bq_up_vote"]) == 0
    assert float(f["ibias_dn_vote"]) == pytest.approx(1.0)
    assert float(f["vtap2_up_vote"]) == 0
    assert float(f["ibias_dn_raw2"]) == pytest.approx(1.0)
    assert float(f["ibias_dn_raw3"]) == 0
    # a per-path hit on path 2: its own raw2 is allowed, raw3 is foreign
    assert float(f["vtap2_up_raw2"]) == pytest.approx(0.5)
    assert float(f["foreign_raw_frac"]) == pytest.approx(0.3)
    # each struck node in its own direction
    assert float(f["det_bq_up_dv_mv"]) == pytest.approx(50, abs=0.01)
    assert float(f["ibias_dn_dv_mv"]) == pytest.approx(30, abs=0.01)
    assert float(f["det_bq_up_margin_mv"]) == pytest.approx(10, abs=0.01)
    assert float(f["ibias_dn_margin_mv"]) == pytest.approx(-5, abs=0.01)
    assert float(f["vote_margin_mv"]) == pytest.approx(-5, abs=0.01)
    assert float(f["late_flag_frac"]) == pytest.approx(1.0)


def test_slow_recovery_shows_as_unsettled(tmp_path, capsys):
    cols = known_waves()
    for name in ("flag", "raw1", "raw2"):
        cols[name] = np.maximum(cols[name], pulse(T, 70e-9, 92e-9))
    _, f = meas(tmp_path, capsys, cols)
    assert f["votes"] == "2"
    assert f["unsettled"] == "1"
    assert float(f["tail_frac"]) == pytest.approx(1.0)
    assert float(f["vtap2_up_vote"]) == pytest.approx(1.0)


def test_vote_stuck_at_the_live_strike_is_no_life(tmp_path, capsys):
    cols = known_waves()
    cols["flag"] = np.maximum(cols["flag"], pulse(T, 100e-9, 145e-9))
    rc, f = meas(tmp_path, capsys, cols)
    assert rc == 0
    assert f["late_flag_frac"] == "failed"


def test_settled_windows(tmp_path, capsys):
    _, f = meas(tmp_path, capsys, known_waves())
    assert f["unsettled"] == "0"
    assert float(f["tail_frac"]) == 0


def test_least_margin_either_order(tmp_path, capsys):
    _, f = meas(tmp_path, capsys, known_waves(swap_margins=True))
    assert float(f["det_bq_up_margin_mv"]) == pytest.approx(-5, abs=0.01)
    assert float(f["ibias_dn_margin_mv"]) == pytest.approx(10, abs=0.01)
    assert float(f["vote_margin_mv"]) == pytest.approx(-5, abs=0.01)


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
