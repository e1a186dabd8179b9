# Tests of the phase-noise estimate

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import crystal, noise  # noqa: E402

DIVIDER_DECK = """noise of a 1 kohm over 3 kohm divider for tests/test_noise.py
v1 in 0 dc 0 ac 1
r1 in out 1k
r2 out 0 3k
.control
set filetype=ascii
noise v(out) v1 dec 20 10 1e10 1
setplot previous
write noise_divider.raw all
.endc
.end
"""

LOWPASS_DECK = """ac response of a 1 kohm and 1 nf low-pass for tests/test_noise.py
v1 in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1n
.control
set filetype=ascii
ac dec 20 10 1e10
write ac_lowpass.raw all
.endc
.end
"""
KELVIN = 300.15
CARRIER = 25e6
SWEEP = noise.SWEEP_START_HZ * 10 ** (np.arange(181) / noise.SWEEP_POINTS_PER_DECADE)


def test_resonator_term_against_the_closed_form():
    print("resonator term against 4kT RM alone, 1 mA, 1 kHz")
    density = 4 * 1.380649e-23 * KELVIN * 40.0
    expected = density / (4 * (6.75e-3 * 2 * math.pi * 1e3) ** 2 * 1e-3 ** 2)
    assert noise.resonator_phase_noise(density, 1e3, 1e-3) == pytest.approx(expected, rel=1e-9)
    assert noise.dbc(expected) == pytest.approx(-160.36, abs=0.01)
    ratio = noise.resonator_phase_noise(density, 1e4, 1e-3) / noise.resonator_phase_noise(density, 1e3, 1e-3)
    assert ratio == pytest.approx(0.01, rel=1e-9)


def test_resonator_term_is_leesons_form():
    print("L = S_e / (4 LM^2 wm^2 Im^2) against (2FkT/Ps) (f0 / 2 Q_L fm)^2")
    factor, motional = 30.0, 1.25e-3
    density = factor * 4 * 1.380649e-23 * KELVIN * 40.0
    watts = 40.0 * motional ** 2 / 2
    quality = 2 * math.pi * CARRIER * 6.75e-3 / 40.0
    leeson = 2 * factor * 1.380649e-23 * KELVIN / watts * (CARRIER / (2 * quality * 1e3)) ** 2
    assert noise.loaded_q(CARRIER) == pytest.approx(quality, rel=1e-12)
    assert noise.resonator_phase_noise(density, 1e3, motional) == pytest.approx(leeson, rel=1e-9)
    assert noise.leeson(factor, KELVIN, watts, CARRIER, quality, 1e3) == pytest.approx(leeson, rel=1e-12)


def test_motional_current_and_drive_level():
    print("motional current of 1 V across 2 pF and 8 pF at 25 MHz")
    motional = crystal.motional_amps(1.0, 8e-12, CARRIER)
    assert motional == pytest.approx(2 * math.pi * CARRIER * 10e-12, rel=1e-12)
    assert crystal.drive_watts(1.0, 8e-12, CARRIER) == pytest.approx(20.0 * motional ** 2, rel=1e-12)


def test_additive_noise_on_a_sine():
    print("1e-16 V^2/Hz on 0.5 V gives -154 dBc/Hz")
    assert noise.dbc(noise.additive_phase_noise(1e-16, 0.5)) == pytest.approx(-153.979, abs=1e-3)


def test_jitter_of_a_flat_spectrum():
    print("flat -140 dBc/Hz from 12 kHz to 5 MHz at 25 MHz")
    offsets = np.logspace(2, 7, 51)
    seconds = noise.rms_jitter(offsets, np.full(51, 1e-14), CARRIER)
    assert seconds == pytest.approx(math.sqrt(2e-14 * (5e6 - 12e3)) / (2 * math.pi * CARRIER), rel=1e-9)
    assert seconds == pytest.approx(2.0108e-12, rel=1e-4)


def test_jitter_of_a_falling_spectrum():
    print("K / fm^2 integrates to K (1/f1 - 1/f2) on a coarse grid")
    offsets = np.logspace(2, 7, 11)
    scale = 1e-6
    seconds = noise.rms_jitter(offsets, scale / offsets ** 2, CARRIER)
    expected = math.sqrt(2 * scale * (1 / 12e3 - 1 / 5e6)) / (2 * math.pi * CARRIER)
    assert seconds == pytest.approx(expected, rel=1e-9)


def test_jitter_band_must_rise_and_be_covered():
    print("a reversed band and a short spectrum fail")
    offsets = np.logspace(2, 7, 11)
    with pytest.raises(noise.NoiseError):
        noise.rms_jitter(offsets, np.full(11, 1e-14), CARRIER, band=(5e6, 12e3))
    with pytest.raises(noise.NoiseError):
        noise.rms_jitter(offsets[:6], np.full(6, 1e-14), CARRIER)
    with pytest.raises(noise.NoiseError):
        noise.integrate_log_log([1.0, 2.0], [1.0, 0.0])


def test_folding_of_white_noise():
    print("white noise sampled once a period folds every image onto each offset")
    density = np.full(len(SWEEP), 2e-16)
    harmonics = int((SWEEP[-1] - 1e6) // CARRIER)
    assert noise.carrier_images(SWEEP, density, CARRIER, 1e6)[0] == pytest.approx(4e-16, rel=1e-12)
    assert noise.folded(SWEEP, density, CARRIER, 1e6)[0] == pytest.approx(2e-16 * (1 + 2 * harmonics), rel=1e-9)
    with pytest.raises(noise.NoiseError):
        noise.folded(SWEEP, density, CARRIER, CARRIER / 2)


def test_edge_noise_refers_each_image_through_its_own_gain():
    print("noise beside f0 through the gain at f0, the rest through the edge gain")
    density = np.where(np.abs(SWEEP - CARRIER) < 0.3 * CARRIER, 1e-6, 0.0)
    gain = np.full(len(SWEEP), 1e4)
    near = noise.edge_phase_noise(SWEEP, density, gain, 2e4, 0.5, CARRIER, 1e5)[0]
    assert near == pytest.approx(2e-6 / 1e8 / (2 * 0.25), rel=1e-9)
    assert near == pytest.approx(noise.additive_phase_noise(1e-6 / 1e8, 0.5), rel=1e-9)
    baseband = np.where(SWEEP < 1e6, 1e-6, 0.0)
    low = noise.edge_phase_noise(SWEEP, baseband, gain, 2e4, 0.5, CARRIER, 1e5)[0]
    assert low == pytest.approx(1e-6 / 4e8 / (2 * 0.25), rel=1e-9)


def test_edge_gain_takes_the_largest_chain_gain_wherever_it_lies():
    print("coupling 0.75 at f0 times the chain's peak, the peak early and late")
    coupling = np.full(len(SWEEP), 0.75)
    for peak in (1e3, 1e8):
        chain = 1e5 * (1 + 3 * np.exp(-np.log(SWEEP / peak) ** 2))
        assert noise.edge_gain(SWEEP, chain * coupling, coupling, CARRIER) == pytest.approx(0.75 * 4e5, rel=1e-3)


def synthetic_devices(weights, corners):
    devices = {}
    for index, (weight, corner) in enumerate(zip(weights, corners)):
        white = np.full(len(SWEEP), weight)
        flicker = weight * corner / SWEEP
        devices[f"onoise_r{index}"] = (white + flicker, flicker)
    return devices


def test_flicker_corner_is_the_white_weighted_mean():
    print("a 10 kHz corner on a quarter of the white noise gives 2.5 kHz, in both orders")
    offsets = np.logspace(2, 7, 201)
    for weights, corners in (((1e-18, 3e-18), (1e4, 0.0)), ((3e-18, 1e-18), (0.0, 1e4))):
        devices = synthetic_devices(weights, corners)
        found, ratios = noise.flicker_weights(devices, SWEEP, CARRIER, offsets)
        term = noise.upconverted_flicker(found, ratios)
        assert term[0] == pytest.approx(0.25 * 1e4 / 1e2, rel=1e-3)
        assert noise.corner_hz(offsets, term) == pytest.approx(2.5e3, rel=1e-3)
    assert noise.corner_hz(offsets, np.full(201, 0.5)) == 0.0
    assert noise.corner_hz(offsets, np.full(201, 2.0)) == math.inf
    with pytest.raises(noise.NoiseError):
        noise.upconverted_flicker([0.0, 0.0], np.zeros((2, 3)))


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    """ngspice's own outputs of two small decks, written for these tests. noise.run_ngspice gives
    each run the .spiceinit of the benches, with set ngbehavior=hsa."""
    folder = tmp_path_factory.mktemp("ngspice")
    noise.run_ngspice(folder, "divider", DIVIDER_DECK)
    noise.run_ngspice(folder, "lowpass", LOWPASS_DECK)
    return folder


def test_noise_of_a_divider_from_ngspice(cases):
    print("ngspice's noise of a 1k over 3k divider is 4kT 750 Ohm, split 3 to 1")
    frequency, total, devices = noise.device_spectra(noise.read_raw(cases / "noise_divider.raw", noise.SPECTRUM_PLOT))
    assert frequency[0] == pytest.approx(10.0) and frequency[-1] == pytest.approx(1e10)
    assert sorted(devices) == ["onoise_r1", "onoise_r2"]
    assert np.allclose(total, noise.thermal_density(750.0, KELVIN), rtol=1e-6)
    assert np.allclose(devices["onoise_r1"][0], 3 * devices["onoise_r2"][0], rtol=1e-6)
    assert np.all(devices["onoise_r1"][1] == 0)


def test_ac_response_from_ngspice(cases):
    print("the complex AC raw file of a 159 kHz low-pass")
    vectors = noise.read_raw(cases / "ac_lowpass.raw", "AC Analysis")
    gain = np.abs(vectors["v(out)"])
    corner = 1 / (2 * math.pi * 1e3 * 1e-9)
    assert noise.at(vectors["frequency"].real, gain, corner) == pytest.approx(1 / math.sqrt(2), rel=0.01)
    assert gain[0] == pytest.approx(1.0, rel=1e-6)


def garble(cases, tmp_path, old, new, count=1):
    text = (cases / "noise_divider.raw").read_text()
    assert old in text
    path = tmp_path / "garbled.raw"
    path.write_text(text.replace(old, new, count))
    return path


def test_a_missing_or_garbled_noise_output_fails(cases, tmp_path):
    print("missing file, wrong plot, cut values, a word for a number, a lost total, devices that do not add up")
    with pytest.raises(noise.NoiseError):
        noise.read_raw(tmp_path / "absent.raw")
    with pytest.raises(noise.NoiseError):
        noise.read_raw(cases / "noise_divider.raw", "Integrated Noise")
    text = (cases / "noise_divider.raw").read_text()
    cut = tmp_path / "cut.raw"
    cut.write_text(text[:len(text) // 2])
    with pytest.raises(noise.NoiseError):
        noise.read_raw(cut)
    with pytest.raises(noise.NoiseError):
        noise.read_raw(garble(cases, tmp_path, "e-09\n", "e-09x\n"))
    with pytest.raises(noise.NoiseError):
        noise.read_raw(garble(cases, tmp_path, "No. Points: 181", "No. Points: 180"))
    lost = garble(cases, tmp_path, "\tonoise_spectrum\t", "\tonoise_other\t")
    with pytest.raises(noise.NoiseError):
        noise.device_spectra(noise.read_raw(lost))
    vectors = noise.read_raw(cases / "noise_divider.raw")
    vectors["onoise_r2"] = 2 * vectors["onoise_r2"]
    with pytest.raises(noise.NoiseError):
        noise.device_spectra(vectors)
    vectors = noise.read_raw(cases / "noise_divider.raw")
    vectors["frequency"] = vectors["frequency"][::2]
    with pytest.raises(noise.NoiseError):
        noise.output_spectrum({key: value[::2] for key, value in vectors.items()})


def test_printed_figures_must_be_numbers():
    print("figures from a log: present, numeric and finite")
    log = "figure_tail_a = 1.1589002315e-04\nfigure_clk_v = nan\n"
    assert noise.figures(log, ["tail_a"]) == {"tail_a": pytest.approx(1.1589002315e-04)}
    with pytest.raises(noise.NoiseError):
        noise.figures(log, ["clk_v"])
    with pytest.raises(noise.NoiseError):
        noise.figures(log, ["offset_v"])


def test_companions_go_beside_silent_resistors_only():
    print("a companion pair beside the xhigh resistor, none beside the high one")
    text = (".subckt cell A B VSS\n"
            "X1 A mid VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.5\n"
            "xset mid B VSS sky130_fd_pr__res_high_po w=0.35 l=66 ; comment\n"
            ".ends cell\n")
    forms = [entry[4] for entry in noise.poly_instances(text)]
    assert forms == ["sky130_fd_pr__res_xhigh_po_0p35 l=24.5", "sky130_fd_pr__res_high_po w=0.35 l=66"]
    lines = noise.with_companions(text, {forms[0]: 2e5}).splitlines()
    assert lines[2] == "rnoise_X1 A mid 200000"
    assert lines[3] == "gnoise_X1 A mid A mid -5e-06"
    assert lines[4].startswith("xset") and len(lines) == 6
    with pytest.raises(noise.NoiseError):
        noise.poly_instances("X1 A mid VSS sky130_fd_pr__res_xhigh_po w=0.35\n+ l=24.5\n")


def test_extracted_transistors_take_their_schematic_names():
    print("transistors by model, gate and channel nets, drain and source either way round")
    text = (".subckt xo_ota VDET VREP PSTV POTA VDD VSS\n"
            "X46 VSS right right VSS sky130_fd_pr__nfet_01v8 w=4 l=2\n"
            "X18 XIN mid VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.5\n"
            ".ends xo_ota\n")
    found = noise.transistors(text)
    assert found == {"xo_ota": [("x46", "sky130_fd_pr__nfet_01v8", "right", frozenset(("VSS", "right")))]}
    label = noise.device_label("onoise.m.xdut.xota.x46.msky130_fd_pr__nfet_01v8", {"xota.x46": "xota.xloaddet"})
    assert label == "xota.xloaddet (nfet_01v8)"
    assert noise.device_label("onoise_r.xdut.xbuf.rnoise_xrsense").startswith("xbuf.xrsense")


def make_kit(root, process, rescap):
    library = root / "sky130A" / "libs.tech" / "combined"
    for name in ("continuous", f"corners/{process}", "rescap"):
        (library / name).mkdir(parents=True, exist_ok=True)
    for name in (f"continuous/parameters_fet_{process}.spice", "continuous/parameters_res_high.spice",
                 "continuous/parameters_cap_high.spice", "continuous/models_global.spice",
                 "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
                 "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
                 f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
                 f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"):
        (library / name).write_text("")
    return library


def test_corner_header(tmp_path):
    print("the header of a slow cold corner, a missing kit file and an unknown kit")
    corner = {"name": "ss_cold", "process": "ss", "vdd": 1.62, "temp": -40, "res": "high", "cap": "high"}
    library = make_kit(tmp_path, "ss", "res_high__cap_high")
    lines = noise.corner_header("sky130", corner, tmp_path).splitlines()
    assert f".include {library / 'continuous/parameters_res_high.spice'}" in lines
    assert lines[-3:] == [".option seed=1", ".temp -40", ".param vdd=1.62"]
    assert lines.index(f".include {library / 'corners/ss.spice'}") < lines.index(
        f".include {library / 'rescap/res_high__cap_high__lin.spice'}")
    (library / "corners" / "ss.spice").unlink()
    with pytest.raises(noise.NoiseError):
        noise.corner_header("sky130", corner, tmp_path)
    with pytest.raises(noise.NoiseError):
        noise.corner_header("nokit", corner, tmp_path)


def test_pin_ratio_follows_the_steady_amplitude():
    print("pin over XIN amplitude interpolated between drive levels")
    hertz, step = 25e6, 1 / (25e6 * 50)
    time = np.arange(0, 3e-6, step)
    envelope = np.select([time < 1e-6, time < 2e-6], [0.0, 1e-3], 2e-3)
    amplitude = np.select([time < 1e-6, time < 2e-6], [0.0, 0.4], 0.5)
    ratio = np.select([time < 2e-6], [2.0], 1.8)
    xin = 0.8 + amplitude * np.sin(2 * np.pi * hertz * time)
    xout = 0.8 - (ratio - 1) * amplitude * np.sin(2 * np.pi * hertz * time)
    table = {"time": time, "xin": xin, "xout": xout, "envelope": envelope}
    assert noise.pin_ratio(table, 0.45) == pytest.approx(1.9, abs=2e-3)
    assert noise.pin_ratio(table, 0.4) == pytest.approx(2.0, abs=2e-3)
    with pytest.raises(noise.NoiseError):
        noise.pin_ratio(table, 0.6)


def test_an_unknown_corner_exits_non_zero():
    print("model/noise.py with a corner that signoff/corners.toml lacks")
    result = subprocess.run([sys.executable, str(ROOT / "model" / "noise.py"), "nokit_corner"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "unknown corners nokit_corner" in result.stderr
