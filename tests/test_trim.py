# Tests of the trim search reference and its bench scripts

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402
import reset  # noqa: E402
from model import crystal, tables, trim  # noqa: E402

NOMINAL_HZ = 25e6


def linear_table(step_ppm=1.5, top_ppm=80.0):
    """Frequency falling by step_ppm a code from top_ppm above NOMINAL_HZ at code 0."""
    return NOMINAL_HZ * (1 + 1e-6 * (top_ppm - step_ppm * np.arange(trim.CODES)))


def offset_between(table, code, fraction):
    """Crystal offset that puts f_nom a fraction of the way from code to code + 1."""
    hertz = table[code] + fraction * (table[code + 1] - table[code])
    return 1e6 * (NOMINAL_HZ / hertz - 1)


def ideal_record(table, offset, target, nominal=NOMINAL_HZ):
    """What a correct RTL would print, on counts rounded from the ideal."""
    search = trim.ideal_search(table, offset, target)
    return trim.Record(offset_ppm=offset, measurements=list(zip(search.trials, search.counts)),
                       final=search.final, cycles=0)


def test_window_counts():
    print("counts of 2^22 cycles at 25 MHz against 50 MHz")
    assert trim.target_count(25e6) == 8388608
    assert trim.ideal_count(25e6) == pytest.approx(8388608.0, abs=1e-9)
    assert trim.ideal_count(25e6 * (1 + 1e-6)) == pytest.approx(8388608.0 / (1 + 1e-6), abs=1e-6)


def test_reference_search_on_a_linear_table():
    print("linear table, f_nom 0.3 of the way from code 53 to 54")
    table = linear_table()
    target = trim.target_count(NOMINAL_HZ)
    search = trim.ideal_search(table, offset_between(table, 53, 0.3), target)
    assert search.trials == [64, 32, 48, 56, 52, 54, 53, 53, 54]
    assert search.final == 53

    print("linear table, f_nom 0.7 of the way, so the upper neighbour is nearer")
    search = trim.ideal_search(table, offset_between(table, 53, 0.7), target)
    assert search.trials[-2:] == [53, 54]
    assert search.final == 54


def test_reference_search_keeps_a_bit_at_an_equal_count():
    print("count equal to the target keeps the MSB")
    target = 1000
    search = trim.reference_search(lambda code: target if code == 64 else target + 50, target)
    assert search.trials[:2] == [64, 96]
    assert search.final == 64


def test_reference_search_takes_the_lower_neighbour_on_a_tie():
    print("counts one below and one above the target at codes 53 and 54")
    target = 1000
    search = trim.reference_search(lambda code: target + 2 * code - 107, target)
    assert search.counts[-2:] == [target - 1, target + 1]
    assert search.final == 53
    search = trim.reference_search(lambda code: target + 2 * code - 106, target)
    assert search.final == 53
    search = trim.reference_search(lambda code: target + 2 * code - 108, target)
    assert search.final == 54


def test_reference_search_clamps_at_both_ends():
    print("fast and slow crystals beyond the range")
    target = 1000
    search = trim.reference_search(lambda code: target - 10, target)
    assert search.trials == [64, 96, 112, 120, 124, 126, 127, 127, 127]
    assert search.final == 127
    search = trim.reference_search(lambda code: target + 10, target)
    assert search.trials == [64, 32, 16, 8, 4, 2, 1, 0, 1]
    assert search.final == 0


def test_crystals_keep_and_clear_every_bit():
    for name, table in [("linear", linear_table()),
                        ("tt", tables.read_table(ROOT / "tests" / "cases" / "trim_table_tt.csv"))]:
        print(f"coverage of the crystals chosen on the {name} table")
        nominal = NOMINAL_HZ if name == "linear" else crystal.nominal_hz()
        target = trim.target_count(nominal)
        crystals = trim.choose_crystals(table, nominal)
        covered = set()
        for _, offset in crystals:
            covered.update(trim.decisions(trim.ideal_search(table, offset, target), target))
        assert covered == {(bit, kept) for bit in range(trim.BITS) for kept in (True, False)}
        offsets = [offset for _, offset in crystals]
        assert -20.0 in offsets and 20.0 in offsets


def test_crystals_at_the_largest_step_and_the_msb():
    print("table whose largest step is between codes 63 and 64")
    table = linear_table()
    table[64:] -= NOMINAL_HZ * 1.2e-6
    target = trim.target_count(NOMINAL_HZ)
    crystals = dict((label.split(",")[0], offset) for label, offset in trim.choose_crystals(table, NOMINAL_HZ))

    offset = crystals["middle of the largest step"]
    above = table[63] * (1 + 1e-6 * offset) - NOMINAL_HZ
    below = NOMINAL_HZ - table[64] * (1 + 1e-6 * offset)
    assert above == pytest.approx(below, rel=1e-6)
    assert above + below == pytest.approx(NOMINAL_HZ * 2.7e-6, rel=1e-3)

    for shift in (-1, 1):
        offset = crystals[f"count {shift:+d} at code 64"]
        assert trim.ideal_count(trim.crystal_hz(table, 64, offset)) == pytest.approx(target + shift, abs=1e-6)


def test_a_correct_log_passes():
    print("log of a correct search")
    table = linear_table()
    target = trim.target_count(NOMINAL_HZ)
    result = trim.check_search(ideal_record(table, 5.0, target), table, target, NOMINAL_HZ)
    assert (result.checks, result.failures) == (2 * trim.MEASUREMENTS + 1, 0)


def test_a_wrong_trial_code_fails():
    print("log whose fourth trial code is wrong")
    table = linear_table()
    target = trim.target_count(NOMINAL_HZ)
    record = ideal_record(table, 5.0, target)
    code, count = record.measurements[3]
    record.measurements[3] = (code ^ 1, count)
    result = trim.check_search(record, table, target, NOMINAL_HZ)
    assert result.failures >= 1
    assert any("measurement 4" in message for message in result.messages)


def test_a_count_two_off_fails():
    table = linear_table()
    target = trim.target_count(NOMINAL_HZ)
    for shift in (-2, 2):
        print(f"log whose first count is {shift:+d} off")
        record = ideal_record(table, 5.0, target)
        code, count = record.measurements[0]
        record.measurements[0] = (code, count + shift)
        result = trim.check_search(record, table, target, NOMINAL_HZ)
        assert any(message.startswith(f"count {count + shift} ") for message in result.messages)


def test_a_short_log_and_a_wrong_final_fail():
    table = linear_table()
    target = trim.target_count(NOMINAL_HZ)

    print("log without its last measurement")
    record = ideal_record(table, 5.0, target)
    record.measurements.pop()
    result = trim.check_search(record, table, target, NOMINAL_HZ)
    assert result.failures == 3

    print("log with a wrong final code")
    record = ideal_record(table, 5.0, target)
    record.final += 1
    result = trim.check_search(record, table, target, NOMINAL_HZ)
    assert result.failures == 1


def test_bench_output_is_parsed():
    print("well-formed bench output")
    lines = ["search 0 5.000000000", "measure 64 8388000", "final 33 75000000", "end 1"]
    records = trim.parse_output(lines, [5.0])
    assert records[0].measurements == [(64, 8388000)]
    assert (records[0].final, records[0].cycles) == (33, 75000000)


@pytest.mark.parametrize("lines", [
    ["search 0 5.0", "measure 64 8388000", "final 33 75000000"],
    ["search 0 5.0", "measure 64 83880x0", "final 33 75000000", "end 1"],
    ["search 0 5.0", "measure 128 8388000", "final 33 75000000", "end 1"],
    ["search 1 5.0", "final 33 75000000", "end 1"],
    ["search 0 6.0", "final 33 75000000", "end 1"],
    ["search 0 5.0", "count = 3", "final 33 75000000", "end 1"],
    ["search 0 5.0", "measure 64 8388000", "end 1"],
    ["search 0 5.0", "final 33 75000000", "end 1", "measure 64 8388000"],
    [],
])
def test_garbled_bench_output_raises(lines):
    print(f"garbled bench output: {lines}")
    with pytest.raises(trim.TrimError):
        trim.parse_output(lines, [5.0])


def test_missing_or_failing_binary_raises(tmp_path):
    table = linear_table()
    print("missing binary")
    with pytest.raises(trim.TrimError, match="missing"):
        trim.run_searches(table, [5.0], NOMINAL_HZ, binary=tmp_path / "absent")

    print("binary that prints garbage, and one that fails")
    for name, body in [("garbage", "echo 'search 0 5.0'; echo hello"),
                       ("failing", "echo 'search 0 5.0'; echo 'broken' >&2; exit 3"),
                       ("silent", "exit 0")]:
        script = tmp_path / name
        script.write_text(f"#!/bin/sh\n{body}\n")
        script.chmod(0o755)
        with pytest.raises(trim.TrimError):
            trim.run_searches(table, [5.0], NOMINAL_HZ, binary=script, workdir=tmp_path)


def test_bench_table_is_exact(tmp_path):
    print("bench table keeps every digit")
    table = linear_table() * (1 + 1e-13)
    path = tmp_path / "table.txt"
    trim.write_bench_table(path, table)
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    assert np.array_equal(np.array([float(line) for line in lines]), table)
    with pytest.raises(trim.TrimError):
        trim.write_bench_table(path, table[:-1])


def test_residual_of_known_crystals():
    print("residual against f_nom")
    table = np.full(trim.CODES, NOMINAL_HZ)
    assert trim.residual_ppm(table, 7, 10.0, NOMINAL_HZ) == pytest.approx(10.0, abs=1e-9)
    assert trim.residual_ppm(table, 7, -10.0, NOMINAL_HZ) == pytest.approx(-10.0, abs=1e-9)
    table[3] = NOMINAL_HZ * (1 + 2e-6)
    assert trim.residual_ppm(table, 3, -1.0, NOMINAL_HZ) == pytest.approx(1.0 - 2e-6, abs=1e-9)
    assert trim.residual_ppm(table, 3, 0.0, NOMINAL_HZ * (1 + 1e-6)) == pytest.approx(1.0 / (1 + 1e-6), abs=1e-9)


def test_coverage_names_what_is_missing():
    print("coverage with bit 2 never kept and bit 5 never cleared")
    decisions = [(bit, kept) for bit in range(trim.BITS) for kept in (True, False)]
    decisions.remove((2, True))
    decisions.remove((5, False))
    assert logic.missing_coverage(decisions + decisions) == [(2, True), (5, False)]
    assert logic.missing_coverage([]) == sorted((bit, kept) for bit in range(trim.BITS) for kept in (True, False))


def test_reset_figure_is_read_once():
    print("reset testbench output")
    assert reset.unknown_outputs("in reset: 0 of 36\nunknown_outputs = 7\n") == 7
    for output in ["", "unknown_outputs = 1\nunknown_outputs = 1\n", "unknown_outputs = x\n"]:
        with pytest.raises(reset.ResetError):
            reset.unknown_outputs(output)
