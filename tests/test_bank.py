# Tests of the bank bench's trim figures and the frequency tables made from it

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import bank  # noqa: E402
from model import crystal, tables  # noqa: E402

HEADER = "sel code cl_pf pull_ppm"


def loads_for(pulling):
    """CL in pF that gives each pulling in ppm, by inverting the crystal's pulling."""
    return (bank.MOTIONAL_F / (2e-6 * np.asarray(pulling, dtype=float)) - bank.SHUNT_F) * 1e12


def even_pulling(step=1.5, start=450.0):
    return start - step * np.arange(bank.CODES)


def select_pulling(overlaps=(30.0, 20.0, 12.0), step=1.0, start=600.0):
    """Pulling at every select and code, falling by step a code, with the given overlaps of adjacent selects."""
    pulling = np.empty((bank.SELECTS, bank.CODES))
    pulling[0] = even_pulling(step, start)
    for select, overlap in enumerate(overlaps, start=1):
        pulling[select] = even_pulling(step, pulling[select - 1, -1] + overlap)
    return pulling


def write_table(path, load, pulling=None, header=HEADER):
    load = np.asarray(load, dtype=float).reshape(-1, bank.CODES)
    pulling = bank.pulling_ppm(load) if pulling is None else np.asarray(pulling).reshape(load.shape)
    selects = len(load)
    rows = np.column_stack([np.repeat(np.arange(selects), bank.CODES), np.tile(np.arange(bank.CODES), selects),
                            load.ravel(), pulling.ravel()])
    np.savetxt(path, rows, header=header, comments=" ")


def test_pulling_of_known_loads():
    print("pulling at 8 pF and 4 pF")
    assert bank.pulling_ppm(8.0) == pytest.approx(300.0)
    assert bank.pulling_ppm(4.0) == pytest.approx(500.0)


def test_figures_of_an_even_table():
    print("even table, 1.5 ppm a code")
    figures = bank.trim_figures(loads_for(even_pulling()))
    assert figures["step_ppm"] == pytest.approx(1.5, abs=1e-9)
    assert figures["reversals"] == 0
    assert figures["up_ppm"] == pytest.approx(96.0, abs=1e-9)
    assert figures["down_ppm"] == pytest.approx(94.5, abs=1e-9)


@pytest.mark.parametrize("first, second", [(10, 90), (90, 10)])
def test_largest_step_is_found_in_either_order(first, second):
    print(f"steps of 1.9 ppm after code {first} and 1.7 ppm after code {second}")
    pulling = even_pulling(step=1.0)
    pulling[first + 1:] -= 0.9
    pulling[second + 1:] -= 0.7
    figures = bank.trim_figures(loads_for(pulling))
    assert figures["step_ppm"] == pytest.approx(1.9, abs=1e-9)
    assert figures["reversals"] == 0


def test_wrong_sign_steps_count():
    print("two codes whose frequency rises")
    pulling = even_pulling(step=1.0)
    pulling[33:] += 1.4
    pulling[101:] += 1.2
    figures = bank.trim_figures(loads_for(pulling))
    assert figures["reversals"] == 2
    assert figures["step_ppm"] == pytest.approx(1.0, abs=1e-9)

    print("a reversal larger than every step")
    pulling[70:] += 3.0
    figures = bank.trim_figures(loads_for(pulling))
    assert figures["reversals"] == 3
    assert figures["step_ppm"] == pytest.approx(2.0, abs=1e-9)


def test_up_and_down_about_the_mid_code():
    print("a table that pulls 80 ppm up and 60 ppm down")
    pulling = np.concatenate([450 - 80 / 64 * np.arange(64), 370 - 60 / 63 * np.arange(64)])
    figures = bank.trim_figures(loads_for(pulling))
    assert figures["up_ppm"] == pytest.approx(80.0, abs=1e-9)
    assert figures["down_ppm"] == pytest.approx(60.0, abs=1e-9)


@pytest.mark.parametrize("overlaps", [(30.0, 20.0, 12.0), (12.0, 20.0, 30.0), (30.0, 12.0, 20.0)])
def test_least_overlap_is_found_at_any_pair(overlaps):
    print(f"selects overlapping by {overlaps} ppm")
    figures = bank.select_figures(loads_for(select_pulling(overlaps)))
    assert figures["overlap_ppm"] == pytest.approx(12.0, abs=1e-9)
    assert figures["select_step_ppm"] == pytest.approx(1.0, abs=1e-9)
    assert figures["select_reversals"] == 0


def test_a_gap_between_selects_is_a_negative_overlap():
    print("SEL = 2 starting 5 ppm below the end of SEL = 1")
    figures = bank.select_figures(loads_for(select_pulling((25.0, -5.0, 15.0))))
    assert figures["overlap_ppm"] == pytest.approx(-5.0, abs=1e-9)


def test_cl_top_is_the_last_code_of_the_last_select():
    print("CL at SEL = 3, code 127")
    figures = bank.select_figures(loads_for(select_pulling(step=0.5)))
    assert figures["cl_top_pf"] == pytest.approx(1e12 * bank.MOTIONAL_F / (2e-6 * (600 - 4 * 63.5 + 62)) - 2, abs=1e-9)
    assert figures["cl_top_pf"] == pytest.approx(5.3529, abs=1e-4)


@pytest.mark.parametrize("first, second", [(0, 2), (2, 0), (3, 1)])
def test_largest_select_step_is_found_in_any_select(first, second):
    print(f"a step of 1.9 ppm at SEL = {first} and of 1.7 ppm at SEL = {second}")
    pulling = select_pulling(step=1.0)
    pulling[first, 41:] -= 0.9
    pulling[second, 90:] -= 0.7
    figures = bank.select_figures(loads_for(pulling))
    assert figures["select_step_ppm"] == pytest.approx(1.9, abs=1e-9)
    assert figures["select_reversals"] == 0


def test_wrong_sign_steps_count_in_every_select():
    print("one rise at SEL = 1 and two at SEL = 3")
    pulling = select_pulling(step=1.0)
    pulling[1, 50:] += 1.5
    pulling[3, 20:] += 1.2
    pulling[3, 100:] += 2.5
    figures = bank.select_figures(loads_for(pulling))
    assert figures["select_reversals"] == 3
    assert figures["select_step_ppm"] == pytest.approx(1.5, abs=1e-9)


def test_select_figures_refuse_one_select():
    print("a table of one select")
    with pytest.raises(bank.BankError):
        bank.select_figures(loads_for(even_pulling()))


def test_read_table_returns_the_known_columns(tmp_path):
    print("reading a written table")
    pulling = select_pulling()
    write_table(tmp_path / "bank.txt", loads_for(pulling))
    read_load, read_pulling = bank.read_table(tmp_path / "bank.txt")
    assert read_load.shape == (bank.SELECTS, bank.CODES)
    assert read_load == pytest.approx(loads_for(pulling), rel=1e-9)
    assert read_pulling == pytest.approx(pulling, abs=1e-6)


def test_read_table_rejects_missing_and_garbled_tables(tmp_path):
    path = tmp_path / "bank.txt"
    load = loads_for(select_pulling())

    print("missing table")
    with pytest.raises(bank.BankError):
        bank.read_table(path)

    print("text in place of numbers")
    path.write_text(f" {HEADER}\n0 0 4.6 not-a-number\n")
    with pytest.raises(bank.BankError):
        bank.read_table(path)

    print("an empty file")
    path.write_text("")
    with pytest.raises(bank.BankError):
        bank.read_table(path)

    print("a code short")
    write_table(path, load)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(bank.BankError):
        bank.read_table(path)

    print("one select only, as the bench wrote before the load select")
    np.savetxt(path, np.column_stack([np.arange(bank.CODES), load[0], bank.pulling_ppm(load[0])]),
               header="code cl_pf pull_ppm", comments=" ")
    with pytest.raises(bank.BankError):
        bank.read_table(path)

    print("columns named otherwise")
    write_table(path, load, header="sel code pull_ppm cl_pf")
    with pytest.raises(bank.BankError):
        bank.read_table(path)

    print("a repeated CL, as a failed point leaves")
    stale = load.copy()
    stale[2, 40] = stale[2, 39]
    write_table(path, stale)
    with pytest.raises(bank.BankError):
        bank.read_table(path)

    print("a pulling column twice what its CL gives")
    write_table(path, load, 2 * bank.pulling_ppm(load))
    with pytest.raises(bank.BankError):
        bank.read_table(path)

    print("a negative CL")
    negative = load.copy()
    negative[1, 5] = -1.0
    write_table(path, negative)
    with pytest.raises(bank.BankError):
        bank.read_table(path)

    print("a CL that is not a number")
    missing = load.copy()
    missing[3, 7] = np.nan
    write_table(path, missing)
    with pytest.raises(bank.BankError):
        bank.read_table(path)


@pytest.mark.parametrize("rows", [[64, 65], [127, 128], [0, 384]])
def test_read_table_rejects_rows_out_of_order(tmp_path, rows):
    print(f"rows {rows} exchanged")
    load = loads_for(select_pulling())
    write_table(tmp_path / "bank.txt", load)
    data = np.loadtxt(tmp_path / "bank.txt", skiprows=1)
    data[rows] = data[rows[::-1]]
    np.savetxt(tmp_path / "bank.txt", data, header=HEADER, comments=" ")
    with pytest.raises(bank.BankError):
        bank.read_table(tmp_path / "bank.txt")


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "bank.py")], env=environment,
                          capture_output=True, text=True)


def test_script_prints_the_figures(tmp_path):
    print("script on a known table, its largest step at SEL = 1")
    pulling = select_pulling(overlaps=(25.0, 14.0, 18.0), step=1.2)
    pulling[0, 20:] -= 0.4
    pulling[1, 70:] -= 0.7
    write_table(tmp_path / "bank.txt", loads_for(pulling))
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert set(figures) == {"step_ppm", "reversals", "up_ppm", "down_ppm", "overlap_ppm", "select_step_ppm",
                            "select_reversals", "cl_top_pf"}
    assert float(figures["step_ppm"]) == pytest.approx(1.6, abs=1e-5)
    assert float(figures["reversals"]) == 0
    assert float(figures["up_ppm"]) == pytest.approx(64 * 1.2 + 0.4, abs=1e-4)
    assert float(figures["down_ppm"]) == pytest.approx(63 * 1.2, abs=1e-4)
    assert float(figures["overlap_ppm"]) == pytest.approx(14.0 + 0.7, abs=1e-4)
    assert float(figures["select_step_ppm"]) == pytest.approx(1.9, abs=1e-5)
    assert float(figures["select_reversals"]) == 0
    assert float(figures["cl_top_pf"]) == pytest.approx(loads_for(pulling)[3, 127], rel=1e-5)
    assert sum(line.startswith("select ") and "CL" in line for line in done.stdout.splitlines()) == bank.SELECTS


def test_script_fails_without_a_table(tmp_path):
    print("script with no table")
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert " = " not in done.stdout


def test_read_bank_gives_farads_by_select_and_code(tmp_path):
    print("CL of the bank table in farads")
    load = loads_for(select_pulling())
    write_table(tmp_path / "bank.txt", load)
    farads = tables.read_bank(tmp_path / "bank.txt")
    assert farads.shape == (tables.SELECTS, tables.CODES)
    assert farads[2, 10] == pytest.approx(1e-12 * load[2, 10], rel=1e-9)
    with pytest.raises(tables.TableError):
        tables.read_bank(tmp_path / "missing.txt")


def test_trim_table_round_trip(tmp_path):
    print("writing and reading a trim table")
    farads = 1e-12 * loads_for(select_pulling())
    path = tmp_path / "trim_table_tt.csv"
    tables.write_table(path, farads, "a known table")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# generated by model/tables.py from a known table")
    assert lines[1] == "sel,code,cl_pf,freq_hz"
    assert len(lines) == 2 + tables.SELECTS * tables.CODES
    assert lines[2 + 128 + 5].startswith("1,5,")
    frequency = tables.read_table(path)
    assert frequency.shape == (tables.SELECTS, tables.CODES)
    assert frequency == pytest.approx(crystal.loaded_hz(farads), abs=1e-3)
    assert np.all(frequency[1:, 0] > frequency[:-1, -1])


def test_write_table_refuses_one_select(tmp_path):
    print("a trim table of one select")
    with pytest.raises(tables.TableError):
        tables.write_table(tmp_path / "trim.csv", 1e-12 * loads_for(even_pulling()), "one select")


def test_read_table_rejects_missing_and_garbled_trim_tables(tmp_path):
    path = tmp_path / "trim_table_tt.csv"
    farads = 1e-12 * loads_for(select_pulling())
    tables.write_table(path, farads, "a known table")
    lines = path.read_text().splitlines()

    print("missing table")
    with pytest.raises(tables.TableError):
        tables.read_table(tmp_path / "none.csv")

    print("no comment line")
    path.write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(tables.TableError):
        tables.read_table(path)

    print("the columns of one select")
    path.write_text("\n".join([lines[0], "code,cl_pf,freq_hz"] + [line.split(",", 1)[1] for line in lines[2:130]]) + "\n")
    with pytest.raises(tables.TableError):
        tables.read_table(path)

    print("a row short")
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(tables.TableError):
        tables.read_table(path)

    print("two selects exchanged")
    body = lines[2:]
    swapped = body[128:256] + body[:128] + body[256:]
    path.write_text("\n".join(lines[:2] + swapped) + "\n")
    with pytest.raises(tables.TableError):
        tables.read_table(path)

    print("text in place of a frequency")
    garbled = list(lines)
    garbled[300] = garbled[300].rsplit(",", 1)[0] + ",fast"
    path.write_text("\n".join(garbled) + "\n")
    with pytest.raises(tables.TableError):
        tables.read_table(path)

    print("a zero frequency")
    zero = list(lines)
    zero[400] = zero[400].rsplit(",", 1)[0] + ",0"
    path.write_text("\n".join(zero) + "\n")
    with pytest.raises(tables.TableError):
        tables.read_table(path)


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ss_hot", "ff_hot"])
def test_committed_tables_read_back(corner):
    print(f"the committed table of {corner}")
    path = ROOT / "tests" / "cases" / f"trim_table_{corner}.csv"
    assert path.read_text().startswith("# generated by model/tables.py from the bank bench")
    frequency = tables.read_table(path)
    assert frequency.shape == (tables.SELECTS, tables.CODES)
    assert np.all(np.diff(frequency, axis=1) < 0)
    assert np.all(frequency[1:, 0] > frequency[:-1, -1])
