#!/usr/bin/env python3
# Waveform measurements of the drive and top benches

import os
import sys
from pathlib import Path

import numpy as np

MOTIONAL_OHM = 40.0
SHUNT_F = 2e-12

# Largest move of XIN's mean between the halves of a drive level's window, beside the steady
# point. With the drive bench's preset these levels moved +0.9 to +6.8 mV at tt, ss_cold and
# ff_hot, and without it -5.4 to -14.1 mV (drive bench, extracted core).
MEAN_DRIFT_LIMIT = 0.01
MIN_PLATEAU_S = 0.5e-6

integrate = getattr(np, "trapezoid", None) or np.trapz


class MeasureError(Exception):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file (time, value pairs) as a dict of arrays."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path} is not a table of numbers: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise MeasureError(f"{path} has {data.shape[1]} columns and {data.shape[0]} rows, expected {2 * len(names)} columns")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path} holds non-finite values or a time axis that does not rise")
    table = {"time": data[:, 0]}
    table.update({name: data[:, 2 * index + 1] for index, name in enumerate(names)})
    return table


def crossings(time, signal, level, rising=True):
    """Interpolated times where the signal crosses the level in one direction."""
    above = signal >= level
    edges = np.nonzero(~above[:-1] & above[1:])[0] if rising else np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - signal[edges]) / (signal[edges + 1] - signal[edges])
    return time[edges] + fraction * (time[edges + 1] - time[edges])


def cycle_amplitudes(time, signal):
    """Peak amplitude, half of largest less smallest, of each whole cycle between rising mean crossings."""
    starts = crossings(time, signal, signal.mean())
    if len(starts) < 3:
        raise MeasureError("fewer than two whole cycles in the window")
    amplitudes = []
    for begin, end in zip(starts[:-1], starts[1:]):
        inside = (time >= begin) & (time < end)
        amplitudes.append((signal[inside].max() - signal[inside].min()) / 2)
    return np.array(amplitudes)


def frequency(time, signal, level):
    edges = crossings(time, signal, level)
    if len(edges) < 3:
        raise MeasureError("fewer than three rising edges")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def duty(time, signal, level):
    """High time over period, averaged over the whole cycles from the first rising edge."""
    rises = crossings(time, signal, level, rising=True)
    falls = crossings(time, signal, level, rising=False)
    if len(rises) < 3:
        raise MeasureError("fewer than three rising edges")
    highs = []
    for begin, end in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > begin) & (falls < end)]
        if len(fall) != 1:
            raise MeasureError(f"a clock cycle at {begin:.4g} s has {len(fall)} falling edges")
        highs.append(fall[0] - begin)
    return float(np.sum(highs) / (rises[-1] - rises[0]))


def mean_over(time, signal):
    return float(integrate(signal, time) / (time[-1] - time[0]))


def impedance(time, voltage, current, hertz):
    """Complex impedance at one frequency from a window of whole periods."""
    phasor = np.exp(-2j * np.pi * hertz * time)
    current_phasor = integrate(current * phasor, time)
    if abs(current_phasor) == 0:
        raise MeasureError("the drive current is zero")
    return integrate(voltage * phasor, time) / current_phasor


def load_capacitance(reactance, hertz):
    if reactance >= 0:
        raise MeasureError(f"the circuit between the pins is not capacitive (X = {reactance:.4g} Ohm)")
    return -1 / (2 * np.pi * hertz * reactance)


def esr(load_farad):
    return MOTIONAL_OHM * (1 + SHUNT_F / load_farad) ** 2


def plateaus(time, envelope, shortest=MIN_PLATEAU_S):
    """Intervals of at least shortest seconds over which the drive envelope holds one value.
    Two time points a few femtoseconds apart at the start of a ramp hold one value too, so
    shorter intervals are not levels."""
    scale = np.abs(envelope).max()
    if scale == 0:
        raise MeasureError("the drive envelope is zero throughout")
    steps = np.nonzero(np.abs(np.diff(envelope)) > 1e-6 * scale)[0]
    bounds = [0, *steps, len(time) - 1]
    found = []
    for begin, end in zip(bounds[:-1], bounds[1:]):
        if time[end] - time[begin + 1] >= shortest and np.ptp(envelope[begin + 1:end + 1]) <= 1e-6 * scale:
            found.append((time[begin + 1], time[end], float(envelope[end])))
    return found


def drive_levels(table, share=0.4):
    """Amplitude, negative resistance, ESR, tail current and lowest XOUT over the end of each drive level."""
    found = plateaus(table["time"], table["envelope"])
    if len(found) < 3 or found[0][2] != 0:
        raise MeasureError(f"expected a plateau with no drive and at least two drive levels, found {len(found)} plateaus")
    rest = (table["time"] >= found[0][0]) & (table["time"] <= found[0][1])
    start = mean_over(table["time"][rest], table["tail"][rest])
    levels = []
    for begin, end, _ in found[1:]:
        span = (table["time"] >= begin) & (table["time"] <= end)
        hertz = frequency(table["time"][span], table["current"][span], 0.0)
        periods = np.floor(share * (end - begin) * hertz)
        inside = (table["time"] >= end - periods / hertz) & (table["time"] <= end)
        if periods < 10 or inside.sum() < 20 * periods:
            raise MeasureError(f"the level ending at {end:.4g} s is too short or too sparse")
        time = table["time"][inside]
        pins = table["xin"][inside] - table["xout"][inside]
        value = impedance(time, pins, table["current"][inside], hertz)
        load = load_capacitance(value.imag, hertz)
        half = np.floor(periods / 2) / hertz
        early, late = (time >= end - 2 * half) & (time < end - half), (time >= end - half)
        drift = mean_over(time[late], table["xin"][inside][late]) - mean_over(time[early], table["xin"][inside][early])
        levels.append({"amp": (table["xin"][inside].max() - table["xin"][inside].min()) / 2, "rneg": -value.real,
                       "esr": esr(load), "cl": load, "tail": mean_over(time, table["tail"][inside]),
                       "xout_min": table["xout"][inside].min(), "mean_drift": drift})
    return start, levels


def steady_point(levels, drift_limit=MEAN_DRIFT_LIMIT):
    """Interpolate the levels to the amplitude where the negative resistance falls to the ESR.
    Either level of the pair is refused if XIN's mean moved by more than drift_limit between the
    halves of its window, because the loop's current then follows the mean, not the amplitude."""
    margins = [level["rneg"] - level["esr"] for level in levels]
    for low, high, above, below in zip(levels[:-1], levels[1:], margins[:-1], margins[1:]):
        if above >= 0 > below:
            for level in (low, high):
                if not abs(level["mean_drift"]) <= drift_limit:
                    raise MeasureError(f"XIN's mean moved {1e3 * level['mean_drift']:+.1f} mV between the halves "
                                       f"of the window at {level['amp']:.3f} V (limit {1e3 * drift_limit:.0f} mV)")
            share = above / (above - below)
            return {key: low[key] + share * (high[key] - low[key]) for key in low}
    text = ", ".join(f"{level['amp']:.3f} V: {level['rneg']:.1f} against {level['esr']:.1f} Ohm" for level in levels)
    raise MeasureError(f"the negative resistance never falls through the ESR ({text})")


def measure_drive(folder):
    table = read_wrdata(Path(folder, "drive.txt"), ["xin", "xout", "current", "tail", "envelope"])
    start, levels = drive_levels(table)
    for number, level in enumerate(levels, 1):
        print(f"level {number}: amplitude {level['amp']:.4f} V, -Re(Z) {level['rneg']:.2f} Ohm, "
              f"ESR {level['esr']:.2f} Ohm, CL {level['cl'] * 1e12:.3f} pF, tail {level['tail'] * 1e6:.1f} uA, "
              f"XIN mean drift {level['mean_drift'] * 1e3:+.1f} mV")
    point = steady_point(levels)
    if start <= 0:
        raise MeasureError("the tail current with no signal is not positive")
    return {"amp_v": point["amp"], "tail_fraction": point["tail"] / start, "tail_ua": 1e6 * point["tail"],
            "xout_min_v": point["xout_min"],
            "cl_pf": point["cl"] * 1e12, "esr_ohm": point["esr"]}


def measure_top(folder, vdd, window):
    table = read_wrdata(Path(folder, "top.txt"), ["xin", "xout", "clk", "supply"])
    inside = table["time"] >= table["time"][-1] - window
    time = table["time"][inside]
    amplitudes = cycle_amplitudes(time, table["xin"][inside])
    return {"amp_v": float(amplitudes[-10:].mean()),
            "envelope_pct": float(100 * (amplitudes.max() - amplitudes.min()) / amplitudes.mean()),
            "freq_mhz": frequency(time, table["clk"][inside], vdd / 2) / 1e6,
            "idd_ua": -1e6 * mean_over(time, table["supply"][inside]),
            "duty_pct": 100 * duty(time, table["clk"][inside], vdd / 2),
            "xout_min_v": float(table["xout"][inside].min())}


def measure_duty(folder, vdd):
    table = read_wrdata(Path(folder, "duty.txt"), ["clk"])
    return {"duty_pct": 100 * duty(table["time"], table["clk"], vdd / 2)}


def supply_volts():
    if "SIGNOFF_VDD" not in os.environ:
        raise MeasureError("SIGNOFF_VDD is not set")
    return float(os.environ["SIGNOFF_VDD"])


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("drive", "top", "duty"):
        sys.exit("usage: measure.py drive|top|duty (in a signoff run folder)")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        if sys.argv[1] == "drive":
            figures = measure_drive(folder)
        elif sys.argv[1] == "top":
            figures = measure_top(folder, supply_volts(), 20e-6)
        else:
            figures = measure_duty(folder, supply_volts())
    except MeasureError as error:
        sys.exit(f"measure.py {sys.argv[1]}: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
