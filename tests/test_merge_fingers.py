# Tests of the finger merge of extracted netlists

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import merge_fingers  # noqa: E402

EXTRACTED = """* cell, extracted by Magic
.subckt cell A B G VDD VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.29 ps=2.29 w=2 l=0.5
X1 B G A VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.29 w=2 l=0.5
X2 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.29 ps=2.29 w=2 l=0.5
X3 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.29 ps=2.29 w=4 l=0.5
X4 B B VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=2 l=1
X5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0 ps=0 w=2 l=0.5
X6 A B VSS sky130_fd_pr__res_high_po_0p35 l=10
Cw0 A VSS 1.5e-15
.ends cell
"""


def devices(text):
    return [line.split() for line in text.splitlines() if " nf=" in line]


def test_parallel_fingers_merge_with_their_junctions():
    text = merge_fingers.rewrite(EXTRACTED)
    found = {words[0]: words for words in devices(text)}
    assert sorted(found) == ["X0", "X3", "X4"]
    merged = dict(word.split("=") for word in found["X0"][6:])
    assert float(merged["w"]) == pytest.approx(6.0)
    assert int(merged["nf"]) == 3
    assert float(merged["ad"]) == pytest.approx(1.74)
    assert float(merged["as"]) == pytest.approx(0.87)
    assert float(merged["pd"]) == pytest.approx(12.87)
    assert found["X0"][1:5] == ["A", "G", "B", "VSS"]
    assert "nf=1" in " ".join(found["X3"]) and "w=4" in " ".join(found["X3"])


def test_other_lines_stay_and_dummies_go():
    text = merge_fingers.rewrite(EXTRACTED)
    assert "X6 A B VSS sky130_fd_pr__res_high_po_0p35 l=10" in text
    assert "Cw0 A VSS 1.5e-15" in text
    assert "X5" not in text
    assert text.rstrip().endswith(".ends cell")


def test_garbled_and_unexpected_lines_fail():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.rewrite(EXTRACTED.replace("w=4 l=0.5", "w=four l=0.5"))
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.rewrite(EXTRACTED.replace("ad=0.58 pd=4.29 as=0.58 ps=4.29 w=2 l=1", "w=2 l=1"))
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.rewrite(EXTRACTED.replace(".ends cell\n", ""))
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.rewrite(EXTRACTED.replace("w=2 l=1", "w=2 l=1 m=2"))
