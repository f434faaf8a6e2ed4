"""Model fit tests"""

import math

import numpy
import pytest

from noa_design import model


# Read printed values
def test_read_prints_known():
    print("model: reading printed values")
    text = "Doing analysis\ndifferential = 3.906076e+03\ncommon = -3.2e-01\n"
    values = model.read_prints(text, ["differential", "common"])
    assert values == {"differential": 3906.076, "common": -0.32}


def test_read_prints_missing_fails():
    print("model: a missing value must fail")
    with pytest.raises(ValueError, match="not printed: common"):
        model.read_prints("differential = 1.0\n", ["differential", "common"])


def test_read_prints_garbled_fails():
    print("model: a garbled value must fail")
    with pytest.raises(ValueError, match="not printed"):
        model.read_prints("differential = 1.0x\ncommon = nan\n", ["differential", "common"])


def test_read_prints_twice_fails():
    print("model: a value printed twice must fail")
    with pytest.raises(ValueError, match="printed twice"):
        model.read_prints("common = 1\ncommon = 2\n", ["common"])


# Split the open-loop terms
@pytest.mark.parametrize("sign", [1, -1])
def test_open_loop_terms_both_signs(sign):
    print(f"model: open-loop terms with common-mode sign {sign:+d}")
    gain, inverse = 5000.0, sign * 1e-4
    differential = gain * (1 + inverse / 2)
    common = gain * inverse
    fitted_gain, fitted_inverse = model.open_loop_terms(differential, common)
    assert fitted_gain == pytest.approx(gain, rel=1e-12)
    assert fitted_inverse == pytest.approx(inverse, rel=1e-9)


def test_open_loop_terms_zero_fails():
    print("model: a zero differential response must fail")
    with pytest.raises(ValueError):
        model.open_loop_terms(0.0, 0.1)
    with pytest.raises(ValueError):
        model.open_loop_terms(-10.0, 0.1)


# Remove the load
def test_thevenin_known():
    print("model: 1e4 V/V behind 30 kOhm into 50 kOhm")
    load = 50e3
    loaded_gain = 1e4 * load / (30e3 + load)
    impedance = 30e3 * load / (30e3 + load)
    gain, resistance = model.thevenin(loaded_gain, impedance, load)
    assert gain == pytest.approx(1e4, rel=1e-12)
    assert resistance == pytest.approx(30e3, rel=1e-12)


def test_thevenin_impedance_above_load_fails():
    print("model: an output impedance above its load must fail")
    with pytest.raises(ValueError):
        model.thevenin(1e4, 60e3, 50e3)


# Place the pole
def test_pole_frequency_known():
    print("model: pole of a 1e4 V/V amplifier with 100 V/V at 10 kHz")
    pole = model.pole_frequency(1e4, 100.0, 10e3)
    assert pole == pytest.approx(10e3 / math.sqrt(1e4 - 1), rel=1e-12)
    assert pole == pytest.approx(100.0, rel=1e-3)


def test_pole_frequency_out_of_range_fails():
    print("model: a magnitude above the gain must fail")
    with pytest.raises(ValueError):
        model.pole_frequency(100.0, 200.0, 10e3)


# Fit the noise
def test_fit_noise_known():
    print("model: noise of 70 nV/rtHz with a 500 Hz corner")
    frequencies = numpy.logspace(0, 4, 41)
    white = (70e-9) ** 2
    densities = numpy.sqrt(white + white * 500 / frequencies)
    fitted_white, fitted_flicker = model.fit_noise(frequencies, densities)
    assert math.sqrt(fitted_white) == pytest.approx(70e-9, rel=1e-6)
    assert fitted_flicker / fitted_white == pytest.approx(500, rel=1e-6)


def test_fit_noise_garbled_fails():
    print("model: a noise record with nan must fail")
    with pytest.raises(ValueError):
        model.fit_noise([1, 10, 100, 1000], [1e-7, numpy.nan, 1e-8, 1e-8])
    with pytest.raises(ValueError):
        model.fit_noise([1, 10], [1e-7, 1e-8])


# Compare the CMRRs
def test_cmrr_db_known():
    print("model: 20 V/V over 2 mV/V is 80 dB")
    assert model.cmrr_db(20.0, 2e-3) == pytest.approx(80.0, abs=1e-9)


def test_cmrr_db_negative_fails():
    print("model: a negative magnitude must fail")
    with pytest.raises(ValueError):
        model.cmrr_db(20.0, -2e-3)


# Read the tones of a record
def test_tone_amplitudes_known():
    print("model: 20 mV at 10 Hz beside 0.2 mV at 50 Hz on uneven steps")
    generator = numpy.random.default_rng(11)
    time = numpy.sort(generator.uniform(0, 2, 20000))
    signal = 0.3 + 20e-3 * numpy.sin(2 * numpy.pi * 10 * time + 0.4) + 0.2e-3 * numpy.cos(2 * numpy.pi * 50 * time)
    signal_amplitude, mains_amplitude = model.tone_amplitudes(time, signal, [10, 50])
    assert signal_amplitude == pytest.approx(20e-3, rel=1e-3)
    assert mains_amplitude == pytest.approx(0.2e-3, rel=2e-2)


def test_tone_amplitudes_garbled_fails():
    print("model: a record whose time falls back must fail")
    time = numpy.linspace(0, 1, 32)
    time[5] = time[4]
    with pytest.raises(ValueError):
        model.tone_amplitudes(time, numpy.zeros(32), [10])


# Copy the macro with the imbalance
def test_imbalanced_macro(tmp_path):
    print("model: the imbalance sits between VA and A3's input")
    path = model.imbalanced_macro(tmp_path)
    text = path.read_text()
    assert "xdifference VAI VB " in text
    assert f"ximbalance VA VAI VSS {model.IMBALANCE_DEVICE}" in text


def test_missing_run_fails(tmp_path):
    print("model: a table without runs must fail")
    with pytest.raises(FileNotFoundError):
        model.table(tmp_path)
