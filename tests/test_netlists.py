# ============================================================================
# test_netlists.py  structure of the hand-written blocks
# ============================================================================
import re
from pathlib import Path

import pytest

IP = Path(__file__).resolve().parent.parent / "ip"

PORTS = {
    "base_coil": "A B VSS",
    "det_core": "VCC VSS X IBIAS VREF OUT1 OUT2 OUT3 SBOT ICMP VL",
    "thr_string": "VCC VSS VREF SBOT VL TH0 TH1 VTAP1 VTAP2 VTAP3",
    "cmp_bias": "VCC VSS ICMP VBN",
    "comparator": "VCC VSS INP INN VBN OUT",
    "lerset_top": "VCC VSS RF_IN IBIAS TH0 TH1 CLR RAW1 RAW2 RAW3 FLAG EVENT",
}


def cards(text):
    """The netlist's element lines, continuation lines joined, comments dropped."""
    lines = [line for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return [re.sub(r"\s+;.*|\s+\$ .*", "", line).strip() for line in joined]


def subckt(name):
    path = IP / f"{name}.spice"
    if not path.is_file():
        raise AssertionError(f"{path} is missing")
    body = cards(path.read_text())
    heads = [line for line in body if line.lower().startswith(".subckt ")]
    if len(heads) != 1:
        raise AssertionError(f"{path.name}: expected one .subckt, found {len(heads)}")
    return heads[0].split()[2:], body


def instances(body, model):
    """Element lines that instantiate the subcircuit `model`, as lists of words before params."""
    found = []
    for line in body:
        words = line.split()
        plain = [w for w in words if "=" not in w]
        if words[0][0] in "xX" and plain[-1].lower() == model.lower():
            found.append(plain)
    return found


@pytest.mark.parametrize("name", sorted(PORTS))
def test_ports_in_the_planned_order(name):
    ports, _ = subckt(name)
    assert " ".join(ports) == PORTS[name]


@pytest.mark.parametrize("name", sorted(PORTS))
def test_no_multiplier_on_own_subcircuits(name):
    _, body = subckt(name)
    own = {n.lower() for n in PORTS}
    for line in body:
        words = line.split()
        plain = [w for w in words if "=" not in w]
        if words[0][0] in "xX" and plain[-1].lower() in own:
            assert not re.search(r"(?i)\bm\s*=", line), f"m= on an own subcircuit: {line}"


def test_each_detector_path_is_separate_unit_devices():
    _, body = subckt("det_core")
    units = instances(body, "npn13G2")
    by_collector = {}
    for words in units:
        line = next(l for l in body if l.split()[0] == words[0])
        assert re.search(r"(?i)\bNx\s*=\s*1\b", line), f"not a unit device: {line}"
        assert not re.search(r"(?i)\bm\s*=", line), f"m= on an HBT unit: {line}"
        by_collector.setdefault(words[1].upper(), []).append(words)
    for node in ("OUT1", "OUT2", "OUT3"):
        assert len(by_collector.get(node, [])) == 14, f"{node}: {len(by_collector.get(node, []))} units"
    # reference at about the same current a unit, its R_C half an output's; the 29th to 31st
    # units make up the share that R_BX's base-current drop takes off at 27 C
    assert len(by_collector.get("SBOT", [])) == 31
    # mirror QB (collector at IBIAS) and ICMP sink
    assert len(by_collector.get("IBIAS", [])) == 28
    assert len(by_collector.get("ICMP", [])) == 4
    # one base a path, each path its own
    bases = {node: {w[2].upper() for w in by_collector[node]} for node in ("OUT1", "OUT2", "OUT3", "SBOT")}
    assert all(len(b) == 1 for b in bases.values())
    assert len(set.union(*bases.values())) == 4


def _load_halves(body):
    """Each series chain of rppd and rsil from VL to its far end: {end node: [chain, ...]},
    a chain being the (model, w=, l=) of its resistors in order from VL."""
    res = []
    for line in body:
        words = line.split()
        plain = [w for w in words if "=" not in w]
        if words[0][0] in "xX" and plain[-1].lower() in ("rppd", "rsil"):
            sizes = tuple(sorted(w.lower() for w in words if w.lower().startswith(("w=", "l="))))
            res.append((plain[1].upper(), plain[2].upper(), (plain[-1].lower(),) + sizes))
    ends = {}
    for a, b, dev in res:
        if a != "VL":
            continue
        chain, node = [dev], b
        while True:
            nxt = [(n2, d2) for n1, n2, d2 in res if n1 == node]
            if len(nxt) != 1:
                break
            node, d2 = nxt[0]
            chain.append(d2)
        ends.setdefault(node, []).append(tuple(chain))
    return ends


def test_collector_loads_are_halves_of_one_size():
    """Each output's R_C is two halves and the reference's four, the outputs' halves all alike
    and the reference's all alike, and C_C is two halves and four all of one size, so that the
    layout mirrors them about one centre."""
    _, body = subckt("det_core")
    halves = _load_halves(body)
    counts = {node: len(halves.get(node, [])) for node in ("OUT1", "OUT2", "OUT3", "VREF")}
    assert counts == {"OUT1": 2, "OUT2": 2, "OUT3": 2, "VREF": 4}, counts
    assert len({c for k in (1, 2, 3) for c in halves[f"OUT{k}"]}) == 1, halves
    assert len(set(halves["VREF"])) == 1, halves["VREF"]
    caps = {}
    for line in body:
        words = line.split()
        plain = [w for w in words if "=" not in w]
        if words[0][0] in "xX" and plain[-1].lower() == "cap_cmim" and plain[1].upper() == "VL":
            sizes = tuple(sorted(w.lower() for w in words if w.lower().startswith(("w=", "l="))))
            caps.setdefault(plain[2].upper(), []).append(sizes)
    counts = {node: len(caps.get(node, [])) for node in ("OUT1", "OUT2", "OUT3", "VREF")}
    assert counts == {"OUT1": 2, "OUT2": 2, "OUT3": 2, "VREF": 4}, counts
    assert len({s for node in counts for s in caps[node]}) == 1, caps


def test_bias_bases_sit_on_ibias():
    """QB and the ICMP sink take their bases straight from IBIAS: a base behind a resistor
    turns charge pushed into it into gm*R times as much drawn from V_BB."""
    _, body = subckt("det_core")
    for words in instances(body, "npn13G2"):
        if words[1].upper() in ("IBIAS", "ICMP"):
            assert words[2].upper() == "IBIAS", f"bias base not on IBIAS: {' '.join(words)}"


def test_comparator_holds_no_resistor():
    _, body = subckt("comparator")
    for line in body:
        words = line.split()
        plain = [w.lower() for w in words if "=" not in w]
        assert not (words[0][0] in "xX" and plain[-1] in ("rppd", "rsil", "rhigh")), line
        assert words[0][0] not in "rR", f"resistor in the comparator: {line}"


def test_drawn_blocks_carry_no_wire_estimates():
    """A block with a layout script is simulated extracted, so its netlist holds no estimated
    wire loads (cparasitic) to count twice."""
    drawn = sorted(p.stem for p in (IP.parent / "layout").glob("*.tcl"))
    assert "comparator" in drawn
    for name in drawn:
        _, body = subckt(name)
        assert not instances(body, "cparasitic"), name


def test_comparator_pair_halves_are_equal_and_even():
    """XM1 and XM2 have one size, in an even number of fingers for the common centroid."""
    _, body = subckt("comparator")
    sizes = {}
    for line in body:
        words = line.split()
        if words[0].upper() in ("XM1", "XM2"):
            sizes[words[0].upper()] = {w.split("=")[0].lower(): w.split("=")[1].lower() for w in words if "=" in w}
    assert set(sizes) == {"XM1", "XM2"}
    for key in ("w", "l", "ng"):
        assert sizes["XM1"][key] == sizes["XM2"][key], key
    assert int(sizes["XM1"]["ng"]) % 2 == 0


def test_comparators_flag_when_the_output_falls_below_the_tap():
    _, body = subckt("lerset_top")
    cmps = instances(body, "comparator")
    assert len(cmps) == 3
    for k, words in enumerate(sorted(cmps, key=lambda w: w[0]), start=1):
        vcc, vss, inp, inn, vbn, out = words[1:7]
        assert (inp.upper(), inn.upper(), out.upper()) == (f"VTAP{k}", f"OUT{k}", f"RAW{k}")


def test_the_logic_is_the_flow_netlist_on_the_top_pins():
    _, body = subckt("lerset_top")
    logic = instances(body, "lerset_logic")
    assert len(logic) == 1
    assert " ".join(logic[0][1:-1]).upper() == "VCC VSS RAW1 RAW2 RAW3 CLR FLAG EVENT"
    assert not instances(body, "vote") and not instances(body, "event_latch")


def test_the_reader_refuses_a_missing_block(tmp_path, monkeypatch):
    monkeypatch.setattr(__import__(__name__), "IP", tmp_path)
    with pytest.raises(AssertionError, match="missing"):
        subckt("det_core")


def test_base_resistors_hang_from_the_star():
    """R_B1..3 and R_Bref from BB, which IBIAS feeds through R_S and which holds MIM to VSS;
    the reference's R_BX in series with R_Bref."""
    _, body = subckt("det_core")
    by_name = {w[0].upper(): [n.upper() for n in w[1:3]] for w in instances(body, "rppd")}
    for name, base in (("XRB1", "B1"), ("XRB2", "B2"), ("XRB3", "B3"), ("XRBR", "BRX")):
        assert by_name[name] == ["BB", base], name
    assert by_name["XRBX"] == ["BRX", "BR"]
    assert by_name["XRS"] == ["IBIAS", "BB"]
    star = [w for w in instances(body, "cap_cmim") if [n.upper() for n in w[1:3]] == ["BB", "VSS"]]
    assert len(star) >= 2


def test_no_capacitor_holds_vref_and_each_tap_returns_to_vl():
    _, core = subckt("det_core")
    for words in instances(core, "cap_cmim"):
        nets = {n.upper() for n in words[1:3]}
        assert nets != {"VREF", "VL"} or words[0].upper().startswith("XCCR"), words
    _, string = subckt("thr_string")
    caps = {w[0].upper(): [n.upper() for n in w[1:3]] for w in instances(string, "cap_cmim")}
    res = {w[0].upper(): [n.upper() for n in w[1:3]] for w in instances(string, "rppd")}
    for k in (1, 2, 3):
        assert caps[f"XCT_{k}"] == [f"VTAP{k}", f"VR_{k}"]
        assert caps[f"XCR_{k}"] == ["VL", f"VR_{k}"]
        assert res[f"XRR_{k}"] == ["VL", f"VR_{k}"]
