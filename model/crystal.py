# Crystal bench model

import math

import numpy as np

MOTIONAL_OHM = 40.0
MOTIONAL_H = 6.75e-3
MOTIONAL_F = 6e-15
SHUNT_F = 2e-12
# The default target is a crystal specified at 6 pF, whose f_nom lies at SEL = 0, code 37 at tt
# in tests/cases/trim_table_tt.csv. Crystals specified at 8 to 12 pF reach theirs at higher selects.
SPECIFIED_LOAD_F = 6e-12


def series_hz():
    return 1 / (2 * math.pi * math.sqrt(MOTIONAL_H * MOTIONAL_F))


def loaded_hz(load_farad, offset_ppm=0.0):
    """Antiresonance of the motional arm with C0 and CL in series, for a crystal offset_ppm off nominal."""
    load_farad = np.asarray(load_farad, dtype=float)
    return series_hz() * (1 + 1e-6 * offset_ppm) * np.sqrt(1 + MOTIONAL_F / (SHUNT_F + load_farad))


def nominal_hz():
    """Target of the trim search: the nominal crystal at its specified load."""
    return float(loaded_hz(SPECIFIED_LOAD_F))


def esr(load_farad):
    """Series resistance that the motional arm shows at the pins through C0 and CL."""
    return MOTIONAL_OHM * (1 + SHUNT_F / np.asarray(load_farad, dtype=float)) ** 2


def growth_per_s(negative_ohm, load_farad):
    """Envelope growth rate of the motional current for a negative resistance at the pins."""
    return MOTIONAL_OHM / (2 * MOTIONAL_H) * (negative_ohm / esr(load_farad) - 1)


def motional_amps(pin_volts, load_farad, hertz=None):
    """Motional current for a crystal voltage across C0 in parallel with CL."""
    hertz = series_hz() if hertz is None else hertz
    return 2 * math.pi * hertz * (SHUNT_F + np.asarray(load_farad, dtype=float)) * pin_volts


def drive_watts(pin_volts, load_farad, hertz=None):
    return MOTIONAL_OHM * motional_amps(pin_volts, load_farad, hertz) ** 2 / 2
