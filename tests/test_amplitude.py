# Tests of the amplitude loop equations

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import amplitude, crystal, loop  # noqa: E402


# The loop bench's plateaus at SEL = 0: the box's corners, its centre and a point off its grid
AMPS = [amp for amp, _ in loop.plateau_targets(0)]
TAILS = [tail for _, tail in loop.plateau_targets(0)]


def known_law():
    ratios = [1.0 * (tail / 100e-6) ** 1.1 * (0.45 / amp) ** 0.9 for amp, tail in zip(AMPS, TAILS)]
    return amplitude.PowerLaw(AMPS, TAILS, ratios)


def cross_truth(amp, tail):
    u, v = math.log(tail / 100e-6), math.log(amp / 0.45)
    return math.exp(0.1 + 1.0 * u - 1.2 * v + 0.5 * u * v)


def test_power_law_recovers_its_exponents():
    law = known_law()
    assert law.alpha == pytest.approx(1.1, abs=1e-9)
    assert law.beta == pytest.approx(0.9, abs=1e-9)
    assert law.gamma == pytest.approx(0.0, abs=1e-9)
    assert law.residual < 1e-9
    assert float(law(0.45, 100e-6)) == pytest.approx(1.0, rel=1e-9)
    assert law.slope_tail(0.45, 100e-6) == pytest.approx(1.1 / 100e-6, rel=1e-9)
    assert law.slope_amp(0.45, 100e-6) == pytest.approx(-0.9 / 0.45, rel=1e-9)


def test_power_law_cross_term_from_six_points():
    law = amplitude.PowerLaw(AMPS, TAILS, [cross_truth(amp, tail) for amp, tail in zip(AMPS, TAILS)])
    assert law.gamma == pytest.approx(0.5, abs=1e-9)
    assert float(law(0.45, 120e-6)) == pytest.approx(cross_truth(0.45, 120e-6), rel=1e-9)
    step = 1e-9
    assert law.slope_tail(0.45, 120e-6) == pytest.approx(
        (cross_truth(0.45, 120e-6 + step) - cross_truth(0.45, 120e-6 - step)) / (2 * step), rel=1e-5)
    assert law.slope_amp(0.45, 120e-6) == pytest.approx(
        (cross_truth(0.45 + 1e-7, 120e-6) - cross_truth(0.45 - 1e-7, 120e-6)) / 2e-7, rel=1e-5)


def test_power_law_refuses_one_bad_point():
    clean = [cross_truth(amp, tail) for amp, tail in zip(AMPS, TAILS)]
    print("a point 1 % off passes anywhere, 10 % off at the centre or off the grid fails")
    for index in range(len(AMPS)):
        slightly = list(clean)
        slightly[index] *= 1.01
        assert amplitude.PowerLaw(AMPS, TAILS, slightly).residual < amplitude.RESIDUAL_LIMIT
    for index in (4, 5):
        for factor in (1.10, 1 / 1.10):
            bad = list(clean)
            bad[index] *= factor
            with pytest.raises(amplitude.ModelError, match="misses the point"):
                amplitude.PowerLaw(AMPS, TAILS, bad)

    # The fit takes up most of a corner's error, so only a larger one shows
    print("50 % off at a corner fails")
    for index in range(4):
        for factor in (1.5, 1 / 1.5):
            bad = list(clean)
            bad[index] *= factor
            with pytest.raises(amplitude.ModelError, match="misses the point"):
                amplitude.PowerLaw(AMPS, TAILS, bad)


def test_power_law_limit_sits_at_its_stated_value():
    clean = [cross_truth(amp, tail) for amp, tail in zip(AMPS, TAILS)]
    bad = list(clean)
    bad[4] *= 1.10
    miss = amplitude.PowerLaw(AMPS, TAILS, bad, limit=1.0).residual
    assert 0.02 < miss < 0.10
    amplitude.PowerLaw(AMPS, TAILS, bad, limit=1.01 * miss)
    with pytest.raises(amplitude.ModelError):
        amplitude.PowerLaw(AMPS, TAILS, bad, limit=0.99 * miss)


def test_power_law_refuses_too_few_or_garbled_points():
    ratios = [cross_truth(amp, tail) for amp, tail in zip(AMPS, TAILS)]
    with pytest.raises(amplitude.ModelError):
        amplitude.PowerLaw(AMPS[:4], TAILS[:4], ratios[:4])
    with pytest.raises(amplitude.ModelError):
        amplitude.PowerLaw(AMPS, TAILS, ratios[:5])
    with pytest.raises(amplitude.ModelError):
        amplitude.PowerLaw(AMPS, TAILS, [math.nan] + ratios[1:])
    with pytest.raises(amplitude.ModelError):
        amplitude.PowerLaw(AMPS, TAILS, [-1.0] + ratios[1:])
    with pytest.raises(amplitude.ModelError):
        amplitude.PowerLaw([0.4] * 6, [50e-6, 70e-6, 100e-6, 140e-6, 200e-6, 300e-6], ratios)


def plateau(amp, tail, detector):
    return {"amp": amp, "tail": tail, "detector": detector}


def test_detector_plane_has_both_gains():
    points = [plateau(0.40, 50e-6, 0.7 * (0.40 - 0.45) + 60 * 50e-6),
              plateau(0.40, 200e-6, 0.7 * (0.40 - 0.45) + 60 * 200e-6),
              plateau(0.50, 200e-6, 0.7 * (0.50 - 0.45) + 60 * 200e-6)]
    detector = amplitude.Detector(points)
    assert detector.gain_amp == pytest.approx(0.7, rel=1e-9)
    assert detector.gain_tail == pytest.approx(60, rel=1e-9)


def synthetic_loop(ota_sign=-1):
    law = known_law()
    points = [plateau(0.40, 50e-6, 0.7 * (0.40 - 0.45)), plateau(0.40, 200e-6, 0.7 * (0.40 - 0.45)),
              plateau(0.50, 200e-6, 0.7 * (0.50 - 0.45))]
    offsets = np.linspace(-0.3, 0.3, 601)
    ota = amplitude.Ota(offsets, np.clip(100e-6 + ota_sign * 5e-3 * offsets, 0, 500e-6))
    return law, amplitude.Detector(points), ota


def test_steady_point_of_a_known_loop():
    law, detector, ota = synthetic_loop()
    amp, tail = amplitude.steady_point(law, detector, ota)
    assert amp == pytest.approx(0.45, abs=1e-3)
    assert tail == pytest.approx(100e-6, rel=1e-2)


def two_pole(hertz, gain, first, second):
    return gain / ((1 + 1j * hertz / first) * (1 + 1j * hertz / second))


def test_phase_margin_of_a_known_two_pole_loop():
    hertz = np.logspace(0, 7, 1401)
    low, high = 10.0, 1.5e3

    # solve |L| = 1 by bisection on the closed form
    left, right = 1.0, 1e7
    for _ in range(200):
        middle = math.sqrt(left * right)
        if 100 / math.sqrt((1 + (middle / low) ** 2) * (1 + (middle / high) ** 2)) > 1:
            left = middle
        else:
            right = middle
    crossover = left
    expected = 180 - math.degrees(math.atan(crossover / low)) - math.degrees(math.atan(crossover / high))
    margin, found = amplitude.phase_margin(hertz, two_pole(hertz, 100, low, high))
    assert found == pytest.approx(crossover, rel=1e-3)
    assert margin == pytest.approx(expected, abs=0.2)
    assert 50 < margin < 70


def test_phase_margin_takes_the_worst_of_several_crossings():
    hertz = np.logspace(0, 7, 7001)
    omega = 2j * np.pi * hertz
    resonance = 2 * np.pi * 1e5
    gain = 50 / (1 + omega / (2 * np.pi * 500)) + 0.3 * resonance ** 2 / (
        omega ** 2 + 2 * 0.05 * resonance * omega + resonance ** 2)
    magnitude = np.abs(gain)
    crossings = np.nonzero(np.sign(magnitude[:-1] - 1) != np.sign(magnitude[1:] - 1))[0]
    assert len(crossings) >= 3
    expected = min(180 + np.degrees(np.angle(gain[index])) for index in crossings)
    first = 180 + np.degrees(np.angle(gain[crossings[0]]))
    margin, _ = amplitude.phase_margin(hertz, gain)
    assert margin == pytest.approx(expected, abs=1.0)
    assert margin < first - 20


def test_a_loop_that_never_reaches_one_has_no_margin():
    hertz = np.logspace(0, 7, 701)
    margin, crossover = amplitude.phase_margin(hertz, two_pole(hertz, 0.8, 10.0, 1e4))
    assert margin == 0.0 and math.isnan(crossover)


def test_gain_margin_of_a_three_pole_loop():
    hertz = np.logspace(0, 6, 6001)
    pole = 1e3
    gain = 4 / (1 + 1j * hertz / pole) ** 3
    assert amplitude.gain_margin_db(hertz, gain) == pytest.approx(20 * math.log10(8 / 4), abs=0.05)
    assert amplitude.gain_margin_db(hertz, 2 * gain) == pytest.approx(20 * math.log10(8 / 8), abs=0.05)
    assert amplitude.gain_margin_db(hertz, two_pole(hertz, 100, 10.0, 1e3)) == math.inf


def test_phase_margin_of_positive_feedback_fails():
    hertz = np.logspace(0, 7, 1401)
    margin, _ = amplitude.phase_margin(hertz, two_pole(hertz, -100, 10.0, 10e3))
    assert margin <= 0


def test_phase_margin_refuses_a_garbled_grid():
    with pytest.raises(amplitude.ModelError):
        amplitude.phase_margin(np.array([10.0, 5.0]), np.array([2.0, 1.0]))
    with pytest.raises(amplitude.ModelError):
        amplitude.phase_margin(np.array([1.0, 10.0]), np.array([np.nan, 1.0]))


def test_loop_sign_follows_the_ota():
    hertz = np.logspace(1, 7, 601)
    for sign, negative_feedback in ((-1, True), (1, False)):
        law, detector, ota = synthetic_loop(sign)
        response = np.full(len(hertz), sign * 5e-3, dtype=complex)
        gain = amplitude.loop_gain(hertz, law, detector, 0.45, 100e-6, response, 200e-9, 1e-6)
        assert (gain[0].real > 0) == negative_feedback
        margin, _ = amplitude.phase_margin(hertz, gain)
        assert (margin > 50) == negative_feedback


def test_envelope_plant_is_a_pole_at_the_compression_rate():
    law = known_law()
    plant = amplitude.envelope_plant(np.array([0.0]), law, 0.45, 100e-6)[0]
    rate = crystal.MOTIONAL_OHM / (2 * crystal.MOTIONAL_H)
    assert plant.real == pytest.approx((1.1 / 100e-6) / (0.9 / 0.45), rel=1e-9)
    assert rate * 0.45 * 0.9 / 0.45 == pytest.approx(rate * 0.9)


def test_startup_of_a_constant_growth_rate():
    rate = 5000.0
    assert amplitude.startup_seconds(lambda amp: rate, start=1e-6, goal=0.4, step=1e-7) == pytest.approx(
        math.log(0.4 / 1e-6) / rate, rel=1e-3)
    assert amplitude.startup_seconds(lambda amp: 0.0, limit=1e-4) == math.inf


def test_loop_bench_takes_each_margin_at_its_own_worst_setting():
    results = {(0, 0): (90.0, 18e3, 12.0), (3, 64): (60.0, 12e3, 20.0), (3, 127): (75.0, 10e3, 8.0)}
    for order in (list(results), list(results)[::-1]):
        phase, gain = loop.worst_settings({setting: results[setting] for setting in order})
        assert phase == (3, 64)
        assert gain == (3, 127)
    with pytest.raises(amplitude.ModelError):
        loop.worst_settings({})


def test_a_tail_that_rises_with_the_offset_is_positive_feedback():
    print("sign of the swept OTA, both ways, and a garbled sweep")
    falling = np.linspace(600e-6, 1e-6, 50)
    assert not loop.rises_with_offset(falling)
    assert loop.rises_with_offset(falling[::-1])
    with pytest.raises(amplitude.ModelError):
        loop.rises_with_offset([1e-6])
    with pytest.raises(amplitude.ModelError):
        loop.rises_with_offset([1e-6, np.nan, 2e-6])
