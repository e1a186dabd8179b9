#!/usr/bin/env python3
# Model of the oscillator at one corner, from transistor benches

import math
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
from model import amplitude, crystal, forced, loop, spice, tables, trim  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CODE = 127
CLOSED_LEVELS = (0.96, 1.0, 1.04)


def bank_deck():
    """The bank bench's deck with this corner's models and cells."""
    lines = (ROOT / "benches" / "bank.sp").read_text().splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith(".include")]
    return spice.deck_head("bank sweep") + "\n".join(body) + "\n"


def frequency_table(folder):
    """CL in farads and frequency in Hz at every select and code, indexed [sel, code]."""
    spice.run("bank", bank_deck(), folder, ["bank.txt"])
    load = tables.read_bank(Path(folder, "bank.txt"))
    return load, crystal.loaded_hz(load)


def drive_levels(pins, load):
    """Drive level in uW at each select's highest-CL code for the steady pin amplitude, and the largest."""
    load = np.asarray(load, dtype=float)
    if load.shape != (trim.SELECTS, trim.CODES):
        raise tables.TableError(f"drive levels need a CL of {trim.SELECTS} by {trim.CODES}, not {load.shape}")
    drives = {f"drive_sel{select}_uw": 1e6 * float(crystal.drive_watts(pins, load[select][-1]))
              for select in range(trim.SELECTS)}
    drives["drive_uw"] = max(drives.values())
    return drives


def search_residuals(frequency, folder, binary=trim.BENCH_BINARY):
    """Worst residual in ppm after the RTL's search on this corner's table, over the crystal
    classes at -20, 0 and +20 ppm and the largest steps."""
    results = trim.run_searches(frequency, trim.residual_crystals(frequency), binary=binary, workdir=folder)
    for result in results:
        print(f"crystal {result.crystal.label}: SEL {result.final_select}, code {result.final_code}, "
              f"residual {result.residual_ppm:+.3f} ppm, {result.failures} of {result.checks} checks failed")
    if any(result.failures for result in results):
        raise trim.TrimError("the search logic disagreed with the reference search")
    return max(abs(result.residual_ppm) for result in results)


def describing_function(folder):
    """The loop bench's characterisation at SEL = 3, code 127, and the small-signal g at full and high tail."""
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
        # Frequency against code, trim figures at SEL = 0
        load, frequency = frequency_table(folder)
        figures.update(tables.trim_figures(frequency[0]))
        for select in range(len(load)):
            print(f"SEL = {select}: CL {1e12 * load[select][0]:.3f} to {1e12 * load[select][-1]:.3f} pF, "
                  f"{frequency[select][0]:.1f} to {frequency[select][-1]:.1f} Hz")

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
        figures["crossover_khz"] = crossover / 1e3
        figures.update(drive_levels(pins, load))
        figures["start_ratio"] = parts["small"][0][1]
        figures["startup_ms"] = startup_ms(parts, amp, folder)

        # Trim search on this corner's table
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        figures["residual_ppm"] = search_residuals(frequency, folder)
        print(f"searches took {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before:.1f} s of CPU")
    except (spice.SimulationError, amplitude.ModelError, measure.MeasureError, tables.TableError,
            trim.TrimError) as error:
        sys.exit(f"bench.py: {error}")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
