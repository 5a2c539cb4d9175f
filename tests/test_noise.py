# ----------------------------------------------------------------
# tests/test_noise.py  noise integration
# ----------------------------------------------------------------
import numpy as np
import pytest

from meas import noise

FREQ = np.geomspace(1, 1e6, 241)


def test_white_density():
    density = np.full_like(FREQ, 10e-9)
    expected = 10e-9 * np.sqrt(100e3 - 10)
    assert noise.integrated_rms(FREQ, density, 10, 100e3) == pytest.approx(expected, rel=2e-3)


def test_single_pole_density():
    corner = 20e3
    density = 50e-9 / np.sqrt(1 + (FREQ / corner) ** 2)
    power = (50e-9) ** 2 * corner * (np.arctan(100e3 / corner) - np.arctan(10 / corner))
    assert noise.integrated_rms(FREQ, density, 10, 100e3) == pytest.approx(np.sqrt(power), rel=5e-3)


def test_flicker_density():
    density = 1e-6 / np.sqrt(FREQ)
    expected = 1e-6 * np.sqrt(np.log(100e3 / 10))
    assert noise.integrated_rms(FREQ, density, 10, 100e3) == pytest.approx(expected, rel=5e-3)


def test_band_outside_sweep_fails():
    with pytest.raises(noise.MeasureError):
        noise.integrated_rms(FREQ[60:], np.full(len(FREQ) - 60, 1e-9), 10, 100e3)


def test_density_with_nan_fails():
    density = np.full_like(FREQ, 10e-9)
    density[100] = np.nan
    with pytest.raises(noise.MeasureError):
        noise.integrated_rms(FREQ, density, 10, 100e3)


def test_density_with_inf_fails():
    density = np.full_like(FREQ, 10e-9)
    density[100] = np.inf
    with pytest.raises(noise.MeasureError):
        noise.integrated_rms(FREQ, density, 10, 100e3)


def test_swapped_band_fails():
    density = np.full_like(FREQ, 10e-9)
    with pytest.raises(noise.MeasureError):
        noise.integrated_rms(FREQ, density, 100e3, 10)


def test_band_between_two_points_fails():
    sparse = np.geomspace(1, 1e6, 7)
    with pytest.raises(noise.MeasureError):
        noise.integrated_rms(sparse, np.full(7, 1e-9), 20, 80)


# ================================================================
# Whole sweep
# ================================================================

def test_whole_sweep_of_a_single_pole():
    freq = np.geomspace(10, 10e9, 361)
    corner = 200e6
    density = 1e-9 / np.sqrt(1 + (freq / corner) ** 2)
    power = 1e-18 * corner * (np.arctan(freq[-1] / corner) - np.arctan(freq[0] / corner))
    assert noise.sweep_rms(freq, density) == pytest.approx(np.sqrt(power), rel=5e-3)


def test_sweep_ending_before_the_roll_off_fails():
    freq = np.geomspace(10, 1e9, 321)
    density = 1e-9 / np.sqrt(1 + (freq / 200e6) ** 2)
    with pytest.raises(noise.MeasureError):
        noise.sweep_rms(freq, density)


def test_whole_sweep_with_nan_fails():
    freq = np.geomspace(10, 10e9, 361)
    density = 1e-9 / np.sqrt(1 + (freq / 200e6) ** 2)
    density[-3] = np.nan
    with pytest.raises(noise.MeasureError):
        noise.sweep_rms(freq, density)


class FakePlot:
    """A .noise plot with every device written, as meas.raw gives it."""
    def __init__(self, freq, vectors):
        self.names = ["frequency", *vectors]
        self.scale = np.asarray(freq, dtype=complex)
        self.vectors = {name.lower(): np.asarray(value, dtype=complex) for name, value in vectors.items()}

    def __getitem__(self, key):
        return self.vectors[key.lower()]


def two_devices(total_scale=1.0):
    a = np.full_like(FREQ, 30e-9)
    b = np.full_like(FREQ, 40e-9)
    return FakePlot(FREQ, {
        "onoise_spectrum": total_scale * np.sqrt(a ** 2 + b ** 2),
        "onoise.m.xcore.xcm1.x3.msky130_fd_pr__nfet_g5v0d10v5": a,
        "onoise.m.xcore.xcm1.x3.msky130_fd_pr__nfet_g5v0d10v5.id": a,
        "onoise_r.xcore.xrf1_1.x0.rbody": b,
        "onoise_r.xcore.xrf1_1.x0.rbody_thermal": b,
    })


def test_parts_of_two_devices():
    shares, density = noise.parts(two_devices(), {"cmult": r"xcore\.xcm[12]\.", "rf": r"xcore\.xrf"}, 10, 100e3)
    assert shares["cmult"] == pytest.approx(0.36, rel=1e-3)
    assert shares["rf"] == pytest.approx(0.64, rel=1e-3)
    assert shares["other"] == 0.0
    assert density["cmult"][0] == pytest.approx(30e-9)


def test_parts_that_miss_the_total_fail():
    with pytest.raises(noise.MeasureError):
        noise.parts(two_devices(total_scale=1.1), {"cmult": r"xcore\.xcm[12]\."}, 10, 100e3)
