# ============================================================================
# test_ihp_rules.py  LU.b and wide-line space on drawn layouts
# ============================================================================
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "ihp_rules.py"

# ---- layers (layer, datatype) as the kit's deck names them
ACTIV, CONT, METAL1, PSD, NWELL = (1, 0), (6, 0), (8, 0), (14, 0), (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

# Boxes are (layer, datatype, x1, y1, x2, y2) in um; a cell of None draws a second top cell.
DRAW = r"""
import json, sys
import klayout.db as kdb
path, spec = sys.argv[1], json.loads(sys.argv[2])
layout = kdb.Layout()
layout.dbu = 0.001
for name, boxes in spec.items():
    cell = layout.create_cell(name)
    for layer, datatype, x1, y1, x2, y2 in boxes:
        index = layout.layer(layer, datatype)
        cell.shapes(index).insert(kdb.DBox(x1, y1, x2, y2))
layout.write(path)
"""


def python_exe():
    exe = os.environ.get("PYTHON_EXE")
    if not exe or not shutil.which(exe):
        pytest.fail(f"PYTHON_EXE ({exe or 'unset'}) is not an executable: the rule scripts need "
                    "the Python that holds the klayout module")
    probe = subprocess.run([exe, "-c", "import klayout.db"], capture_output=True, text=True)
    if probe.returncode:
        pytest.fail(f"{exe} has no klayout module: {probe.stderr.strip()}")
    return exe


def draw(tmp_path, boxes, name="top", more=None):
    spec = {name: boxes}
    spec.update(more or {})
    path = tmp_path / "layout.gds"
    done = subprocess.run([python_exe(), "-c", DRAW, str(path), json.dumps(spec)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return path


def measure(rule, gds, *extra):
    done = subprocess.run([python_exe(), str(SCRIPT), rule, str(gds), *extra],
                          capture_output=True, text=True, timeout=300)
    figures = {}
    for line in done.stdout.splitlines():
        m = re.fullmatch(r"(\w+) = (\S+)", line)
        if m:
            figures[m.group(1)] = m.group(2)
    return done.returncode, figures, done.stdout + done.stderr


# ---------------------------------------------------------------- LU.b

def tie(x1, y1, x2, y2, contacted=True):
    boxes = [(*ACTIV, x1, y1, x2, y2), (*PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)]
    if contacted:
        cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
        boxes += [(*CONT, cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08),
                  (*METAL1, x1, y1, x2, y2)]
    return boxes


def nplus(x1, y1, x2, y2):
    return [(*ACTIV, x1, y1, x2, y2)]


def mirrored(boxes):
    return [(l, d, -x2, y1, -x1, y2) for l, d, x1, y1, x2, y2 in boxes]


@pytest.mark.parametrize("flip", [False, True], ids=["tie_left", "tie_right"])
@pytest.mark.parametrize("far, worst, rc", [
    (18.0, 16.0, 0),            # far edge 16 um from the tie
    (27.0, 25.0, 1),            # 25 um: over
    (22.0, 20.0, 0),            # exactly at the limit
    (22.001, 20.001, 1),        # one grid step over
], ids=["pass", "fail", "at_limit", "one_nm_over"])
def test_lub_one_tie(tmp_path, flip, far, worst, rc):
    boxes = tie(0, 0, 2, 2) + nplus(10, 0, far, 2)
    gds = draw(tmp_path, mirrored(boxes) if flip else boxes)
    code, fig, out = measure("lub", gds)
    assert code == rc, out
    assert float(fig["lub_worst_um"]) == pytest.approx(worst, abs=0.0005)
    assert int(fig["lub_over_limit"]) == rc
    assert int(fig["lub_ties"]) == 1
    assert ("PASS" if rc == 0 else "FAIL") in out


@pytest.mark.parametrize("flip", [False, True], ids=["near_tie_left", "near_tie_right"])
def test_lub_worst_of_two_areas(tmp_path, flip):
    boxes = tie(0, 0, 2, 2) + nplus(4, 0, 9, 2) + nplus(-30, 0, -12, 2)
    gds = draw(tmp_path, mirrored(boxes) if flip else boxes)
    code, fig, out = measure("lub", gds)
    assert code == 1, out
    assert float(fig["lub_worst_um"]) == pytest.approx(30.0, abs=0.0005)
    assert int(fig["lub_nplus_areas"]) == 2
    assert int(fig["lub_over_limit"]) == 1
    assert float(fig["lub_worst_x_um"]) * (-1 if flip else 1) < -12


@pytest.mark.parametrize("corner, worst, rc", [
    ((12.0 - 0.3, 16.0 - 0.4), 19.5, 0),
    ((12.0 + 0.3, 16.0 + 0.4), 20.5, 1),
], ids=["diagonal_pass", "diagonal_fail"])
def test_lub_euclidean_on_a_diagonal(tmp_path, corner, worst, rc):
    # An octagonal sizing would still cover the far corner at 21.6 um.
    dx, dy = corner
    gds = draw(tmp_path, tie(-1, -1, 0, 0) + nplus(dx - 3, dy - 3, dx, dy))
    code, fig, out = measure("lub", gds)
    assert code == rc, out
    assert float(fig["lub_worst_um"]) == pytest.approx(worst, abs=0.002)


def test_lub_worst_point_inside_a_ring(tmp_path):
    # A contacted ring 5 um from the centre of the N+ area: the worst point is that centre.
    ring = tie(-6, -6, 6, -5) + tie(-6, 5, 6, 6) + tie(-6, -5, -5, 5) + tie(5, -5, 6, 5)
    gds = draw(tmp_path, ring + nplus(-1, -1, 1, 1))
    code, fig, out = measure("lub", gds)
    assert code == 0, out
    assert float(fig["lub_worst_um"]) == pytest.approx(5.0, abs=0.0005)
    assert float(fig["lub_worst_x_um"]) == pytest.approx(0, abs=0.01)


def test_convex_sum():
    sys.path.insert(0, str(ROOT / "tools"))
    import ihp_rules
    square = [(0, 0), (2, 0), (2, 2), (0, 2)]
    diamond = [(1, 0), (0, 1), (-1, 0), (0, -1)]
    assert sorted(ihp_rules.convex_sum(square, ihp_rules.counter_clockwise(diamond))) == sorted(
        [(0, -1), (2, -1), (3, 0), (3, 2), (2, 3), (0, 3), (-1, 2), (-1, 0)])
    assert ihp_rules.counter_clockwise(square[::-1]) == square


def test_lub_uncontacted_ring_is_no_tie(tmp_path):
    gds = draw(tmp_path, tie(0, 0, 2, 2, contacted=False) + nplus(4, 0, 6, 2))
    code, fig, out = measure("lub", gds)
    assert code == 1, out
    assert fig["lub_ties"] == "0"
    assert fig["lub_worst_um"] == "inf"


def test_lub_ignores_nplus_in_a_well(tmp_path):
    boxes = tie(0, 0, 2, 2) + nplus(4, 0, 6, 2) + nplus(60, 0, 70, 2)
    boxes.append((*NWELL, 59, -1, 71, 3))
    code, fig, out = measure("lub", draw(tmp_path, boxes))
    assert code == 0, out
    assert float(fig["lub_worst_um"]) == pytest.approx(4.0, abs=0.0005)
    assert fig["lub_nplus_areas"] == "1"


def test_lub_fails_without_nplus(tmp_path):
    code, fig, out = measure("lub", draw(tmp_path, tie(0, 0, 2, 2)))
    assert code == 2, out
    assert "nothing to measure" in out


# ---------------------------------------------------------------- wide-line space

def lines(metal, wide_width, narrow_width, space, length=5.0, run=None, flip=False):
    """A wide line at x < 0 and a narrow one beside it, run long, at the given space."""
    layer = METALS[metal]
    run = length if run is None else run
    boxes = [(*layer, -wide_width, 0, 0, length),
             (*layer, space, 0, space + narrow_width, run)]
    return mirrored(boxes) if flip else boxes


WIDE = {"m1_e": 0.3, "tm2_br": 5.0}

SPACE_CASES = [
    # metal, rule, wide width, narrow width, space, length, run, violation
    ("Metal1", "m1_e", 0.5, 0.16, 0.20, 5, None, True),
    ("Metal1", "m1_e", 0.5, 0.16, 0.25, 5, None, False),
    ("Metal1", "m1_e", 0.5, 0.16, 0.22, 5, None, False),        # at the limit
    ("Metal1", "m1_e", 0.30, 0.16, 0.20, 5, None, False),       # exactly 0.3 wide is not wide
    ("Metal1", "m1_e", 0.31, 0.16, 0.20, 5, None, True),
    ("Metal1", "m1_e", 0.5, 0.16, 0.20, 5, 1.0, False),         # run of exactly 1 um
    ("Metal1", "m1_e", 0.5, 0.16, 0.20, 5, 1.2, True),
    ("Metal1", "m1_f", 12, 0.16, 0.40, 20, None, True),
    ("Metal2", "m2_e", 0.5, 0.2, 0.22, 5, None, True),
    ("Metal2", "m2_e", 0.5, 0.2, 0.24, 5, None, False),         # at the limit
    ("Metal2", "m2_e", 0.39, 0.2, 0.22, 5, None, False),
    ("Metal3", "m3_e", 0.5, 0.2, 0.22, 5, None, True),
    ("Metal4", "m4_e", 0.5, 0.2, 0.22, 5, None, True),
    ("Metal5", "m5_e", 0.5, 0.2, 0.22, 5, None, True),
    ("Metal5", "m5_e", 0.5, 0.2, 0.30, 5, None, False),
    ("Metal2", "m2_f", 12, 0.2, 0.50, 20, None, True),
    ("Metal2", "m2_f", 12, 0.2, 0.60, 20, None, False),         # at the limit
    ("Metal2", "m2_f", 12, 0.2, 0.50, 20, 10.0, False),         # run of exactly 10 um
    ("Metal4", "m4_f", 10.0, 0.2, 0.50, 20, None, False),       # exactly 10 um wide
    ("Metal5", "m5_f", 12, 0.2, 0.50, 20, None, True),
    ("TopMetal2", "tm2_br", 6, 2, 4.0, 60, None, True),
    ("TopMetal2", "tm2_br", 6, 2, 5.0, 60, None, False),        # at the limit
    ("TopMetal2", "tm2_br", 6, 2, 4.0, 60, 50.0, False),        # run of exactly 50 um
    ("TopMetal2", "tm2_br", 5.0, 2, 4.0, 60, None, False),      # exactly 5 um wide
]


@pytest.mark.parametrize("flip", [False, True], ids=["wide_left", "wide_right"])
@pytest.mark.parametrize("metal, rule, wide, narrow, space, length, run, bad", SPACE_CASES)
def test_wide_space(tmp_path, flip, metal, rule, wide, narrow, space, length, run, bad):
    gds = draw(tmp_path, lines(metal, wide, narrow, space, length, run, flip))
    code, fig, out = measure("spacing", gds)
    assert code == (1 if bad else 0), out
    assert (int(fig[f"{rule}_violations"]) > 0) == bad, out
    others = [k for k, v in fig.items()
              if k.endswith("_violations") and k != f"{rule}_violations" and v != "0"]
    assert all(k.endswith("_e_violations") and rule.endswith("_f") for k in others), others
    if bad or (run is None and wide > WIDE.get(rule, 10.0 if rule.endswith("_f") else 0.39)):
        assert float(fig[f"{rule}_least_um"]) == pytest.approx(space, abs=0.0005)


@pytest.mark.parametrize("flip", [False, True], ids=["near_left", "near_right"])
def test_wide_space_least_of_two(tmp_path, flip):
    layer = METALS["Metal3"]
    boxes = [(*layer, 0, 0, 1, 5), (*layer, 1.30, 0, 1.5, 5), (*layer, -0.45, 0, -0.25, 5)]
    code, fig, out = measure("spacing", draw(tmp_path, mirrored(boxes) if flip else boxes))
    assert code == 0, out
    assert float(fig["m3_e_least_um"]) == pytest.approx(0.25, abs=0.0005)
    assert fig["m2_e_least_um"] == "none"


# ---------------------------------------------------------------- inputs that can't be read

@pytest.mark.parametrize("rule", ["lub", "spacing"])
def test_missing_gds(tmp_path, rule):
    code, fig, out = measure(rule, tmp_path / "absent.gds")
    assert code == 2, out
    assert "ERROR" in out and not fig


@pytest.mark.parametrize("rule", ["lub", "spacing"])
def test_garbled_gds(tmp_path, rule):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream file" * 20)
    code, fig, out = measure(rule, gds)
    assert code == 2, out
    assert not fig


@pytest.mark.parametrize("rule", ["lub", "spacing"])
def test_top_cell_must_be_named_or_single(tmp_path, rule):
    boxes = tie(0, 0, 2, 2) + nplus(4, 0, 6, 2) + [(*METAL1, 0, 0, 1, 5)]
    gds = draw(tmp_path, boxes, more={"other": boxes})
    assert measure(rule, gds)[0] == 2
    assert measure(rule, gds, "--top", "nocell")[0] == 2
    assert measure(rule, gds, "--top", "other")[0] == 0


def test_empty_cell(tmp_path):
    gds = draw(tmp_path, [])
    assert measure("spacing", gds)[0] == 2
    assert measure("lub", gds)[0] == 2


# ---------------------------------------------------------------- the kit's numbers

def kit_deck():
    root = os.environ.get("PDK_ROOT")
    deck = Path(root or "/nonexistent") / "ihp-sg13g2/libs.tech/klayout/tech/drc"
    if not deck.is_dir():
        pytest.fail(f"the IHP SG13G2 DRC deck is missing under PDK_ROOT ({root or 'unset'})")
    return deck


def test_layers_match_the_kit():
    text = (kit_deck() / "rule_decks" / "layers_def.drc").read_text()
    kit = {m.group(1): (int(m.group(2)), int(m.group(3)))
           for m in re.finditer(r"^(\w+) = get_polygons\((\d+), (\d+)\)", text, re.M)}
    source = SCRIPT.read_text()
    table = {m.group(1): (int(m.group(2)), int(m.group(3)))
             for m in re.finditer(r'"(\w+)":\s+\((\d+), (\d+)\)', source)}
    names = {"Activ": "activ_drw", "Cont": "cont_drw", "nSD_block": "nsd_block",
             "Metal1": "metal1_drw", "Metal2": "metal2_drw", "pSD": "psd_drw", "IND": "ind_drw",
             "Metal3": "metal3_drw", "NWell": "nwell_drw", "PWell_block": "pwell_block",
             "Metal4": "metal4_drw", "DigiSub": "digisub_drw", "Metal5": "metal5_drw",
             "TopMetal2": "topmetal2_drw"}
    assert set(table) == set(names)
    for ours, theirs in names.items():
        assert table[ours] == kit[theirs], ours


def test_rule_values_match_the_kit():
    values = json.loads((kit_deck() / "rule_decks" / "sg13g2_tech_default.json").read_text())
    flat = {}
    stack = [values]
    while stack:
        item = stack.pop()
        for key, value in item.items():
            if isinstance(value, dict):
                stack.append(value)
            else:
                flat[key] = value
    source = SCRIPT.read_text()
    rows = re.findall(r'\("(\w+)",\s+"(\w+)",\s+([\d.]+),\s+([\d.]+),\s+([\d.]+)\)', source)
    assert len(rows) == 11
    for rule, _, width, run, space in rows:
        key = {"m1_e": "M1_e", "m1_f": "M1_f", "tm2_br": "TM2_bR"}.get(rule, "Mn_" + rule[-1])
        assert float(space) == flat[key], rule
        assert float(width) == flat[key + "_w"], rule
        assert float(run) == flat[key + "_cr"], rule
    assert re.search(r"LUB_LIMIT_UM = ([\d.]+)", source).group(1) == str(flat["LU_b"])
