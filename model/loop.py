#!/usr/bin/env python3
# Amplitude loop phase margin from transistor benches

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import amplitude, forced, spice  # noqa: E402

CODES = (0, 64, 127)
LOW_TAIL, HIGH_TAIL = 50e-6, 200e-6
LOW_AMP, HIGH_AMP = 0.40, 0.50


def characterise(code, folder):
    """Describing function, detector, OTA and their lags at one code, from four forced plateaus.
    The plateaus step the amplitude up at the low tail, the tail up at the high amplitude and the
    amplitude down at the high tail, so that the detector is timed on its attack and on its decay."""
    forced.run(f"sweep_{code}", forced.sweep_deck(code), folder, ["sweep.txt"])
    offsets, tails = forced.read_sweep(folder)
    low, high = (forced.offset_for(offsets, tails, current) for current in (LOW_TAIL, HIGH_TAIL))
    plateaus = [(LOW_AMP, low), (HIGH_AMP, low), (HIGH_AMP, high), (LOW_AMP, high)]
    forced.run(f"forced_{code}", forced.forced_deck(code, plateaus), folder, ["forced.txt"])
    table, points = forced.measure_plateaus(folder, plateaus)
    for point in points:
        print(f"code {code}: amplitude {point['amp']:.4f} V, tail {point['tail'] * 1e6:.1f} uA, "
              f"-Re(Z)/ESR {point['rneg'] / point['esr']:.3f}, VDET - VREP {point['detector'] * 1e3:.2f} mV, "
              f"XIN mean {point['mean']:.3f} V, drift {100 * point['drift']:.1f} %")
    law = amplitude.PowerLaw([p["amp"] for p in points], [p["tail"] for p in points],
                             [p["rneg"] / p["esr"] for p in points])

    # Time the detector both ways and the XIN mean after the tail step
    starts = [start for start, _ in forced.schedule(len(plateaus))]
    attack = forced.settle_seconds(table, "detector", starts[1], points[0]["detector"], points[1]["detector"])
    decay = forced.settle_seconds(table, "detector", starts[3], points[2]["detector"], points[3]["detector"])
    mean = forced.settle_seconds(table, "xin", starts[2], points[1]["mean"], points[2]["mean"], window=8e-6)
    print(f"code {code}: detector attack {attack * 1e9:.0f} ns, decay {decay * 1e9:.0f} ns, "
          f"XIN mean {mean * 1e9:.0f} ns")
    return {"ota": amplitude.Ota(offsets, tails), "offsets": offsets, "tails": tails, "law": law,
            "detector": amplitude.Detector(points), "detector_seconds": max(attack, decay),
            "mean_seconds": mean, "points": points}


def operating_point(parts):
    """Steady point of the loop, or the middle of the plateaus when the loop holds none."""
    found = amplitude.steady_point(parts["law"], parts["detector"], parts["ota"])
    if found is None:
        print("the loop has no steady point, so its gain is taken between the plateaus")
        return (LOW_AMP + HIGH_AMP) / 2, float(np.sqrt(LOW_TAIL * HIGH_TAIL)), False
    return found[0], found[1], True


def loop_at(code, parts, amp, tail, folder):
    """Loop gain at the steady point, with the OTA's small-signal response there."""
    offset = forced.offset_for(parts["offsets"], parts["tails"], tail)
    forced.run(f"response_{code}", forced.response_deck(code, offset), folder, ["response.txt"])
    hertz, response = forced.read_response(folder)
    gain = amplitude.loop_gain(hertz, parts["law"], parts["detector"], amp, tail, response,
                               parts["detector_seconds"], parts["mean_seconds"])
    peak = np.abs(response).max() / abs(response[0])
    return hertz, gain, peak


def margin_at(code, folder):
    parts = characterise(code, folder)
    amp, tail, steady = operating_point(parts)
    hertz, gain, peak = loop_at(code, parts, amp, tail, folder)
    margin, crossover = amplitude.phase_margin(hertz, gain)
    gain_margin = amplitude.gain_margin_db(hertz, gain)
    law, detector = parts["law"], parts["detector"]
    print(f"code {code}: {'steady' if steady else 'no steady point;'} amplitude {amp:.4f} V, tail {tail * 1e6:.1f} uA, "
          f"alpha {law.alpha:.2f}, beta {law.beta:.2f}, gamma {law.gamma:.2f}, detector {detector.gain_amp:.3f} V/V "
          f"and {detector.gain_tail:.1f} V/A, OTA peak {peak:.2f} of its DC gain, loop gain {gain[0].real:.2f}, "
          f"crossover {crossover / 1e3:.2f} kHz, margin {margin:.1f} deg, gain margin {gain_margin:.1f} dB", flush=True)
    return margin, crossover, gain_margin


def main():
    folder = spice.run_folder()

    # Run the codes side by side, each in a folder of its own and each ngspice on one thread
    folders = {code: folder / f"code_{code}" for code in CODES}
    for path in folders.values():
        path.mkdir(exist_ok=True)
    try:
        with ThreadPoolExecutor(max_workers=len(CODES)) as pool:
            futures = {code: pool.submit(margin_at, code, folders[code]) for code in CODES}
            results = {code: future.result() for code, future in futures.items()}
    except (spice.SimulationError, amplitude.ModelError) as error:
        sys.exit(f"loop.py: {error}")
    worst = min(results, key=lambda code: results[code][0])
    print(f"worst margin at code {worst}")
    print(f"pm_deg = {results[worst][0]:.4g}")
    print(f"crossover_khz = {results[worst][1] / 1e3:.4g}")
    print(f"gain_margin_db = {min(result[2] for result in results.values()):.4g}")


if __name__ == "__main__":
    main()
