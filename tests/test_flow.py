# Tests of the flow's report parsing

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))
import figures  # noqa: E402

SLOW = CASES / "flow_timing_slow.rpt"
FAST = CASES / "flow_timing_fast.rpt"
ROUTE = CASES / "flow_route.json"
DRC_TEXT = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>SKY130 DRC runset</description>
 <top-cell>xo_trim</top-cell>
 <categories>
  <category>
   <name>m1.2</name>
   <description>m1.2 : min. m1 spacing : 0.14um</description>
  </category>
  <category>
   <name>npc.2</name>
   <description>npc.2 : min. npc spacing : 0.27um</description>
  </category>
 </categories>
 <cells>
  <cell>
   <name>xo_trim</name>
  </cell>
 </cells>
 <items>
  <item>
   <category>'m1.2'</category>
   <cell>xo_trim</cell>
   <multiplicity>1</multiplicity>
   <values>
    <value>edge-pair: (10.2,20.1;10.5,20.1)|(10.5,20.2;10.2,20.2)</value>
   </values>
  </item>
  <item>
   <category>'npc.2'</category>
   <cell>xo_trim</cell>
   <multiplicity>1</multiplicity>
   <values>
    <value>edge-pair: (31.0,8.4;31.2,8.4)|(31.2,8.6;31.0,8.6)</value>
   </values>
  </item>
 </items>
</report-database>
"""


def edited(tmp_path, source, old, new, count=1):
    """A copy of a case with one piece of text replaced."""
    text = source.read_text()
    assert text.count(old) >= count, f"{old!r} not in {source.name}"
    path = tmp_path / source.name
    path.write_text(text.replace(old, new, count))
    return path


def run_figures(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "flow" / "figures.py"), *map(str, arguments)],
                          capture_output=True, text=True)


# Route metrics

def test_route_counts():
    print("router DRC markers and antenna nets of a known metrics file")
    assert figures.route_violations(ROUTE) == (3, 1)


@pytest.mark.parametrize("old, new", [
    ('"detailedroute__route__drc_errors": 3', '"detailedroute__route__drc_error": 3'),
    ('"detailedroute__antenna__violating__nets": 1', '"detailedroute__antenna__violating__nets": "1"'),
    ('"detailedroute__route__drc_errors": 3', '"detailedroute__route__drc_errors": -3'),
    ('"detailedroute__antenna__violating__nets": 1', '"detailedroute__antenna__violating__nets": 1.5'),
    ('"detailedroute__route__vias": 9518,', '"detailedroute__route__vias": 9518'),
])
def test_route_garbled(tmp_path, old, new):
    print(f"route metrics with {new}")
    with pytest.raises(figures.ReportError):
        figures.route_violations(edited(tmp_path, ROUTE, old, new))


def test_route_missing(tmp_path):
    print("missing route metrics")
    with pytest.raises(figures.ReportError):
        figures.route_violations(tmp_path / "5_2_route.json")


# KLayout DRC

def test_drc_items(tmp_path):
    print("KLayout DRC items of a known database")
    path = tmp_path / "6_drc.lyrdb"
    path.write_text(DRC_TEXT)
    assert figures.drc_violations(path) == 2


def test_drc_clean(tmp_path):
    print("KLayout DRC database with no item")
    text = DRC_TEXT
    start, end = text.index(" <items>"), text.index(" </items>")
    path = tmp_path / "clean.lyrdb"
    path.write_text(text[:start] + " <items>\n" + text[end:])
    assert figures.drc_violations(path) == 0


@pytest.mark.parametrize("old, new", [
    ("</report-database>", ""),
    ("<items>", "<entries>"),
    ("report-database>", "rdb>"),
])
def test_drc_garbled(tmp_path, old, new):
    print(f"KLayout DRC database with {old!r} made {new!r}")
    text = DRC_TEXT
    assert old in text
    path = tmp_path / "6_drc.lyrdb"
    path.write_text(text.replace(old, new).replace(old.replace("<", "</"), new.replace("<", "</")))
    with pytest.raises(figures.ReportError):
        figures.drc_violations(path)


def test_drc_without_rules(tmp_path):
    print("KLayout DRC database whose deck checked no rule")
    text = DRC_TEXT
    start, end = text.index(" <categories>"), text.index(" </categories>")
    path = tmp_path / "norules.lyrdb"
    path.write_text(text[:start] + " <categories>\n" + text[end:])
    with pytest.raises(figures.ReportError):
        figures.drc_violations(path)


# Timing reports

def test_corner_slacks():
    print("slacks of the known slow and fast reports")
    assert figures.corner_slacks(SLOW) == ("slow", pytest.approx(1.3530), pytest.approx(0.1786))
    assert figures.corner_slacks(FAST) == ("fast", pytest.approx(9.1568), pytest.approx(0.0935))


def test_negative_slack_parsed(tmp_path):
    print("negative hold slack at the fast corner")
    path = edited(tmp_path, FAST, "worst slack min 0.0935", "worst slack min -0.0420")
    assert figures.corner_slacks(path)[2] == pytest.approx(-0.0420)


@pytest.mark.parametrize("old, new", [
    ("worst slack min 0.1786\n", ""),
    ("worst slack max 1.3530\n", ""),
    ("worst slack max 1.3530", "worst slack max 1.35.30"),
    ("worst slack max 1.3530", "worst slack max INF"),
    ("worst slack min 0.1786", "worst slack min nan"),
    ("worst slack min 0.1786", "worst slack min 0.1786\nworst slack min 0.2000"),
    ("corner slow", "corner nokit"),
    ("corner slow sky130_fd_sc_hd__ss_n40C_1v60.lib rules.openrcx.sky130A.max.calibre\n", ""),
    ("worst slack max", "Warning: There is 1 input port missing set_input_delay.\n  rst_n\nworst slack max"),
])
def test_timing_garbled(tmp_path, old, new):
    print(f"timing report with {old.strip()!r} made {new.strip()!r}")
    with pytest.raises(figures.ReportError):
        figures.corner_slacks(edited(tmp_path, SLOW, old, new))


def test_timing_missing(tmp_path):
    print("missing timing report")
    with pytest.raises(figures.ReportError):
        figures.corner_slacks(tmp_path / "timing_slow.rpt")


# Worst over corners

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_in_both_orders(order):
    print(f"worst of two corners given as {order}")
    reports = {"slow": ("slow", 1.3530, 0.1786), "fast": ("fast", 9.1568, 0.0935)}
    assert figures.worst_slacks([reports[name] for name in order]) == (1.3530, "slow", 0.0935, "fast")
    swapped = {"slow": ("slow", 9.1568, 0.0935), "fast": ("fast", 1.3530, 0.1786)}
    assert figures.worst_slacks([swapped[name] for name in order]) == (1.3530, "fast", 0.0935, "slow")


def test_worst_needs_both_corners():
    print("one corner alone, and one corner twice")
    with pytest.raises(figures.ReportError):
        figures.worst_slacks([("slow", 1.0, 0.1)])
    with pytest.raises(figures.ReportError):
        figures.worst_slacks([("slow", 1.0, 0.1), ("slow", 2.0, 0.2)])


# Whole script

@pytest.mark.parametrize("timing", [(SLOW, FAST), (FAST, SLOW)])
def test_script_prints_figures(timing, tmp_path):
    print(f"figures.py on {[path.name for path in timing]}")
    drc = tmp_path / "6_drc.lyrdb"
    drc.write_text(DRC_TEXT)
    result = run_figures("--route", ROUTE, "--drc", drc, "--timing", *timing)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "violations = 6" in lines
    assert "setup_slack_ns = 1.3530" in lines
    assert "hold_slack_ns = 0.0935" in lines


def test_script_fails_on_missing_report(tmp_path):
    print("figures.py with the fast report missing")
    drc = tmp_path / "6_drc.lyrdb"
    drc.write_text(DRC_TEXT)
    result = run_figures("--route", ROUTE, "--drc", drc, "--timing", SLOW, tmp_path / "timing_fast.rpt")
    assert result.returncode != 0
    assert "setup_slack_ns" not in result.stdout
