#!/usr/bin/env python3
# ============================================================================
# gates_to_spice.py  flow gate netlist to a kit-cell SPICE subcircuit
# ============================================================================
import argparse
import os
import re
import sys
from pathlib import Path

SUPPLIES = {"VDD": "VCC", "VSS": "VSS"}
# Cells with no function in the circuit: fill and decap only load the rails, an antenna diode
# only guards a gate during manufacture.
LEFT_OUT = re.compile(r"^sg13g2_(fill|decap|antenna)")
_C_UNITS = {"FF": 1.0, "PF": 1e3, "NF": 1e6, "UF": 1e9, "F": 1e15}


class NetlistError(Exception):
    """An input that no subcircuit may be written from."""


# ---------------------------------------------------------------- kit cells

def kit_ports(path):
    """Port order of every .subckt in the kit's SPICE, by cell name."""
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise NetlistError(f"kit SPICE {path}: {e}") from None
    text = re.sub(r"\n\+", " ", text)
    ports = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1]] = words[2:]
    if not ports:
        raise NetlistError(f"kit SPICE {path}: no subcircuits")
    return ports


# ---------------------------------------------------------------- Verilog

_TOKEN = re.compile(r"\\(\S+)\s|([A-Za-z_][A-Za-z0-9_$]*)|(\d+'[bBhHdD][0-9a-fA-FxXzZ_]+)|(\d+)|(\S)")


def _tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    tokens = []
    for m in _TOKEN.finditer(text + " "):
        escaped, name, constant, number, other = m.groups()
        if escaped is not None:
            tokens.append(("name", escaped))
        elif name is not None:
            tokens.append(("name", name))
        elif constant is not None or number is not None:
            tokens.append(("const", constant or number))
        else:
            tokens.append(("punct", other))
    return tokens


class _Reader:
    def __init__(self, tokens):
        self.tokens = tokens
        self.at = 0

    def peek(self):
        return self.tokens[self.at] if self.at < len(self.tokens) else ("end", "")

    def take(self, kind=None, value=None):
        token = self.peek()
        if token[0] == "end" or (kind and token[0] != kind) or (value and token[1] != value):
            want = value or kind or "a token"
            raise NetlistError(f"gate netlist: expected {want}, found {token[1]!r}")
        self.at += 1
        return token[1]

    def name(self):
        return self.take("name")


def parse_verilog(text):
    """(module name, ports, instances [(cell, name, {pin: net or None})], aliases [(a, b)])."""
    reader = _Reader(_tokens(text))
    reader.take("name", "module")
    module = reader.name()
    ports = []
    reader.take("punct", "(")
    while True:
        ports.append(reader.name())
        if reader.take("punct") == ")":
            break
    reader.take("punct", ";")
    declared = {}
    instances, aliases = [], []
    while True:
        word = reader.name()
        if word == "endmodule":
            break
        if word in ("input", "output", "inout", "wire"):
            if reader.peek() == ("punct", "["):
                raise NetlistError("gate netlist: buses are not supported")
            while True:
                declared[reader.name()] = word
                if reader.take("punct") == ";":
                    break
        elif word == "assign":
            left = reader.name()
            reader.take("punct", "=")
            if reader.peek()[0] == "const":
                raise NetlistError(f"gate netlist: {left} is tied to a constant (the flow uses tie cells)")
            right = reader.name()
            reader.take("punct", ";")
            aliases.append((left, right))
        else:
            name = reader.name()
            pins = {}
            reader.take("punct", "(")
            while reader.peek() != ("punct", ")"):
                reader.take("punct", ".")
                pin = reader.name()
                reader.take("punct", "(")
                if reader.peek()[0] == "const":
                    raise NetlistError(f"gate netlist: {name}.{pin} is tied to a constant")
                net = None if reader.peek() == ("punct", ")") else reader.name()
                reader.take("punct", ")")
                if pin in pins:
                    raise NetlistError(f"gate netlist: {name}.{pin} connected twice")
                pins[pin] = net
                if reader.peek() == ("punct", ","):
                    reader.take()
            reader.take("punct", ")")
            reader.take("punct", ";")
            instances.append((word, name, pins))
    for port in ports:
        if declared.get(port) not in ("input", "output"):
            raise NetlistError(f"gate netlist: port {port} has no input or output declaration")
    for _, name, pins in instances:
        for net in pins.values():
            if net is not None and net not in declared:
                raise NetlistError(f"gate netlist: {name} uses the undeclared net {net}")
    return module, ports, instances, aliases


# ---------------------------------------------------------------- SPEF

def parse_spef(text):
    """Total capacitance of each net in fF, from the *D_NET lines."""
    unit = re.search(r"^\*C_UNIT\s+([0-9.eE+-]+)\s+([A-Za-z]+)\s*$", text, re.M)
    if not unit or unit.group(2).upper() not in _C_UNITS:
        raise NetlistError("SPEF: no *C_UNIT line that can be read")
    scale = float(unit.group(1)) * _C_UNITS[unit.group(2).upper()]
    names = {}
    section = re.search(r"^\*NAME_MAP\s*\n(.*?)(?=^\*[A-Z])", text, re.M | re.S)
    if section:
        for line in section.group(1).splitlines():
            if line.strip():
                key, _, value = line.strip().partition(" ")
                names[key] = value.strip().replace("\\", "")
    loads = {}
    for m in re.finditer(r"^\*D_NET\s+(\S+)\s+(\S+)\s*$", text, re.M):
        net = names.get(m.group(1), m.group(1).replace("\\", ""))
        try:
            value = float(m.group(2)) * scale
        except ValueError:
            raise NetlistError(f"SPEF: capacitance of {net} is {m.group(2)!r}") from None
        if value < 0 or net in loads:
            raise NetlistError(f"SPEF: net {net} given twice or negative")
        loads[net] = value
    if not loads:
        raise NetlistError("SPEF: no *D_NET")
    if text.count("*D_NET") != len(loads):
        raise NetlistError("SPEF: a *D_NET line that can't be read")
    return loads


# ---------------------------------------------------------------- writer

def _spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def to_spice(verilog, spef, kit, subckt_ports, source=""):
    """The subcircuit's text."""
    module, ports, instances, aliases = parse_verilog(verilog)
    loads = parse_spef(spef)

    signal_ports = [p for p in subckt_ports if p not in SUPPLIES.values()]
    if sorted(signal_ports) != sorted(ports):
        raise NetlistError(f"ports {' '.join(subckt_ports)} differ from the netlist's {' '.join(ports)}")
    if [p for p in subckt_ports if p in SUPPLIES.values()] != ["VCC", "VSS"]:
        raise NetlistError("the subcircuit's ports must hold VCC and VSS")

    # assign statements join two nets; a port keeps its own name
    joined = {}

    def find(net):
        while joined.get(net, net) != net:
            net = joined[net]
        return net

    for left, right in aliases:
        a, b = find(left), find(right)
        if a != b:
            if a in ports and b in ports:
                raise NetlistError(f"gate netlist: ports {a} and {b} are joined")
            keep, drop = (a, b) if a in ports else (b, a)
            joined[drop] = keep

    used = set()
    rows, left_out = [], []
    dangling = 0
    for cell, name, pins in instances:
        if LEFT_OUT.match(cell):
            left_out.append(cell)
            continue
        if cell not in kit:
            raise NetlistError(f"gate netlist: {cell} is not a kit cell")
        nodes = []
        for pin in kit[cell]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            if pin not in pins:
                raise NetlistError(f"gate netlist: {name} ({cell}) leaves pin {pin} out")
            if pins[pin] is None:
                dangling += 1
                nodes.append(f"open{dangling}")
                continue
            net = find(pins[pin])
            used.add(net)
            nodes.append(net if net in ports else _spice_name(net))
        extra = set(pins) - set(kit[cell])
        if extra:
            raise NetlistError(f"gate netlist: {name} ({cell}) has no pin {', '.join(sorted(extra))}")
        rows.append((f"X{_spice_name(name)}", nodes, cell))

    names = [r[0].lower() for r in rows]
    if len(set(names)) != len(names):
        raise NetlistError("gate netlist: two instances share a SPICE name")
    spice_nets = {}
    for net in used:
        spice_nets.setdefault((net if net in ports else _spice_name(net)).lower(), set()).add(net)
    clash = [n for n, s in spice_nets.items() if len(s) > 1 or n in ("vcc", "vss")]
    if clash:
        raise NetlistError(f"gate netlist: nets clash in SPICE: {', '.join(sorted(clash))}")

    missing = sorted(n for n in used if n not in loads)
    if missing:
        raise NetlistError(f"SPEF: no capacitance for {', '.join(missing)}")

    lines = [
        "* " + "=" * 76,
        f"* lerset_logic.spice  {module} from the flow, in kit cells",
        "* " + "=" * 76,
    ]
    if source:
        lines.append(f"* Written by tools/gates_to_spice.py from {source}.")
    lines.append(f"* Fill, decap and antenna cells have no function here and are left out ({len(left_out)}).")
    lines.append("* Wire loads: each net's total from the flow's SPEF, coupling taken to VSS.")
    lines.append(f".subckt {module} {' '.join(subckt_ports)}")
    lines.append("")
    lines.append("* ---- cells")
    width = max(len(r[0]) for r in rows)
    for inst, nodes, cell in rows:
        lines.append(f"{inst:<{width}}  {' '.join(nodes)}  {cell}")
    lines.append("")
    lines.append("* ---- wire loads")
    nodes = [net if net in ports else _spice_name(net)
             for net in sorted(used, key=lambda n: (n not in ports, n))]
    width = max(len(n) for n in nodes) + 2
    for net, node in zip(sorted(used, key=lambda n: (n not in ports, n)), nodes):
        lines.append(f"{'XW' + node:<{width}}  {node:<{width - 2}}  VSS  cparasitic  c={loads[net]:.4g}f")
    lines.append(f".ends {module}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("verilog")
    parser.add_argument("spef")
    parser.add_argument("--kit", default=os.path.join(os.environ.get("PDK_ROOT", ""),
                        "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"))
    parser.add_argument("--ports", default="VCC VSS RAW1 RAW2 RAW3 CLR FLAG EVENT")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        text = to_spice(Path(args.verilog).read_text(), Path(args.spef).read_text(),
                        kit_ports(args.kit), args.ports.split(),
                        source=f"the flow's {Path(args.verilog).name} and {Path(args.spef).name}")
    except (NetlistError, OSError) as e:
        print(f"gates_to_spice: {e}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
