# Amplifier with its tail held: negative resistance, detector and OTA at the pins

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

from model import spice  # noqa: E402

DRIVE_HZ = 25.016e6
REST_S = 2e-6
LEVEL_S = 8e-6
PRESET_S = 3.5e-6
PLATEAU_REST_S = 2e-6
PLATEAU_S = 7e-6
PLATEAU_PRESET_S = 2.5e-6
STEP_S = 0.8e-9
RAMP_S = 0.2e-6
DRIFT_LIMIT = 0.1

FIXTURE = """
* supply and trim
vsup vdd 0 {{vdd}}
xtrim t0 t1 t2 t3 t4 t5 t6 s0 s1 vdd 0 trim_drive code={code} sel={sel}

* IP with the loop opened, board, clock load and the second OTA's bias
xdut xin xout clk t0 t1 t2 t3 t4 t5 t6 s0 s1 vdd 0 vssamp vforce vdet vrep pota2 pstv2 graxtal_forced
vtail vssamp 0 0
xpads xin xout 0 board
cclk clk 0 100f
ipota2 pota2 0 2u
vpstv2 pstv2 0 {{vdd - 1.1}}
"""


def default_select(code):
    """The benches' select for a code when none is given: SEL = 0 below code 64, SEL = 3 from it."""
    return 0 if code < 64 else 3


def select(code, sel=None):
    return default_select(code) if sel is None else sel


def setting(code, sel=None):
    return f"SEL {select(code, sel)}, code {code}"


def fixture(code, sel=None):
    return FIXTURE.format(code=code, sel=select(code, sel))


def sweep_deck(code, low=-0.3, high=0.3, seconds=2e-3, sel=None):
    """Tail current against the OTA's input offset with no signal, from a slow ramp of the offset.
    A DC sweep of the whole IP jumped at ss_cold to a false operating point, in which the bias
    resistor's voltage coefficient cut it off, so the ramp starts from one operating point and the
    circuit follows its own solution from there."""
    hold = 50e-6
    return spice.deck_head(f"forced sweep at {setting(code, sel)}") + fixture(code, sel) + f"""
voffset vforce vrep pwl(0 {low} {hold:.4e} {low} {hold + seconds:.4e} {high})
.options gminsteps=0
.control
set wr_singlescale
set wr_vecnames
op
print v(xin) v(xout)
tran 1u {hold + seconds:.4e} {hold:.4e} 1u
let offset = v(vforce) - v(vrep)
let tail = i(vtail)
linearize offset tail
wrdata sweep.txt offset tail
.endc
.end
"""


def check_operating_point(log):
    """Refuse an operating point in which the bias resistor carries current, which only a false
    solution of the simulator has."""
    gap = abs(spice.printed(log, "v(xin)") - spice.printed(log, "v(xout)"))
    if gap > 0.05:
        raise spice.SimulationError(f"false operating point, XIN and XOUT differ by {gap:.3f} V at DC")


def read_sweep(folder):
    data = spice.read_columns(Path(folder, "sweep.txt"), 2)
    offset, tail = data[:, 1], data[:, 2]
    if len(offset) < 10 or np.ptp(tail) <= 0 or np.any(np.diff(offset) <= 0):
        raise spice.SimulationError("the offset sweep holds too few points, a flat tail current or a falling offset")
    return offset, tail


def offset_for(offset, tail, current):
    """Offset at which the swept tail current equals current, whichever way the OTA turns."""
    order = np.argsort(tail)
    if not tail.min() < current < tail.max():
        raise spice.SimulationError(f"the tail current never reaches {current * 1e6:.1f} uA "
                                    f"({tail.min() * 1e6:.1f} to {tail.max() * 1e6:.1f} uA)")
    return float(np.interp(current, tail[order], offset[order]))


def run(name, deck, folder, outputs=()):
    """Run a deck of the whole IP and refuse a false operating point."""
    log = spice.run(name, deck, folder, outputs)
    check_operating_point(log)
    return log


def check_means(table, time, limit=0.3):
    """Refuse a record whose XIN and XOUT means differ at its end by more than the bias resistor's
    rectification of the swing explains (up to 0.1 V seen at tt); a false solution differs by about 1 V."""
    inside = table["time"] >= time
    gap = abs(table["xin"][inside].mean() - table["xout"][inside].mean())
    if gap > limit:
        raise spice.SimulationError(f"false solution, the means of XIN and XOUT differ by {gap:.3f} V")


def schedule(count, rest=PLATEAU_REST_S, level=PLATEAU_S):
    """Start and end of every level after the rest; the forced plateaus are shorter than the
    closed-loop levels, because the tail is held and only the XIN mean has to settle."""
    starts = rest + level * np.arange(count)
    return [(start, start + level) for start in starts]


def drive(envelope, stop, saved, written, preset=()):
    """Sine current in place of the crystal, scaled by XIN's impedance measured at the start, and
    the transient that records it. preset lists the points of a switch that puts 20 kOhm across
    the pins, as the drive bench does, to bring XIN's mean to its level at the start of a level."""
    switch = ""
    if preset:
        switch = (f"vpreset hold 0 pwl({' '.join(preset)})\n"
                  "bpreset xin xout i = v(hold)*(v(xin) - v(xout))/20k\n")
    return f"""
.param zxin=750
venv env 0 pwl({' '.join(envelope)})
bdrive xout drive i = v(env)*sin(6.283185307*{DRIVE_HZ}*time)
iprobe xout drive dc 0 ac 1
rdrive xout drive 1meg
vmeter drive xin 0
{switch}
.options method=trap gminsteps=0
.control
op
print v(xin) v(xout)
ac lin 1 {DRIVE_HZ} {DRIVE_HZ}
let zmeasured = mag(v(xin)/i(vmeter))
alterparam zxin = $&zmeasured
reset
save {saved}
tran {STEP_S} {stop:.4e} 0 {STEP_S}
{written}
.endc
.end
"""


def levels(amps, rest, level):
    """Envelope points of the drive, a rest and then one level for each amplitude."""
    envelope = ["0 0", f"{rest:.4e} 0"]
    for (start, end), amplitude in zip(schedule(len(amps), rest, level), amps):
        envelope += [f"{start + RAMP_S:.4e} {{{amplitude:.6f}/zxin}}", f"{end:.4e} {{{amplitude:.6f}/zxin}}"]
    return envelope, rest + level * len(amps)


def presets(count, rest, level, chosen=None, seconds=PRESET_S):
    """Points of the preset switch, closed for seconds from the start of each chosen level."""
    points = []
    for index, (start, _) in enumerate(schedule(count, rest, level)):
        if chosen is None or index in chosen:
            points += [f"{start:.4e} 0", f"{start + 10e-9:.4e} 1", f"{start + seconds:.4e} 1",
                       f"{start + seconds + RAMP_S:.4e} 0"]
    return ["0 0", *points] if points else []


def forced_deck(code, plateaus, sel=None, preset=()):
    """Transient with the drive and the offset stepped through (amplitude, offset) plateaus, with
    XIN's mean preset at the start of the plateaus whose indices preset lists."""
    envelope, stop = levels([amplitude for amplitude, _ in plateaus], PLATEAU_REST_S, PLATEAU_S)
    offsets = [f"0 {plateaus[0][1]:.6f}", f"{PLATEAU_REST_S:.4e} {plateaus[0][1]:.6f}"]
    for (start, end), (_, offset) in zip(schedule(len(plateaus)), plateaus):
        offsets += [f"{start + RAMP_S:.4e} {offset:.6f}", f"{end:.4e} {offset:.6f}"]
    return (spice.deck_head(f"forced drive at {setting(code, sel)}") + fixture(code, sel)
            + f"voffset vforce vrep pwl({' '.join(offsets)})\n"
            + drive(envelope, stop, "v(xin) v(xout) i(vmeter) i(vtail) v(vdet) v(vrep)",
                    "let detector = v(vdet) - v(vrep)\nwrdata forced.txt v(xin) v(xout) i(vmeter) i(vtail) detector",
                    presets(len(plateaus), PLATEAU_REST_S, PLATEAU_S, preset, PLATEAU_PRESET_S)))


def measure_plateaus(folder, plateaus, share=0.4):
    """Amplitude, negative resistance, ESR, CL, tail, XIN mean and detector output of every plateau."""
    table = measure.read_wrdata(Path(folder, "forced.txt"), ["xin", "xout", "current", "tail", "detector"])
    check_means(table, schedule(len(plateaus))[-1][1] - 2e-6)
    found = []
    for (begin, end), (_, offset) in zip(schedule(len(plateaus)), plateaus):
        span = (table["time"] >= begin + RAMP_S) & (table["time"] <= end)
        if span.sum() < 100:
            raise spice.SimulationError(f"the plateau ending at {end:.3g} s was not simulated")
        hertz = measure.frequency(table["time"][span], table["current"][span], 0.0)
        periods = np.floor(share * PLATEAU_S * hertz)
        inside = (table["time"] >= end - periods / hertz) & (table["time"] <= end)
        time = table["time"][inside]
        value = measure.impedance(time, table["xin"][inside] - table["xout"][inside], table["current"][inside], hertz)
        load = measure.load_capacitance(value.imag, hertz)

        # Refuse a plateau whose negative resistance still drifts between the halves of the window
        half = np.floor(periods / 2) / hertz
        halves = [(time >= end - 2 * half) & (time < end - half), (time >= end - half)]
        parts = [-measure.impedance(time[part], (table["xin"][inside] - table["xout"][inside])[part],
                                    table["current"][inside][part], hertz).real for part in halves]
        drift = abs(parts[1] - parts[0]) / abs(value.real)
        if drift > DRIFT_LIMIT:
            raise spice.SimulationError(f"the plateau ending at {end:.3g} s has not settled: -Re(Z) moved "
                                        f"{100 * drift:.1f} % between the halves of its window")
        means = [measure.mean_over(time[part], table["xin"][inside][part]) for part in halves]
        found.append({"amp": float(np.ptp(table["xin"][inside]) / 2), "rneg": float(-value.real),
                      "esr": float(measure.esr(load)), "cl": float(load), "offset": offset,
                      "tail": measure.mean_over(time, table["tail"][inside]),
                      "mean": measure.mean_over(time, table["xin"][inside]),
                      "detector": measure.mean_over(time, table["detector"][inside]),
                      "pins": float(np.ptp(table["xin"][inside] - table["xout"][inside]) / 2), "drift": float(drift),
                      "mean_drift": float(means[1] - means[0])})
    return table, found


def response_deck(code, offset, sel=None):
    """Small-signal tail current per volt at the OTA's input, about the operating point at offset."""
    return spice.deck_head(f"forced response at {setting(code, sel)}") + fixture(code, sel) + f"""
voffset vforce vrep dc {offset:.6f} ac 1
.options gminsteps=0
.control
set wr_singlescale
set wr_vecnames
op
print i(vtail) v(xin) v(xout)
ac dec 20 10 1e8
let hertz = real(frequency)
let response_real = real(i(vtail))
let response_imag = imag(i(vtail))
wrdata response.txt hertz response_real response_imag
.endc
.end
"""


def read_response(folder):
    data = spice.read_columns(Path(folder, "response.txt"), 3)
    return data[:, 1], data[:, 2] + 1j * data[:, 3]


def small_signal_deck(code, offset, sel=None):
    """Negative resistance and CL at the pins, small signal, with the tail held at offset."""
    return spice.deck_head(f"small-signal negative resistance at {setting(code, sel)}") + fixture(code, sel) + f"""
voffset vforce vrep dc {offset:.6f}
iac xout drive dc 0 ac 1
rac xout drive 1meg
vmeter drive xin 0
.options gminsteps=0
.control
op
print i(vtail) v(xin) v(xout)
ac lin 1 {DRIVE_HZ} {DRIVE_HZ}
let z = (v(xin) - v(xout))/i(vmeter)
let rneg_ohm = -real(z)
let cl_pf = -1e12/(2*pi*{DRIVE_HZ}*imag(z))
print rneg_ohm cl_pf
.endc
.end
"""


def settle_seconds(table, column, step_time, before, after, periods=4, window=4e-6):
    """Time from the middle of a step until the cycle mean of a column covers 63 % of its change."""
    period = 1 / DRIVE_HZ
    edges = step_time + period * periods * np.arange(int(window / (period * periods)))
    centres = edges + period * periods / 2
    means = np.array([table[column][(table["time"] >= begin) & (table["time"] < begin + period * periods)].mean()
                      for begin in edges])
    if after == before:
        raise spice.SimulationError(f"{column} did not move with the step at {step_time:.3g} s")
    share = (means - before) / (after - before)
    reached = np.nonzero(share >= 1 - np.exp(-1))[0]
    if len(reached) == 0:
        raise spice.SimulationError(f"{column} did not settle within {window * 1e6:.0f} us of the step at {step_time:.3g} s")
    index = reached[0]
    crossing = centres[index]
    if index > 0:
        fraction = (1 - np.exp(-1) - share[index - 1]) / (share[index] - share[index - 1])
        crossing = centres[index - 1] + fraction * (centres[index] - centres[index - 1])
    return float(max(crossing - (step_time + RAMP_S / 2), period))


def closed_deck(code, amps, sel=None):
    """The whole IP with its loop closed, driven through amplitude levels, as the drive bench does."""
    envelope, stop = levels(amps, REST_S, LEVEL_S)
    return spice.deck_head(f"closed-loop drive at {setting(code, sel)}") + f"""
vsup vdd 0 {{vdd}}
xtrim t0 t1 t2 t3 t4 t5 t6 s0 s1 vdd 0 trim_drive code={code} sel={select(code, sel)}
xdut xin xout clk t0 t1 t2 t3 t4 t5 t6 s0 s1 vdd 0 vssamp graxtal_core
vtail vssamp 0 0
xpads xin xout 0 board
cclk clk 0 100f
""" + drive(envelope, stop, "v(xin) v(xout) v(env) i(vmeter) i(vtail)",
            "wrdata drive.txt v(xin) v(xout) i(vmeter) i(vtail) v(env)", presets(len(amps), REST_S, LEVEL_S))


def measure_closed(folder):
    """Steady amplitude of the closed loop where -Re(Z) falls to the ESR."""
    table = measure.read_wrdata(Path(folder, "drive.txt"), ["xin", "xout", "current", "tail", "envelope"])
    check_means(table, table["time"][-1] - 2e-6)
    try:
        _, levels = measure.drive_levels(table)
        return measure.steady_point(levels)
    except measure.MeasureError as error:
        raise spice.SimulationError(f"closed-loop drive: {error}") from None
