#!/usr/bin/env python3
# ============================================================================
# strike_map.py  strike map over the analog blocks' junction nets
# ============================================================================
"""Junction nets of det_core, thr_string, cmp_bias and the comparators, the strike-map decks
written from them, the figures of a map run, and the critical charge of a net that votes.

    python3 tools/strike_map.py nets
    python3 tools/strike_map.py gen [--out benches] [--uniform NS]
    python3 tools/strike_map.py table RUN_FOLDER...
    python3 tools/strike_map.py meas --deck DECK [--file PATH] [--vdd V] [--select N]
    python3 tools/strike_map.py qcrit --net NET --pol up|dn|bc --corner CORNER

A net pulled down (dn) collects electrons: an HBT collector or emitter, an NMOS diffusion, a
PMOS well. A net pushed up (up) collects holes: an HBT base, a PMOS diffusion. A kit cell's
output takes whatever diffusions drive it inside the cell, both for an inverter. A
base-collector hit (bc) is one current from an HBT's collector to its base. The bases of one
path's detector units (INPUT_KIND) are an input event and have their own bench (base_hit), and
the reference bases (REF_NET) blind the monitor for a stated time (ref_hit), so the map decks
leave both out; the sample decks at fast_cold keep REF_NET.

Each hit starts once the vote, every raw flag and every comparator input (OUT_k - VTAP_k,
averaged over one carrier period) have settled within SETTLE_MV of their rest before the
deck's first hit. A hit on one path is judged on the other two, whose raw flags must stay low,
so it may start while its own path still recovers from an earlier hit on that path; a deck's
hits on one path therefore come last and all on the same path. The last hit of a deck only
has to clear (no flag up, no input nearer its trip point than SETTLE_MV) before the live
strike. meas prints `name = value` lines as tools/lerset_meas.py does; a bad file or deck
prints no figure and exits non-zero.

The windows come from RECOVERY. After a netlist change: gen, run the map and sample decks at
the five corners (signoff sim ... --samples 0), then `table` on those runs prints each hit's
measured settle and clear times with a quarter and 3 ns to spare, and its own offset; a hit
whose window was too short prints None and needs a longer window (`gen --uniform NS` writes
every window NS long). Copy the figures into RECOVERY and gen again.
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
                         period_mean, print_figures, read_wrdata, spice_float, window)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BLOCKS = ("det_core", "thr_string", "cmp_bias", "comparator")
PER_PATH_BLOCK = "comparator"
SUPPLY_PORTS = {"vcc", "vss", "vdd"}
LOW = 0.2                           # a flag that stays low stays at or under 0.2 of vdd
SETTLE_MV = 0.5                     # a settled comparator input is this close to its rest
F0 = 2.2e9
INPUT_KIND = "det_core.b"           # one path's detector bases: base_hit
REF_NET = "xtop.xdet.br"            # the reference bases: ref_hit and the sample decks

# ---- devices and the polarity that each terminal collects
HBT = {"npn13g2", "npn13g2l", "npn13g2v"}
NMOS = {"sg13_lv_nmos", "sg13_hv_nmos"}
PMOS = {"sg13_lv_pmos", "sg13_hv_pmos"}
NO_JUNCTION = {"rppd", "rsil", "rhigh", "cap_cmim", "cap_rfcmim", "cparasitic"}
KIT_CELL = re.compile(r"sg13g2_\w+")

# ---- deck timing
Q_HIT = "0.3p"
T_FIRST = 70e-9                     # the tone's rectified shift is within 0.1 mV by then
T_LIVE = 15e-9                      # the live strike's window at the end
Q_WINDOW = 40e-9                    # the q deck's window between its hit and the live strike
MIN_WINDOW = 5e-9
DECK_MAX = 700e-9                   # a longer deck is split
# The live strike goes on this grid (11 carrier periods), so that the tone, timed from the
# strike, starts at the phase it has in every other bench. A tone switched on at its crest
# without lerset_front.inc's ramp left the inputs up to ~6 mV off for tens of ns.
TONE_GRID = 5e-9

# ---- recovery of each hit: (settle ns, clear ns, own mV)
# settle: the vote, the watched raw flags and inputs back within SETTLE_MV of rest; clear: no
# flag up and no watched input nearer its trip point than SETTLE_MV, which is all that the
# last hit before the live strike needs; own: how far a hit on one path leaves its own input
# OWN_AT after it, which its tap drains slowly. Keys are a shared hit's label or a per-path
# hit's kind and polarity. Worst of the corners from the *_settle_ns, *_clear_ns and *_own_mv
# figures (`table`), each the larger of two measurements. First with det_core and thr_string
# of the tap and base-feed repair (taps to V_L through ~25 kohm, R_S*C_ST star) as schematics:
# the shared hits in 300 ns windows at tt, slow_cold and fast_cold, the per-path hits in 20 ns
# windows at the five corners. Then with each C_T on its replica node and det_core extracted:
# 150 ns windows for the hits on a tap's string side (P, NA, NB, VTAP) and 60 ns for VBN, at
# the five corners and over the 10 samples at fast_cold of the sample decks. The reference
# bases and the reference units' bc hit take far longer to settle and only clear. A hit that
# is not listed gets DEFAULT_WINDOW, and a window that proves too short shows in the unsettled
# figure.
DEFAULT_WINDOW = (20.0, 10.0, 0.0)
OWN_AT = 5e-9
OWN_SMALL_MV = 5.0                  # a smaller own offset needs no partner of the other sign
RECOVERY = {
    "bias_m_up":            (   3,    3,    0),
    "bias_s_dn":            (   3,    3,    0),
    "bias_s_up":            (   3,    3,    0),
    "bias_sb_dn":           (  15,    3,    0),
    "bias_sb_up":           (   3,    3,    0),
    "comparator.d1_dn":     (   5,    5,   -1),
    "comparator.d1_up":     (   5,    5,    0),
    "comparator.d2_dn":     (   7,    7,    0),
    "comparator.d2_up":     (   5,    5,    1),
    "comparator.g1_dn":     (   5,    5,    0),
    "comparator.g2_dn":     (   5,    5,    0),
    "comparator.t_dn":      (   7,    7,    1),
    "comparator.u_dn":      (   3,    3,    0),
    "comparator.u_up":      (   3,    3,    0),
    "comparator.ub_dn":     (   3,    3,    0),
    "comparator.ub_up":     (   3,    3,    0),
    "comparator.x_dn":      (   5,    5,    0),
    "comparator.x_up":      (   5,    5,    0),
    "comparator.y_dn":      (   5,    5,    0),
    "comparator.y_up":      (   5,    5,    0),
    "comparator.z_dn":      (   5,    5,    0),
    "comparator.z_up":      (   5,    5,    0),
    "det_br_up":            ( 800,    5,    0),
    "ibias_dn":             (  91,    5,    0),
    "ibias_up":             ( 181,  181,    0),
    "icmp_dn":              (   5,    5,    0),
    "icmp_ibias_bc":        ( 141,  141,    0),
    "icmp_up":              (   5,    5,    0),
    "out_dn":               (   6,    6,   -3),
    "raw_dn":               (   5,    5,    0),
    "raw_up":               (   5,    5,    0),
    "sbot_det_br_bc":       ( 800,    5,    0),
    "sbot_dn":              ( 182,    5,    0),
    # a pull on a tap's string side after hits that left the struck tap 20-38 mV off: the
    # others stayed 0.5-0.6 mV off, on the safe side, for ~30 ns more (deck 1 at four corners; NA at fast_hot ~45 ns)
    "thr_string.na__dn":    (  50,    5,   23),
    "thr_string.na__up":    (   9,    9,  -36),
    "thr_string.nb__dn":    (  40,    5,   46),
    "thr_string.nb__up":    (   5,    5,  -48),
    "thr_string.p10__dn":   (  40,    5,   17),
    # measured 4 ns after its opposite push, and otherwise only as a deck's last hit: 30 ns,
    # the longest settle of a hit on a tap's string side
    "thr_string.p10__up":   (  30,    5,  -32),
    "thr_string.p11__dn":   (  40,    5,   10),
    "thr_string.p11__up":   (   9,    9,  -27),
    "thr_string.p12__dn":   (  40,    5,   45),
    "thr_string.p12__up":   (   5,    5,  -48),
    "thr_string.p13__dn":   (  40,    5,   26),
    "thr_string.p13__up":   (   9,    9,  -40),
    "thr_string.s0__dn":    (   5,    5,    0),
    "thr_string.s0__up":    (   5,    5,    0),
    "thr_string.s0b__dn":   (   5,    5,    0),
    "thr_string.s0b__up":   (   5,    5,    0),
    "thr_string.s1__dn":    (   5,    5,    0),
    "thr_string.s1__up":    (   5,    5,    0),
    "thr_string.s1b__dn":   (   5,    5,    0),
    "thr_string.s1b__up":   (   5,    5,    1),
    "vbn_dn":               (  20,   20,    0),
    # a push into VBN after a hit that left 0.3 mV crossed back under 0.5 mV only ~13 ns
    # later (sample deck at fast_cold)
    "vbn_up":               (  25,    6,    0),
    "vtap_dn":              (   5,    5,   49),
    "vtap_up":              (   5,    5,  -49),
}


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


def block_pairs(sub):
    """(collector, base) of every HBT whose collector is not its base, each pair once."""
    pairs = []
    for name, nodes, model in sub.devices:
        if model in HBT:
            if len(nodes) < 3:
                raise MapError(f"{sub.name}: {name} has {len(nodes)} nodes, an HBT needs c b e")
            c, b = nodes[0], nodes[1]
            if c != b and (c, b) not in pairs:
                pairs.append((c, b))
    return pairs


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


@dataclass
class Pair:
    collector: str
    base: str
    path: int = 0
    kind: str = ""              # per-path pairs: collector kind:base kind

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


def read_circuit(ip_dir=None, front=None, cells=None):
    """(nets, pairs): every junction net of the analog blocks in lerset_top and every HBT
    collector-base pair of them, as the benches name the nodes."""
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
    pairs = {}         # (collector, base) -> Pair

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

        def place(net):
            """(node, path, kind) of a block net, or None for a supply."""
            if net in ports:
                outer = ports[net]
                if outer in supplies:
                    return None
                family = per_path_index(outer, top_nets)
                return (top_node(outer),) + ((family[1], family[0]) if family else (0, ""))
            if net in SUPPLY_PORTS:
                return None
            node = f"xtop.{inst}.{net}"
            if cmp_path:
                return node, cmp_path, f"{model}.{net}"
            family = per_path_index(net, inner)
            return (node,) + ((family[1], f"{model}.{family[0]}") if family else (0, ""))

        for net, pols in block_junctions(sub, cells).items():
            where = place(net)
            if where:
                add(where[0], pols, where[1], where[2])
        for c, b in block_pairs(sub):
            wc, wb = place(c), place(b)
            if not wc or not wb:
                continue
            paths = {wc[1], wb[1]} - {0}
            if len(paths) > 1:
                raise MapError(f"{inst}: an HBT from {wc[0]} to {wb[0]} joins two paths")
            path = paths.pop() if paths else 0
            kind = f"{wc[2] or node_label(wc[0])}:{wb[2] or node_label(wb[0])}" if path else ""
            pairs.setdefault((wc[0], wb[0]), Pair(wc[0], wb[0], path, kind))
    nets = [Net(node, tuple(sorted(v[0])), v[1], v[2]) for node, v in sorted(found.items())]
    return nets, [pairs[k] for k in sorted(pairs)]


def circuit_nets(ip_dir=None, front=None, cells=None):
    """Every junction net of the analog blocks in lerset_top, as the benches name it."""
    return read_circuit(ip_dir, front, cells)[0]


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


# ---------------------------------------------------------------- hits

@dataclass
class Hit:
    node: str                   # the struck node; a bc hit's collector
    pol: str                    # up, dn or bc
    path: int = 0
    kind: str = ""
    t: float = 0.0
    gate: int = 0               # the q deck's hit_sel value for this hit; 0 in the map decks
    base: str = ""              # a bc hit's base
    window: float = 0.0         # to the next hit or the live strike
    alts: dict = field(default_factory=dict, repr=False)    # per-path kinds: {path: (node, base)}

    @property
    def label(self):
        if self.pol == "bc":
            return f"{node_label(self.node)}_{node_label(self.base)}_bc"
        return f"{node_label(self.node)}_{self.pol}"

    @property
    def source(self):
        scope = f"P{self.path}" if self.path else "S"
        return f"IHIT_{scope}_{self.label}".upper()

    @property
    def key(self):
        """The recovery table's key: a shared hit's label, a per-path hit's kind and polarity."""
        return f"{self.kind}_{self.pol}" if self.path else self.label

    @property
    def nodes(self):
        return (self.node, self.base) if self.pol == "bc" else (self.node,)

    def on(self, path):
        """The same kind and polarity on another path."""
        if path not in self.alts:
            raise MapError(f"{self.kind} has no {self.pol} net on path {path}")
        node, base = self.alts[path]
        return Hit(node, self.pol, path, self.kind, base=base, alts=self.alts)


def required(nets, pairs=()):
    """(shared (node, pol) pairs, per-path (kind, pol) pairs) that the map, base_hit and
    ref_hit together must hit; a bc hit counts as (collector, 'bc') or (pair kind, 'bc')."""
    shared = {(n.node, p) for n in nets if n.shared for p in n.pols}
    shared |= {(p.collector, "bc") for p in pairs if p.shared}
    kinds = {(n.kind, p) for n in nets if not n.shared for p in n.pols}
    kinds |= {(p.kind, "bc") for p in pairs if not p.shared}
    return shared, kinds


def input_event(hit_or_kind):
    """A hit (or kind) on one path's detector bases, which base_hit takes."""
    kind = hit_or_kind if isinstance(hit_or_kind, str) else hit_or_kind.kind
    return kind == INPUT_KIND or kind.endswith(":" + INPUT_KIND)


def all_hits(nets, pairs):
    """Every shared net with each polarity and each shared bc pair, then each per-path kind
    (nets and bc pairs) once a polarity, the paths taken in turn."""
    hits = [Hit(n.node, p) for n in nets if n.shared for p in n.pols]
    hits += [Hit(p.collector, "bc", base=p.base) for p in pairs if p.shared]
    by_kind = {}
    for n in nets:
        if not n.shared:
            for pol in n.pols:
                by_kind.setdefault((n.kind, pol), {})[n.path] = (n.node, "")
    for p in pairs:
        if not p.shared:
            by_kind.setdefault((p.kind, "bc"), {})[p.path] = (p.collector, p.base)
    for turn, (kind, pol) in enumerate(sorted(by_kind)):
        alts = by_kind[(kind, pol)]
        k = sorted(alts)[turn % len(alts)]
        hits.append(Hit(alts[k][0], pol, k, kind, base=alts[k][1], alts=alts))
    return hits


def check_special(nets):
    """INPUT_KIND and REF_NET must still name nets of the netlists."""
    if not any(n.kind == INPUT_KIND for n in nets):
        raise MapError(f"no per-path net of kind {INPUT_KIND} in the netlists: set INPUT_KIND in "
                       f"tools/strike_map.py to the detector bases' kind")
    if not any(n.node == REF_NET and n.shared for n in nets):
        raise MapError(f"{REF_NET} is no shared junction net of the netlists: set REF_NET in "
                       f"tools/strike_map.py to the reference bases")


def map_hits(nets, pairs):
    """The hits of the five-corner map: all but those on the detector bases and the push into
    the reference bases (the reference units' bc hit stays)."""
    check_special(nets)
    return [h for h in all_hits(nets, pairs) if not input_event(h) and h.node != REF_NET]


SAMPLE_NETS = ("ibias", "xtop.vbn", "xtop.icmp", "xtop.sbot", REF_NET)
SAMPLE_TAP = ("vtap", "up")


def sample_hits(nets, pairs):
    """The hits that move every path, for the samples at fast_cold: each polarity of the
    shared bias and string nets, the reference bases, the bias sink's bc hit (the pair whose
    base is IBIAS) and one tap pushed up."""
    check_special(nets)
    hits = [h for h in all_hits(nets, pairs) if not h.path and h.pol != "bc" and h.node in SAMPLE_NETS]
    hits += [h for h in all_hits(nets, pairs) if h.pol == "bc" and not h.path and h.base == "ibias"]
    tap = [n for n in nets if n.kind == SAMPLE_TAP[0] and SAMPLE_TAP[1] in n.pols]
    if not tap:
        raise MapError(f"no per-path net of kind {SAMPLE_TAP[0]} with a {SAMPLE_TAP[1]} junction")
    hits.append(Hit(tap[0].node, SAMPLE_TAP[1], tap[0].path, tap[0].kind))
    missing = set(SAMPLE_NETS) - {h.node for h in hits}
    if missing or not any(h.pol == "bc" for h in hits):
        raise MapError(f"the sample hits miss {sorted(missing) or 'the bc hit on ibias'}")
    return hits


# ---------------------------------------------------------------- decks from the hits

def recovery(hit, table=None, uniform=None):
    """(settle, clear) in seconds and the own offset in mV of a hit."""
    if uniform is not None:
        return uniform, uniform, 0.0
    settle, clear, own = (table if table is not None else RECOVERY).get(hit.key, DEFAULT_WINDOW)
    return max(settle * NS, MIN_WINDOW), max(clear * NS, MIN_WINDOW), own


def deck_length(hits, rec):
    """Simulated time of a deck: the hits' windows, the last one only cleared."""
    if not hits:
        return T_FIRST + T_LIVE
    t = T_FIRST + sum(rec(h)[0] for h in hits[:-1]) + rec(hits[-1])[1]
    return math.ceil(round(t / TONE_GRID, 6)) * TONE_GRID + T_LIVE


def order_path(hits, last, rec):
    """A deck's hits on one path, each next one the hit that keeps the sum of their own
    offsets nearest zero, so that the path's tap never drifts far enough to move the other
    taps; last (if any) closes the deck."""
    rest, ordered, total = [h for h in hits if h is not last], [], 0.0
    while rest:
        pick = min(rest, key=lambda h: (abs(total + rec(h)[2]), -abs(rec(h)[2]), h.key))
        rest.remove(pick)
        ordered.append(pick)
        total += rec(pick)[2]
    return ordered + ([last] if last else [])


def plan(hits, rec=None, deck_max=DECK_MAX):
    """Decks of hits, each [shared hits] + [hits on one path] or [shared hits] + [one shared
    hit that only has to clear]. The own offsets of a path's hits add up on its tap, which
    drains slowly into the string, so the hits that leave large offsets are dealt to the path
    decks with each deck's sum near zero; what can't cancel closes decks, since the last hit
    only has to clear. A shared hit that saves more by going last than a deck's overhead gets
    a deck of its own; the other shared hits open the decks, each in the shortest."""
    rec = rec or (lambda h: recovery(h))
    overhead = T_FIRST + T_LIVE
    mine = sorted((h for h in hits if h.path), key=lambda h: h.key)
    big = sorted((h for h in mine if abs(rec(h)[2]) >= OWN_SMALL_MV),
                 key=lambda h: (-abs(rec(h)[2]), h.key))
    small = [h for h in mine if abs(rec(h)[2]) < OWN_SMALL_MV]
    span = sum(rec(h)[0] for h in mine)
    count = max(min(len(PATHS), len(mine)), math.ceil(span / max(deck_max - overhead, 1e-9)))
    path_decks = [{"hits": [], "last": None} for _ in range(count if mine else 0)]

    # last hits: those that bring the sum of every offset nearest zero
    total = sum(rec(h)[2] for h in big)
    for d in path_decks:
        pick = min(big, key=lambda h: (abs(total - rec(h)[2]), h.key), default=None)
        if pick is None or abs(total - rec(pick)[2]) >= abs(total):
            break
        d["last"] = pick
        big.remove(pick)
        total -= rec(pick)[2]

    def length(d):
        return sum(rec(h)[0] for h in d["hits"]) + (rec(d["last"])[1] if d["last"] else 0)

    def offset(d):
        return sum(rec(h)[2] for h in d["hits"])

    for h in big:
        min(path_decks, key=lambda d: (abs(offset(d) + rec(h)[2]), length(d)))["hits"].append(h)
    for h in sorted(small, key=lambda h: (-rec(h)[0], h.key)):
        min(path_decks, key=length)["hits"].append(h)
    decks = []
    for i, d in enumerate(path_decks):
        k = PATHS[i % len(PATHS)]
        moved = [h.on(k) if h.alts else h for h in d["hits"]]
        last = (d["last"].on(k) if d["last"].alts else d["last"]) if d["last"] else None
        if moved or last:
            decks.append(order_path(moved, last, rec))

    shared = sorted((h for h in hits if not h.path), key=lambda h: (-rec(h)[0], h.label))
    fillers = []
    for h in shared:
        if rec(h)[0] - rec(h)[1] > overhead:
            decks.append([h])
        else:
            fillers.append(h)
    if not decks and fillers:
        decks.append([fillers.pop()])
    for h in fillers:
        min(decks, key=lambda d: deck_length(d, rec)).insert(0, h)
    return decks


def place(hits, rec):
    """Hit times along a deck; each hit's window runs to the next, the last one's to the live
    strike. Returns the live strike's time."""
    t = T_FIRST
    for i, h in enumerate(hits):
        h.t = t
        h.window = rec(h)[1] if i == len(hits) - 1 else rec(h)[0]
        t = round((t + h.window) / 1e-10) * 1e-10
    t_strike = math.ceil(round(t / TONE_GRID, 6)) * TONE_GRID
    hits[-1].window = round((t_strike - hits[-1].t) / 1e-10) * 1e-10
    return t_strike


# ---------------------------------------------------------------- deck text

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
    return f"{value / NS:.6g}n"


def source_line(hit, amplitude):
    if hit.pol == "bc":
        plus, minus = hit.node, hit.base
    else:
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
                      f"from={seconds(h.t - 1e-9)} to={seconds(h.t + min(h.window, 20e-9))}",
                      f"let q_hit_pc = q_hit{i}*1e12", "print q_hit_pc"]
    return lines + [".endc"]


def banner(name, what):
    rule = "* " + "=" * 76
    return [rule, f"* {name}  {what}", rule]


def hit_table(hits, windows=True):
    rows = ["* net                          polarity  path  kind" + ("                 window" if windows else "")]
    for h in hits:
        net = f"{h.node}>{h.base}" if h.pol == "bc" else h.node
        row = f"* {net:<28} {h.pol:<9} {h.path or 'all':<5} {h.kind or 'shared':<20}"
        rows.append((row + f" {h.window / NS:g} ns" if windows else row).rstrip())
    return rows


def map_deck(name, what, hits, rec, notes):
    t_strike = place(hits, rec)
    lines = [f"{name}: 0.3 pC on junction nets one at a time under the tone, then a 30 mV LNA strike"]
    lines += banner(f"{name}.sp", what)
    lines += ["* Written by tools/strike_map.py gen from ip/*.spice; run it again after a netlist",
              "* changes. Each hit's window is its measured recovery (the table in the tool).",
              *notes,
              ".include lerset_front.inc",
              "* in phase with the tone, since the late strike only shows the circuit alive",
              ".param phi=0",
              f".param a_strike=30m t_strike={seconds(t_strike)} q_hit={Q_HIT}", "",
              "* ---- hits, each in a window that its recovery needs"]
    lines += hit_table(hits)
    lines += [source_line(h, "q_hit/180p") for h in hits]
    lines += [f".tran 20p {seconds(t_strike + T_LIVE)} 0 20p", ""]
    lines += probes([n for h in hits for n in h.nodes], hits)
    return "\n".join(lines) + "\n"


MAP_NOTES = ["* A shared net may raise no vote and no raw flag; a net of one path may raise that",
             "* path's raw flag only."]
SAMPLE_NOTES = ["* Run with 10 mismatch samples at fast_cold: the hits that move every path.",
                "* None may raise the vote."]


def q_deck(hits):
    """Every hit of the map, a per-path one on each path, at one time, each gated by hit_sel,
    with its charge q_hit."""
    hits = [x for h in hits for x in ([h.on(k) for k in sorted(h.alts)] if h.alts else [h])]
    t_strike = T_FIRST + Q_WINDOW
    lines = ["strike_map_q: one hit of charge q_hit on the net that hit_sel picks, then a 30 mV LNA strike"]
    lines += banner("strike_map_q.sp", "critical charge of one net of the strike map")
    lines += ["* Written by tools/strike_map.py gen from ip/*.spice. make qcrit sets hit_sel and",
              "* q_hit; hit_sel = 0 strikes nothing.",
              ".include lerset_front.inc",
              "* in phase with the tone, since the late strike only shows the circuit alive",
              ".param phi=0",
              f".param a_strike=30m t_strike={seconds(t_strike)}",
              f".param hit_sel=0 q_hit={Q_HIT}", "",
              "* ---- hits, hit_sel = 1, 2, ... in this order"]
    lines += hit_table(hits, windows=False)
    for i, h in enumerate(hits, start=1):
        h.t, h.gate, h.window = T_FIRST, i, Q_WINDOW
        lines.append(source_line(h, f"hit_sel=={i}?q_hit/180p:0"))
    lines += [f".tran 20p {seconds(t_strike + T_LIVE)} 0 20p", ""]
    lines += probes([n for h in hits for n in h.nodes], [])
    return "\n".join(lines) + "\n"


def generate(out_dir, nets, pairs, uniform=None, table=None):
    """Write the map decks, the sample decks and the q deck; remove stale map decks."""
    rec = lambda h: recovery(h, table, uniform)  # noqa: E731
    written = []

    def write(name, text):
        path = os.path.join(out_dir, f"{name}.sp")
        with open(path, "w") as f:
            f.write(text)
        written.append(path)

    decks = plan(map_hits(nets, pairs), rec)
    for i, hits in enumerate(decks, start=1):
        write(f"strike_map{i}", map_deck(f"strike_map{i}", f"strike map, deck {i} of {len(decks)}",
                                         hits, rec, MAP_NOTES))
    samples = plan(sample_hits(nets, pairs), rec)
    for i, hits in enumerate(samples, start=1):
        write(f"strike_map_mc{i}", map_deck(f"strike_map_mc{i}",
                                            f"hits that move every path, deck {i} of {len(samples)}",
                                            hits, rec, SAMPLE_NOTES))
    write("strike_map_q", q_deck(map_hits(nets, pairs)))
    pattern = os.path.join(out_dir, "strike_map*.sp")
    stale = sorted(set(glob.glob(pattern)) - set(written))
    for path in stale:
        os.remove(path)
    return written, stale


# ---------------------------------------------------------------- reading a deck

_SOURCE = re.compile(r"(ihit_(s|p[123])_(\w+)_(up|dn|bc))\s+(\S+)\s+(\S+)\s+exp\(\s*0\s+\{([^}]*)\}"
                     r"\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*\)")
_GATE = re.compile(r"hit_sel==(\d+)\?q_hit/180p:0")


def deck_hits(text):
    """The hits of a map deck, checked: direction against the name, a 20 ps rise and a 200 ps
    fall that start together, and the charge parameter in the amplitude. Each hit's window
    runs to the next hit, the last one's to t_strike when the deck sets it."""
    hits = []
    for line in spice_lines(text):
        if not line.startswith("ihit_"):
            continue
        m = _SOURCE.fullmatch(line)
        if not m:
            raise MapError(f"hit source not understood: {line}")
        name, scope, label, pol, plus, minus, amp, td1, tau1, td2, tau2 = m.groups()
        if pol == "bc":
            if "0" in (plus, minus):
                raise MapError(f"{name}: a bc hit runs from a collector to a base, not to ground")
            node, base = plus, minus
            if f"{node_label(node)}_{node_label(base)}" != label:
                raise MapError(f"{name}: its name does not match its nodes {node} and {base}")
        else:
            if (plus, minus).count("0") != 1:
                raise MapError(f"{name}: one end must be ground")
            node, direction, base = (minus, "up", "") if plus == "0" else (plus, "dn", "")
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
        hits.append(Hit(node, pol, path, t=t1, gate=int(gate.group(1)) if gate else 0, base=base))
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
    """How far the struck node moves in its hit's direction from its value at the hit, in mV;
    a bc hit's base, which it pushes up."""
    node, up = (hit.base, True) if hit.pol == "bc" else (hit.node, hit.pol == "up")
    v = clip(w.t, w.real(column(node)), a, b)[1]
    move = np.max(v) - v[0] if up else v[0] - np.min(v)
    return float(move) / 1e-3


def windows(hits, t_strike):
    """Each hit's window runs to the next hit, the last to the live strike."""
    ordered = sorted(hits, key=lambda h: h.t)
    ends = [h.t for h in ordered[1:]] + [t_strike]
    for h, end in zip(ordered, ends):
        if end - h.t < MIN_WINDOW - 1e-12:
            raise MapError(f"{h.source}: its window {h.t:g}..{end:g} s is under "
                           f"{MIN_WINDOW / NS:g} ns")
    return list(zip(ordered, ends))


class Inputs:
    """Comparator inputs out_k - vtap_k averaged over one carrier period, and their rest
    before the deck's first hit."""

    def __init__(self, w, t_rest, f0=F0):
        if t_rest - w.t[0] < 2 / f0:
            raise MapError(f"the first hit at {t_rest:g} s leaves no rest to read")
        self.t, means = None, []
        for k in PATHS:
            u, m = period_mean(w.t, w.real(f"out{k}") - w.real(f"vtap{k}"), w.t[0], w.t[-1], f0)
            self.t = u
            means.append(m)
        self.v = np.vstack(means)
        self.rest = np.array([self.at(t_rest)[i] for i in range(len(PATHS))])

    def at(self, t):
        return np.array([np.interp(t, self.t, row) for row in self.v])


def watched(hit):
    """Indexes (0-based) of the paths whose flags and inputs judge a hit: the other two for a
    hit on one path, all three for a shared hit."""
    return [k - 1 for k in PATHS if k != hit.path]


def last_bad(t, bad, a, b):
    """The last time in [a, b] where bad holds, less a; 0 if it never does, None if it still
    does at b."""
    inside = (t >= a) & (t <= b)
    tt, bb = t[inside], bad[inside]
    if not bb.any():
        return 0.0
    if bb[-1]:
        return None
    return float(tt[np.nonzero(bb)[0][-1]] - a)


def recovery_ns(w, inputs, hit, a, b, vdd, clear_only):
    """Time from a to the hit's recovery within [a, b], in ns: the vote, the watched raw flags
    and the watched inputs settled (clear_only: no watched input nearer its trip point than
    SETTLE_MV); None if it has not recovered by b."""
    band = SETTLE_MV * 1e-3
    paths = watched(hit)
    flags = np.vstack([w.real("flag")] + [w.real(f"raw{k + 1}") for k in paths]) / vdd
    t_flag = last_bad(w.t, np.max(flags, axis=0) > LOW, a, b)
    dev = inputs.v[paths] - inputs.rest[paths][:, None]
    off = (dev < -band) if clear_only else (np.abs(dev) > band)
    t_in = last_bad(inputs.t, np.any(off, axis=0), a, b)
    if t_flag is None or t_in is None:
        return None
    return max(t_flag, t_in) / NS


def own_mv(inputs, hit, b):
    """How far a hit on one path moves its own input from the hit to OWN_AT after it (or its
    window's end, if sooner), in mV."""
    k = hit.path - 1
    end = min(hit.t + OWN_AT, b)
    return float(inputs.at(end)[k] - inputs.at(hit.t)[k]) / 1e-3


def unsettled_at(w, inputs, hit, vdd):
    """Whether the vote, a watched raw flag or a watched input is off its rest at the hit's
    start (the input averaged over the period before it)."""
    paths = watched(hit)
    flags = [float(np.interp(hit.t, w.t, w.real(n))) / vdd
             for n in ["flag"] + [f"raw{k + 1}" for k in paths]]
    dev = inputs.at(hit.t)[paths] - inputs.rest[paths]
    return max(flags) > LOW or bool(np.any(np.abs(dev) > SETTLE_MV * 1e-3))


def map_figures(w, hits, t_strike, vdd, f0=F0):
    spans = windows(hits, t_strike)
    inputs = Inputs(w, spans[0][0].t, f0)
    rows, per_hit = [], []
    for i, (hit, end) in enumerate(spans):
        a, b = window(w, hit.t, end, hit.source)
        vote = peak_frac(w, "flag", vdd, a, b)
        raws = [peak_frac(w, f"raw{k}", vdd, a, b) for k in PATHS]
        unsettled = i > 0 and unsettled_at(w, inputs, hit, vdd)
        if unsettled:
            note(f"{hit.source}: starts before the vote, the raw flags or the inputs that judge "
                 f"it have settled")
        margin = middle_margin_mv(w, a, b)
        moved = excursion_mv(w, hit, a, b) if all(column(n) in w for n in hit.nodes) else None
        rows.append((hit, vote, raws, margin, unsettled))
        per_hit += [(f"{hit.label}_vote", vote)]
        per_hit += [(f"{hit.label}_raw{k}", r) for k, r in zip(PATHS, raws)]
        per_hit += [(f"{hit.label}_dv_mv", moved), (f"{hit.label}_margin_mv", margin),
                    (f"{hit.label}_settle_ns", recovery_ns(w, inputs, hit, a, b, vdd, False)),
                    (f"{hit.label}_clear_ns", recovery_ns(w, inputs, hit, a, b, vdd, True))]
        if hit.path:
            per_hit.append((f"{hit.label}_own_mv", own_mv(inputs, hit, b)))
    figs = [("hits", len(rows)),
            ("votes", sum(1 for r in rows if r[1] > LOW)),
            ("vote_peak_frac", max(r[1] for r in rows)),
            ("vote_margin_mv", min(r[3] for r in rows)),
            ("unsettled", sum(1 for r in rows if r[4])),
            ("rest_min_mv", float(np.min(inputs.rest)) / 1e-3)]
    shared = [max(raws) for hit, _, raws, _, _ in rows if not hit.path]
    foreign = [raw for hit, _, raws, _, _ in rows if hit.path
               for k, raw in zip(PATHS, raws) if k != hit.path]
    figs.append(("raw_frac", max(shared + foreign)))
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
    return map_figures(w, hits, deck_param(text, "t_strike"), supply(o.vdd), o.f0)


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
    nets, pairs = read_circuit()
    for n in nets:
        print(f"{n.node:<30} {','.join(n.pols):<6} {'shared' if n.shared else f'path {n.path}'}"
              f"  {n.kind}")
    for p in pairs:
        print(f"{p.collector + '>' + p.base:<30} {'bc':<6} {'shared' if p.shared else f'path {p.path}'}"
              f"  {p.kind}")
    return []


def run_figures(path):
    """{name: value or None} of a post.log's `name = value` lines."""
    figures = {}
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise MapError(f"cannot read {path}: {e.strerror}") from None
    for line in lines:
        m = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if m:
            figures[m.group(1)] = None if m.group(2) == "failed" else float(m.group(2))
    return figures


def recovery_table(runs, nets, pairs):
    """{key: (settle ns, clear ns, own mV)} from map runs [(deck text, figures)]: the longest
    settle and clear and the own offset of largest size over the runs; None where a run's
    window was too short to show it."""
    kinds = {(n.node, ""): n.kind for n in nets}
    kinds.update({(p.collector, p.base): p.kind for p in pairs})
    table = {}
    for text, figures in runs:
        for hit in deck_hits(text):
            hit.kind = kinds.get((hit.node, hit.base), "") if hit.path else ""
            if hit.path and not hit.kind:
                raise MapError(f"{hit.node} is no per-path net of the netlists")
            if f"{hit.label}_settle_ns" not in figures:
                raise MapError(f"a run prints no {hit.label}_settle_ns")
            old = table.get(hit.key, (0.0, 0.0, 0.0))
            settle, clear = figures[f"{hit.label}_settle_ns"], figures[f"{hit.label}_clear_ns"]
            own = figures.get(f"{hit.label}_own_mv") or 0.0
            table[hit.key] = (None if settle is None or old[0] is None else max(settle, old[0]),
                              None if clear is None or old[1] is None else max(clear, old[1]),
                              own if abs(own) > abs(old[2]) else old[2])
    return table


def cmd_table(o):
    nets, pairs = read_circuit(o.ip, o.front)
    runs = []
    for folder in o.runs:
        for log in sorted(glob.glob(os.path.join(folder, "**", "post.log"), recursive=True)):
            deck = os.path.join(os.path.dirname(log), "run.sp")
            text = read_deck(deck)
            if any(line.startswith("ihit_") for line in spice_lines(text)):
                runs.append((text, run_figures(log)))
    if not runs:
        raise MapError(f"no map run (post.log beside a run.sp with hits) under {' '.join(o.runs)}")
    def window_ns(v):
        return "None" if v is None else f"{math.ceil(1.25 * v + 3):d}"

    # windows with a quarter and 3 ns to spare; None where a window was too short to tell
    for key, (settle, clear, own) in sorted(recovery_table(runs, nets, pairs).items()):
        print(f'    "{key}": ({window_ns(settle)}, {window_ns(clear)}, {own:.0f}),')
    return []


def cmd_gen(o):
    nets, pairs = read_circuit(o.ip, o.front)
    uniform = o.uniform * NS if o.uniform is not None else None
    written, stale = generate(o.out, nets, pairs, uniform)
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
    s.add_argument("--uniform", type=float, help="every window this many ns, to measure recoveries")
    s.add_argument("--ip", help="netlists other than ip/ (a scratch copy)")
    s.add_argument("--front", help="bench front end other than benches/lerset_front.inc")
    s = sub.add_parser("table")
    s.add_argument("runs", nargs="+", help="signoff sim output folders of map runs")
    s.add_argument("--ip", help="netlists other than ip/ (a scratch copy)")
    s.add_argument("--front", help="bench front end other than benches/lerset_front.inc")
    s = sub.add_parser("meas")
    s.add_argument("--deck", required=True)
    s.add_argument("--file")
    s.add_argument("--vdd")
    s.add_argument("--select")
    s.add_argument("--f0", type=float, default=F0)
    s = sub.add_parser("qcrit")
    s.add_argument("--net", required=True)
    s.add_argument("--pol", required=True, choices=["up", "dn", "bc"])
    s.add_argument("--corner", required=True)
    s.add_argument("--halvings", type=int, default=6)
    s.add_argument("--config", default="signoff/lerset.toml")
    s.add_argument("--out", default="build/qcrit")
    o = p.parse_args(argv)
    run = {"nets": cmd_nets, "gen": cmd_gen, "table": cmd_table, "meas": cmd_meas,
           "qcrit": cmd_qcrit}[o.command]
    try:
        figures = run(o)
    except (MapError, MeasError) as e:
        print(f"strike_map: error: {e}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
