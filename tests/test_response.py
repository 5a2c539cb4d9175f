# ----------------------------------------------------------------
# tests/test_response.py  corner, attenuation and phase margin
# ----------------------------------------------------------------
import numpy as np
import pytest

from meas import response


def two_pole(freq, first_hz, second_hz, gain=1.0):
    return gain / ((1 + 1j * freq / first_hz) * (1 + 1j * freq / second_hz))


def exact_corner(a, b):
    # (1 + x^2/a^2)(1 + x^2/b^2) = 2, solved for x^2
    p = 1 / a**2 + 1 / b**2
    q = 1 / (a**2 * b**2)
    return np.sqrt((-p + np.sqrt(p**2 + 4 * q)) / (2 * q))


FREQ = np.geomspace(10, 10e6, 601)


@pytest.mark.parametrize("first, second", [(12e3, 70e3), (70e3, 12e3)])
def test_corner_of_unequal_poles(first, second):
    found = response.corner_hz(FREQ, two_pole(FREQ, first, second), 10)
    assert found == pytest.approx(exact_corner(12e3, 70e3), rel=2e-3)


def test_corner_of_equal_poles():
    found = response.corner_hz(FREQ, two_pole(FREQ, 31.1e3, 31.1e3, gain=0.97), 10)
    assert found == pytest.approx(31.1e3 * np.sqrt(np.sqrt(2) - 1), rel=2e-3)


def test_corner_outside_sweep_fails():
    with pytest.raises(response.MeasureError):
        response.corner_hz(FREQ[:100], two_pole(FREQ[:100], 1e6, 2e6), 10)


def test_attenuation_at_500k():
    h = two_pole(FREQ, 31.1e3, 31.1e3)
    expected = 10 * np.log10((1 + (500e3 / 31.1e3) ** 2) ** 2)
    assert response.attenuation_db(FREQ, h, 500e3, 10) == pytest.approx(expected, abs=0.05)
    assert response.gain_db(FREQ, 2 * h, 10) == pytest.approx(6.02, abs=0.01)


def test_phase_margin_of_two_pole_loop():
    gain, first, second = 1000.0, 1e3, 2e6
    loop = two_pole(FREQ, first, second, gain)
    crossing = exact_unity(gain, first, second)
    expected = 180 - np.degrees(np.arctan(crossing / first) + np.arctan(crossing / second))
    margin, where = response.phase_margin_deg(FREQ, loop)
    assert margin == pytest.approx(expected, abs=0.3)
    assert where == pytest.approx(crossing, rel=0.01)


def test_phase_margin_takes_worst_crossing():
    # a band-pass loop crosses twice; the upper crossing has the smaller margin
    s = 2j * np.pi * FREQ
    loop = 20 * (s / 2e4) / (1 + s / 2e4) / (1 + s / 1e6) / (1 + s / 4e7) ** 2
    margins = response.phase_margins(FREQ, loop)
    assert len(margins) == 2
    assert response.phase_margin_deg(FREQ, loop) == min(margins)
    assert min(margins)[1] > 1e6


def exact_unity(gain, first, second):
    # |T| = 1: (1 + x^2/a^2)(1 + x^2/b^2) = gain^2
    p = 1 / first**2 + 1 / second**2
    q = 1 / (first**2 * second**2)
    return np.sqrt((-p + np.sqrt(p**2 + 4 * q * (gain**2 - 1))) / (2 * q))


def test_corner_of_sweep_starting_above_it_fails():
    # from 30 kHz the two 31.1 kHz poles already lose 4 dB: no flat reference
    late = FREQ[FREQ >= 30e3]
    with pytest.raises(response.MeasureError):
        response.corner_hz(late, two_pole(late, 31.1e3, 31.1e3), late[0])


def test_corner_with_nan_fails():
    h = two_pole(FREQ, 31.1e3, 31.1e3)
    h[300] = np.nan
    with pytest.raises(response.MeasureError):
        response.corner_hz(FREQ, h, 10)
    with pytest.raises(response.MeasureError):
        response.attenuation_db(FREQ, h, 500e3, 10)


def test_loop_lagging_past_180_fails():
    # three poles: the phase at the crossing lags about 205 degrees, which
    # wrapped into +-180 would read as a 25 degree margin
    s = 2j * np.pi * FREQ
    loop = 2000 / (1 + s / (2 * np.pi * 1e3)) / (1 + s / (2 * np.pi * 300e3)) ** 2
    magnitude = np.abs(loop)
    crossing = np.argmin(np.abs(magnitude - 1))
    lag = -np.degrees(np.unwrap(np.angle(loop)))[crossing]
    assert 190 < lag < 230
    with pytest.raises(response.MeasureError):
        response.phase_margin_deg(FREQ, loop)


def test_loop_with_positive_feedback_fails():
    loop = -two_pole(FREQ, 1e3, 2e6, 1000.0)
    with pytest.raises(response.MeasureError):
        response.phase_margins(FREQ, loop)


def test_loop_with_nan_fails():
    loop = two_pole(FREQ, 1e3, 2e6, 1000.0)
    loop[10] = np.nan + 0j
    with pytest.raises(response.MeasureError):
        response.phase_margins(FREQ, loop)


# ---- least attenuation over a band --------------------------------
def notched(freq, notch_hz, depth):
    """Two poles at 31 kHz with a resonant bump of the given depth near notch_hz."""
    bump = 1 + depth * (1j * freq / notch_hz) / (1 - (freq / notch_hz) ** 2 + 0.05j * freq / notch_hz)
    return two_pole(freq, 31.1e3, 31.1e3) * bump


DENSE = np.geomspace(480e3, 10.02e6, 1321)


@pytest.mark.parametrize("notch", [1.3e6, 2.3e6])
def test_least_attenuation_finds_the_bump(notch):
    loss, where = response.least_attenuation_db(DENSE, notched(DENSE, notch, 5.0), 480e3, 10.02e6, 0.0, 100)
    expected = -20 * np.log10(np.max(np.abs(notched(DENSE, notch, 5.0))))
    assert loss == pytest.approx(expected, abs=1e-9)
    assert where == pytest.approx(notch, rel=0.01)


def test_least_attenuation_of_a_plain_roll_off_is_at_the_band_edge():
    loss, where = response.least_attenuation_db(DENSE, two_pole(DENSE, 31.1e3, 31.1e3), 1e6, 5e6, 0.0, 10)
    assert where == pytest.approx(1e6, rel=2e-3)
    assert loss == pytest.approx(-20 * np.log10(abs(two_pole(np.array([1e6]), 31.1e3, 31.1e3)[0])), abs=0.02)


def test_least_attenuation_refuses_swapped_band():
    with pytest.raises(response.MeasureError):
        response.least_attenuation_db(DENSE, two_pole(DENSE, 31.1e3, 31.1e3), 5e6, 1e6, 0.0, 10)


def test_least_attenuation_refuses_band_outside_sweep():
    with pytest.raises(response.MeasureError):
        response.least_attenuation_db(DENSE, two_pole(DENSE, 31.1e3, 31.1e3), 100e3, 1e6, 0.0, 10)


def test_least_attenuation_refuses_a_sparse_band():
    sparse = np.geomspace(480e3, 10.02e6, 40)
    with pytest.raises(response.MeasureError):
        response.least_attenuation_db(sparse, two_pole(sparse, 31.1e3, 31.1e3), 9.98e6, 10.02e6, 0.0, 5)


def test_least_attenuation_refuses_nan():
    values = two_pole(DENSE, 31.1e3, 31.1e3)
    values[500] = np.nan
    with pytest.raises(response.MeasureError):
        response.least_attenuation_db(DENSE, values, 480e3, 10.02e6, 0.0, 10)
