#!/usr/bin/env python3
# Amplitude loop phase margin from transistor benches

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import amplitude, forced, spice  # noqa: E402

CODES = (0, 64, 127)
LOW_TAIL, HIGH_TAIL = 50e-6, 200e-6
LOW_AMP, HIGH_AMP = 0.40, 0.50


def characterise(code, folder):
    """Describing function, detector, OTA and their dynamics at one code, from three forced plateaus."""
    forced.run(f"sweep_{code}", forced.sweep_deck(code), folder, ["sweep.txt"])
    offsets, tails = forced.read_sweep(folder)
    ota = amplitude.Ota(offsets, tails)
    low, high = (forced.offset_for(offsets, tails, current) for current in (LOW_TAIL, HIGH_TAIL))
    plateaus = [(LOW_AMP, low), (LOW_AMP, high), (HIGH_AMP, high)]
    forced.run(f"forced_{code}", forced.forced_deck(code, plateaus), folder, ["forced.txt"])
    table, points = forced.measure_plateaus(folder, plateaus)
    for point in points:
        print(f"code {code}: amplitude {point['amp']:.4f} V, tail {point['tail'] * 1e6:.1f} uA, "
              f"-Re(Z)/ESR {point['rneg'] / point['esr']:.3f}, VDET - VREP {point['detector'] * 1e3:.2f} mV, "
              f"XIN mean {point['mean']:.3f} V")
    law = amplitude.PowerLaw([p["amp"] for p in points], [p["tail"] for p in points],
                             [p["rneg"] / p["esr"] for p in points])
    detector = amplitude.Detector(points)
    step_time = forced.schedule(plateaus)[2][0]
    seconds = forced.detector_seconds(table, step_time, points[1]["detector"], points[2]["detector"])
    return {"ota": ota, "offsets": offsets, "tails": tails, "law": law, "detector": detector,
            "detector_seconds": seconds, "points": points}


def operating_point(parts):
    """Steady point of the loop, or the middle of the plateaus when the loop holds none."""
    found = amplitude.steady_point(parts["law"], parts["detector"], parts["ota"])
    if found is None:
        print("the loop has no steady point, so its gain is taken between the plateaus")
        return (LOW_AMP + HIGH_AMP) / 2, float(np.sqrt(LOW_TAIL * HIGH_TAIL)), False
    return found[0], found[1], True


def margin_at(code, folder):
    parts = characterise(code, folder)
    amp, tail, steady = operating_point(parts)
    offset = forced.offset_for(parts["offsets"], parts["tails"], tail)
    forced.run(f"response_{code}", forced.response_deck(code, offset), folder, ["response.txt"])
    hertz, response = forced.read_response(folder)
    gain = amplitude.loop_gain(hertz, parts["law"], parts["detector"], amp, tail, response,
                               parts["detector_seconds"])
    margin, crossover = amplitude.phase_margin(hertz, gain)
    law, detector = parts["law"], parts["detector"]
    print(f"code {code}: {'steady' if steady else 'no steady point;'} amplitude {amp:.4f} V, tail {tail * 1e6:.1f} uA, "
          f"g ~ I^{law.alpha:.2f} A^-{law.beta:.2f}, detector {detector.gain_amp:.3f} V/V and "
          f"{detector.gain_tail:.1f} V/A, OTA {response[0].real * 1e3:.2f} mS, detector lag "
          f"{parts['detector_seconds'] * 1e9:.0f} ns, loop gain {gain[0].real:.2f}, crossover {crossover / 1e3:.2f} kHz, "
          f"margin {margin:.1f} deg", flush=True)
    return margin, crossover


def main():
    folder = spice.run_folder()
    try:
        results = {code: margin_at(code, folder) for code in CODES}
    except (spice.SimulationError, amplitude.ModelError) as error:
        sys.exit(f"loop.py: {error}")
    worst = min(results, key=lambda code: results[code][0])
    print(f"worst margin at code {worst}")
    print(f"pm_deg = {results[worst][0]:.4g}")
    print(f"crossover_khz = {results[worst][1] / 1e3:.4g}")


if __name__ == "__main__":
    main()
