# Tests of the bench measurements

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

HERTZ = 25e6


def write_table(path, time, columns):
    data = np.column_stack([part for column in columns for part in (time, column)])
    np.savetxt(path, data)


def test_cycle_amplitudes_follow_a_known_envelope():
    time = np.arange(0, 40 / HERTZ, 1 / (200 * HERTZ))
    envelope = 0.4 + 0.02 * time / time[-1]
    signal = 0.5 + envelope * np.sin(2 * np.pi * HERTZ * time)
    amplitudes = measure.cycle_amplitudes(time, signal)
    assert amplitudes[0] == pytest.approx(0.4, abs=2e-3)
    assert amplitudes[-1] == pytest.approx(0.42, abs=2e-3)
    assert np.all(np.diff(amplitudes) > 0)


def test_frequency_and_duty_of_a_known_clock():
    time = np.arange(0, 30 / HERTZ, 1 / (400 * HERTZ))
    phase = (time * HERTZ) % 1
    clock = np.where(phase < 0.3, 1.8, 0.0)
    assert measure.frequency(time, clock, 0.9) == pytest.approx(HERTZ, rel=1e-4)
    assert measure.duty(time, clock, 0.9) == pytest.approx(0.3, abs=0.01)
    assert measure.duty(time, 1.8 - clock, 0.9) == pytest.approx(0.7, abs=0.01)


def test_impedance_sign_and_load_capacitance():
    time = np.arange(0, 50 / HERTZ, 1 / (100 * HERTZ))
    omega = 2 * np.pi * HERTZ
    current = 1e-3 * np.sin(omega * time)
    load = 8e-12
    resistance = -150.0
    voltage = 1e-3 * (resistance * np.sin(omega * time) - np.cos(omega * time) / (omega * load))
    value = measure.impedance(time, voltage, current, HERTZ)
    assert value.real == pytest.approx(resistance, rel=1e-3)
    assert measure.load_capacitance(value.imag, HERTZ) == pytest.approx(load, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.load_capacitance(-value.imag, HERTZ)


def test_esr_grows_as_the_load_falls():
    assert measure.esr(2e-12) == pytest.approx(160.0)
    assert measure.esr(8e-12) == pytest.approx(62.5)


def levels_of(rneg, amplitudes, esr=60.0):
    return [{"amp": amp, "rneg": value, "esr": esr, "cl": 8e-12, "tail": 1e-4 * value / 100, "xout_min": 0.2,
             "mean_drift": 0.0} for amp, value in zip(amplitudes, rneg)]


def test_steady_point_interpolates_the_crossing():
    point = measure.steady_point(levels_of([200, 100, 20], [0.3, 0.4, 0.5]))
    assert point["amp"] == pytest.approx(0.45)
    assert point["tail"] == pytest.approx(0.6e-4)


def test_steady_point_fails_without_a_crossing():
    with pytest.raises(measure.MeasureError):
        measure.steady_point(levels_of([200, 150, 90], [0.3, 0.4, 0.5]))
    with pytest.raises(measure.MeasureError):
        measure.steady_point(levels_of([50, 40, 30], [0.3, 0.4, 0.5]))


def test_steady_point_refuses_a_drifting_mean_beside_the_crossing():
    for drift in (0.02, -0.02):
        print(f"XIN mean drifting {1e3 * drift:+.0f} mV on either level of the crossing fails")
        for index in (1, 2):
            levels = levels_of([200, 100, 20], [0.3, 0.4, 0.5])
            levels[index]["mean_drift"] = drift
            with pytest.raises(measure.MeasureError, match="mean moved"):
                measure.steady_point(levels)

        # A drifting level away from the crossing does not count
        levels = levels_of([200, 100, 20, -10], [0.3, 0.4, 0.5, 0.6])
        levels[0]["mean_drift"] = levels[3]["mean_drift"] = drift
        assert measure.steady_point(levels)["amp"] == pytest.approx(0.45)
    levels = levels_of([200, 100, 20], [0.3, 0.4, 0.5])
    levels[1]["mean_drift"] = float("nan")
    with pytest.raises(measure.MeasureError):
        measure.steady_point(levels)


# XIN amplitudes of the drive bench's levels
BENCH_LEVELS = [0.40, 0.42, 0.435, 0.45, 0.46, 0.47, 0.48, 0.50]


def knee_levels(amplitudes, slope=6000.0, full=560.0, start=0.36):
    """Levels of a proportional loop whose tail current clips at zero, and the amplitude where -Re(Z) meets the ESR."""
    esr = 61.3
    levels = []
    for amp in amplitudes:
        tail = max(0.0, full - slope * (amp - start))
        levels.append({"amp": amp, "rneg": 0.525 * tail - 6.0, "esr": esr, "cl": 8.4e-12, "tail": tail * 1e-6,
                       "xout_min": 0.2, "mean_drift": 0.0})
    return levels, start + (full - (esr + 6.0) / 0.525) / slope


def test_steady_point_near_the_knee_holds_on_the_bench_grid():
    levels, answer = knee_levels(BENCH_LEVELS)
    assert measure.steady_point(levels)["amp"] == pytest.approx(answer, abs=1e-3)
    for slope in (4000.0, 5000.0, 8000.0, 9000.0):
        levels, answer = knee_levels(BENCH_LEVELS, slope=slope)
        assert measure.steady_point(levels)["amp"] == pytest.approx(answer, abs=5e-3)


def test_steady_point_straddles_the_knee_on_a_coarse_grid():
    levels, answer = knee_levels([0.30, 0.35, 0.40, 0.45, 0.50, 0.55], slope=9000.0)
    assert measure.steady_point(levels)["amp"] - answer > 5e-3


def drive_record(path, amplitudes, rneg, load=8e-12, step=1 / (60 * HERTZ), mean_slope=0.0):
    """A drive record whose levels have known XIN amplitudes and negative resistances, and whose
    pins' means ramp at mean_slope (V/s) from the start of every level."""
    omega = 2 * np.pi * HERTZ
    level = 40 / HERTZ
    time = np.arange(0, level * (len(amplitudes) + 1), step)
    index = np.minimum((time // level).astype(int), len(amplitudes))
    drive = np.array([0.0, *[amp * omega * 16e-12 for amp in amplitudes]])[index]
    current = drive * np.sin(omega * time)
    pins = drive * (-np.array([0.0, *rneg])[index] * np.sin(omega * time) - np.cos(omega * time) / (omega * load))
    xin = 0.5 + mean_slope * (time % level) + np.array([0.0, *amplitudes])[index] * np.sin(omega * time + np.pi)
    xout = xin - pins
    tail = np.array([5e-4, 3e-4, 2e-4, 1e-4][:len(amplitudes) + 1])[index]
    write_table(path, time, [xin, xout, current, tail, drive])


def test_measure_drive_finds_the_known_point(tmp_path):
    drive_record(tmp_path / "drive.txt", [0.3, 0.4, 0.5], [200.0, 100.0, 20.0])
    figures = measure.measure_drive(tmp_path)
    assert figures["esr_ohm"] == pytest.approx(62.5, rel=1e-2)
    assert figures["amp_v"] == pytest.approx(0.4 + 0.1 * 37.5 / 80, abs=5e-3)
    assert figures["cl_pf"] == pytest.approx(8.0, rel=1e-2)
    assert figures["tail_fraction"] == pytest.approx((2e-4 + (37.5 / 80) * (1e-4 - 2e-4)) / 5e-4, rel=2e-2)
    assert figures["tail_ua"] == pytest.approx(1e6 * (2e-4 + (37.5 / 80) * (1e-4 - 2e-4)), rel=2e-2)


def test_drive_levels_measure_the_mean_drift(tmp_path):
    # A level holds just under 40 periods, so the window is its last 15 and its halves are the
    # last two runs of 7 whole periods
    for slope in (1e4, -1e4):
        print(f"XIN mean ramping at {slope * 1e-3:+.0f} mV/us")
        drive_record(tmp_path / "drive.txt", [0.3, 0.4, 0.5], [200.0, 100.0, 20.0], mean_slope=slope)
        table = measure.read_wrdata(tmp_path / "drive.txt", ["xin", "xout", "current", "tail", "envelope"])
        _, levels = measure.drive_levels(table)
        for level in levels:
            assert level["mean_drift"] == pytest.approx(slope * 7 / HERTZ, rel=0.1)
        assert [level["rneg"] for level in levels] == pytest.approx([200.0, 100.0, 20.0], rel=2e-2)

    # A drift above the limit on the levels around the crossing fails the bench
    drive_record(tmp_path / "drive.txt", [0.3, 0.4, 0.5], [200.0, 100.0, 20.0], mean_slope=1e5)
    with pytest.raises(measure.MeasureError, match="mean moved"):
        measure.measure_drive(tmp_path)


def test_measure_drive_rejects_missing_and_garbled_records(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.measure_drive(tmp_path)
    (tmp_path / "drive.txt").write_text("0 1 0 2\nnot numbers\n")
    with pytest.raises(measure.MeasureError):
        measure.measure_drive(tmp_path)


def test_measure_top_on_a_known_oscillation(tmp_path):
    time = np.arange(0, 30e-6, 1 / (100 * HERTZ))
    xin = 0.5 + 0.42 * np.sin(2 * np.pi * HERTZ * time)
    xout = 0.5 - 0.34 * np.sin(2 * np.pi * HERTZ * time)
    clock = np.where((time * HERTZ) % 1 < 0.48, 1.8, 0.0)
    supply = np.full_like(time, -300e-6)
    write_table(tmp_path / "top.txt", time, [xin, xout, clock, supply])
    figures = measure.measure_top(tmp_path, 1.8, 20e-6)
    assert figures["amp_v"] == pytest.approx(0.42, abs=2e-3)
    assert figures["envelope_pct"] < 0.5
    assert figures["freq_mhz"] == pytest.approx(25.0, rel=1e-4)
    assert figures["idd_ua"] == pytest.approx(300.0)
    assert figures["duty_pct"] == pytest.approx(48.0, abs=0.5)
    assert figures["xout_min_v"] == pytest.approx(0.16, abs=2e-3)


def test_measure_top_sees_a_squegging_envelope(tmp_path):
    time = np.arange(0, 30e-6, 1 / (100 * HERTZ))
    envelope = 0.42 * (1 + 0.03 * np.sin(2 * np.pi * 60e3 * time))
    xin = 0.5 + envelope * np.sin(2 * np.pi * HERTZ * time)
    clock = np.where((time * HERTZ) % 1 < 0.5, 1.8, 0.0)
    write_table(tmp_path / "top.txt", time, [xin, xin, clock, np.full_like(time, -1e-4)])
    assert measure.measure_top(tmp_path, 1.8, 20e-6)["envelope_pct"] == pytest.approx(6.0, rel=0.1)


def test_measure_top_rejects_a_dead_clock(tmp_path):
    time = np.arange(0, 30e-6, 1 / (100 * HERTZ))
    xin = 0.5 + 0.42 * np.sin(2 * np.pi * HERTZ * time)
    write_table(tmp_path / "top.txt", time, [xin, xin, np.zeros_like(time), np.full_like(time, -1e-4)])
    with pytest.raises(measure.MeasureError):
        measure.measure_top(tmp_path, 1.8, 20e-6)


def test_measure_duty_of_a_known_clock(tmp_path):
    time = np.arange(0, 1e-6, 1 / (200 * HERTZ))
    clock = np.where((time * HERTZ) % 1 < 0.53, 1.62, 0.0)
    write_table(tmp_path / "duty.txt", time, [clock])
    assert measure.measure_duty(tmp_path, 1.62)["duty_pct"] == pytest.approx(53.0, abs=0.3)
    write_table(tmp_path / "duty.txt", time, [1.62 - clock])
    assert measure.measure_duty(tmp_path, 1.62)["duty_pct"] == pytest.approx(47.0, abs=0.3)


def test_measure_duty_rejects_a_missing_record(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.measure_duty(tmp_path, 1.8)


def test_plateaus_skip_a_glitch_at_a_ramp_start():
    # A level, two points 6 fs apart at the start of the ramp, the ramp, and the next level
    time = np.array([0, 1e-6, 2e-6, 3e-6, 4e-6, 4e-6 + 6e-15, 4.2e-6, 5e-6, 6e-6, 7e-6])
    envelope = np.array([1.0, 1.0, 1.0, 1.0, 1.0 + 1e-3, 1.0 + 1e-3, 2.0, 2.0, 2.0, 2.0])
    found = measure.plateaus(time, envelope)
    assert [(round(begin * 1e6, 3), round(end * 1e6, 3), value) for begin, end, value in found] == \
        [(1.0, 3.0, 1.0), (4.2, 7.0, 2.0)]
    assert len(measure.plateaus(time, envelope, shortest=1e-15)) == 3
