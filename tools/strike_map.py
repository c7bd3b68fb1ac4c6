#!/usr/bin/env python3
# ============================================================================
# strike_map.py  strike map over the analog blocks' junction nets
# ============================================================================
"""Junction nets of det_core, thr_string, cmp_bias and the comparators, the strike-map decks
written from them, the figures of a map run, and the critical charge of a net that votes.

    python3 tools/strike_map.py nets
    python3 tools/strike_map.py gen [--out benches]
    python3 tools/strike_map.py meas --deck DECK [--file PATH] [--vdd V] [--select N]
    python3 tools/strike_map.py qcrit --net NET --pol up|dn --corner CORNER

A net pulled down (dn) collects electrons: an HBT collector or emitter, an NMOS diffusion, a
PMOS well. A net pushed up (up) collects holes: an HBT base, a PMOS diffusion. A kit cell's
output takes whatever diffusions drive it inside the cell, both for an inverter. meas prints
`name = value` lines as tools/lerset_meas.py does; a bad file or deck prints no figure and exits
non-zero.
"""

import argparse
import glob
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from lerset_meas import (MeasError, NS, PATHS, clip, late_flag_frac, peak_frac,  # noqa: E402
                         read_wrdata, spice_float, window)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BLOCKS = ("det_core", "thr_string", "cmp_bias", "comparator")
PER_PATH_BLOCK = "comparator"
SUPPLY_PORTS = {"vcc", "vss", "vdd"}
LOW = 0.2                           # a flag that stays low stays at or under 0.2 of vdd

# ---- devices and the polarity that each terminal collects
HBT = {"npn13g2", "npn13g2l", "npn13g2v"}
NMOS = {"sg13_lv_nmos", "sg13_hv_nmos"}
PMOS = {"sg13_lv_pmos", "sg13_hv_pmos"}
NO_JUNCTION = {"rppd", "rsil", "rhigh", "cap_cmim", "cap_rfcmim", "cparasitic"}
KIT_CELL = re.compile(r"sg13g2_\w+")

# ---- deck timing
Q_HIT = "0.3p"
T_FIRST = 40e-9
T_GAP = 25e-9                       # one hit's window; a slower recovery shows as unsettled
T_LIVE = 30e-9                      # the live strike's window at the end
HITS_A_DECK = 10
MIN_WINDOW = 5e-9


class MapError(Exception):
    """A netlist, deck or run that no map or figure may be made from."""


# ---------------------------------------------------------------- netlists

@dataclass
class Subckt:
    name: str
    ports: list
    devices: list = field(default_factory=list)     # (instance, nodes, model)


def spice_lines(text):
    """Logical lines of a SPICE file in lower case: comments dropped, '+' lines joined."""
    lines = []
    for raw in text.lower().splitlines():
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MapError("a continuation line opens the file")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read_subckts(path):
    """{name: Subckt} of every .subckt in a file."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise MapError(f"cannot read {path}: {e.strerror}") from None
    found, current = {}, None
    for line in spice_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current:
                raise MapError(f"{path}: .subckt {words[1]} inside {current.name}")
            current = Subckt(words[1], [w for w in words[2:] if "=" not in w])
        elif words[0] == ".ends":
            if not current:
                raise MapError(f"{path}: .ends without .subckt")
            found[current.name], current = current, None
        elif current and not words[0].startswith("."):
            current.devices.append(device(path, words))
    if current:
        raise MapError(f"{path}: .subckt {current.name} has no .ends")
    return found


def device(path, words):
    """(instance, nodes, model) of one element line."""
    name, kind = words[0], words[0][0]
    bare = [w for w in words[1:] if "=" not in w]
    if kind in "xmqd":
        if len(bare) < 2:
            raise MapError(f"{path}: {name} has no nodes")
        return name, bare[:-1], bare[-1]
    if kind in "rcl":
        return name, bare[:2], "passive"
    raise MapError(f"{path}: element {name} of a kind that the map does not know")


def kit_cells(path=None):
    """{cell: (ports, {port: set of polarities})} of the kit's standard cells: the ports that
    reach a MOS diffusion inside the cell, supplies left out."""
    if path is None:
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise MapError("PDK_ROOT is not set, so the kit cells' outputs can't be read")
        path = os.path.join(pdk, "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    cells = {}
    for name, cell in read_subckts(path).items():
        pols = {p: set() for p in cell.ports if p not in SUPPLY_PORTS}
        for _, nodes, model in cell.devices:
            pol = "dn" if model in NMOS else "up" if model in PMOS else None
            if pol and len(nodes) == 4:
                for node in (nodes[0], nodes[2]):
                    if node in pols:
                        pols[node].add(pol)
        cells[name] = (cell.ports, {p: v for p, v in pols.items() if v})
    return cells


def block_junctions(sub, cells):
    """{net: set of polarities} of one block's junctions, its supply ports left out."""
    nets = {}

    def add(net, pol):
        if net not in SUPPLY_PORTS:
            nets.setdefault(net, set()).add(pol)

    for name, nodes, model in sub.devices:
        if model in HBT:
            if len(nodes) < 3:
                raise MapError(f"{sub.name}: {name} has {len(nodes)} nodes, an HBT needs c b e")
            add(nodes[0], "dn")
            add(nodes[1], "up")
            add(nodes[2], "dn")
        elif model in NMOS or model in PMOS:
            if len(nodes) != 4:
                raise MapError(f"{sub.name}: {name} has {len(nodes)} nodes, a MOS needs d g s b")
            pol = "dn" if model in NMOS else "up"
            add(nodes[0], pol)
            add(nodes[2], pol)
            if model in PMOS:
                add(nodes[3], "dn")
        elif model in NO_JUNCTION or model == "passive":
            continue
        elif KIT_CELL.fullmatch(model):
            if model not in cells:
                raise MapError(f"{sub.name}: {name} is a {model}, which the kit does not have")
            ports, pols = cells[model]
            if len(nodes) != len(ports):
                raise MapError(f"{sub.name}: {name} has {len(nodes)} nodes, {model} has {len(ports)}")
            for port, node in zip(ports, nodes):
                for pol in pols.get(port, ()):
                    add(node, pol)
        else:
            raise MapError(f"{sub.name}: {name} is a {model}, whose junctions the map does not "
                           f"know; add the model to tools/strike_map.py")
    return nets


# ---------------------------------------------------------------- nets of the whole circuit

@dataclass
class Net:
    node: str                   # as a bench names it: ibias, xtop.vref, xtop.xdet.bq
    pols: tuple
    path: int = 0               # 0 for a net that two or more paths share
    kind: str = ""              # per-path nets: the name with the path's index taken out

    @property
    def shared(self):
        return self.path == 0


def node_label(node):
    """A figure-safe name: xtop.xdet.bq -> det_bq, xtop.vref -> vref, ibias -> ibias."""
    parts = node.lower().split(".")
    if parts[0] == "xtop":
        parts = parts[1:]
    parts = [p[1:] if i < len(parts) - 1 and p.startswith("x") else p for i, p in enumerate(parts)]
    return "_".join(parts)


def per_path_index(name, names):
    """(stem, k) where name is stem+k and the scope's stem family is exactly k = 1, 2, 3."""
    m = re.fullmatch(r"(.*?\D)([123])", name)
    if not m:
        return None
    stem = m.group(1)
    family = {int(n[len(stem):]) for n in names if re.fullmatch(re.escape(stem) + r"\d+", n)}
    return (stem, int(m.group(2))) if family == set(PATHS) else None


def circuit_nets(ip_dir=None, front=None, cells=None):
    """Every junction net of the analog blocks in lerset_top, as the benches name it."""
    ip_dir = ip_dir or os.path.join(ROOT, "ip")
    front = front or os.path.join(ROOT, "benches", "lerset_front.inc")
    cells = cells if cells is not None else kit_cells()
    top = read_subckts(os.path.join(ip_dir, "lerset_top.spice")).get("lerset_top")
    if top is None:
        raise MapError(f"{ip_dir}/lerset_top.spice has no lerset_top")
    blocks = {}
    for name in BLOCKS:
        subs = read_subckts(os.path.join(ip_dir, f"{name}.spice"))
        if name not in subs:
            raise MapError(f"{ip_dir}/{name}.spice has no .subckt {name}")
        blocks[name] = subs[name]

    placed = {model for _, _, model in top.devices}
    if absent := [name for name in BLOCKS if name not in placed]:
        raise MapError(f"lerset_top places no {', '.join(absent)}")

    # lerset_top's ports as the bench wires them
    bench = bench_ports(front, top)
    supplies = {p for p in top.ports if p in SUPPLY_PORTS}
    top_nets = set(top.ports)
    for _, nodes, _ in top.devices:
        top_nets.update(nodes)

    def top_node(net):
        return bench[net] if net in bench else f"xtop.{net}"

    found = {}         # node -> [pols, path, kind]

    def add(node, pols, path, kind):
        entry = found.setdefault(node, [set(), path, kind])
        entry[0].update(pols)
        if entry[1] != path or entry[2] != kind:
            raise MapError(f"{node} is both {entry[2] or 'shared'} and {kind or 'shared'}")

    for inst, nodes, model in top.devices:
        if model not in blocks:
            continue
        sub = blocks[model]
        if len(nodes) != len(sub.ports):
            raise MapError(f"lerset_top: {inst} has {len(nodes)} nodes, {model} has {len(sub.ports)}")
        ports = dict(zip(sub.ports, nodes))
        inner = set(ports) | {n for _, ns, _ in sub.devices for n in ns}
        cmp_path = 0
        if model == PER_PATH_BLOCK:
            m = re.fullmatch(r".*?([123])", inst)
            if not m:
                raise MapError(f"lerset_top: comparator {inst} has no path index 1-3 in its name")
            cmp_path = int(m.group(1))
        for net, pols in block_junctions(sub, cells).items():
            if net in ports:
                outer = ports[net]
                if outer in supplies:
                    continue
                node = top_node(outer)
                family = per_path_index(outer, top_nets)
                path, kind = (family[1], family[0]) if family else (0, "")
            else:
                node = f"xtop.{inst}.{net}"
                if cmp_path:
                    path, kind = cmp_path, f"{model}.{net}"
                else:
                    family = per_path_index(net, inner)
                    path, kind = (family[1], f"{model}.{family[0]}") if family else (0, "")
            add(node, pols, path, kind)
    return [Net(node, tuple(sorted(v[0])), v[1], v[2]) for node, v in sorted(found.items())]


def bench_ports(front, top):
    """{lerset_top port: bench node} from the XTOP line of the bench front end."""
    try:
        with open(front) as f:
            text = f.read()
    except OSError as e:
        raise MapError(f"cannot read {front}: {e.strerror}") from None
    for line in spice_lines(text):
        words = [w for w in line.split() if "=" not in w]
        if words[0] == "xtop" and words[-1] == "lerset_top":
            nodes = words[1:-1]
            if len(nodes) != len(top.ports):
                raise MapError(f"{front}: XTOP has {len(nodes)} nodes, lerset_top has {len(top.ports)}")
            return dict(zip(top.ports, nodes))
    raise MapError(f"{front}: no XTOP line instantiating lerset_top")


# ---------------------------------------------------------------- the map

@dataclass
class Hit:
    node: str
    pol: str
    path: int = 0
    kind: str = ""
    t: float = 0.0
    gate: int = 0               # the q deck's hit_sel value for this hit; 0 in the map decks

    @property
    def label(self):
        return f"{node_label(self.node)}_{self.pol}"

    @property
    def source(self):
        scope = f"P{self.path}" if self.path else "S"
        return f"IHIT_{scope}_{self.label}".upper()


def required(nets):
    """(shared (node, pol) pairs, per-path (kind, pol) pairs) that the map must hit."""
    shared = {(n.node, p) for n in nets if n.shared for p in n.pols}
    kinds = {(n.kind, p) for n in nets if not n.shared for p in n.pols}
    return shared, kinds


def plan(nets):
    """Every shared net with each of its polarities, then each per-path kind once a polarity,
    the paths taken in turn."""
    hits = [Hit(n.node, p) for n in nets if n.shared for p in n.pols]
    for turn, (kind, pol) in enumerate(sorted(required(nets)[1])):
        have = {n.path: n for n in nets if n.kind == kind and pol in n.pols}
        k = sorted(have)[turn % len(have)]
        hits.append(Hit(have[k].node, pol, k, kind))
    return hits


def split(hits, size=HITS_A_DECK):
    """Hits dealt to the decks in turn, each deck's shared hits last: a hit whose flags stay up
    past its window then hides at most the shared hits after it, not a deck of others."""
    n = max(1, math.ceil(len(hits) / size))
    return [sorted(hits[d::n], key=lambda h: h.path == 0) for d in range(n)]


PROBES = {"flag": "flag", "raw1": "raw1", "raw2": "raw2", "raw3": "raw3",
          "vtap1": "xtop.vtap1", "vtap2": "xtop.vtap2", "vtap3": "xtop.vtap3",
          "out1": "xtop.out1", "out2": "xtop.out2", "out3": "xtop.out3"}


def column(node):
    """The wrdata column of a node: a probe's own name, else v_ and the node's label."""
    for name, probed in PROBES.items():
        if probed == node:
            return name
    return "v_" + node_label(node)


def seconds(value):
    return f"{value / NS:g}n"


def source_line(hit, amplitude):
    plus, minus = ("0", hit.node) if hit.pol == "up" else (hit.node, "0")
    t = seconds(hit.t)
    return f"{hit.source} {plus} {minus} EXP(0 {{{amplitude}}} {t} 20p {t} 200p)"


def probes(nodes, charges):
    """The .save line and .control block: flags and pins, the struck nodes, each hit's charge."""
    base, where = list(PROBES), PROBES
    struck = [n for n in dict.fromkeys(nodes) if n not in where.values()]
    saves = [f"v({where[b]})" for b in base] + [f"v({n})" for n in struck]
    saves += [f"@{h.source.lower()}[current]" for h in charges]
    lines = ["* ---- measured nodes, into wave.dat", ".save " + " ".join(saves), ".control", "run"]
    lines += [f"let {b} = v({where[b]})" for b in base]
    lines += [f"let {column(n)} = v({n})" for n in struck]
    lines += ["set wr_singlescale", "set wr_vecnames",
              "wrdata wave.dat " + " ".join(base + [column(n) for n in struck])]
    if charges:
        lines += ["", "* ---- charge of each hit, 0.3 pC"]
        for i, h in enumerate(charges, start=1):
            lines += [f"meas tran q_hit{i} integ @{h.source.lower()}[current] "
                      f"from={seconds(h.t - 1e-9)} to={seconds(h.t + 20e-9)}",
                      f"let q_hit_pc = q_hit{i}*1e12", "print q_hit_pc"]
    return lines + [".endc"]


def banner(name, what):
    rule = "* " + "=" * 76
    return [rule, f"* {name}  {what}", rule]


def hit_table(hits):
    rows = ["* net                          polarity  path  kind"]
    for h in hits:
        rows.append(f"* {h.node:<28} {h.pol:<9} {h.path or 'all':<5} {h.kind or 'shared'}")
    return rows


def map_deck(index, count, hits):
    for i, h in enumerate(hits):
        h.t = T_FIRST + i * T_GAP
    t_strike = T_FIRST + len(hits) * T_GAP
    name = f"strike_map{index}"
    lines = [f"{name}: 0.3 pC on junction nets one at a time under the tone, then a 30 mV LNA strike"]
    lines += banner(f"{name}.sp", f"strike map, deck {index} of {count}")
    lines += ["* Written by tools/strike_map.py gen from ip/*.spice; run it again after a netlist",
              "* changes. A shared net may raise no vote; a net of one path may raise that path's",
              "* raw flag only.",
              ".include lerset_front.inc",
              "* in phase with the tone, since the late strike only shows the circuit alive",
              ".param phi=0",
              f".param a_strike=30m t_strike={seconds(t_strike)} q_hit={Q_HIT}", "",
              f"* ---- hits, one every {T_GAP / NS:g} ns"]
    lines += hit_table(hits)
    lines += [source_line(h, "q_hit/180p") for h in hits]
    lines += [f".tran 20p {seconds(t_strike + T_LIVE)} 0 20p", ""]
    lines += probes([h.node for h in hits], hits)
    return "\n".join(lines) + "\n"


def q_deck(hits):
    """Every hit of the map at one time, each gated by hit_sel, with its charge q_hit."""
    lines = ["strike_map_q: one hit of charge q_hit on the net that hit_sel picks, then a 30 mV LNA strike"]
    lines += banner("strike_map_q.sp", "critical charge of one net of the strike map")
    lines += ["* Written by tools/strike_map.py gen from ip/*.spice. make qcrit sets hit_sel and",
              "* q_hit; hit_sel = 0 strikes nothing.",
              ".include lerset_front.inc",
              "* in phase with the tone, since the late strike only shows the circuit alive",
              ".param phi=0",
              f".param a_strike=30m t_strike={seconds(T_FIRST + T_GAP)}",
              f".param hit_sel=0 q_hit={Q_HIT}", "",
              "* ---- hits, hit_sel = 1, 2, ... in this order"]
    lines += hit_table(hits)
    for i, h in enumerate(hits, start=1):
        h.t, h.gate = T_FIRST, i
        lines.append(source_line(h, f"hit_sel=={i}?q_hit/180p:0"))
    lines += [f".tran 20p {seconds(T_FIRST + T_GAP + T_LIVE)} 0 20p", ""]
    lines += probes([h.node for h in hits], [])
    return "\n".join(lines) + "\n"


def generate(out_dir, nets):
    hits = plan(nets)
    decks = split(hits)
    written = []
    for i, part in enumerate(decks, start=1):
        path = os.path.join(out_dir, f"strike_map{i}.sp")
        with open(path, "w") as f:
            f.write(map_deck(i, len(decks), part))
        written.append(path)
    stale = sorted(set(glob.glob(os.path.join(out_dir, "strike_map[0-9]*.sp"))) - set(written))
    for path in stale:
        os.remove(path)
    path = os.path.join(out_dir, "strike_map_q.sp")
    with open(path, "w") as f:
        f.write(q_deck(plan(nets)))
    return written + [path], stale


# ---------------------------------------------------------------- reading a deck

_SOURCE = re.compile(r"(ihit_(s|p[123])_(\w+)_(up|dn))\s+(\S+)\s+(\S+)\s+exp\(\s*0\s+\{([^}]*)\}"
                     r"\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*\)")
_GATE = re.compile(r"hit_sel==(\d+)\?q_hit/180p:0")


def deck_hits(text):
    """The hits of a map deck, checked: direction against the name, a 20 ps rise and a 200 ps
    fall that start together, and the charge parameter in the amplitude."""
    hits = []
    for line in spice_lines(text):
        if not line.startswith("ihit_"):
            continue
        m = _SOURCE.fullmatch(line)
        if not m:
            raise MapError(f"hit source not understood: {line}")
        name, scope, label, pol, plus, minus, amp, td1, tau1, td2, tau2 = m.groups()
        if (plus, minus).count("0") != 1:
            raise MapError(f"{name}: one end must be ground")
        node, direction = (minus, "up") if plus == "0" else (plus, "dn")
        if direction != pol:
            raise MapError(f"{name}: named {pol}, but its current pushes the node {direction}")
        if node_label(node) != label:
            raise MapError(f"{name}: its name does not match its node {node}")
        t1, t2 = spice_float(td1), spice_float(td2)
        if t1 != t2 or spice_float(tau1) != 20e-12 or spice_float(tau2) != 200e-12:
            raise MapError(f"{name}: needs EXP(0 I T 20p T 200p), got {td1} {tau1} {td2} {tau2}")
        gate = _GATE.fullmatch(amp)
        if amp != "q_hit/180p" and not gate:
            raise MapError(f"{name}: amplitude {{{amp}}} is not q_hit/180p")
        path = 0 if scope == "s" else int(scope[1])
        hits.append(Hit(node, pol, path, t=t1, gate=int(gate.group(1)) if gate else 0))
    if not hits:
        raise MapError("the deck has no hit source (IHIT_...)")
    return hits


def deck_param(text, name):
    """The last value that a .param line gives name."""
    value = None
    for line in spice_lines(text):
        if line.startswith(".param"):
            for m in re.finditer(rf"\b{name}\s*=\s*(\S+)", line):
                value = m.group(1)
    if value is None:
        raise MapError(f"the deck sets no {name}")
    return spice_float(value)


def read_deck(path):
    try:
        with open(path) as f:
            return f.read()
    except OSError as e:
        raise MapError(f"cannot read {path}: {e.strerror}") from None


# ---------------------------------------------------------------- figures

def middle_margin_mv(w, a, b):
    """Least over [a, b] of the second-lowest out_k - vtap_k: the vote needs two comparators,
    so this is the margin that the vote has at the pins, in mV."""
    margins = [clip(w.t, w.real(f"out{k}") - w.real(f"vtap{k}"), a, b) for k in PATHS]
    stack = np.vstack([m[1] for m in margins])
    return float(np.min(np.sort(stack, axis=0)[1])) / 1e-3


def excursion_mv(w, hit, a, b):
    """How far the struck node moves in its hit's direction from its value at the hit, in mV."""
    v = clip(w.t, w.real(column(hit.node)), a, b)[1]
    move = np.max(v) - v[0] if hit.pol == "up" else v[0] - np.min(v)
    return float(move) / 1e-3


def windows(hits, t_strike):
    """Each hit's window runs to the next hit, the last to the live strike."""
    ordered = sorted(hits, key=lambda h: h.t)
    ends = [h.t for h in ordered[1:]] + [t_strike]
    for h, end in zip(ordered, ends):
        if end - h.t < MIN_WINDOW:
            raise MapError(f"{h.source}: its window {h.t:g}..{end:g} s is under "
                           f"{MIN_WINDOW / NS:g} ns")
    return list(zip(ordered, ends))


def map_figures(w, hits, t_strike, vdd):
    rows, per_hit = [], []
    for hit, end in windows(hits, t_strike):
        a, b = window(w, hit.t, end, hit.source)
        vote = peak_frac(w, "flag", vdd, a, b)
        raws = [peak_frac(w, f"raw{k}", vdd, a, b) for k in PATHS]
        flags = ("flag", "raw1", "raw2", "raw3")
        start = max(float(np.interp(a, w.t, w.real(n))) / vdd for n in flags)
        tail = max(peak_frac(w, n, vdd, b - 1e-9, b) for n in flags)
        if start > LOW:
            note(f"{hit.source}: a flag is still high from the hit before, so this window "
                 f"shows that hit too")
        margin = middle_margin_mv(w, a, b)
        moved = excursion_mv(w, hit, a, b) if column(hit.node) in w else None
        rows.append((hit, vote, raws, tail, margin, start))
        per_hit += [(f"{hit.label}_vote", vote)]
        per_hit += [(f"{hit.label}_raw{k}", r) for k, r in zip(PATHS, raws)]
        per_hit += [(f"{hit.label}_dv_mv", moved), (f"{hit.label}_margin_mv", margin)]
    figs = [("hits", len(rows)),
            ("votes", sum(1 for r in rows if r[1] > LOW)),
            ("vote_peak_frac", max(r[1] for r in rows)),
            ("vote_margin_mv", min(r[4] for r in rows)),
            ("tail_frac", max(r[3] for r in rows)),
            ("unsettled", sum(1 for r in rows if r[5] > LOW))]
    if any(r[0].path for r in rows):
        foreign = [raw for hit, _, raws, _, _, _ in rows if hit.path
                   for k, raw in zip(PATHS, raws) if k != hit.path]
        figs.append(("foreign_raw_frac", max(foreign)))
    return figs + per_hit + [("late_flag_frac", live_flag_frac(w, vdd, t_strike))]


def live_flag_frac(w, vdd, t_strike):
    """The vote's peak after the live strike, over vdd. A vote still up when the strike comes
    shows nothing of the circuit's life, so it gives no figure."""
    window(w, t_strike, w.t[-1], "live strike")
    before = float(np.interp(t_strike, w.t, w.real("flag"))) / vdd
    if before > LOW:
        note(f"late_flag_frac: the vote is at {before:.2f} of vdd when the live strike starts")
        return None
    return late_flag_frac(w, vdd, t_strike)


def note(text):
    print(f"strike_map: {text}", file=sys.stderr)


def supply(given):
    v = given if given is not None else os.environ.get("SIGNOFF_VDD")
    if v is None:
        raise MapError("no supply: give --vdd or set SIGNOFF_VDD")
    v = spice_float(v)
    if not v > 0:
        raise MapError(f"supply {v:g} V is not positive")
    return v


def cmd_meas(o):
    text = read_deck(o.deck)
    hits = deck_hits(text)
    select = o.select if o.select is not None else os.environ.get("SIGNOFF_HIT_SEL")
    if any(h.gate for h in hits):
        if select is None:
            raise MapError("a gated deck needs --select or SIGNOFF_HIT_SEL")
        pick = int(float(select))
        hits = [h for h in hits if h.gate == pick]
        if len(hits) != 1:
            raise MapError(f"hit_sel = {pick} picks {len(hits)} hits, one is needed")
    path = o.file or os.path.join(os.environ.get("SIGNOFF_DIR", ""), "wave.dat")
    if not o.file and not os.environ.get("SIGNOFF_DIR"):
        raise MapError("no file: give --file or set SIGNOFF_DIR")
    w = read_wrdata(path)
    w.need_scale("time")
    return map_figures(w, hits, deck_param(text, "t_strike"), supply(o.vdd))


# ---------------------------------------------------------------- critical charge

def run_signoff(config, corner, gate, charge, out):
    """One signoff sim of the q deck; its post's figures, or MapError if the run failed."""
    cmd = ["signoff", "sim", config, "strike_map_q", "--corner", corner, "--samples", "0",
           "--at", f"hit_sel={gate}", "--at", f"q_hit={charge:.6g}", "--out", out]
    done = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    logs = sorted(glob.glob(os.path.join(ROOT, out, "spec", "strike_map_q", "**", "post.log"),
                            recursive=True))
    if done.returncode != 0 or len(logs) != 1:
        tail = (done.stdout + done.stderr).strip().splitlines()[-5:]
        raise MapError(f"run at q_hit = {charge:.4g} C failed ({' '.join(cmd)}, exit "
                       f"{done.returncode}, {len(logs)} post logs): " + " | ".join(tail))
    figures = {}
    with open(logs[0]) as f:
        for line in f:
            m = re.fullmatch(r"(\w+) = (\S+)", line.strip())
            if m:
                figures[m.group(1)] = m.group(2)
    return figures


def bisect(votes_at, q_max, halvings):
    """(low, high): high votes and low does not, after `halvings` halvings of [0, q_max];
    None where q_max itself does not vote."""
    if not votes_at(q_max):
        return None
    low, high = 0.0, q_max
    for _ in range(halvings):
        mid = (low + high) / 2
        if votes_at(mid):
            high = mid
        else:
            low = mid
    return low, high


def cmd_qcrit(o):
    deck = os.path.join(ROOT, "benches", "strike_map_q.sp")
    node = o.net.lower()
    picks = [h for h in deck_hits(read_deck(deck))
             if (h.node == node or node_label(h.node) == node) and h.pol == o.pol]
    if len(picks) != 1:
        raise MapError(f"{o.net} {o.pol} is not a hit of benches/strike_map_q.sp "
                       f"(make the map with tools/strike_map.py gen)")
    hit = picks[0]
    runs = []

    def votes_at(charge):
        out = os.path.join(o.out, f"{hit.label}_{o.corner}_{len(runs) + 1}")
        figures = run_signoff(o.config, o.corner, hit.gate, charge, out)
        vote, late = figures.get(f"{hit.label}_vote"), figures.get("late_flag_frac")
        if vote in (None, "failed") or late in (None, "failed"):
            raise MapError(f"run at q_hit = {charge:.4g} C printed no vote or late flag ({out})")
        if float(late) < 0.8:
            raise MapError(f"run at q_hit = {charge:.4g} C: the live strike raised no vote "
                           f"(late_flag_frac = {late}), so the circuit is not alive ({out})")
        runs.append((charge, float(vote)))
        print(f"q_hit {charge / 1e-12:.4f} pC: vote peak {float(vote):.3f} of vdd", flush=True)
        return float(vote) > LOW

    found = bisect(votes_at, spice_float(Q_HIT), o.halvings)
    if found is None:
        print(f"strike_map: {hit.node} {hit.pol} raises no vote at {Q_HIT}C", file=sys.stderr)
        return [("qcrit_pc", None)]
    low, high = found
    return [("qcrit_low_pc", low / 1e-12), ("qcrit_high_pc", high / 1e-12),
            ("qcrit_pc", (low + high) / 2 / 1e-12)]


# ---------------------------------------------------------------- commands

def cmd_nets(_):
    nets = circuit_nets()
    for n in nets:
        print(f"{n.node:<30} {','.join(n.pols):<6} {'shared' if n.shared else f'path {n.path}'}"
              f"  {n.kind}")
    return []


def cmd_gen(o):
    written, stale = generate(o.out, circuit_nets())
    for path in written:
        print(f"wrote {path}")
    for path in stale:
        print(f"removed {path}")
    return []


def main(argv=None):
    p = argparse.ArgumentParser(prog="strike_map.py", description=__doc__.split("\n")[0])
    sub = p.add_subparsers(dest="command", required=True)
    sub.add_parser("nets")
    s = sub.add_parser("gen")
    s.add_argument("--out", default=os.path.join(ROOT, "benches"))
    s = sub.add_parser("meas")
    s.add_argument("--deck", required=True)
    s.add_argument("--file")
    s.add_argument("--vdd")
    s.add_argument("--select")
    s = sub.add_parser("qcrit")
    s.add_argument("--net", required=True)
    s.add_argument("--pol", required=True, choices=["up", "dn"])
    s.add_argument("--corner", required=True)
    s.add_argument("--halvings", type=int, default=6)
    s.add_argument("--config", default="signoff/lerset.toml")
    s.add_argument("--out", default="build/qcrit")
    o = p.parse_args(argv)
    run = {"nets": cmd_nets, "gen": cmd_gen, "meas": cmd_meas, "qcrit": cmd_qcrit}[o.command]
    try:
        figures = run(o)
    except (MapError, MeasError) as e:
        print(f"strike_map: error: {e}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = failed" if value is None else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
