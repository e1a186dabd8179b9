# Tests of the model benches' measurements

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import bench, crystal, forced, spice, tables, trim  # noqa: E402

HERTZ = forced.DRIVE_HZ
IDEAL_BENCH = ROOT / "tests" / "cases" / "ideal_trim_bench.py"


def select_table(step_pf=2.4, span_pf=3.3):
    """CL in farads rising by step_pf a select from 4.6 pF, and by span_pf over the codes."""
    codes = np.arange(trim.CODES) / (trim.CODES - 1)
    return 1e-12 * np.array([4.6 + step_pf * select + span_pf * codes for select in range(trim.SELECTS)])


def test_offset_for_either_direction_of_the_ota():
    offsets = np.linspace(-0.3, 0.3, 61)
    falling = np.clip(100e-6 - 5e-3 * offsets, 0, 500e-6)
    assert forced.offset_for(offsets, falling, 50e-6) == pytest.approx(0.01, abs=1e-6)
    assert forced.offset_for(offsets, falling[::-1], 50e-6) == pytest.approx(-0.01, abs=1e-6)
    with pytest.raises(spice.SimulationError):
        forced.offset_for(offsets, falling, 600e-6)


def test_trim_figures_of_a_known_table():
    middle = 25e6
    frequency = middle * (1 + 1e-6 * (64 - np.arange(128)) * 1.5)
    figures = tables.trim_figures(frequency)
    assert figures["trim_up_ppm"] == pytest.approx(96, rel=1e-6)
    assert figures["trim_down_ppm"] == pytest.approx(94.5, rel=1e-6)
    assert figures["trim_step_ppm"] == pytest.approx(1.5, rel=1e-6)
    assert figures["trim_reversals"] == 0
    swapped = frequency.copy()
    swapped[[40, 41]] = swapped[[41, 40]]
    assert tables.trim_figures(swapped)["trim_reversals"] == 1
    assert tables.trim_figures(swapped)["trim_step_ppm"] == pytest.approx(3.0, rel=1e-6)
    with pytest.raises(tables.TableError):
        tables.trim_figures(frequency[:100])


def write_forced(path, plateaus, values, detector_seconds=0.3e-6):
    """A forced.txt whose plateaus hold the given amplitude, impedance, tail and detector output."""
    step = 1 / (50 * HERTZ)
    time = np.arange(0, forced.schedule(len(plateaus))[-1][1], step)
    omega = 2 * np.pi * HERTZ
    current = np.zeros_like(time)
    xin = np.full_like(time, 0.5)
    xout = np.full_like(time, 0.5)
    tail = np.full_like(time, 500e-6)
    detector = np.full_like(time, -0.2)
    previous = -0.2
    for (start, end), (amp, impedance, tail_amps, level) in zip(forced.schedule(len(plateaus)), values):
        inside = (time >= start) & (time < end)
        drive = amp / abs(impedance)
        current[inside] = drive * np.sin(omega * time[inside])
        pins = drive * (impedance.real * np.sin(omega * time[inside]) + impedance.imag * np.cos(omega * time[inside]))
        xin[inside] = 0.5 + amp * np.sin(omega * time[inside])
        xout[inside] = xin[inside] - pins
        tail[inside] = tail_amps
        settle = np.exp(-np.maximum(time[inside] - start - forced.RAMP_S / 2, 0) / detector_seconds)
        detector[inside] = level + (previous - level) * settle
        previous = level
    columns = [xin, xout, current, tail, detector]
    np.savetxt(path / "forced.txt", np.column_stack([part for column in columns for part in (time, column)]))


def test_plateaus_and_detector_lag_of_a_known_record(tmp_path):
    plateaus = [(0.40, 0.01), (0.40, -0.01), (0.50, -0.01)]
    values = [(0.40, complex(-60, -2000), 50e-6, -0.025),
              (0.40, complex(-240, -2000), 200e-6, -0.020),
              (0.50, complex(-190, -2000), 200e-6, 0.050)]
    write_forced(tmp_path, plateaus, values)
    table, points = forced.measure_plateaus(tmp_path, plateaus)
    for point, (amp, impedance, tail, level) in zip(points, values):
        assert point["amp"] == pytest.approx(amp, rel=2e-3)
        assert point["rneg"] == pytest.approx(-impedance.real, rel=2e-2)
        assert point["tail"] == pytest.approx(tail, rel=1e-6)
        assert point["detector"] == pytest.approx(level, abs=1e-4)
        assert point["cl"] == pytest.approx(1 / (2 * np.pi * HERTZ * 2000), rel=1e-3)
    lag = forced.settle_seconds(table, "detector", forced.schedule(len(plateaus))[2][0], -0.020, 0.050)
    assert lag == pytest.approx(0.3e-6, rel=0.15)
    assert all(point["drift"] < 0.01 for point in points)


def test_a_plateau_that_still_drifts_is_refused(tmp_path):
    plateaus = [(0.40, 0.01), (0.40, -0.01), (0.50, -0.01)]
    values = [(0.40, complex(-60, -2000), 50e-6, -0.025),
              (0.40, complex(-240, -2000), 200e-6, -0.020),
              (0.50, complex(-190, -2000), 200e-6, 0.050)]
    write_forced(tmp_path, plateaus, values)
    table = np.loadtxt(tmp_path / "forced.txt")
    time = table[:, 0]
    start, end = forced.schedule(len(plateaus))[1]
    late = time > end - 0.2 * forced.PLATEAU_S
    inside = (time >= start) & (time < end)
    table[inside & late, 3] = table[inside & late, 1] - 1.3 * (table[inside & late, 1] - table[inside & late, 3])
    np.savetxt(tmp_path / "forced.txt", table)
    with pytest.raises(spice.SimulationError):
        forced.measure_plateaus(tmp_path, plateaus)


def test_plateaus_refuse_a_missing_or_short_record(tmp_path):
    plateaus = [(0.40, 0.01), (0.40, -0.01), (0.50, -0.01)]
    with pytest.raises(Exception):
        forced.measure_plateaus(tmp_path, plateaus)
    (tmp_path / "forced.txt").write_text("0 1 2\nnot numbers\n")
    with pytest.raises(Exception):
        forced.measure_plateaus(tmp_path, plateaus)


def test_printed_values_and_garbled_columns(tmp_path):
    log = "rneg_ohm = 3.823e+02\ncl_pf = 7.66\n"
    assert spice.printed(log, "rneg_ohm") == pytest.approx(382.3)
    with pytest.raises(spice.SimulationError):
        spice.printed(log, "ratio")
    (tmp_path / "sweep.txt").write_text("offset tail\n0.1 nan\n")
    with pytest.raises(spice.SimulationError):
        forced.read_sweep(tmp_path)
    (tmp_path / "sweep.txt").write_text("offset tail\n0.1 2e-4 7\n")
    with pytest.raises(spice.SimulationError):
        forced.read_sweep(tmp_path)


def test_run_fails_when_a_deck_writes_no_output(tmp_path):
    deck = "* empty\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError):
        spice.run("empty", deck, tmp_path, ["missing.txt"])
    with pytest.raises(spice.SimulationError):
        spice.run("broken", "* broken\nv1 a 0 1\nx1 a 0 nosuch\n.control\nop\n.endc\n.end\n", tmp_path)


def test_drive_level_of_each_select():
    print("drive levels at 0.5 V across the pins, CL 7.9 to 15.1 pF at code 127")
    load = select_table()
    drives = bench.drive_levels(0.5, load)
    omega = 2 * np.pi * crystal.series_hz()
    for select, top in enumerate((7.9, 10.3, 12.7, 15.1)):
        expected = 1e6 * crystal.MOTIONAL_OHM / 2 * (omega * (crystal.SHUNT_F + 1e-12 * top) * 0.5) ** 2
        assert drives[f"drive_sel{select}_uw"] == pytest.approx(expected, rel=1e-9)
    assert drives["drive_sel3_uw"] == pytest.approx(4 * bench.drive_levels(0.25, load)["drive_sel3_uw"], rel=1e-9)
    assert drives["drive_uw"] == drives["drive_sel3_uw"]
    print("largest drive at select 0 when the selects come in the other order")
    reversed_drives = bench.drive_levels(0.5, load[::-1])
    assert reversed_drives["drive_uw"] == reversed_drives["drive_sel0_uw"] == drives["drive_sel3_uw"]
    for garbled in (load[0], load[:3], load.T):
        with pytest.raises(tables.TableError):
            bench.drive_levels(0.5, garbled)


def test_search_residuals_of_an_ideal_bench(tmp_path):
    frequency = crystal.loaded_hz(select_table())
    print("worst residual of the stand-in bench over the crystal classes and largest steps")
    expected = 0
    for entry in trim.residual_crystals(frequency):
        search = trim.ideal_search(frequency, entry.offset_ppm, entry.target)
        expected = max(expected, abs(trim.residual_ppm(frequency, *search.final, entry.offset_ppm, entry.nominal_hz)))
    worst = bench.search_residuals(frequency, tmp_path, binary=IDEAL_BENCH)
    assert worst == pytest.approx(expected, abs=1e-12)
    assert 0.05 < worst < 1.0


def test_search_residuals_refuse_a_wrong_search(tmp_path, monkeypatch):
    frequency = crystal.loaded_hz(select_table())
    print("stand-in bench whose searches end one code high")
    monkeypatch.setenv("IDEAL_BENCH_FINAL_SHIFT", "1")
    with pytest.raises(trim.TrimError):
        bench.search_residuals(frequency, tmp_path, binary=IDEAL_BENCH)
    print("missing bench, and a table of one select")
    monkeypatch.delenv("IDEAL_BENCH_FINAL_SHIFT")
    with pytest.raises(trim.TrimError):
        bench.search_residuals(frequency, tmp_path, binary=tmp_path / "absent")
    with pytest.raises(trim.TrimError):
        bench.search_residuals(frequency[0], tmp_path, binary=IDEAL_BENCH)
