# ============================================================================
# test_gates_to_spice.py  the flow-netlist to SPICE generator
# ============================================================================
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import gates_to_spice as g2s  # noqa: E402

CASES = ROOT / "tests" / "cases" / "gates"
PORTS = "VCC VSS A B CK Y Q".split()

# A hand-written parasitics file in the SPEF form the flow writes, one lumped C a net.
MINI_SPEF = """\
*SPEF "ieee 1481-1999"
*DESIGN "mini"
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM

*NAME_MAP
*1 A
*2 B
*3 CK
*4 Q
*5 Y
*6 n1
*7 hi

*PORTS
A I
B I
CK I
Q O
Y O

*D_NET *1 0.001
*END

*D_NET *2 0.002
*END

*D_NET *3 0.003
*END

*D_NET *4 0.004
*END

*D_NET *5 0.005
*END

*D_NET *6 0.0061
*END

*D_NET *7 0.0007
*END
"""


def generate(verilog=None, spef=None, ports=PORTS):
    verilog = (CASES / "mini.v").read_text() if verilog is None else verilog
    spef = MINI_SPEF if spef is None else spef
    return g2s.to_spice(verilog, spef, g2s.kit_ports(CASES / "kit.spice"), ports)


def card(text, first):
    lines = [l.split() for l in text.splitlines() if l.split() and l.split()[0] == first]
    assert len(lines) == 1, f"{first}: {len(lines)} lines"
    return lines[0]


# ---- known answer

def test_ports_in_the_order_asked():
    text = generate()
    assert card(text, ".subckt") == [".subckt", "mini"] + PORTS
    assert card(text, ".ends") == [".ends", "mini"]


def test_pins_follow_the_kit_order_and_supplies_map():
    text = generate()
    assert card(text, "X_1_") == ["X_1_", "n1", "A", "B", "VCC", "VSS", "sg13g2_nand2_1"]
    assert card(text, "X_2_") == ["X_2_", "Y", "n1", "VCC", "VSS", "sg13g2_inv_1"]
    # the flop's Q reaches the port through the assign; the escaped name is made legal
    assert card(text, "Xq_reg") == ["Xq_reg", "Q", "CK", "hi", "n1", "VCC", "VSS", "sg13g2_dfrbpq_1"]


def test_wire_loads_from_the_spef_in_femtofarads():
    text = generate()
    assert card(text, "XWn1")[1:] == ["n1", "VSS", "cparasitic", "c=6.1f"]
    assert card(text, "XWA")[-1] == "c=1f"
    assert card(text, "XWhi")[-1] == "c=0.7f"
    femto = MINI_SPEF.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF")
    assert card(generate(spef=femto), "XWn1")[-1] == "c=0.0061f"


def test_fill_cells_are_left_out_and_said_so():
    text = generate()
    assert "sg13g2_fill_1" not in [w for l in text.splitlines() if not l.startswith("*") for w in l.split()]
    assert "left out (1)" in text


def test_command_line_writes_the_file(tmp_path):
    out = tmp_path / "mini.spice"
    spef = tmp_path / "mini.spef"
    spef.write_text(MINI_SPEF)
    rc = g2s.main([str(CASES / "mini.v"), str(spef), "--kit", str(CASES / "kit.spice"),
                   "--ports", " ".join(PORTS), "--out", str(out)])
    assert rc == 0 and out.read_text().startswith("* ====")


def test_real_kit_port_orders():
    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / \
        "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    ports = g2s.kit_ports(kit)
    assert ports["sg13g2_dfrbpq_1"] == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert ports["sg13g2_nor2b_1"] == ["Y", "A", "B_N", "VDD", "VSS"]


# ---- inputs that must fail

def test_missing_net_in_the_spef_fails():
    spef = MINI_SPEF.replace("*D_NET *6 0.0061\n*END\n", "")
    with pytest.raises(g2s.NetlistError, match="n1"):
        generate(spef=spef)


def test_spef_without_unit_fails():
    spef = MINI_SPEF.replace("*C_UNIT 1 PF\n", "")
    with pytest.raises(g2s.NetlistError, match="C_UNIT"):
        generate(spef=spef)


def test_garbled_spef_capacitance_fails():
    spef = MINI_SPEF.replace("*D_NET *6 0.0061", "*D_NET *6 0.00x1")
    with pytest.raises(g2s.NetlistError):
        generate(spef=spef)


def test_unknown_cell_fails():
    verilog = (CASES / "mini.v").read_text().replace("sg13g2_inv_1", "sg13g2_inv_9")
    with pytest.raises(g2s.NetlistError, match="not a kit cell"):
        generate(verilog=verilog)


def test_unconnected_input_pin_fails():
    verilog = (CASES / "mini.v").read_text().replace("    .B(B),\n", "")
    with pytest.raises(g2s.NetlistError, match="leaves pin B out"):
        generate(verilog=verilog)


def test_garbled_verilog_fails():
    verilog = (CASES / "mini.v").read_text().replace(".Y(n1));", ".Y(n1))")
    with pytest.raises(g2s.NetlistError):
        generate(verilog=verilog)


def test_ports_that_differ_fail():
    with pytest.raises(g2s.NetlistError, match="differ"):
        generate(ports="VCC VSS A B CK Y".split())


def test_missing_kit_fails(tmp_path):
    with pytest.raises(g2s.NetlistError):
        g2s.kit_ports(tmp_path / "nokit.spice")
