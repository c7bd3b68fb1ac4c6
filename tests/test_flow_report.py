# ============================================================================
# test_flow_report.py  the flow's report reader
# ============================================================================
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import flow_report as fr  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"
STA = (CASES / "sta.txt").read_text()

# A hand-written two-rule report in the form of KLayout's DRC results.
DRC_REPORT = """\
<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>design rules: a two-rule deck</description>
 <categories>
  <category>
   <name>M1.b</name>
   <description>Min. Metal1 space or notch = 0.18</description>
  </category>
  <category>
   <name>M1.j/k</name>
   <description>Global Metal1 density [%] = 35.0 .. 60.0</description>
  </category>
 </categories>
 <items>
  <item>
   <category>'M1.b'</category>
   <multiplicity>2</multiplicity>
  </item>
  <item>
   <category>'M1.j/k'</category>
   <multiplicity>1</multiplicity>
  </item>
 </items>
</report-database>
"""


# ---- timing

def test_slacks_known_answer():
    assert fr.parse_sta(STA) == (0.3238, -0.0125)


def test_worst_corner_in_both_orders():
    assert fr.worst({"slow": 0.32, "fast": 0.71}) == 0.32
    assert fr.worst({"slow": 0.39, "fast": 0.13}) == 0.13


@pytest.mark.parametrize("section", ["annotation", "setup", "hold", "paths"])
def test_missing_section_fails(section):
    with pytest.raises(fr.ReportError, match=section):
        fr.parse_sta(STA.replace(f"== {section}\n", ""))


def test_unconstrained_slack_fails():
    with pytest.raises(fr.ReportError, match="no constrained path"):
        fr.parse_sta(STA.replace("worst slack max 0.3238", "worst slack max 1e+30"))


def test_garbled_slack_fails():
    with pytest.raises(fr.ReportError):
        fr.parse_sta(STA.replace("worst slack min -0.0125", "worst slack min n/a"))


def test_swapped_slack_kinds_fail():
    with pytest.raises(fr.ReportError):
        fr.parse_sta(STA.replace("slack max", "slack tmp").replace("slack min", "slack max")
                     .replace("slack tmp", "slack min"))


def test_missing_parasitics_fail():
    with pytest.raises(fr.ReportError, match="parasitics"):
        fr.parse_sta(STA.replace("Found 0 unannotated", "Found 3 unannotated"))


# ---- routing and DRC

def test_route_metrics_known_answer():
    assert fr.route_metrics(CASES / "route.json") == (3, 1)


def test_route_metrics_missing_key_fails(tmp_path):
    path = tmp_path / "route.json"
    path.write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    with pytest.raises(fr.ReportError, match="antenna"):
        fr.route_metrics(path)


def test_route_metrics_missing_file_fails(tmp_path):
    with pytest.raises(fr.ReportError):
        fr.route_metrics(tmp_path / "5_2_route.json")


def test_drc_counts_split_block_and_chip_level(tmp_path):
    path = tmp_path / "drc.lyrdb"
    path.write_text(DRC_REPORT)
    assert fr.drc_counts(path) == (2, 1)


def test_drc_unlisted_rule_fails(tmp_path):
    path = tmp_path / "drc.lyrdb"
    path.write_text(DRC_REPORT.replace("<category>'M1.b'</category>",
                                                              "<category>'M9.z'</category>"))
    with pytest.raises(fr.ReportError, match="unlisted"):
        fr.drc_counts(path)


def test_drc_garbled_report_fails(tmp_path):
    path = tmp_path / "drc.lyrdb"
    path.write_text(DRC_REPORT[:200])
    with pytest.raises(fr.ReportError):
        fr.drc_counts(path)
