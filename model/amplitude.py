# Envelope, steady point and amplitude loop of the oscillator

import math

import numpy as np

from model import crystal

ENVELOPE_RATE = crystal.MOTIONAL_OHM / (2 * crystal.MOTIONAL_H)

# Largest miss of the describing function's fit in g. The loop bench's plateaus miss the law by
# up to 4.3 % through its own curvature (SEL = 0, code 0 at ff_hot, extracted core). At 6 % an
# inner plateau off by about 8 %, or a corner off by 15 to 35 %, still fails the fit.
RESIDUAL_LIMIT = 0.06


class ModelError(Exception):
    pass


class PowerLaw:
    """Large-signal negative resistance over ESR near the steady point,
    ln g = ln g0 + alpha u - beta v + gamma u v, with u = ln(I/I0) and v = ln(A/A0).
    The four coefficients are fitted to six or more points, and a fit that misses any point by
    more than RESIDUAL_LIMIT in g is refused, because four points would fit exactly whatever
    one of them read."""

    def __init__(self, amps, tails, ratios, limit=RESIDUAL_LIMIT):
        amps, tails, ratios = (np.asarray(value, dtype=float) for value in (amps, tails, ratios))
        if len(amps) < 6 or not len(amps) == len(tails) == len(ratios):
            raise ModelError(f"the describing function needs six or more points, got {len(amps)}")
        if not np.all(np.isfinite([amps, tails, ratios])) or np.any(amps <= 0) or np.any(tails <= 0) \
                or np.any(ratios <= 0):
            raise ModelError("the describing function's points must be finite and positive")
        self.amp0 = float(np.exp(np.log(amps).mean()))
        self.tail0 = float(np.exp(np.log(tails).mean()))
        u, v = np.log(tails / self.tail0), np.log(amps / self.amp0)
        basis = np.column_stack([np.ones_like(amps), u, -v, u * v])
        solution, _, rank, _ = np.linalg.lstsq(basis, np.log(ratios), rcond=None)
        if rank < 4:
            raise ModelError("the describing function's points do not span amplitude and tail current")
        self.ratio0 = float(np.exp(solution[0]))
        self.alpha, self.beta, self.gamma = (float(value) for value in solution[1:])
        self.misses = np.exp(basis @ solution - np.log(ratios)) - 1
        self.residual = float(np.abs(self.misses).max())
        if self.residual > limit:
            worst = int(np.argmax(np.abs(self.misses)))
            raise ModelError(f"the describing function misses the point at {amps[worst]:.4f} V and "
                             f"{tails[worst] * 1e6:.1f} uA by {100 * self.misses[worst]:+.2f} % in g "
                             f"(limit {100 * limit:.1f} %)")

    def _logs(self, amp, tail):
        return np.log(np.asarray(tail) / self.tail0), np.log(np.asarray(amp) / self.amp0)

    def __call__(self, amp, tail):
        u, v = self._logs(amp, tail)
        return self.ratio0 * np.exp(self.alpha * u - self.beta * v + self.gamma * u * v)

    def slope_tail(self, amp, tail):
        _, v = self._logs(amp, tail)
        return (self.alpha + self.gamma * v) * self(amp, tail) / tail

    def slope_amp(self, amp, tail):
        u, _ = self._logs(amp, tail)
        return (-self.beta + self.gamma * u) * self(amp, tail) / amp


class Detector:
    """Detector output VDET - VREP, linear in amplitude and tail current about a plateau."""

    def __init__(self, points):
        if len(points) < 3:
            raise ModelError("the detector needs three plateaus")
        basis = np.array([[1.0, point["amp"], point["tail"]] for point in points])
        solution, _, rank, _ = np.linalg.lstsq(basis, np.array([point["detector"] for point in points]), rcond=None)
        if rank < 3:
            raise ModelError("the detector's plateaus do not span amplitude and tail current")
        self.offset, self.gain_amp, self.gain_tail = (float(value) for value in solution)

    def __call__(self, amp, tail):
        return self.offset + self.gain_amp * amp + self.gain_tail * tail


class Ota:
    """Tail current against the OTA's input offset, from the swept operating points."""

    def __init__(self, offsets, tails):
        order = np.argsort(offsets)
        self.offsets, self.tails = np.asarray(offsets, dtype=float)[order], np.asarray(tails, dtype=float)[order]

    def __call__(self, offset):
        return np.interp(offset, self.offsets, self.tails)

    def slope(self, offset, step=2e-3):
        return float((self(offset + step) - self(offset - step)) / (2 * step))


def loop_tail(amp, detector, ota, count=2000):
    """Tail current where the OTA's output and the detector's reading agree, first from zero."""
    tails = np.linspace(0, ota.tails.max() * 1.05, count)
    mismatch = tails - ota(detector(amp, tails))
    change = np.nonzero(np.diff(np.sign(mismatch)) > 0)[0]
    if len(change) == 0:
        return None
    low, high = tails[change[0]], tails[change[0] + 1]
    share = -mismatch[change[0]] / (mismatch[change[0] + 1] - mismatch[change[0]])
    return float(low + share * (high - low))


def steady_point(law, detector, ota, low=0.05, high=1.2, count=1200):
    """Amplitude and tail current at which the loop holds g = 1, or None if it has no such point."""
    amps = np.linspace(low, high, count)
    margins = []
    for amp in amps:
        tail = loop_tail(amp, detector, ota)
        margins.append(np.nan if tail is None or tail <= 0 else float(law(amp, tail)) - 1)
    margins = np.array(margins)
    for index in range(count - 1):
        if margins[index] >= 0 > margins[index + 1]:
            share = margins[index] / (margins[index] - margins[index + 1])
            amp = amps[index] + share * (amps[index + 1] - amps[index])
            return float(amp), loop_tail(amp, detector, ota)
    return None


def envelope_plant(hertz, law, amp, tail):
    """Amplitude per unit of tail current: dA/dt = (RM / 2L) (g - 1) A, linearised at the steady point."""
    scale = ENVELOPE_RATE * amp
    pole = scale * law.slope_amp(amp, tail)
    return scale * law.slope_tail(amp, tail) / (2j * np.pi * np.asarray(hertz) - pole)


def loop_gain(hertz, law, detector, amp, tail, ota_response, detector_seconds, mean_seconds):
    """Return ratio around the loop cut at the OTA's input, positive for negative feedback. The
    detector's reading of the tail current at a fixed amplitude acts through the XIN mean, so it
    takes the mean's lag."""
    s = 2j * np.pi * np.asarray(hertz)
    through_envelope = detector.gain_amp * envelope_plant(hertz, law, amp, tail) / (1 + s * detector_seconds)
    through_mean = detector.gain_tail / (1 + s * mean_seconds)
    return -np.asarray(ota_response) * (through_envelope + through_mean)


def unwrapped_phase(gain):
    """Phase in radians from the lowest frequency up; a gain that is negative there starts at -pi,
    so positive feedback reads as no margin."""
    phase = np.unwrap(np.angle(gain))
    if gain[0].real < 0 and phase[0] > 0:
        phase -= 2 * np.pi
    return phase


def check_grid(hertz, gain):
    hertz, gain = np.asarray(hertz), np.asarray(gain)
    if len(hertz) < 2 or np.any(np.diff(hertz) <= 0) or not np.all(np.isfinite(gain)):
        raise ModelError("the loop gain must be finite on a rising frequency grid")
    return hertz, gain


def phase_margin(hertz, gain):
    """Smallest phase margin over every frequency where |L| crosses 1, and that crossover.
    A loop whose gain never reaches 1 does not regulate, and one whose gain is negative at the
    lowest frequency is positive feedback, so both get a margin of zero or less."""
    hertz, gain = check_grid(hertz, gain)
    phase = unwrapped_phase(gain)
    magnitude = np.log(np.abs(gain))
    crossings = np.nonzero(np.sign(magnitude[:-1]) != np.sign(magnitude[1:]))[0]
    if len(crossings) == 0:
        return 0.0, math.nan
    margins = []
    for index in crossings:
        share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        crossover = float(np.exp(np.log(hertz[index]) + share * (np.log(hertz[index + 1]) - np.log(hertz[index]))))
        angle = phase[index] + share * (phase[index + 1] - phase[index])
        margins.append((float(180 + np.degrees(angle)), crossover))
    return min(margins)


def gain_margin_db(hertz, gain):
    """How far |L| lies below 1 wherever the phase passes -180 degrees (or another odd multiple),
    the least of them; infinite if the phase never gets there within the grid."""
    hertz, gain = check_grid(hertz, gain)
    phase = np.degrees(unwrapped_phase(gain))
    level = np.log(np.abs(gain))
    turns = np.floor((phase + 180) / 360)
    margins = []
    for index in np.nonzero(turns[:-1] != turns[1:])[0]:
        boundary = 360 * max(turns[index], turns[index + 1]) - 180
        share = (phase[index] - boundary) / (phase[index] - phase[index + 1])
        crossing = level[index] + share * (level[index + 1] - level[index])
        margins.append(float(-20 * crossing / np.log(10)))
    return min(margins) if margins else math.inf


def startup_seconds(rate_of, start=1e-6, goal=0.4, step=1e-6, limit=20e-3, trace=None):
    """Time for d(ln A)/dt = rate_of(A) to take the amplitude from start to goal; trace, a list,
    collects (time, amplitude) at every step."""
    log_amp, time = math.log(start), 0.0
    while log_amp < math.log(goal):
        if trace is not None:
            trace.append((time, math.exp(log_amp)))
        log_amp += rate_of(math.exp(log_amp)) * step
        time += step
        if time > limit:
            return math.inf
    return time
