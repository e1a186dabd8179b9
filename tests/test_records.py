# Tests of the mismatch and crossing records

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import records  # noqa: E402


def write_values(path, rows):
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},V,schematic" for row, where, value in rows]
    path.write_text("\n".join(lines) + "\n")


def test_statistics_of_known_samples(tmp_path):
    write_values(tmp_path / "values.csv", [
        ("amplitude", "ss_cold code=127", 0.44),
        ("amplitude_mismatch", "ss_cold code=127 sample 1", 0.40),
        ("amplitude_mismatch", "ss_cold code=127 sample 2", 0.50),
        ("amplitude_mismatch", "ss_cold code=127 sample 3", 0.45),
        ("amplitude_mismatch", "ff_hot code=127 sample 1", 0.62),
        ("amplitude_mismatch", "ff_hot code=127 sample 2", 0.52),
    ])
    groups = records.read_samples(tmp_path / "values.csv")
    assert sorted(groups) == [("amplitude_mismatch", "ff_hot code=127"), ("amplitude_mismatch", "ss_cold code=127")]
    figures = records.statistics(groups[("amplitude_mismatch", "ss_cold code=127")])
    assert figures["mean"] == pytest.approx(0.45)
    assert figures["sigma"] == pytest.approx(0.05)
    assert (figures["min"], figures["max"], figures["count"]) == (0.40, 0.50, 3)
    text = records.mismatch_table(groups, {"amplitude_mismatch": (0.3, 0.6)})
    assert "| amplitude_mismatch | ff_hot code=127 | 2 | 0.52 | 0.62 | 0.57 |" in text
    assert text.splitlines()[2].endswith("| 1 |")
    assert text.splitlines()[3].endswith("| 0 |")


def test_misses_count_on_both_sides():
    groups = {("duty_mismatch", "tt amp=0.3"): [44.0, 50.0, 56.0, 55.0]}
    assert records.mismatch_table(groups, {"duty_mismatch": (45.0, 55.0)}).endswith("| 2 |")


def test_missing_and_garbled_values_fail(tmp_path):
    with pytest.raises(records.RecordError):
        records.read_samples(tmp_path / "values.csv")
    write_values(tmp_path / "values.csv", [("amplitude_mismatch", "tt sample 1", "nan?")])
    with pytest.raises(records.RecordError):
        records.read_samples(tmp_path / "values.csv")
    write_values(tmp_path / "values.csv", [("amplitude", "tt", 0.4)])
    with pytest.raises(records.RecordError):
        records.read_samples(tmp_path / "values.csv")
    (tmp_path / "values.csv").write_text("a,b\n1,2\n")
    with pytest.raises(records.RecordError):
        records.read_values(tmp_path / "values.csv")


def test_figures_table_lists_every_value():
    text = records.figures_table([("negres", "sf_cold", 6.2126), ("bank_step", "fs_hot", 1.5)])
    assert text.splitlines()[2] == "| bank_step | fs_hot | 1.5 |"
    assert text.splitlines()[3] == "| negres | sf_cold | 6.2126 |"


def test_run_note_names_the_commit_or_its_absence(tmp_path):
    assert "outside git" in records.run_note(tmp_path)
    note = records.run_note(Path(__file__).resolve().parents[1])
    assert "commit" in note and note.endswith(".\n\n")


def test_limits_come_from_the_limits_file(tmp_path):
    case = Path(__file__).parent / "cases" / "records_limits.toml"
    assert records.read_limits(case, ["amplitude_mismatch"]) == {"amplitude_mismatch": (0.3, 0.6)}
    with pytest.raises(records.RecordError):
        records.read_limits(case, ["loop_pm"])
    with pytest.raises(records.RecordError):
        records.read_limits(case, ["duty_mismatch"])
    with pytest.raises(records.RecordError):
        records.read_limits(tmp_path / "missing.toml", ["amplitude_mismatch"])
    (tmp_path / "garbled.toml").write_text("[[spec]\nname = ")
    with pytest.raises(records.RecordError):
        records.read_limits(tmp_path / "garbled.toml", ["amplitude_mismatch"])
    locked = records.read_limits(records.LIMITS, ["amplitude_mismatch", "duty_mismatch"])
    assert locked == {"amplitude_mismatch": (0.3, 0.6), "duty_mismatch": (45.0, 55.0)}


def test_characteristics_of_known_values(tmp_path):
    rows = [{"name": "model_agreement", "min": -10, "max": 10, "unit": "%",
             "about": "steady amplitude of the model against the transistors at the same corner"},
            {"name": "amplitude", "min": 0.3, "max": 0.6, "unit": "V", "about": "steady XIN amplitude (transistors)"},
            {"name": "loop_pm", "min": 50, "unit": "deg", "about": "amplitude loop phase margin (model, detector)"},
            {"name": "startup", "max": 2, "unit": "ms", "stretch": True, "about": "start-up (model)"}]
    values = [("amplitude", "ss_cold code=0", 0.44), ("amplitude", "tt code=0", 0.46), ("amplitude", "tt code=127", 0.45),
              ("amplitude", "ff_hot code=127", 0.48), ("loop_pm", "ss_hot", 99.0), ("loop_pm", "tt", 94.5)]
    table = records.characteristics_table(rows, values)
    lines = table.splitlines()
    assert lines[2].endswith("| % | at least -10 and at most 10 | not measured |")
    lines = lines[1:]
    assert lines[2] == "| Steady XIN amplitude (transistors) | 0.44 | 0.46 | 0.48 | V | at least 0.3 and at most 0.6 | transistors, core extracted |"
    assert lines[3] == "| Amplitude loop phase margin (model, detector) | 94.5 | 94.5 | 99 | deg | at least 50 | model |"
    assert lines[4] == "| Start-up (model) | | | | ms | at most 2 (stretch) | not measured |"


def test_characteristics_block_is_replaced_once(tmp_path):
    text = "intro\n<!-- characteristics -->\nold\n<!-- end characteristics -->\nrest\n"
    assert records.replace_block(text, "| a |", "Caption.") == (
        "intro\n<!-- characteristics -->\nCaption.\n\n| a |\n<!-- end characteristics -->\nrest\n")
    with pytest.raises(records.RecordError):
        records.replace_block("no markers\n", "| a |", "Caption.")
    with pytest.raises(records.RecordError):
        records.replace_block("<!-- end characteristics -->\n<!-- characteristics -->\n", "| a |", "Caption.")


def test_characteristics_refuse_a_garbled_value(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\namplitude,tt,abc,V,extracted\n")
    with pytest.raises(records.RecordError):
        records.read_values(path)
