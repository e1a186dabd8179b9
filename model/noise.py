#!/usr/bin/env python3
# Phase-noise estimate from .noise

import argparse
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from model import crystal, forced, spice  # noqa: E402
import measure  # noqa: E402

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
CODE = 127
SELECT = forced.default_select(CODE)
OFFSETS_HZ = (1e3, 1e4, 1e5, 1e6)
JITTER_BAND_HZ = (12e3, 5e6)
PLOT_BAND_HZ = (1e2, 1e7)
CLOCK_LOAD_F = 100e-15
SEARCH_STEPS = 32

# one sweep for every .noise and .ac run, so that spectra from different decks line up
SWEEP = "dec 20 10 10g"
SWEEP_POINTS_PER_DECADE = 20
SWEEP_START_HZ = 10.0
SWEEP_STOP_HZ = 10e9

BUILD = ROOT / "build" / "noise"
DOC = ROOT / "doc"
DRAWN_CELLS = ("xo_amp", "xo_det", "xo_ota")
SCHEMATIC_CELLS = ("xo_bias", "xo_bank1", "xo_bank2", "xo_buf")
CLOCK_CELL = "sky130_fd_sc_hd__clkbuf_4"
SPECTRUM_PLOT = "Noise Spectral Density Curves"
POLY_RESISTOR = re.compile(r"^sky130_fd_pr__res_(x?high)_po", re.I)


class NoiseError(Exception):
    pass


# corner header

def read_corners(path=ROOT / "signoff" / "corners.toml"):
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    corners = {entry["name"]: entry for entry in table.get("corner", [])}
    if not corners:
        raise NoiseError(f"{path} names no corners")
    return table.get("kit"), corners


def corner_header(kit, corner, pdk_root):
    """Model includes of one corner, written the way signoff writes its run decks."""
    if kit != "sky130":
        raise NoiseError(f"kit {kit!r} has no header here; only sky130 is known")
    res, cap = corner.get("res"), corner.get("cap")
    if (res is None) != (cap is None):
        raise NoiseError(f"corner {corner['name']} sets only one of res and cap")
    parameter_name = {None: "nom", "high": "high", "low": "low"}
    rescap_name = {None: "typical", "high": "high", "low": "low"}
    if res not in parameter_name or cap not in parameter_name:
        raise NoiseError(f"corner {corner['name']} has res {res!r} and cap {cap!r}")
    process = corner["process"]
    library = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    files = [f"continuous/parameters_fet_{process}.spice",
             f"continuous/parameters_res_{parameter_name[res]}.spice",
             f"continuous/parameters_cap_{parameter_name[cap]}.spice",
             "continuous/models_global.spice", "continuous/models_fet.spice", "continuous/models_bjt.spice",
             "continuous/models_diodes.spice", "continuous/models_resistors.spice",
             "continuous/models_capacitors.spice",
             f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
             f"rescap/res_{rescap_name[res]}__cap_{rescap_name[cap]}.spice",
             f"rescap/res_{rescap_name[res]}__cap_{rescap_name[cap]}__lin.spice"]
    missing = [name for name in files if not (library / name).exists()]
    if missing:
        raise NoiseError(f"the kit under {library} lacks {', '.join(missing)}")
    lines = [f"* corner {corner['name']}: {process}, {corner['vdd']} V, {corner['temp']} C"]
    lines += [f".param {name}=0" for name in ("MC_MM_SWITCH", "MC_PR_SWITCH")]
    lines += [f".param {name}=1" for name in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    lines += [f".include {library / name}" for name in files]
    lines += [".option seed=1", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


# ngspice runs

def run_ngspice(folder, name, deck):
    """Run one deck in batch mode with the benches' .spiceinit, and fail on an error line, a
    singular matrix, a failed convergence or a non-zero exit."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        log = spice.run(name, deck, folder)
    except spice.SimulationError as error:
        raise NoiseError(str(error)) from None
    problems = [line for line in log.splitlines() if re.search(r"singular matrix|no convergence", line, re.I)]
    if problems:
        raise NoiseError(f"{name}: {'; '.join(problems[:3])} (see {folder / (name + '.log')})")
    return log


def figures(log, names):
    """Values of the 'figure_NAME = VALUE' lines that a deck printed."""
    found = dict(re.findall(r"^figure_(\w+) = (\S+)\s*$", log, re.M))
    values = {}
    for name in names:
        if name not in found:
            raise NoiseError(f"the run printed no figure {name}")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise NoiseError(f"figure {name} reads {found[name]!r}, not a number") from None
        if not math.isfinite(values[name]):
            raise NoiseError(f"figure {name} is not finite")
    return values


def read_raw(path, plot=None):
    """Vectors of an ngspice ASCII raw file as a dict of arrays, complex where the plot is."""
    path = Path(path)
    if not path.exists():
        raise NoiseError(f"{path} is missing")
    lines = path.read_text().splitlines()
    header = {}
    for index, line in enumerate(lines):
        if line.startswith("Variables:"):
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    else:
        raise NoiseError(f"{path} has no variable list")
    if plot is not None and header.get("Plotname") != plot:
        raise NoiseError(f"{path} holds the plot {header.get('Plotname')!r}, not {plot!r}")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise NoiseError(f"{path} lacks the counts of variables and points") from None
    if count < 2 or points < 2:
        raise NoiseError(f"{path} holds {count} variables at {points} points")
    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(len(names)):
            raise NoiseError(f"{path} has a garbled variable line: {line!r}")
        names.append(fields[1])
    if len(names) != count or lines[index + 1 + count].strip() != "Values:":
        raise NoiseError(f"{path} does not list {count} variables before its values")
    complex_values = "complex" in header.get("Flags", "")
    tokens = " ".join(lines[index + 2 + count:]).split()
    if len(tokens) != points * (count + 1):
        raise NoiseError(f"{path} holds {len(tokens)} numbers, expected {points * (count + 1)}")
    table = np.empty((points, count), dtype=complex if complex_values else float)
    try:
        for point in range(points):
            row = tokens[point * (count + 1):(point + 1) * (count + 1)]
            if int(row[0]) != point:
                raise NoiseError(f"{path} point {point} is numbered {row[0]}")
            if complex_values:
                table[point] = [complex(*map(float, value.split(","))) for value in row[1:]]
            else:
                table[point] = [float(value) for value in row[1:]]
    except (ValueError, TypeError):
        raise NoiseError(f"{path} holds a value that is not a number at point {point}") from None
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path} holds non-finite values")
    vectors = {name: table[:, column] for column, name in enumerate(names)}
    if np.any(np.diff(vectors[names[0]].real) <= 0):
        raise NoiseError(f"{path}: the scale {names[0]} does not rise")
    return vectors


def check_sweep(frequency, path):
    expected = SWEEP_START_HZ * 10 ** (np.arange(len(frequency)) / SWEEP_POINTS_PER_DECADE)
    if abs(frequency[0] - SWEEP_START_HZ) > 1e-6 * SWEEP_START_HZ or frequency[-1] < 0.99 * SWEEP_STOP_HZ \
            or not np.allclose(frequency, expected, rtol=1e-6):
        raise NoiseError(f"{path} is not on the sweep {SWEEP}")


def is_component(name, names):
    """True for a partial generator (NAME.id, NAME_thermal), whose device total is also a vector."""
    for position, character in enumerate(name):
        if character in "._" and name[:position] in names:
            return True
    return False


def device_spectra(vectors, path="the noise run"):
    """Total output density and each device's total and flicker density, all in V^2/Hz."""
    if "onoise_spectrum" not in vectors or "frequency" not in vectors:
        raise NoiseError(f"{path} holds no output noise spectrum")
    frequency = vectors["frequency"].real
    check_sweep(frequency, path)
    total = vectors["onoise_spectrum"].real ** 2
    names = set(vectors)
    devices = {}
    for name in sorted(names):
        if not name.startswith("onoise") or name == "onoise_spectrum" or is_component(name, names):
            continue
        flicker = vectors.get(f"{name}.1overf", vectors.get(f"{name}_1overf", np.zeros_like(total))).real ** 2
        device_total = vectors[name].real ** 2
        devices[name] = (device_total, np.minimum(flicker, device_total))
    if not devices:
        raise NoiseError(f"{path} holds no device contributions")
    summed = sum(value[0] for value in devices.values())
    if not np.allclose(summed, total, rtol=1e-6, atol=0):
        raise NoiseError(f"{path}: the devices do not add up to the output noise")
    return frequency, total, devices


def output_spectrum(vectors, path="the noise run"):
    if "onoise_spectrum" not in vectors or "frequency" not in vectors:
        raise NoiseError(f"{path} holds no output noise spectrum")
    frequency = vectors["frequency"].real
    check_sweep(frequency, path)
    return frequency, vectors["onoise_spectrum"].real ** 2


def at(frequency, values, hertz):
    """Values at hertz, linear in log frequency between sweep points."""
    hertz = np.asarray(hertz, dtype=float)
    if np.any(hertz < frequency[0] * (1 - 1e-9)) or np.any(hertz > frequency[-1] * (1 + 1e-9)):
        raise NoiseError(f"{hertz} Hz lies outside the sweep")
    return np.interp(np.log(hertz), np.log(frequency), values)


# crystal and Leeson arithmetic

def thermal_density(ohm, kelvin):
    return 4 * BOLTZMANN * kelvin * ohm


def loaded_q(hertz):
    # The stage's negative resistance cancels the ESR exactly, so the only positive loss left in
    # the loop is RM, and the circuit's own losses are already inside the noise measured at the pins.
    # The loop's reactance slope is 2 LM, so Q_L = 2 pi f LM / RM, the same at the pins through C0 and CL.
    return 2 * math.pi * hertz * crystal.MOTIONAL_H / crystal.MOTIONAL_OHM


def resonator_phase_noise(series_density, offset_hz, motional):
    """SSB phase noise from a voltage density in series with the motional arm, half of it phase.

    The loop's net resistance is zero, so a series voltage e at f0 + fm drives e / (j 2 LM 2 pi fm)
    around the loop, and L(fm) = S_e / (4 LM^2 (2 pi fm)^2 I_m^2).
    """
    offset_hz = np.asarray(offset_hz, dtype=float)
    return series_density / (4 * (crystal.MOTIONAL_H * 2 * math.pi * offset_hz) ** 2 * motional ** 2)


def leeson(noise_factor, kelvin, watts, hertz, quality, offset_hz):
    """Leeson's form of the same term, 2 F k T / Ps (f0 / 2 Q_L fm)^2, with F over 4 k T RM."""
    offset_hz = np.asarray(offset_hz, dtype=float)
    return 2 * noise_factor * BOLTZMANN * kelvin / watts * (hertz / (2 * quality * offset_hz)) ** 2


def additive_phase_noise(density, amplitude):
    """SSB phase noise of a white voltage density added to a sine of this amplitude."""
    return np.asarray(density, dtype=float) / amplitude ** 2


def check_offsets(offset_hz, carrier):
    offset_hz = np.atleast_1d(np.asarray(offset_hz, dtype=float))
    if np.any(offset_hz <= 0) or np.any(offset_hz >= carrier / 2):
        raise NoiseError("offsets must lie between 0 and half the carrier")
    return offset_hz


def carrier_images(frequency, density, carrier, offset_hz):
    """Density at f0 - fm plus that at f0 + fm."""
    offset_hz = check_offsets(offset_hz, carrier)
    return at(frequency, density, carrier - offset_hz) + at(frequency, density, carrier + offset_hz)


def other_images(frequency, density, carrier, offset_hz):
    """Density at fm and around every harmonic from 2 f0 up to the end of the sweep."""
    offset_hz = check_offsets(offset_hz, carrier)
    harmonics = int((frequency[-1] - offset_hz.max()) // carrier)
    if harmonics < 1:
        raise NoiseError("the sweep does not reach the carrier")
    result = at(frequency, density, offset_hz)
    for harmonic in range(2, harmonics + 1):
        result = result + at(frequency, density, harmonic * carrier - offset_hz) \
            + at(frequency, density, harmonic * carrier + offset_hz)
    return result


def folded(frequency, density, carrier, offset_hz):
    """One-sided density of a noise sampled once per carrier period, at each offset below f0/2."""
    return other_images(frequency, density, carrier, offset_hz) + carrier_images(frequency, density, carrier, offset_hz)


def edge_gain(frequency, gain, coupling, carrier):
    """Gain from XIN's edge to CLK: the coupling's gain at f0 times the largest gain from the sense node on."""
    chain = np.divide(gain, coupling, out=np.zeros_like(gain), where=coupling > 0)
    return float(at(frequency, coupling, carrier)) * float(chain.max())


def edge_phase_noise(frequency, output_density, gain, edge, amplitude, carrier, offset_hz):
    """SSB phase noise of the rising CLK edge from a noise density at CLK, one sample a period.

    Noise beside the carrier (f0 +- fm) modulates XIN's carrier and passes with it, so it is referred
    to XIN through the gain at its own frequency. Noise elsewhere (baseband, and around the harmonics)
    moves the threshold that XIN's edge crosses. It is referred through the edge gain, the coupling's
    gain at f0 times the chain's mid-band gain, because a fast edge sees the chain's mid-band gain
    and not its roll-off at f0, and that gain also bounds the noise bandwidth.
    """
    beside = carrier_images(frequency, output_density / gain ** 2, carrier, offset_hz)
    elsewhere = other_images(frequency, output_density, carrier, offset_hz) / edge ** 2
    return (beside + elsewhere) / (2 * amplitude ** 2)


def flicker_weights(devices, frequency, carrier, offset_hz):
    """Each device's white density at the carrier and its own flicker over white at each offset."""
    weights, ratios = [], []
    for device_total, flicker in devices.values():
        white = device_total - flicker
        weights.append(float(at(frequency, white, carrier)))
        white_at = at(frequency, white, offset_hz)
        flicker_at = at(frequency, flicker, offset_hz)
        ratios.append(np.divide(flicker_at, white_at, out=np.zeros_like(flicker_at), where=white_at > 0))
    return np.array(weights), np.array(ratios)


def upconverted_flicker(weights, ratios):
    """Leeson's flicker term fc / fm: each device's flicker over white, weighted by its share at f0."""
    weights = np.asarray(weights, dtype=float)
    if np.any(weights < 0) or weights.sum() <= 0:
        raise NoiseError("the white weights must be positive")
    return np.asarray(ratios, dtype=float).T @ weights / weights.sum()


def corner_hz(offset_hz, flicker_term):
    """Offset where the flicker term falls through 1, log-interpolated; 0 below the band, inf above it."""
    offset_hz = np.asarray(offset_hz, dtype=float)
    flicker_term = np.asarray(flicker_term, dtype=float)
    if flicker_term[0] < 1:
        return 0.0
    below = np.nonzero(flicker_term < 1)[0]
    if len(below) == 0:
        return math.inf
    high = below[0]
    low = high - 1
    share = math.log(flicker_term[low]) / (math.log(flicker_term[low]) - math.log(max(flicker_term[high], 1e-300)))
    return float(math.exp(math.log(offset_hz[low]) + share * (math.log(offset_hz[high]) - math.log(offset_hz[low]))))


def integrate_log_log(x, y):
    """Integral of positive samples joined by power laws, exact for any power law."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) < 2 or np.any(np.diff(x) <= 0) or np.any(x <= 0) or np.any(y <= 0):
        raise NoiseError("a log-log integral needs rising positive abscissae and positive values")
    slope = np.log(y[1:] / y[:-1]) / np.log(x[1:] / x[:-1])
    power = slope + 1
    flat = np.abs(power) < 1e-9
    safe = np.where(flat, 1.0, power)
    pieces = np.where(flat, y[:-1] * x[:-1] * np.log(x[1:] / x[:-1]),
                      y[:-1] * x[:-1] / safe * ((x[1:] / x[:-1]) ** safe - 1))
    return float(pieces.sum())


def rms_jitter(offset_hz, ssb, carrier, band=JITTER_BAND_HZ):
    """RMS jitter in seconds from SSB phase noise L(fm), as a ratio, integrated over the band."""
    low, high = band
    if not 0 < low < high:
        raise NoiseError(f"the jitter band {band} is not a rising pair of positive offsets")
    offset_hz = np.asarray(offset_hz, dtype=float)
    ssb = np.asarray(ssb, dtype=float)
    if offset_hz[0] > low * (1 + 1e-9) or offset_hz[-1] < high * (1 - 1e-9):
        raise NoiseError(f"the spectrum does not cover {low:g} to {high:g} Hz")
    inside = (offset_hz > low) & (offset_hz < high)
    grid = np.concatenate([[low], offset_hz[inside], [high]])
    values = np.exp(np.interp(np.log(grid), np.log(offset_hz), np.log(ssb)))
    return math.sqrt(2 * integrate_log_log(grid, values)) / (2 * math.pi * carrier)


def dbc(ratio):
    return 10 * np.log10(ratio)


# drive bench

def run_drive(corner, keep):
    folder = BUILD / f"drive_{corner}"
    if not (keep and list((folder / "spec" / "drive").glob("*/post.log"))):
        print(f"{corner}: signoff sim drive at code {CODE} (about 3 minutes)", flush=True)
        command = ["signoff", "sim", "signoff/graxtal.toml", "drive", "--corner", corner, "--at", f"code={CODE}",
                   "--samples", "0", "-j", "1", "--out", str(folder.relative_to(ROOT))]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        BUILD.mkdir(parents=True, exist_ok=True)
        (BUILD / f"drive_{corner}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise NoiseError(f"signoff sim drive failed at {corner} (see {BUILD / f'drive_{corner}.log'})")
    runs = [path for path in (folder / "spec" / "drive").glob("*/post.log") if "_sample_" not in path.parent.name]
    if len(runs) != 1:
        raise NoiseError(f"expected one nominal drive run under {folder}, found {len(runs)}")
    return read_drive(runs[0].parent)


def read_drive(folder):
    """Steady point of the drive bench, with the pin amplitude at the same point."""
    text = (Path(folder) / "post.log").read_text()
    values = dict(re.findall(r"^(\w+) = (\S+)\s*$", text, re.M))
    point = {}
    for name in ("amp_v", "tail_ua", "cl_pf", "esr_ohm"):
        if name not in values:
            raise NoiseError(f"{folder}/post.log prints no {name}")
        point[name] = float(values[name])
    table = measure.read_wrdata(Path(folder, "drive.txt"), ["xin", "xout", "current", "tail", "envelope"])
    point["pins_v"] = point["amp_v"] * pin_ratio(table, point["amp_v"])
    return point


def pin_ratio(table, amplitude, share=0.4):
    """Pin-to-pin over XIN amplitude at each drive level's end, interpolated to the steady amplitude."""
    levels = []
    for begin, end, level in measure.plateaus(table["time"], table["envelope"]):
        if level == 0:
            continue
        inside = (table["time"] >= end - share * (end - begin)) & (table["time"] <= end)
        xin = np.ptp(table["xin"][inside]) / 2
        pins = np.ptp(table["xin"][inside] - table["xout"][inside]) / 2
        levels.append((xin, pins / xin))
    levels.sort()
    amplitudes = [level[0] for level in levels]
    if len(levels) < 2 or not amplitudes[0] <= amplitude <= amplitudes[-1]:
        raise NoiseError(f"the steady amplitude {amplitude:.4g} V lies outside the drive levels")
    return float(np.interp(amplitude, amplitudes, [level[1] for level in levels]))


# netlists

def clock_cell(pdk_root):
    library = Path(pdk_root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    if not library.exists():
        raise NoiseError(f"{library} is missing")
    found = re.search(rf"^\.subckt {CLOCK_CELL} .*?^\.ends\b.*?$", library.read_text(), re.M | re.S | re.I)
    if not found:
        raise NoiseError(f"{library} has no {CLOCK_CELL}")
    return found.group(0) + "\n"


def cell_sources():
    sources = [(ROOT / "build" / "merged" / f"{cell}.spice", "extracted") for cell in DRAWN_CELLS]
    sources += [(ROOT / "spice" / f"{cell}.spice", "schematic") for cell in SCHEMATIC_CELLS]
    missing = [str(path) for path, _ in sources if not path.exists()]
    if missing:
        raise NoiseError(f"missing {', '.join(missing)} (make extracted builds the merged cells)")
    return sources


def poly_instances(text):
    """Poly resistor instances: name, both ends and the form (model and sizes) of each."""
    found = []
    lines = text.splitlines()
    for number, line in enumerate(lines):
        fields = re.split(r"\s[;$]", line, maxsplit=1)[0].split()
        if len(fields) < 5 or not fields[0].lower().startswith("x") or not POLY_RESISTOR.match(fields[4]):
            continue
        if number + 1 < len(lines) and lines[number + 1].startswith("+"):
            raise NoiseError(f"a poly resistor continues on the next line: {line!r}")
        form = " ".join(field.lower() for field in fields[4:])
        found.append((number, fields[0], fields[1], fields[2], form))
    return found


def with_companions(text, companions):
    """Netlist text with a noise companion across each poly resistor that .noise leaves silent.

    The companion is a resistor for its thermal noise and a VCCS of the opposite conductance
    beside it, so the operating point and every small-signal response stay exactly as they were.
    """
    lines = text.splitlines()
    added = {}
    for number, name, first, second, form in poly_instances(text):
        if form not in companions:
            continue
        ohm = companions[form]
        added[number] = [f"rnoise_{name} {first} {second} {ohm:.12g}",
                         f"gnoise_{name} {first} {second} {first} {second} {-1 / ohm:.12g}"]
    output = []
    for number, line in enumerate(lines):
        output.append(line)
        output.extend(added.get(number, []))
    return "\n".join(output) + "\n"


def resistor_check_deck(header, forms):
    lines = ["* poly resistors against 4kTR, generated by model/noise.py", header.rstrip()]
    for index, form in enumerate(forms):
        lines += [f"xcheck{index} node{index} 0 0 {form}", f"icheck{index} 0 node{index} dc 0 ac 1"]
    lines += [".control", "ac lin 1 1k 1k"]
    for index in range(len(forms)):
        lines += [f"let figure_ohm{index} = real(v(node{index}))", f"print figure_ohm{index}"]
    for index in range(len(forms)):
        lines += [f"noise v(node{index}) icheck{index} lin 1 1k 1k",
                  f"let figure_density{index} = onoise_spectrum^2", f"print figure_density{index}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def check_resistors(folder, header, corner, forms):
    """Resistance and .noise density of each poly form alone, and the companion that each needs."""
    kelvin = corner["temp"] + ZERO_CELSIUS
    names = [f"ohm{index}" for index in range(len(forms))] + [f"density{index}" for index in range(len(forms))]
    deck = resistor_check_deck(header, forms)
    found = figures(run_ngspice(folder, "resistors", deck), names)
    rows, companions = [], {}
    for index, form in enumerate(forms):
        ohm = found[f"ohm{index}"]
        if ohm <= 0:
            raise NoiseError(f"{form} reads {ohm} Ohm")
        share = found[f"density{index}"] / thermal_density(ohm, kelvin)
        if not -1e-6 <= share <= 1.02:
            raise NoiseError(f"{form} gives {share:.4g} times 4kTR in .noise")
        # Add what .noise leaves out as a parallel current noise: 4kT R^2 / R_c must equal the deficit.
        if share < 0.99:
            companions[form] = ohm / (1 - share)
        rows.append({"form": form, "ohm": ohm, "share": share})

    # Rerun the same deck with the companions, where every form must read 4kTR.
    fixed = figures(run_ngspice(folder, "resistors_fixed", with_companions(deck, companions)), names)
    for index, row in enumerate(rows):
        row["fixed"] = fixed[f"density{index}"] / thermal_density(fixed[f"ohm{index}"], kelvin)
        if abs(fixed[f"ohm{index}"] / row["ohm"] - 1) > 1e-6 or abs(row["fixed"] - 1) > 0.01:
            raise NoiseError(f"{row['form']} with its companion reads {fixed[f'ohm{index}']:.6g} Ohm "
                             f"and {row['fixed']:.4g} times 4kTR")
    return rows, companions


def write_cells(folder, pdk_root, companions):
    parts = ["* cells for the noise decks, generated by model/noise.py\n", clock_cell(pdk_root)]
    for path, kind in cell_sources():
        parts.append(f"* {path.relative_to(ROOT)} ({kind})\n")
        parts.append(with_companions(path.read_text(), companions))
    for name in ("xtal.spice", "forced.spice"):
        parts.append(f"* benches/{name}\n" + (ROOT / "benches" / name).read_text())
    (folder / "cells.spice").write_text("\n".join(parts))


def all_forms():
    forms = set()
    for path, _ in cell_sources():
        forms.update(entry[4] for entry in poly_instances(path.read_text()))
    return sorted(forms)


# amplifier at the forced operating point

def amplifier_deck(header, vdd, tail_amps):
    # Bisect with a fresh operating point at each step, because a DC sweep that starts each point
    # from the last one lost the solution at ss_cold. The pins carry the crystal's C0 but not its
    # motional arm, so the noise between them is the Thevenin source that the motional arm sees.
    return f"""* graxtal amplifier noise at a forced operating point, generated by model/noise.py
{header.rstrip()}
.include cells.spice
vsup vdd 0 {vdd}
xtrim t0 t1 t2 t3 t4 t5 t6 s0 s1 vdd 0 trim_drive code={CODE} sel={SELECT}
xdut xin xout clk t0 t1 t2 t3 t4 t5 t6 s0 s1 vdd 0 vssamp vforce vdet vrep pota2 pstv2 graxtal_forced
vtail vssamp 0 0
vforce vforce vrep dc 0
ipota2 pota2 0 2u
vpstv2 pstv2 0 {vdd - 1.1}
xpads xin xout 0 board
cshunt xin xout {crystal.SHUNT_F}
cclk clk 0 {CLOCK_LOAD_F}
iprobe xout xin dc 0 ac 1
.options method=trap gminsteps=0
.control
set filetype=ascii
set low = -0.15
set high = 0.15
repeat {SEARCH_STEPS}
let middle = ($low + $high) / 2
set middle = "$&middle"
alter vforce dc = $middle
op
let tail = i(vtail)
if tail > {tail_amps}
set low = "$middle"
else
set high = "$middle"
end
end
let figure_offset_v = $middle
print figure_offset_v
let figure_tail_a = i(vtail)
print figure_tail_a
let figure_xin_v = v(xin)
print figure_xin_v
let figure_xout_v = v(xout)
print figure_xout_v
noise v(xin,xout) iprobe {SWEEP} 1
setplot previous
write pins.raw all
noise v(xin) iprobe {SWEEP}
setplot previous
write xin.raw onoise_spectrum
.endc
.end
"""


def run_amplifier(folder, header, corner, point):
    print(f"{corner['name']}: .noise of the amplifier at a tail of {point['tail_ua']:.2f} uA", flush=True)
    target = 1e-6 * point["tail_ua"]
    for name in ("pins.raw", "xin.raw"):
        (folder / name).unlink(missing_ok=True)
    log = run_ngspice(folder, "amplifier", amplifier_deck(header, corner["vdd"], target))
    found = figures(log, ["offset_v", "tail_a", "xin_v", "xout_v"])
    if abs(found["tail_a"] / target - 1) > 0.005:
        raise NoiseError(f"the forced tail is {1e6 * found['tail_a']:.3f} uA, not {point['tail_ua']:.3f} uA")
    if abs(found["xin_v"] - found["xout_v"]) > 0.01:
        raise NoiseError(f"XIN {found['xin_v']:.4f} V and XOUT {found['xout_v']:.4f} V differ at DC, "
                         "so the operating point is not settled")
    pins = read_raw(folder / "pins.raw", SPECTRUM_PLOT)
    frequency, pins_total, devices = device_spectra(pins, folder / "pins.raw")
    xin_frequency, xin_total = output_spectrum(read_raw(folder / "xin.raw", SPECTRUM_PLOT), folder / "xin.raw")
    if not np.allclose(frequency, xin_frequency, rtol=1e-9):
        raise NoiseError("the pin and XIN sweeps differ")
    return {"forced": found, "frequency": frequency, "pins": pins_total, "devices": devices, "xin": xin_total}


# clock buffer at its trip point

def buffer_deck(header, vdd, xin_volts):
    # A DC current into the sense node moves the pair off balance without loading any node,
    # which puts the whole chain at the level where CLK crosses VDD/2. The noise is read at the
    # compare node, because the restoring inverter and the clock driver switch with full-swing
    # edges, while at their trip point their small-signal bandwidth falls to a few hundred kHz at
    # ss_cold. Their own noise is divided by the pair's gain.
    half = vdd / 2
    return f"""* graxtal clock buffer noise at its trip point, generated by model/noise.py
{header.rstrip()}
.include cells.spice
vsup vdd 0 {vdd}
vxin xin 0 dc {xin_volts} ac 1
itrip 0 xbuf.sense dc 0
xbuf xin clk vdd 0 xo_buf
cclk clk 0 {CLOCK_LOAD_F}
.options gminsteps=0
.control
set filetype=ascii
dc itrip -100n 100n 0.1n
meas dc coarse when v(clk)={half}
let low = coarse - 0.3n
let high = coarse + 0.3n
dc itrip $&low $&high 1p
meas dc fine when v(clk)={half}
let low = fine - 2p
let high = fine + 2p
dc itrip $&low $&high 0.005p
meas dc trip when v(clk)={half}
let figure_trip_a = trip
print figure_trip_a
alter itrip dc = $&trip
op
let figure_clk_v = v(clk)
print figure_clk_v
let figure_restore_v = v(xbuf.restore)
print figure_restore_v
let figure_compare_v = v(xbuf.compare)
print figure_compare_v
ac {SWEEP}
write buffer_gain.raw v(xbuf.compare) v(xbuf.sense)
noise v(xbuf.compare) vxin {SWEEP} 1
setplot previous
write buffer.raw all
.endc
.end
"""


def run_buffer(folder, header, corner, xin_volts):
    print(f"{corner['name']}: .noise of the clock buffer at its trip point", flush=True)
    for name in ("buffer.raw", "buffer_gain.raw"):
        (folder / name).unlink(missing_ok=True)
    vdd = corner["vdd"]
    log = run_ngspice(folder, "buffer", buffer_deck(header, vdd, xin_volts))
    found = figures(log, ["trip_a", "clk_v", "restore_v", "compare_v"])
    if abs(found["clk_v"] - vdd / 2) > 0.25 * vdd:
        raise NoiseError(f"CLK sits at {found['clk_v']:.3f} V, not near its trip point")
    gain = read_raw(folder / "buffer_gain.raw", "AC Analysis")
    gain_frequency = gain["frequency"].real
    check_sweep(gain_frequency, folder / "buffer_gain.raw")
    if "v(xbuf.compare)" not in gain or "v(xbuf.sense)" not in gain:
        raise NoiseError(f"{folder / 'buffer_gain.raw'} lacks v(xbuf.compare) or v(xbuf.sense)")
    frequency, total, devices = device_spectra(read_raw(folder / "buffer.raw", SPECTRUM_PLOT), folder / "buffer.raw")
    if not np.allclose(frequency, gain_frequency, rtol=1e-9):
        raise NoiseError("the buffer's gain and noise sweeps differ")
    return {"trip": found, "frequency": frequency, "gain": np.abs(gain["v(xbuf.compare)"]),
            "coupling": np.abs(gain["v(xbuf.sense)"]), "total": total,
            "devices": devices}


# combination

def transistors(text):
    """MOSFET instances of each subcircuit: cell to a list of (name, model, gate, drain and source)."""
    found, cell = {}, None
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            cell = fields[1].lower()
            found[cell] = []
        elif fields[0].lower() == ".ends":
            cell = None
        elif cell and fields[0].lower().startswith("x") and len(fields) > 5 and "fet" in fields[5].lower():
            found[cell].append((fields[0].lower(), fields[5].lower(), fields[2], frozenset((fields[1], fields[3]))))
    return found


def schematic_names():
    """Schematic name of each extracted transistor whose model, gate and channel nets match one instance only."""
    names = {}
    for cell in DRAWN_CELLS:
        extracted = transistors((ROOT / "build" / "merged" / f"{cell}.spice").read_text()).get(cell, [])
        drawn = transistors((ROOT / "spice" / f"{cell}.spice").read_text()).get(cell, [])
        block = {"xo_amp": "xamp", "xo_det": "xdet", "xo_ota": "xota"}[cell]
        for name, model, gate, channel in extracted:
            matches = [entry[0] for entry in drawn if entry[1:] == (model, gate, channel)]
            if len(matches) == 1:
                names[f"{block}.{name}"] = f"{block}.{matches[0]}"
    return names


def device_label(name, names=None):
    """Short instance path of a generator, onoise.m.xdut.xota.x30.msky130_fd_pr__nfet_01v8 to xota.xmirror (nfet_01v8)."""
    path = re.sub(r"^onoise[._][a-z]\.", "", name)
    parts = [part for part in path.split(".") if part != "xdut" and not part.startswith("msky130")]
    label = ".".join(parts)
    label = (names or {}).get(label, label)
    kind = re.search(r"(nfet|pfet)_01v8(_hvt)?", name)
    if kind:
        return f"{label} ({kind.group(0)})"
    if parts and parts[-1].startswith("rnoise_"):
        return ".".join(parts[:-1] + [parts[-1][len("rnoise_"):]]) + " (thermal noise added by hand)"
    return label


def estimate(corner, point, amplifier, buffer):
    """Every figure of one corner from the drive point and the two .noise runs."""
    kelvin = corner["temp"] + ZERO_CELSIUS
    load = 1e-12 * point["cl_pf"]
    carrier = float(crystal.loaded_hz(load))
    motional = float(crystal.motional_amps(point["pins_v"], load, carrier))
    watts = float(crystal.drive_watts(point["pins_v"], load, carrier))
    quality = loaded_q(carrier)
    frequency = amplifier["frequency"]
    offsets = np.logspace(math.log10(PLOT_BAND_HZ[0]), math.log10(PLOT_BAND_HZ[1]), 201)

    # Refer the pins' noise beside f0 to the motional arm, and add RM's own
    pins_near = 0.5 * carrier_images(frequency, amplifier["pins"], carrier, offsets)
    crystal_density = thermal_density(crystal.MOTIONAL_OHM, kelvin)
    pins_white = float(at(frequency, amplifier["pins"], carrier))
    noise_factor = (pins_white + crystal_density) / crystal_density

    # Up-convert each device's flicker by its own corner
    weights, ratios = flicker_weights(amplifier["devices"], frequency, carrier, offsets)
    flicker_term = upconverted_flicker(weights, ratios)
    corner_offset = corner_hz(offsets, flicker_term)

    series = pins_near * (1 + flicker_term) + crystal_density
    resonator = resonator_phase_noise(series, offsets, motional)

    # Add the floors at the rising CLK edge, XIN's own noise through the buffer and the buffer's
    if not np.allclose(buffer["frequency"], frequency, rtol=1e-9):
        raise NoiseError("the amplifier and buffer sweeps differ")
    gain = buffer["gain"]
    gain_carrier = float(at(frequency, gain, carrier))
    edge = edge_gain(frequency, gain, buffer["coupling"], carrier)
    amplitude = point["amp_v"]
    xin_floor = edge_phase_noise(frequency, amplifier["xin"] * gain ** 2, gain, edge, amplitude, carrier, offsets)
    buffer_floor = edge_phase_noise(frequency, buffer["total"], gain, edge, amplitude, carrier, offsets)
    total = resonator + xin_floor + buffer_floor

    # Read the spot offsets and integrate the jitter
    spot = {offset: float(dbc(np.interp(math.log(offset), np.log(offsets), total))) for offset in OFFSETS_HZ}
    jitter = rms_jitter(offsets, total, carrier)
    parts_jitter = {"resonator": rms_jitter(offsets, resonator, carrier),
                    "xin_floor": rms_jitter(offsets, xin_floor, carrier),
                    "buffer": rms_jitter(offsets, buffer_floor, carrier)}

    # Rank the contributors at the carrier and in the buffer floor at 1 MHz
    names = schematic_names()
    share = weights / weights.sum()
    amplifier_top = [(device_label(name, names), float(value)) for name, value
                     in sorted(zip(amplifier["devices"], share), key=lambda item: -item[1])[:4]]
    buffer_parts = {name: float(edge_phase_noise(frequency, value[0], gain, edge, amplitude, carrier, 1e6)[0])
                    for name, value in buffer["devices"].items()}
    buffer_sum = sum(buffer_parts.values())
    buffer_top = [(device_label(name, names), value / buffer_sum) for name, value
                  in sorted(buffer_parts.items(), key=lambda item: -item[1])[:4]]
    return {"corner": corner["name"], "carrier_hz": carrier, "amp_v": point["amp_v"], "pins_v": point["pins_v"],
            "tail_ua": point["tail_ua"], "cl_pf": point["cl_pf"], "offset_mv": 1e3 * amplifier["forced"]["offset_v"],
            "motional_ma": 1e3 * motional, "drive_uw": 1e6 * watts, "loaded_q": quality,
            "pins_nv": 1e9 * math.sqrt(pins_white), "noise_factor": noise_factor, "corner_hz": corner_offset,
            "gain_carrier": gain_carrier, "edge_gain": edge, "offsets": offsets, "total": total, "resonator": resonator,
            "xin_floor": xin_floor, "buffer_floor": buffer_floor, "spot": spot, "jitter_s": jitter,
            "parts_jitter_s": parts_jitter, "resonator_1khz": float(dbc(np.interp(math.log(1e3), np.log(offsets), resonator))),
            "amplifier_top": amplifier_top, "buffer_top": buffer_top}


def print_estimate(result):
    name = result["corner"]
    print(f"{name}: steady XIN {result['amp_v']:.4f} V, pins {result['pins_v']:.4f} V, tail {result['tail_ua']:.2f} uA, "
          f"CL {result['cl_pf']:.3f} pF, f0 {result['carrier_hz'] / 1e6:.4f} MHz")
    print(f"{name}: VFORCE {result['offset_mv']:+.3f} mV from VREP, motional {result['motional_ma']:.3f} mA, "
          f"drive {result['drive_uw']:.2f} uW, Q_L {result['loaded_q']:.0f}")
    corner = corner_text(result["corner_hz"])
    print(f"{name}: pins {result['pins_nv']:.3f} nV/rtHz at f0, F {result['noise_factor']:.1f}, flicker corner {corner}, "
          f"buffer gain {result['gain_carrier']:.4g} at f0 and {result['edge_gain']:.4g} at an edge")
    for label, share in result["amplifier_top"]:
        print(f"{name}:   {100 * share:5.1f} % of the pin noise at f0 from {label}")
    for label, share in result["buffer_top"]:
        print(f"{name}:   {100 * share:5.1f} % of the buffer floor at 1 MHz from {label}")
    spots = ", ".join(f"{value:.1f} at {offset_label(offset)}" for offset, value in result["spot"].items())
    print(f"{name}: estimate L(fm) {spots} dBc/Hz")
    parts = ", ".join(f"{key} {1e12 * value:.3f}" for key, value in result["parts_jitter_s"].items())
    print(f"{name}: estimate RMS jitter 12 kHz to 5 MHz {1e12 * result['jitter_s']:.3f} ps ({parts} ps alone)", flush=True)


def corner_text(hertz):
    if hertz == 0:
        return f"below {PLOT_BAND_HZ[0]:g} Hz"
    if math.isinf(hertz):
        return f"above {PLOT_BAND_HZ[1] / 1e6:g} MHz"
    return f"{hertz / 1e3:.3g} kHz"


def offset_label(hertz):
    return f"{hertz / 1e6:g} MHz" if hertz >= 1e6 else f"{hertz / 1e3:g} kHz"


# record

def plot(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for result in results:
        axes.semilogx(result["offsets"], dbc(result["total"]), label=result["corner"])
    axes.set_xlim(*PLOT_BAND_HZ)
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("L(fm) (dBc/Hz)")
    axes.set_title("graxtal phase noise, ESTIMATE from .noise at a forced operating point", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.text(0.99, 0.01, "generated by model/noise.py", ha="right", va="bottom", fontsize=7, color="gray")
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": "model/noise.py"})
    plt.close(figure)


def record(results, checks, seconds, command):
    lines = ["# Phase-noise estimate", "",
             "graxtal's phase noise has two sources. Noise of the Pierce stage that reaches the crystal's motional "
             "arm near 25 MHz is turned into phase noise close to the carrier by the crystal's Q, and noise added "
             "at XIN and inside xo_buf sets the floor of the CLK edge. ngspice has no periodic noise analysis and "
             "its devices are silent in transient, so every figure in this record is an estimate from .noise at a "
             "forced operating point, never a measured figure. xo_amp, xo_det and xo_ota are simulated from their "
             "extracted netlists (build/merged), and xo_bias, the banks and xo_buf from their schematics.", "",
             f"This record is generated by model/noise.py. To update it, you run `{command}` rather than edit it.",
             "", "## Results", "",
             "The crystal is the bench model (RM 40 Ohm, LM 6.75 mH, Cm 6 fF, C0 2 pF) with 2 pF of pad and board "
             f"on each pin, at code {CODE}. Each figure below is an estimate from .noise at a forced operating "
             "point (core extracted, the rest schematic).", "",
             "| Corner | L(1 kHz) | L(10 kHz) | L(100 kHz) | L(1 MHz) | RMS jitter, 12 kHz to 5 MHz |",
             "|---|---|---|---|---|---|"]
    for result in results:
        spots = " | ".join(f"{result['spot'][offset]:.1f} dBc/Hz" for offset in OFFSETS_HZ)
        lines.append(f"| {result['corner']} | {spots} | {1e12 * result['jitter_s']:.2f} ps |")
    lines += ["", "![Phase-noise estimate against offset at each corner](phase_noise.png)", "",
              "## How the estimate is made", "",
              "The drive bench gives the steady XIN amplitude, the tail current and CL at each corner. "
              "graxtal_forced is then held at that tail current by a DC search of VFORCE against VREP, with C0 "
              "across the pins and the motional arm removed, so the noise between the pins is the source that the "
              "motional arm sees. The crystal's own 4kT RM is added to it. The stage's negative resistance cancels "
              "the ESR exactly, so this source drives the motional current through the arm's reactance slope alone, "
              "and L(fm) = S_e / (4 LM^2 (2 pi fm)^2 I_m^2). This is Leeson's (2 F k T / Ps) (f0 / 2 Q_L fm)^2 with "
              "Q_L = 2 pi f0 LM / RM, Ps the power in RM and F the series noise over 4kT RM.", "",
              "The flicker term fc / fm weights each device's own flicker over white noise by that device's share "
              "of the white noise at f0. This assumes that every device's flicker is up-converted as strongly as "
              "its white noise reaches the carrier.", "",
              "The floor is taken at the rising CLK edge. xo_buf is linearized where CLK crosses VDD/2 and its "
              "noise is read at the compare node, so the restoring inverter and the clock driver, which switch "
              "with full-swing edges, are left out. Noise beside the carrier is referred to XIN through the "
              "buffer's gain at f0. Noise at baseband and around "
              "the harmonics moves the threshold that XIN's edge crosses, so it is referred through the coupling's "
              "gain at f0 times the chain's mid-band gain. Both are divided by XIN's slope at the steady amplitude "
              "and folded as one sample a period. The jitter integrates the whole single-sideband spectrum.", "",
              "| Corner | XIN | Pins | Tail | CL | Drive | Pin noise at f0 | F | Flicker corner | "
              "Resonator alone at 1 kHz | Jitter of the resonator, XIN floor and buffer alone |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        parts = ", ".join(f"{1e12 * value:.2f}" for value in result["parts_jitter_s"].values())
        lines.append(f"| {result['corner']} | {result['amp_v']:.3f} V | {result['pins_v']:.3f} V | "
                     f"{result['tail_ua']:.1f} uA | {result['cl_pf']:.2f} pF | {result['drive_uw']:.1f} uW | "
                     f"{result['pins_nv']:.2f} nV/rtHz | {result['noise_factor']:.0f} | "
                     f"{corner_text(result['corner_hz'])} | {result['resonator_1khz']:.1f} dBc/Hz | {parts} ps |")
    lines += ["", f"Q_L is {results[0]['loaded_q']:.0f}. The largest contributors at {results[0]['corner']} are "
              "listed below.", "", "| Where | Device | Share |", "|---|---|---|"]
    for label, share in results[0]["amplifier_top"]:
        lines.append(f"| pin noise at f0 | {label} | {100 * share:.0f} % |")
    for label, share in results[0]["buffer_top"]:
        lines.append(f"| buffer floor at 1 MHz | {label} | {100 * share:.0f} % |")
    names = list(checks)
    lines += ["", "## Poly resistors in .noise", "",
              "A one-resistor deck compares the .noise density of every poly resistor form in the netlists with "
              "4kTR at each corner. The body of res_xhigh_po is a behavioural resistor in the kit, which ngspice "
              "leaves silent, so only its heads are noisy. Its thermal noise is restored by a companion across "
              "each instance, a resistor beside a VCCS of the opposite conductance, which leaves the operating "
              "point and every response unchanged. res_high_po is noisy as it stands.", "",
              "| Form | R at " + names[0] + " | " + " | ".join(f".noise over 4kTR at {name}" for name in names) + " |",
              "|---|---|" + "---|" * len(names)]
    for index, row in enumerate(checks[names[0]]):
        shares = " | ".join(f"{checks[name][index]['share']:.4f}" for name in names)
        lines.append(f"| {row['form']} | {row['ohm'] / 1e3:.1f} kOhm | {shares} |")
    lines += ["", "## Limits", "",
              "The operating point is a DC point at the steady tail current. The stage's large-signal swing, its "
              "cyclostationary noise and the amplitude loop's response are left out, and the detector's noise does "
              "not reach the stage. The quartz's own flicker of frequency is not modelled, so the estimate is "
              "optimistic close to the carrier. Noise beyond 10 GHz is not folded.", "",
              f"The run took {seconds / 60:.1f} minutes on one core, most of it in the drive bench.", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="phase-noise estimate of graxtal from .noise")
    parser.add_argument("corners", nargs="+", help="corners of signoff/corners.toml")
    parser.add_argument("--keep-drive", action="store_true", help="reuse a drive run already in build/noise")
    arguments = parser.parse_args()
    start = time.monotonic()
    try:
        kit, corners = read_corners()
        unknown = [name for name in arguments.corners if name not in corners]
        if unknown:
            raise NoiseError(f"unknown corners {', '.join(unknown)}; signoff/corners.toml has {', '.join(corners)}")
        if "PDK_ROOT" not in os.environ:
            raise NoiseError("PDK_ROOT is not set")
        pdk_root = os.environ["PDK_ROOT"]
        forms = all_forms()
        results, checks = [], {}
        for name in arguments.corners:
            corner = corners[name]
            folder = BUILD / name
            folder.mkdir(parents=True, exist_ok=True)
            header = corner_header(kit, corner, pdk_root)
            rows, companions = check_resistors(folder, header, corner, forms)
            checks[name] = rows
            for row in rows:
                state = "silent body, companion added" if row["form"] in companions else "noisy"
                print(f"{name}: {row['form']}: {row['ohm'] / 1e3:.2f} kOhm, .noise gives {row['share']:.4f} of 4kTR "
                      f"({state}), {row['fixed']:.4f} with it", flush=True)
            write_cells(folder, pdk_root, companions)
            point = run_drive(name, arguments.keep_drive)
            amplifier = run_amplifier(folder, header, corner, point)
            xin_volts = amplifier["forced"]["xin_v"]
            buffer = run_buffer(folder, header, corner, xin_volts)
            result = estimate(corner, point, amplifier, buffer)
            print_estimate(result)
            results.append(result)
        seconds = time.monotonic() - start
        command = "python3 model/noise.py " + " ".join(arguments.corners)
        DOC.mkdir(exist_ok=True)
        plot(results, DOC / "phase_noise.png")
        (DOC / "phase_noise.md").write_text(record(results, checks, seconds, command))
        print(f"wrote doc/phase_noise.png and doc/phase_noise.md in {seconds / 60:.1f} minutes")
    except (NoiseError, measure.MeasureError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"noise.py: {error}")


if __name__ == "__main__":
    main()
