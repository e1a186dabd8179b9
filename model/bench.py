#!/usr/bin/env python3
# Model of the oscillator at one corner, from transistor benches

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import amplitude, crystal, forced, loop, spice, tables, trim  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CODE = 127
CLOSED_LEVELS = (0.92, 1.0, 1.08)


def bank_deck():
    """The bank bench's deck with this corner's models and cells."""
    lines = (ROOT / "benches" / "bank.sp").read_text().splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith(".include")]
    return spice.deck_head("bank sweep") + "\n".join(body) + "\n"


def frequency_table(folder):
    spice.run("bank", bank_deck(), folder, ["bank.txt"])
    load = tables.read_bank(Path(folder, "bank.txt"))
    return load, crystal.loaded_hz(load)


def describing_function(folder):
    """The loop bench's characterisation at code 127, and the small-signal g at full and high tail."""
    parts = loop.characterise(CODE, folder)
    law = parts["law"]
    print(f"g = {law.ratio0:.3f} at {law.amp0:.4f} V and {law.tail0 * 1e6:.1f} uA, alpha {law.alpha:.3f}, "
          f"beta {law.beta:.3f}, gamma {law.gamma:.3f}")
    small = []
    full = parts["offsets"][np.argmax(parts["tails"])]
    for offset in (full, forced.offset_for(parts["offsets"], parts["tails"], loop.HIGH_TAIL)):
        log = forced.run("small", forced.small_signal_deck(CODE, offset), folder)
        load = 1e-12 * spice.printed(log, "cl_pf")
        small.append((spice.printed(log, "i(vtail)"), spice.printed(log, "rneg_ohm") / crystal.esr(load)))
    parts["small"] = small
    return parts


def small_signal_law(small):
    """Small-signal g against tail current, g = g_full (I / I_full)^gamma, from two points."""
    (full_tail, full_ratio), (tail, ratio) = small
    gamma = math.log(full_ratio / ratio) / math.log(full_tail / tail)
    return lambda current: full_ratio * (max(current, 1e-9) / full_tail) ** gamma


def startup_ms(parts, steady_amp, folder):
    """From 1 uV to 90 % of the steady amplitude, the envelope taking the smaller of the small-signal
    and the large-signal g, with the tail current where the loop puts it at each amplitude."""
    small = small_signal_law(parts["small"])
    full = max(parts["tails"])

    def rate(amp):
        tail = amplitude.loop_tail(amp, parts["detector"], parts["ota"])
        tail = full if tail is None else tail
        ratio = min(small(tail), float(parts["law"](amp, max(tail, 1e-9))))
        return amplitude.ENVELOPE_RATE * (ratio - 1)

    trace = []
    seconds = amplitude.startup_seconds(rate, goal=0.9 * steady_amp, trace=trace)
    np.savetxt(Path(folder, "startup.txt"), np.array(trace[::10]), header="time_s xin_amplitude_v")
    return 1e3 * seconds


def main():
    folder = spice.run_folder()
    figures = {}
    try:
        # Frequency against code
        load, frequency = frequency_table(folder)
        figures.update(tables.trim_figures(frequency))
        print(f"CL {1e12 * load[0]:.3f} to {1e12 * load[-1]:.3f} pF, {frequency[0]:.1f} to {frequency[-1]:.1f} Hz")

        # Steady amplitude of the model
        parts = describing_function(folder)
        found = amplitude.steady_point(parts["law"], parts["detector"], parts["ota"])
        if found is None:
            raise amplitude.ModelError("the model's loop has no steady point at code 127")
        amp, tail = found
        print(f"model: steady amplitude {amp:.4f} V at a tail of {tail * 1e6:.1f} uA", flush=True)

        # Steady amplitude of the transistors, loop closed
        forced.run("closed", forced.closed_deck(CODE, [amp * level for level in CLOSED_LEVELS]), folder, ["drive.txt"])
        point = forced.measure_closed(folder)
        print(f"transistors: steady amplitude {point['amp']:.4f} V at a tail of {point['tail'] * 1e6:.1f} uA")
        figures["amp_error_pct"] = 100 * (amp / point["amp"] - 1)
        figures["amp_v"] = amp
        figures["transistor_amp_v"] = point["amp"]

        # Loop crossover, drive level and start
        hertz, gain, _ = loop.loop_at(CODE, parts, amp, tail, folder)
        margin, crossover = amplitude.phase_margin(hertz, gain)
        print(f"loop at code {CODE}: gain {gain[0].real:.2f}, margin {margin:.1f} deg")
        pins = np.array([p["pins"] / p["amp"] for p in parts["points"]]).mean() * amp
        cl = np.array([p["cl"] for p in parts["points"]]).mean()
        figures["crossover_khz"] = crossover / 1e3
        figures["drive_uw"] = 1e6 * float(crystal.drive_watts(pins, cl))
        figures["start_ratio"] = parts["small"][0][1]
        figures["startup_ms"] = startup_ms(parts, amp, folder)

        # Trim search on this corner's table
        nominal = crystal.nominal_hz()
        offsets = sorted({round(offset, 6) for _, offset in trim.choose_crystals(frequency, nominal)
                          if abs(offset) <= 20} | {-20.0, 0.0, 20.0})
        results = trim.run_searches(frequency, offsets, nominal, workdir=folder)
        for result in results:
            print(f"crystal {result.offset_ppm:+.3f} ppm: code {result.final_code}, residual "
                  f"{result.residual_ppm:+.3f} ppm, {result.failures} of {result.checks} checks failed")
        if any(result.failures for result in results):
            raise trim.TrimError("the search logic disagreed with the reference search")
        figures["residual_ppm"] = max(abs(result.residual_ppm) for result in results)
    except (spice.SimulationError, amplitude.ModelError, tables.TableError, trim.TrimError) as error:
        sys.exit(f"bench.py: {error}")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
