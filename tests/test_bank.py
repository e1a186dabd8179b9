# Tests of the bank bench's trim figures

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import bank  # noqa: E402


def loads_for(pulling):
    """CL in pF that gives each pulling in ppm, by inverting the crystal's pulling."""
    return (bank.MOTIONAL_F / (2e-6 * np.asarray(pulling, dtype=float)) - bank.SHUNT_F) * 1e12


def even_pulling(step=1.5, start=450.0):
    return start - step * np.arange(bank.CODES)


def write_table(path, load, pulling=None):
    pulling = bank.pulling_ppm(load) if pulling is None else pulling
    rows = np.column_stack([np.arange(len(load)), load, pulling])
    np.savetxt(path, rows, header="code cl_pf pull_ppm", comments=" ")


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


def test_read_table_returns_the_known_columns(tmp_path):
    print("reading a written table")
    load = loads_for(even_pulling())
    write_table(tmp_path / "bank.txt", load)
    read_load, read_pulling = bank.read_table(tmp_path / "bank.txt")
    assert read_load == pytest.approx(load, rel=1e-9)
    assert read_pulling == pytest.approx(even_pulling(), abs=1e-6)


def test_read_table_rejects_missing_and_garbled_tables(tmp_path):
    path = tmp_path / "bank.txt"
    load = loads_for(even_pulling())

    print("missing table")
    with pytest.raises(bank.BankError):
        bank.read_table(path)

    print("text in place of numbers")
    path.write_text(" code cl_pf pull_ppm\n0 4.6 not-a-number\n")
    with pytest.raises(bank.BankError):
        bank.read_table(path)

    print("a code short")
    write_table(path, load[:-1])
    with pytest.raises(bank.BankError):
        bank.read_table(path)

    print("a repeated CL, as a failed point leaves")
    stale = load.copy()
    stale[40] = stale[39]
    write_table(path, stale)
    with pytest.raises(bank.BankError):
        bank.read_table(path)

    print("a pulling column twice what its CL gives")
    write_table(path, load, 2 * bank.pulling_ppm(load))
    with pytest.raises(bank.BankError):
        bank.read_table(path)

    print("a negative CL")
    negative = load.copy()
    negative[5] = -1.0
    write_table(path, negative)
    with pytest.raises(bank.BankError):
        bank.read_table(path)


def test_read_table_rejects_codes_out_of_order(tmp_path):
    print("codes 64 and 65 exchanged")
    load = loads_for(even_pulling())
    rows = np.column_stack([np.arange(bank.CODES), load, bank.pulling_ppm(load)])
    rows[[64, 65]] = rows[[65, 64]]
    np.savetxt(tmp_path / "bank.txt", rows, header="code cl_pf pull_ppm", comments=" ")
    with pytest.raises(bank.BankError):
        bank.read_table(tmp_path / "bank.txt")


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "bank.py")], env=environment,
                          capture_output=True, text=True)


def test_script_prints_the_figures(tmp_path):
    print("script on a known table")
    pulling = even_pulling(step=1.2)
    pulling[20:] -= 0.4
    write_table(tmp_path / "bank.txt", loads_for(pulling))
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert set(figures) == {"step_ppm", "reversals", "up_ppm", "down_ppm"}
    assert float(figures["step_ppm"]) == pytest.approx(1.6, abs=1e-5)
    assert float(figures["reversals"]) == 0
    assert float(figures["up_ppm"]) == pytest.approx(64 * 1.2 + 0.4, abs=1e-4)


def test_script_fails_without_a_table(tmp_path):
    print("script with no table")
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert " = " not in done.stdout
