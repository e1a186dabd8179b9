#!/usr/bin/env python3
# Amplitude loop phase margin from transistor benches

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import amplitude, forced, spice  # noqa: E402

# Lowest CL, the middle of the highest select and highest CL, as (select, code)
SETTINGS = ((0, 0), (3, 64), (3, 127))
LOW_AMP, HIGH_AMP = 0.41, 0.49

# Tail current of the model bench's second small-signal point
HIGH_TAIL = 200e-6

# Centre of the plateaus' tail currents at each select, near the drive bench's steady tails at tt
# (66 uA at SEL = 0 code 0, 377 uA at SEL = 3 code 127, extracted core). The box spans twice in
# tail current, because one of four times and 0.40 to 0.50 V left the fit up to 5.2 % off its
# inner points at SEL = 0 (ff_hot), against 4.1 % for this one.
TAIL_CENTRE = {0: 65e-6, 3: 350e-6}
TAIL_SPAN = 2.0

# Plateaus that start with XIN's mean preset. The second to fourth are left alone, because the
# detector's attack and decay and the XIN mean's lag are timed on their steps.
PRESET_PLATEAUS = (0, 4, 5)


class PositiveFeedback(amplitude.ModelError):
    pass


def rises_with_offset(tails):
    """True when the swept tail current ends higher than it starts, the offset rising."""
    tails = np.asarray(tails, dtype=float)
    if len(tails) < 2 or not np.all(np.isfinite(tails)):
        raise amplitude.ModelError("the offset sweep needs two or more finite tail currents")
    return bool(tails[-1] > tails[0])


def tail_box(sel):
    if sel not in TAIL_CENTRE:
        raise amplitude.ModelError(f"the loop bench has no tail currents for SEL = {sel}")
    return TAIL_CENTRE[sel] / np.sqrt(TAIL_SPAN), TAIL_CENTRE[sel] * np.sqrt(TAIL_SPAN)


def plateau_targets(sel):
    """Amplitude and tail current of each plateau. The first four are the box's corners, in the
    order that times the detector's attack, the XIN mean and the detector's decay; then come the
    box's centre and a point off its grid, so that the fit has two points to spare."""
    low, high = tail_box(sel)
    return [(LOW_AMP, low), (HIGH_AMP, low), (HIGH_AMP, high), (LOW_AMP, high),
            ((LOW_AMP + HIGH_AMP) / 2, float(np.sqrt(low * high))),
            (LOW_AMP + 0.75 * (HIGH_AMP - LOW_AMP), float(low ** 0.75 * high ** 0.25))]


def characterise(code, folder, sel=None):
    """Describing function, detector, OTA and their lags at one code, from six forced plateaus."""
    sel = forced.select(code, sel)
    name = forced.setting(code, sel)
    forced.run(f"sweep_{code}", forced.sweep_deck(code, sel=sel), folder, ["sweep.txt"])
    offsets, tails = forced.read_sweep(folder)
    if rises_with_offset(tails):
        raise PositiveFeedback(f"{name}: the tail current rises from {tails[0] * 1e6:.1f} to {tails[-1] * 1e6:.1f} uA "
                               f"as VDET rises above VREP, so the loop's feedback is positive")
    plateaus = [(amp, forced.offset_for(offsets, tails, tail)) for amp, tail in plateau_targets(sel)]
    deck = forced.forced_deck(code, plateaus, sel=sel, preset=PRESET_PLATEAUS)
    forced.run(f"forced_{code}", deck, folder, ["forced.txt"])
    table, points = forced.measure_plateaus(folder, plateaus)
    for point in points:
        print(f"{name}: amplitude {point['amp']:.4f} V, tail {point['tail'] * 1e6:.1f} uA, "
              f"-Re(Z)/ESR {point['rneg'] / point['esr']:.3f}, VDET - VREP {point['detector'] * 1e3:.2f} mV, "
              f"XIN mean {point['mean']:.3f} V, drift {100 * point['drift']:.1f} %, "
              f"XIN mean drift {point['mean_drift'] * 1e3:+.1f} mV", flush=True)
    law = amplitude.PowerLaw([p["amp"] for p in points], [p["tail"] for p in points],
                             [p["rneg"] / p["esr"] for p in points])
    print(f"{name}: fit misses g by {', '.join(f'{100 * miss:+.2f}' for miss in law.misses)} %, "
          f"largest {100 * law.residual:.2f} % (limit {100 * amplitude.RESIDUAL_LIMIT:.0f} %)")

    # Time the detector both ways and the XIN mean after the tail step
    starts = [start for start, _ in forced.schedule(len(plateaus))]
    attack = forced.settle_seconds(table, "detector", starts[1], points[0]["detector"], points[1]["detector"])
    decay = forced.settle_seconds(table, "detector", starts[3], points[2]["detector"], points[3]["detector"])
    mean = forced.settle_seconds(table, "xin", starts[2], points[1]["mean"], points[2]["mean"],
                                 window=forced.PLATEAU_S - forced.RAMP_S)
    print(f"{name}: detector attack {attack * 1e9:.0f} ns, decay {decay * 1e9:.0f} ns, XIN mean {mean * 1e9:.0f} ns")
    return {"ota": amplitude.Ota(offsets, tails), "offsets": offsets, "tails": tails, "law": law,
            "detector": amplitude.Detector(points), "detector_seconds": max(attack, decay),
            "mean_seconds": mean, "points": points, "sel": sel}


def operating_point(parts):
    """Steady point of the loop, or the middle of the plateaus when the loop holds none."""
    found = amplitude.steady_point(parts["law"], parts["detector"], parts["ota"])
    if found is None:
        print("the loop has no steady point, so its gain is taken between the plateaus")
        low, high = tail_box(parts["sel"])
        return (LOW_AMP + HIGH_AMP) / 2, float(np.sqrt(low * high)), False
    return found[0], found[1], True


def ota_pole_hz(hertz, response):
    """Frequency at which the OTA's tail response has fallen 3 dB from its DC value."""
    below = np.nonzero(np.abs(response) < abs(response[0]) / np.sqrt(2))[0]
    return float(hertz[below[0]]) if len(below) else float("nan")


def loop_at(code, parts, amp, tail, folder, sel=None):
    """Loop gain at the steady point, with the OTA's small-signal response there."""
    sel = parts.get("sel") if sel is None else sel
    offset = forced.offset_for(parts["offsets"], parts["tails"], tail)
    forced.run(f"response_{code}", forced.response_deck(code, offset, sel=sel), folder, ["response.txt"])
    hertz, response = forced.read_response(folder)
    gain = amplitude.loop_gain(hertz, parts["law"], parts["detector"], amp, tail, response,
                               parts["detector_seconds"], parts["mean_seconds"])
    parts["ota_pole_hz"] = ota_pole_hz(hertz, response)
    peak = np.abs(response).max() / abs(response[0])
    return hertz, gain, peak


def margin_at(sel, code, folder):
    name = forced.setting(code, sel)

    # A loop whose OTA turns the wrong way has no margin at all, which its sweep already shows
    try:
        parts = characterise(code, folder, sel=sel)
    except PositiveFeedback as error:
        print(f"{error}; it gets a margin of -180 degrees and no gain margin", flush=True)
        return -180.0, 0.0, 0.0
    amp, tail, steady = operating_point(parts)
    hertz, gain, peak = loop_at(code, parts, amp, tail, folder, sel=sel)
    margin, crossover = amplitude.phase_margin(hertz, gain)
    gain_margin = amplitude.gain_margin_db(hertz, gain)
    law, detector = parts["law"], parts["detector"]
    print(f"{name}: {'steady' if steady else 'no steady point;'} amplitude {amp:.4f} V, tail {tail * 1e6:.1f} uA, "
          f"alpha {law.alpha:.2f}, beta {law.beta:.2f}, gamma {law.gamma:.2f}, detector {detector.gain_amp:.3f} V/V "
          f"and {detector.gain_tail:.1f} V/A, OTA pole {parts['ota_pole_hz'] / 1e3:.0f} kHz and peak {peak:.2f} "
          f"of its DC gain, loop gain {gain[0].real:.2f}, crossover {crossover / 1e3:.2f} kHz, "
          f"margin {margin:.1f} deg, gain margin {gain_margin:.1f} dB", flush=True)
    return margin, crossover, gain_margin


def worst_settings(results):
    """Settings with the least phase margin and the least gain margin, from (phase margin,
    crossover, gain margin) at each setting."""
    if not results:
        raise amplitude.ModelError("the loop bench has no settings")
    phase = min(results, key=lambda setting: results[setting][0])
    gain = min(results, key=lambda setting: results[setting][2])
    return phase, gain


def main():
    folder = spice.run_folder()

    # Run the settings side by side, each in a folder of its own and each ngspice on one thread
    folders = {setting: folder / f"sel_{setting[0]}_code_{setting[1]}" for setting in SETTINGS}
    for path in folders.values():
        path.mkdir(exist_ok=True)
    try:
        with ThreadPoolExecutor(max_workers=len(SETTINGS)) as pool:
            futures = {setting: pool.submit(margin_at, *setting, folders[setting]) for setting in SETTINGS}
            results = {setting: future.result() for setting, future in futures.items()}
    except (spice.SimulationError, amplitude.ModelError) as error:
        sys.exit(f"loop.py: {error}")
    worst, least_gain = worst_settings(results)
    print(f"worst phase margin at {forced.setting(worst[1], worst[0])}, "
          f"least gain margin at {forced.setting(least_gain[1], least_gain[0])}")
    print(f"pm_deg = {results[worst][0]:.4g}")
    print(f"crossover_khz = {results[worst][1] / 1e3:.4g}")
    print(f"gain_margin_db = {results[least_gain][2]:.4g}")


if __name__ == "__main__":
    main()
