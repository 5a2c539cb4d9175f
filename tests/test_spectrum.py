# ----------------------------------------------------------------
# tests/test_spectrum.py  tone gain and THD
# ----------------------------------------------------------------
import numpy as np
import pytest

from meas import spectrum

COUNT, CYCLES = 1000, 1


def record(amplitude, harmonics_dbc, offset=1.7, phase=0.3):
    n = np.arange(COUNT)
    signal = offset + amplitude * np.sin(2 * np.pi * CYCLES * n / COUNT + phase)
    for order, level in harmonics_dbc.items():
        signal += amplitude * 10 ** (level / 20) * np.sin(2 * np.pi * order * CYCLES * n / COUNT + 0.7 * order)
    return signal


def test_thd_of_known_harmonics():
    samples = record(0.4, {2: -60.0, 3: -66.0})
    expected = 10 * np.log10(10 ** -6.0 + 10 ** -6.6)
    assert spectrum.thd_dbc(samples, CYCLES) == pytest.approx(expected, abs=0.05)


def test_thd_ignores_offset_and_amplitude():
    a = spectrum.thd_dbc(record(0.4, {3: -70.0}), CYCLES)
    b = spectrum.thd_dbc(record(0.1, {3: -70.0}, offset=0.0), CYCLES)
    assert a == pytest.approx(-70.0, abs=0.05)
    assert b == pytest.approx(-70.0, abs=0.05)


def test_tone_amplitude_and_sign():
    samples = record(0.4, {})
    assert abs(spectrum.tone(samples, CYCLES)) == pytest.approx(0.4, rel=1e-9)
    inverted = 2 * 1.7 - samples
    angle = np.angle(spectrum.tone(inverted, CYCLES) / spectrum.tone(samples, CYCLES))
    assert abs(angle) == pytest.approx(np.pi, abs=1e-9)


def test_harmonic_beyond_nyquist_fails():
    with pytest.raises(spectrum.MeasureError):
        spectrum.tone(record(0.4, {}), 600)


def test_thd_with_large_harmonics_stays_coherent():
    samples = record(0.4, {2: -45.0, 3: -50.0})
    expected = 10 * np.log10(10 ** -4.5 + 10 ** -5.0)
    assert spectrum.thd_dbc(samples, CYCLES) == pytest.approx(expected, abs=0.05)


def test_record_not_coherent_fails():
    n = np.arange(COUNT)
    samples = 1.7 + 0.4 * np.sin(2 * np.pi * 1.01 * n / COUNT + 0.3)
    samples += 0.4e-3 * np.sin(2 * np.pi * 2.02 * n / COUNT)
    with pytest.raises(spectrum.MeasureError):
        spectrum.thd_dbc(samples, CYCLES)


@pytest.mark.parametrize("samples", [
    np.full(COUNT, 1.7),
    1.7 + 1e-18 * np.sin(2 * np.pi * np.arange(COUNT) / COUNT) + 0.01 * np.sin(2 * np.pi * 3 * np.arange(COUNT) / COUNT),
])
def test_record_without_fundamental_fails(samples):
    with pytest.raises(spectrum.MeasureError):
        spectrum.thd_dbc(samples, CYCLES)


def test_record_below_numerical_floor_fails():
    with pytest.raises(spectrum.MeasureError):
        spectrum.thd_dbc(record(0.4, {}), CYCLES)


def test_record_with_nan_fails():
    samples = record(0.4, {3: -70.0})
    samples[17] = np.nan
    with pytest.raises(spectrum.MeasureError):
        spectrum.thd_dbc(samples, CYCLES)
    with pytest.raises(spectrum.MeasureError):
        spectrum.tone(samples, CYCLES)
