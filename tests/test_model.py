"""Noise and distortion model tests on known answers."""

import math
import os

import numpy as np
import pytest

from akaspike import measure, model

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(__file__))


def make_model(**changes):
    values = dict(corner="tt", netlist="schematic", temp_c=27.0,
                  c1=14e-12, c2=0.35e-12, c3=2e-12, c4=0.2e-12, cin=2e-12,
                  double_layer=1e3, double_layer_ref=1e3,
                  lna_open_gain=1e12, stage2_open_gain=1e12,
                  fl=2.0, fh=10e3, fl_lna=1.0, fh_lna=10e3,
                  sw=(25e-9) ** 2, fc=700.0, alpha=1.15,
                  sw2=(20e-9) ** 2, fc2=5e3, alpha2=1.1,
                  pad_density=4 * model.BOLTZMANN * 300.15 * 500,
                  a1=400.0, a2=40.0, a3=-1.2e4, h2=(0.0, 0.0), h3=(0.0, 0.0), fit_top=5e-3)
    values.update(changes)
    return model.Model(**values)


def tone_record(amplitude, coefficients, phase=0.0, fixed=(0j, 0j)):
    """y = a1 x + a2 x^2 + a3 x^3 for x = A sin(wt + phase), plus fixed 2nd and 3rd harmonics."""
    time = np.arange(0, 60e-3 + 1e-9, 5e-6)
    theta = 2 * np.pi * model.TONE_HZ * time + phase
    x = amplitude * np.sin(theta)
    a1, a2, a3 = coefficients
    y = a1 * x + a2 * x ** 2 + a3 * x ** 3
    y += np.real(fixed[0] * np.exp(2j * (theta - np.pi / 2)))
    y += np.real(fixed[1] * np.exp(3j * (theta - np.pi / 2)))
    return time, y


# Noise spectrum fit

@pytest.mark.parametrize("white, corner, alpha", [((25e-9) ** 2, 700.0, 1.15), ((4e-9) ** 2, 30.0, 0.85)])
def test_flicker_fit_recovers_exponent_and_corner(white, corner, alpha):
    f = np.geomspace(1e-3, 1e5, 81)
    density = white * (1 + (corner / f) ** alpha)
    sw, fc, fitted_alpha = model.fit_flicker(f, density, 1e-3, 1e5)
    assert fitted_alpha == pytest.approx(alpha, rel=1e-4)
    assert fc == pytest.approx(corner, rel=1e-3)
    assert sw == pytest.approx(white, rel=1e-4)


def test_flicker_fit_keeps_to_its_band():
    f = np.geomspace(1e-3, 1e5, 81)
    density = (20e-9) ** 2 * (1 + (5e3 / f) ** 1.1)

    # a steep rise below 1 Hz lies outside the band and must not bend the fit
    density = density * np.where(f < 1.0, 1e3, 1.0)
    _, fc, alpha = model.fit_flicker(f, density, 10.0, 1e5)
    assert alpha == pytest.approx(1.1, rel=1e-4)
    assert fc == pytest.approx(5e3, rel=1e-3)


def test_flicker_fit_refuses_a_short_or_bad_spectrum():
    f = np.geomspace(1, 10, 4)
    with pytest.raises(model.ModelError):
        model.fit_flicker(f, np.ones(4), 1, 10)
    f = np.geomspace(1, 1e3, 20)
    density = np.ones(20)
    density[3] = -1.0
    with pytest.raises(model.ModelError):
        model.fit_flicker(f, density, 1, 1e3)


# Distortion fit

@pytest.mark.parametrize("coefficients, phase", [((400.0, 60.0, -2e4), 0.0), ((390.0, -25.0, 3e4), 0.7)])
def test_polynomial_gives_its_harmonics(coefficients, phase):
    amplitudes = (2.5e-3, 5e-3)
    harmonics = [model.record_harmonics(*tone_record(a, coefficients, phase), model.TONE_HZ, 20e-3, 60e-3)
                 for a in amplitudes]
    a1, a2, a3, h2, h3 = model.fit_distortion(amplitudes, *zip(*harmonics))
    assert (a1, a2, a3) == pytest.approx(coefficients, rel=1e-6)
    assert abs(complex(*h2)) < 1e-9 and abs(complex(*h3)) < 1e-9

    # HD2 = a2 A / (2 a1) and HD3 = a3 A^2 / (4 a1) to first order, exactly with the cubic's
    # own share of the fundamental
    fitted = make_model(a1=a1, a2=a2, a3=a3, h2=h2, h3=h3)
    amplitude = 2.5e-3
    first = a1 * amplitude + 0.75 * a3 * amplitude ** 3
    assert fitted.hd2(amplitude) == pytest.approx(abs(a2) * amplitude ** 2 / 2 / first, rel=1e-6)
    assert fitted.hd3(amplitude) == pytest.approx(abs(a3) * amplitude ** 3 / 4 / first, rel=1e-6)


def test_distortion_fit_separates_a_fixed_harmonic():
    coefficients = (400.0, 30.0, -1e4)
    fixed = (2e-5 + 1e-5j, -3e-5 - 3e-4j)
    amplitudes = (1.25e-3, 2.5e-3, 5e-3)
    harmonics = [model.record_harmonics(*tone_record(a, coefficients, 0.3, fixed), model.TONE_HZ, 20e-3, 60e-3)
                 for a in amplitudes]
    a1, a2, a3, h2, h3 = model.fit_distortion(amplitudes, *zip(*harmonics))
    assert (a2, a3) == pytest.approx(coefficients[1:], rel=1e-6)
    assert complex(*h2) == pytest.approx(fixed[0], rel=1e-6)
    assert complex(*h3) == pytest.approx(fixed[1], rel=1e-6)


def test_distortion_fit_needs_two_amplitudes():
    harmonics = model.record_harmonics(*tone_record(2.5e-3, (400.0, 40.0, -1e4)), model.TONE_HZ, 20e-3, 60e-3)
    with pytest.raises(model.ModelError):
        model.fit_distortion([2.5e-3], *zip(harmonics))
    with pytest.raises(model.ModelError):
        model.fit_distortion([2.5e-3, 2.5e-3], *zip(harmonics, harmonics))


def test_largest_input_meets_the_limit():
    cubic = make_model(a2=0.0, a3=-2e6, fit_top=20e-3)
    largest, bound = cubic.largest_input()
    assert not bound
    assert 20 * math.log10(cubic.thd(largest)) == pytest.approx(-50.0, abs=1e-6)

    # hand value: |a3| A^2 / 4 / (a1 - 3 |a3| A^2 / 4) = 10^(-50/20), solved for A^2
    ratio = 10 ** (-50 / 20)
    expected = math.sqrt(4 * 400 * ratio / (2e6 * (1 + 3 * ratio)))
    assert largest == pytest.approx(expected, rel=1e-6)


def test_largest_input_is_a_bound_at_the_end_of_the_fit():
    gentle = make_model(a2=0.0, a3=-1e3, fit_top=5e-3)
    largest, bound = gentle.largest_input()
    assert bound
    assert largest == 5e-3


# Noise terms

def test_pseudo_resistor_term_against_hand_calculation():
    pseudo = make_model(fl_lna=1.0, c1=14e-12, c2=0.35e-12, double_layer=1e6, temp_c=27.0)

    # 4kT = 4 x 1.380649e-23 x 300.15 = 1.657604e-20 J
    # conductance = 2 pi x 1 Hz x 0.35 pF = 2.199115e-12 S
    # at 10 Hz: 2 x 1.657604e-20 x 2.199115e-12 / (2 pi x 10 x 14 pF)^2
    #         = 7.290524e-32 / 7.737769e-19 = 9.422000e-14 V^2/Hz
    assert pseudo.pseudo_resistor_noise(10.0) == pytest.approx(9.422000e-14, rel=1e-5)

    # integrated, K (1/10 - 1/6900) with K = 9.422000e-12 V^2: 0.969966 uVrms
    rms = pseudo.integrated_noise(10.0, 6.9e3, part="pseudo_resistors")
    assert rms == pytest.approx(0.969966e-6, rel=1e-4)


def test_white_noise_integrates_to_density_times_band():
    white = make_model(fc=0.0, sw=1e-16, fl_lna=0.0, pad_density=0.0, sw2=0.0)
    assert white.integrated_noise(10.0, 6.9e3) == pytest.approx(math.sqrt(1e-16 * 6890), rel=1e-6)


def test_stage2_noise_is_divided_by_the_lna_gain():
    quiet = make_model(sw2=(20e-9) ** 2, fc2=0.0, double_layer=1e6, lna_open_gain=1e15)
    gain = abs(model.band_pass(300.0, 14e-12 / 0.35e-12, 1.0, 10e3))
    assert quiet.stage2_noise(300.0) == pytest.approx((20e-9) ** 2 / gain ** 2, rel=1e-6)


def test_pad_noise_counts_both_pads():
    pads = make_model(pad_density=1e-17, double_layer=1e6, double_layer_ref=1e6)
    assert pads.pad_noise(100.0) == pytest.approx(2e-17, rel=1e-6)


# Gain and corners

def test_corner_frequencies_of_a_known_band_pass():
    f = np.geomspace(1e-5, 1e6, 551)
    response = model.band_pass(f, 400.0, 2.0, 1e5)
    mid, low, high = model.corner_frequencies(f, response)
    assert mid == pytest.approx(20 * math.log10(400.0), abs=1e-3)

    # a single pole is 3 dB down where its power ratio x = 10^(-0.3) is reached
    x = 10 ** -0.3
    assert low == pytest.approx(2.0 * math.sqrt(x / (1 - x)), rel=1e-3)
    assert high == pytest.approx(1e5 * math.sqrt((1 - x) / x), rel=1e-3)


def test_corner_frequencies_need_both_edges():
    f = np.geomspace(10, 1e6, 101)
    with pytest.raises(model.ModelError):
        model.corner_frequencies(f, model.band_pass(f, 400.0, 2.0, 1e4))


def test_capacitors_from_a_netlist():
    with open(os.path.join(CASES, "model_channel.spice")) as handle:
        text = handle.read()
    caps = model.channel_capacitors(text, area=1.5e-15, perimeter=4e-17)
    assert caps["c1"] == pytest.approx(15.016e-12, rel=1e-9)
    assert caps["c2"] == pytest.approx(0.3032e-12, rel=1e-9)
    assert caps["c3"] == pytest.approx(0.6032e-12, rel=1e-9)
    assert caps["c4"] == pytest.approx(0.1526e-12, rel=1e-9)


def test_capacitors_refuse_a_netlist_without_the_channel():
    with pytest.raises(model.ModelError):
        model.channel_capacitors(".subckt other a b\n.ends\n", 1.5e-15, 4e-17)


def test_double_layers_of_the_electrode_models():
    assert model.double_layers(os.path.join(ROOT, "benches", "electrode.inc")) == pytest.approx((1e-9, 100e-9))


def test_spice_numbers():
    assert model.spice_number("15.16u") == pytest.approx(15.16e-6)
    assert model.spice_number("1meg") == pytest.approx(1e6)
    assert model.spice_number("2.5e-3") == pytest.approx(2.5e-3)
    assert model.spice_number("100n") == pytest.approx(1e-7)
    with pytest.raises(model.ModelError):
        model.spice_number("1x5")


# Block runs that are missing or garbled

def test_missing_block_run_raises(tmp_path):
    with pytest.raises((model.ModelError, measure.MeasureError)):
        model.fit_model(str(tmp_path), "", os.path.join(ROOT, "benches", "electrode.inc"), "tt", 27.0)


@pytest.mark.parametrize("name", ["model_noise_garbled.txt", "model_noise_negative.txt", "missing.txt"])
def test_garbled_noise_run_raises(name):
    with pytest.raises((model.ModelError, measure.MeasureError)):
        model.read_spectrum(os.path.join(CASES, name))


def test_simulator_figure_must_be_a_number():
    assert model.parse_figure("vn_transistors_uvrms = 3.03916\n", "vn_transistors_uvrms") == pytest.approx(3.03916)
    with pytest.raises(model.ModelError):
        model.parse_figure("vn_transistors_uvrms = nan\n", "vn_transistors_uvrms")
    with pytest.raises(model.ModelError):
        model.parse_figure("no noise here\n", "vn_transistors_uvrms")


def test_model_file_round_trip_and_garbled(tmp_path):
    path = str(tmp_path / "model.json")
    original = make_model()
    original.save(path)
    assert model.Model.load(path) == original
    with open(path, "w") as handle:
        handle.write('{"corner": "tt", "sw": "much"}')
    with pytest.raises(model.ModelError):
        model.Model.load(path)


def test_bench_fails_without_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert model.main(["model", "bench"]) == 1
    assert model.main(["model"]) == 2
