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
SHORT = trim.SELECT_WINDOW_CYCLES
FULL = trim.WINDOW_CYCLES


def linear_table(step_ppm=1.5, top_ppm=80.0, select_ppm=100.0):
    """Frequency falling by step_ppm a code from top_ppm above NOMINAL_HZ at select 0 code 0,
    each select select_ppm below the one before."""
    codes = np.arange(trim.CODES)
    rows = [top_ppm - select * select_ppm - step_ppm * codes for select in range(trim.SELECTS)]
    return NOMINAL_HZ * (1 + 1e-6 * np.array(rows))


def offset_between(table, select, code, fraction):
    """Crystal offset that puts f_nom a fraction of the way from code to code + 1 of a select."""
    hertz = table[select][code] + fraction * (table[select][code + 1] - table[select][code])
    return 1e6 * (NOMINAL_HZ / hertz - 1)


def entry(offset, nominal=NOMINAL_HZ):
    return trim.Crystal("test", nominal, offset)


def ideal_record(table, offset, target, start_select=0):
    """What a correct RTL would print, on counts rounded from the ideal, with each select step
    one full wait after the last."""
    search = trim.ideal_search(table, offset, target, start_select)
    selects = [(select, (step + 1) * (trim.WAIT_CYCLES + 100)) for step, select in enumerate(search.path)]
    measurements = [(select, code, count) for (select, code, _), count in zip(search.trials, search.counts)]
    return trim.Record(target=target, offset_ppm=offset, start_select=start_select, selects=selects,
                       measurements=measurements, final=search.final, cycles=77000000, crystal_cycles=38800000)


def window_measure(counts_short, count_full):
    """A measure() with a count per select in the short window, and count_full(select, code) in the full one."""
    def measure(select, code, window):
        return counts_short[select] if window == SHORT else count_full(select, code)
    return measure


def test_window_counts():
    print("counts of 2^22 and 2^18 cycles at 25 MHz against 50 MHz")
    assert trim.target_count(25e6) == 8388608
    assert trim.ideal_count(25e6) == pytest.approx(8388608.0, abs=1e-9)
    assert trim.ideal_count(25e6, SHORT) == pytest.approx(524288.0, abs=1e-9)
    assert trim.ideal_count(25e6 * (1 + 1e-6)) == pytest.approx(8388608.0 / (1 + 1e-6), abs=1e-6)
    assert trim.SCALE == 16


def test_search_length():
    print("search length at a 25 MHz crystal")
    assert trim.search_ms(25000000) == pytest.approx(1000.0, abs=1e-9)
    assert trim.search_ms(38871100) == pytest.approx(1554.844, abs=1e-9)


def test_reference_search_on_a_linear_table():
    print("linear table, f_nom in select 1, 0.3 of the way from code 53 to 54")
    table = linear_table()
    target = trim.target_count(NOMINAL_HZ)
    offset = offset_between(table, 1, 53, 0.3)
    search = trim.ideal_search(table, offset, target)
    assert search.trials == [(select, 64, SHORT) for select in range(4)] + \
        [(1, code, FULL) for code in (64, 32, 48, 56, 52, 54, 53, 53, 54)]
    assert search.path == [1, 2, 3, 2, 1]
    assert search.final == (1, 53)

    print("the same crystal from select 3, and 0.7 of the way, so the upper neighbour is nearer")
    search = trim.ideal_search(table, offset, target, start_select=3)
    assert search.path == [2, 1, 0, 1, 2, 3, 2, 1]
    assert search.final == (1, 53)
    search = trim.ideal_search(table, offset_between(table, 1, 53, 0.7), target, start_select=2)
    assert search.path == [1, 0, 1, 2, 3, 2, 1]
    assert search.final == (1, 54)


def test_reference_search_keeps_select_3_without_a_step():
    print("f_nom in select 3 needs no step back")
    table = linear_table()
    target = trim.target_count(NOMINAL_HZ)
    search = trim.ideal_search(table, offset_between(table, 3, 100, 0.5), target, start_select=1)
    assert search.path == [0, 1, 2, 3]
    assert search.final[0] == 3


def test_select_counts_are_scaled_to_the_full_window():
    target = 16000
    full = lambda select, code: target  # noqa: E731
    print("select 1 counts exactly a sixteenth of the target")
    search = trim.reference_search(window_measure([990, 1000, 1010, 1020], full), target)
    assert search.final[0] == 1
    print("select 2 is nearer by one count of the short window, in both orders")
    assert trim.reference_search(window_measure([900, 995, 1004, 1100], full), target).final[0] == 2
    assert trim.reference_search(window_measure([1100, 1004, 995, 900], full), target).final[0] == 1


def test_select_tie_keeps_the_lower_select():
    target = 16000
    full = lambda select, code: target  # noqa: E731
    for counts, chosen in [([990, 995, 1005, 1010], 1), ([1010, 1005, 995, 990], 1), ([1000, 1000, 990, 1010], 0)]:
        print(f"select counts {counts}")
        assert trim.reference_search(window_measure(counts, full), target).final[0] == chosen


def test_reference_search_keeps_a_bit_at_an_equal_count():
    print("count equal to the target keeps the MSB")
    target = 16000
    full = lambda select, code: target if code == 64 else target + 50  # noqa: E731
    search = trim.reference_search(window_measure([1000] * 4, full), target)
    assert [code for _, code, _ in search.trials[4:6]] == [64, 96]
    assert search.final == (0, 64)


def test_reference_search_takes_the_lower_neighbour_on_a_tie():
    print("counts one below and one above the target at codes 53 and 54")
    target = 16000
    short = [1000] * 4
    for shift, final in ((-107, 53), (-106, 53), (-108, 54)):
        search = trim.reference_search(window_measure(short, lambda select, code: target + 2 * code + shift), target)
        assert search.final == (0, final)
    search = trim.reference_search(window_measure(short, lambda select, code: target + 2 * code - 107), target)
    assert search.counts[-2:] == [target - 1, target + 1]


def test_reference_search_clamps_at_both_ends():
    print("fast and slow crystals beyond the range")
    target = 16000
    search = trim.reference_search(window_measure([990, 992, 994, 996], lambda select, code: target - 10), target)
    assert [code for _, code, _ in search.trials[4:]] == [64, 96, 112, 120, 124, 126, 127, 127, 127]
    assert search.final == (3, 127)
    search = trim.reference_search(window_measure([1004, 1006, 1008, 1010], lambda select, code: target + 10), target,
                                   start_select=3)
    assert [code for _, code, _ in search.trials[4:]] == [64, 32, 16, 8, 4, 2, 1, 0, 1]
    assert search.path == [2, 1, 0, 1, 2, 3, 2, 1, 0]
    assert search.final == (0, 0)


def test_class_crystals():
    print("crystals specified at 6, 8, 10 and 12 pF")
    crystals = trim.class_crystals()
    assert len(crystals) == 12
    assert {entry.offset_ppm for entry in crystals} == {-20.0, 0.0, 20.0}
    six = [entry for entry in crystals if entry.label.startswith("6 pF")][0]
    assert six.nominal_hz == pytest.approx(crystal.nominal_hz(), rel=1e-12)
    assert sorted({entry.nominal_hz for entry in crystals}, reverse=True) == \
        [pytest.approx(float(crystal.loaded_hz(1e-12 * load)), rel=1e-12) for load in (6, 8, 10, 12)]


def test_crystals_keep_and_clear_every_bit():
    for name, table in [("linear", linear_table()),
                        ("tt", tables.read_table(ROOT / "tests" / "cases" / "trim_table_tt.csv"))]:
        print(f"coverage of the crystals chosen on the {name} table")
        covered = set()
        for entry in trim.choose_crystals(table):
            covered.update(trim.decisions(trim.ideal_search(table, entry.offset_ppm, entry.target), entry.target))
        assert covered == {(bit, kept) for bit in range(trim.BITS) for kept in (True, False)}


def test_crystals_at_the_select_flips():
    print("each flip crystal puts the two selects' counts at an eighth of the target together")
    table = linear_table()
    flips = [entry for entry in trim.choose_crystals(table) if "flip" in entry.label]
    assert len(flips) == trim.SELECTS - 1
    for lower, entry in enumerate(flips):
        counts = [trim.ideal_count(trim.crystal_hz(table, select, 64, entry.offset_ppm), SHORT)
                  for select in (lower, lower + 1)]
        assert trim.SCALE * sum(counts) == pytest.approx(2 * entry.target, abs=1e-6)
        assert trim.SCALE * counts[0] < entry.target < trim.SCALE * counts[1]


def test_crystals_beyond_both_ends():
    print("crystals 1 ppm beyond the fastest and the slowest setting")
    table = linear_table()
    crystals = {entry.label: entry for entry in trim.choose_crystals(table)}
    above = crystals["1 ppm above select 0 code 0"]
    below = crystals["1 ppm below select 3 code 127"]
    assert above.nominal_hz / (1 + 1e-6 * above.offset_ppm) == pytest.approx(table[0][0] * (1 + 1e-6), rel=1e-12)
    assert below.nominal_hz / (1 + 1e-6 * below.offset_ppm) == pytest.approx(table[3][127] * (1 - 1e-6), rel=1e-12)
    assert trim.ideal_search(table, above.offset_ppm, above.target).final == (0, 0)
    assert trim.ideal_search(table, below.offset_ppm, below.target).final == (3, 127)
    labels = list(crystals)
    assert labels.index(below.label) + 1 == labels.index(above.label)


def test_crystals_at_the_largest_step_and_the_msb():
    print("table whose largest step is between codes 63 and 64 of select 2")
    table = linear_table()
    table[2][64:] -= NOMINAL_HZ * 1.2e-6
    assert trim.largest_steps(table)[2] == (2, 63, pytest.approx(NOMINAL_HZ * 2.7e-6, rel=1e-3))
    crystals = {entry.label.split(",")[0]: entry for entry in trim.choose_crystals(table, msb_select=2)}

    middle = crystals["middle of the largest step"]
    above = table[2][63] * (1 + 1e-6 * middle.offset_ppm) - middle.nominal_hz
    below = middle.nominal_hz - table[2][64] * (1 + 1e-6 * middle.offset_ppm)
    assert above == pytest.approx(below, rel=1e-6)
    assert above + below == pytest.approx(NOMINAL_HZ * 2.7e-6, rel=1e-3)

    for shift in (-1, 0, 1):
        entry = crystals[f"count {shift:+d} at select 2 code 64"]
        count = trim.ideal_count(trim.crystal_hz(table, 2, 64, entry.offset_ppm))
        assert count == pytest.approx(entry.target + shift, abs=1e-6)


def test_residual_crystals_stay_within_20_ppm():
    print("residual crystals: the classes, and the largest steps within 20 ppm of a class")
    codes = np.arange(trim.CODES) / (trim.CODES - 1)
    load = np.array([4.6 + 2.4 * select + 3.3 * codes for select in range(trim.SELECTS)])
    table = crystal.loaded_hz(1e-12 * load)
    crystals = trim.residual_crystals(table)
    labels = [entry.label.split(", ")[1] for entry in crystals[12:]]
    assert labels == ["select 2 codes 0 and 1", "select 3 codes 0 and 1"]
    assert all(abs(entry.offset_ppm) <= 20 for entry in crystals)
    assert [entry.label for entry in crystals[:12]] == [entry.label for entry in trim.class_crystals()]


def test_a_correct_log_passes():
    table = linear_table()
    target = trim.target_count(NOMINAL_HZ)
    for start in range(trim.SELECTS):
        print(f"log of a correct search from select {start}")
        record = ideal_record(table, offset_between(table, 1, 40, 0.4), target, start)
        result = trim.check_search(record, table, entry(record.offset_ppm))
        assert result.failures == 0, result.messages
        assert result.checks == 2 * len(record.selects) + 2 * trim.MEASUREMENTS + 1
        assert (result.start_select, result.final_select) == (start, 1)


def test_a_select_jump_fails():
    print("log whose walk down from select 3 jumps to select 1")
    table = linear_table()
    target = trim.target_count(NOMINAL_HZ)
    record = ideal_record(table, offset_between(table, 1, 40, 0.4), target, 3)
    assert [select for select, _ in record.selects[:3]] == [2, 1, 0]
    del record.selects[0]
    result = trim.check_search(record, table, entry(record.offset_ppm))
    assert result.failures >= 1
    assert any("(a jump)" in message for message in result.messages)


def test_a_select_step_without_its_wait_fails():
    print("log whose second select step comes 100 cycles after the first")
    table = linear_table()
    target = trim.target_count(NOMINAL_HZ)
    record = ideal_record(table, offset_between(table, 1, 40, 0.4), target, 2)
    select, cycle = record.selects[1]
    record.selects[1] = (select, record.selects[0][1] + 100)
    result = trim.check_search(record, table, entry(record.offset_ppm))
    assert result.failures == 1
    assert "under the 8192-cycle wait" in result.messages[0]


def test_a_select_stuck_at_0_fails():
    print("log of a survey that measures select 0 four times")
    table = linear_table()
    target = trim.target_count(NOMINAL_HZ)
    offset = offset_between(table, 2, 40, 0.4)
    record = ideal_record(table, offset, target)
    stuck = trim.ideal_search(table, offset, target)
    count = round(trim.ideal_count(trim.crystal_hz(table, 0, 64, offset), SHORT))
    record.measurements[:4] = [(0, 64, count)] * 4
    record.selects = []
    result = trim.check_search(record, table, entry(offset))
    assert stuck.final[0] == 2
    assert result.failures >= 3 + 2 * 6
    assert any("select step 1 to 1 is missing" in message for message in result.messages)


def test_a_wrong_trial_code_fails():
    print("log whose sixth trial code is wrong")
    table = linear_table()
    target = trim.target_count(NOMINAL_HZ)
    record = ideal_record(table, 5.0, target)
    select, code, count = record.measurements[5]
    record.measurements[5] = (select, code ^ 1, count)
    result = trim.check_search(record, table, entry(5.0))
    assert result.failures >= 1
    assert any("measurement 6" in message for message in result.messages)


def test_a_count_two_off_fails():
    table = linear_table()
    target = trim.target_count(NOMINAL_HZ)
    for step in (0, 4):
        for shift in (-2, 2):
            print(f"log whose count {step + 1} is {shift:+d} off")
            record = ideal_record(table, 5.0, target)
            select, code, count = record.measurements[step]
            record.measurements[step] = (select, code, count + shift)
            result = trim.check_search(record, table, entry(5.0))
            assert any(message.startswith(f"count {count + shift} ") for message in result.messages)


def test_a_select_count_of_the_full_window_fails():
    print("log whose first select count covers 2^22 cycles")
    table = linear_table()
    target = trim.target_count(NOMINAL_HZ)
    record = ideal_record(table, 5.0, target)
    select, code, count = record.measurements[0]
    record.measurements[0] = (select, code, count * trim.SCALE)
    result = trim.check_search(record, table, entry(5.0))
    assert any(message.startswith(f"count {count * trim.SCALE} ") for message in result.messages)


def test_a_short_log_and_a_wrong_final_fail():
    table = linear_table()
    target = trim.target_count(NOMINAL_HZ)

    print("log without its last measurement")
    record = ideal_record(table, 5.0, target)
    record.measurements.pop()
    result = trim.check_search(record, table, entry(5.0))
    assert result.failures == 3

    print("log with a wrong final code, and one with a wrong final select")
    for final in ((record.final[0], record.final[1] + 1), (record.final[0] + 1, record.final[1])):
        record = ideal_record(table, 5.0, target)
        record.final = final
        result = trim.check_search(record, table, entry(5.0))
        assert result.failures == 1


def test_bench_output_is_parsed():
    print("well-formed bench output")
    crystals = [entry(5.0), entry(-3.0, 24.9e6)]
    lines = ["search 0 8388608 5.000000000", "select 1 8300", "measure 1 64 524000", "final 1 33 77000000 38800000",
             f"search 1 {crystals[1].target} -3.000000000", "measure 0 64 8388000", "final 2 7 77000001 38800001",
             "end 2"]
    records = trim.parse_output(lines, crystals)
    assert records[0].selects == [(1, 8300)]
    assert records[0].measurements == [(1, 64, 524000)]
    assert (records[0].final, records[0].cycles, records[0].crystal_cycles) == ((1, 33), 77000000, 38800000)
    assert (records[0].start_select, records[1].start_select) == (0, 1)
    assert records[1].target == crystals[1].target


@pytest.mark.parametrize("lines", [
    ["search 0 8388608 5.0", "measure 0 64 8388000", "final 0 33 77000000 38800000"],
    ["search 0 8388608 5.0", "measure 0 64 83880x0", "final 0 33 77000000 38800000", "end 1"],
    ["search 0 8388608 5.0", "measure 0 128 8388000", "final 0 33 77000000 38800000", "end 1"],
    ["search 0 8388608 5.0", "measure 4 64 8388000", "final 0 33 77000000 38800000", "end 1"],
    ["search 0 8388608 5.0", "measure 64 8388000", "final 0 33 77000000 38800000", "end 1"],
    ["search 0 8388608 5.0", "select 4 9000", "final 0 33 77000000 38800000", "end 1"],
    ["search 0 8388608 5.0", "select 1", "final 0 33 77000000 38800000", "end 1"],
    ["search 0 8388608 5.0", "final 0 33 77000000", "end 1"],
    ["search 0 8388608 5.0", "final 0 33 77000000 0", "end 1"],
    ["search 0 8388608 5.0", "final 0 33 77000000 38800000 7", "end 1"],
    ["search 1 8388608 5.0", "final 0 33 77000000 38800000", "end 1"],
    ["search 0 8388608 6.0", "final 0 33 77000000 38800000", "end 1"],
    ["search 0 8388609 5.0", "final 0 33 77000000 38800000", "end 1"],
    ["search 0 5.0", "final 0 33 77000000 38800000", "end 1"],
    ["search 0 8388608 5.0", "count = 3", "final 0 33 77000000 38800000", "end 1"],
    ["search 0 8388608 5.0", "measure 0 64 8388000", "end 1"],
    ["search 0 8388608 5.0", "final 0 33 77000000 38800000", "end 1", "measure 0 64 8388000"],
    [],
])
def test_garbled_bench_output_raises(lines):
    print(f"garbled bench output: {lines}")
    with pytest.raises(trim.TrimError):
        trim.parse_output(lines, [entry(5.0)])


def test_missing_or_failing_binary_raises(tmp_path):
    table = linear_table()
    print("missing binary")
    with pytest.raises(trim.TrimError, match="missing"):
        trim.run_searches(table, [entry(5.0)], binary=tmp_path / "absent")

    print("binary that prints garbage, one that fails, and one that prints nothing")
    for name, body in [("garbage", "echo 'search 0 8388608 5.0'; echo hello"),
                       ("failing", "echo 'search 0 8388608 5.0'; echo 'broken' >&2; exit 3"),
                       ("silent", "exit 0")]:
        script = tmp_path / name
        script.write_text(f"#!/bin/sh\n{body}\n")
        script.chmod(0o755)
        with pytest.raises(trim.TrimError):
            trim.run_searches(table, [entry(5.0)], binary=script, workdir=tmp_path)

    print("a table of one select")
    with pytest.raises(trim.TrimError):
        trim.run_searches(table[0], [entry(5.0)], binary=tmp_path / "garbage", workdir=tmp_path)


def test_run_searches_on_an_ideal_bench(tmp_path):
    print("stand-in bench that prints the reference search on ideal counts")
    table = linear_table()
    crystals = [entry(offset_between(table, select, code, 0.3)) for select, code in ((3, 90), (0, 20), (2, 64))]
    results = trim.run_searches(table, crystals, binary=ROOT / "tests" / "cases" / "ideal_trim_bench.py",
                                workdir=tmp_path)
    assert [(result.start_select, result.final_select, result.final_code) for result in results] == \
        [(0, 3, 90), (3, 0, 20), (0, 2, 64)]
    assert all(result.failures == 0 and result.checks > 2 * trim.MEASUREMENTS for result in results)
    residual = trim.residual_ppm(table, 0, 20, crystals[1].offset_ppm, NOMINAL_HZ)
    assert results[1].residual_ppm == pytest.approx(residual, abs=1e-12)
    assert residual == pytest.approx(0.3 * 1.5, rel=1e-3)


def test_bench_table_is_exact(tmp_path):
    print("bench table keeps every digit, select by select")
    table = linear_table() * (1 + 1e-13)
    path = tmp_path / "table.txt"
    trim.write_bench_table(path, table)
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    values = np.array([float(line) for line in lines])
    assert np.array_equal(values, table.ravel())
    assert values[trim.CODES] == table[1][0]
    with pytest.raises(trim.TrimError):
        trim.write_bench_table(path, table[:, :-1])
    with pytest.raises(trim.TrimError):
        trim.write_bench_table(path, table.T)


def test_residual_of_known_crystals():
    print("residual against f_nom")
    table = np.full((trim.SELECTS, trim.CODES), NOMINAL_HZ)
    assert trim.residual_ppm(table, 2, 7, 10.0, NOMINAL_HZ) == pytest.approx(10.0, abs=1e-9)
    assert trim.residual_ppm(table, 2, 7, -10.0, NOMINAL_HZ) == pytest.approx(-10.0, abs=1e-9)
    table[1][3] = NOMINAL_HZ * (1 + 2e-6)
    assert trim.residual_ppm(table, 1, 3, -1.0, NOMINAL_HZ) == pytest.approx(1.0 - 2e-6, abs=1e-9)
    assert trim.residual_ppm(table, 3, 1, -1.0, NOMINAL_HZ) == pytest.approx(-1.0, abs=1e-9)
    assert trim.residual_ppm(table, 1, 3, 0.0, NOMINAL_HZ * (1 + 1e-6)) == pytest.approx(1.0 / (1 + 1e-6), abs=1e-9)


def test_coverage_names_what_is_missing():
    print("coverage with bit 2 never kept and bit 5 never cleared")
    decisions = [(bit, kept) for bit in range(trim.BITS) for kept in (True, False)]
    decisions.remove((2, True))
    decisions.remove((5, False))
    assert logic.missing_coverage(decisions + decisions) == [(2, True), (5, False)]
    assert logic.missing_coverage([]) == sorted((bit, kept) for bit in range(trim.BITS) for kept in (True, False))
    print("selects 1 and 3 never met")
    assert logic.missing_selects([0, 2, 2, 0]) == [1, 3]
    assert logic.missing_selects([3, 2, 1, 0]) == []


def test_coverage_failures_of_a_table():
    table = linear_table()
    target = trim.target_count(NOMINAL_HZ)
    results = []
    for start, (select, code) in enumerate([(0, 60), (1, 64), (2, 70), (3, 60)]):
        record = ideal_record(table, offset_between(table, select, code, 0.5), target, start)
        results.append(trim.check_search(record, table, entry(record.offset_ppm)))
    bits_missing = bool(logic.missing_coverage([decision for result in results for decision in result.decisions]))
    print("four searches from and to every select")
    assert logic.coverage_failures("tt", results) == (3, int(bits_missing))
    print("the same searches without the one from and to select 3")
    assert logic.coverage_failures("tt", results[:3]) == (3, 2 + int(bits_missing))


def test_reset_figure_is_read_once():
    print("reset testbench output")
    assert reset.unknown_outputs("in reset: 0 of 38\nunknown_outputs = 7\n") == 7
    for output in ["", "unknown_outputs = 1\nunknown_outputs = 1\n", "unknown_outputs = x\n"]:
        with pytest.raises(reset.ResetError):
            reset.unknown_outputs(output)
