# ----------------------------------------------------------------
# tests/test_loop.py  Tian probe loop gain
# ----------------------------------------------------------------
import shutil
import subprocess

import numpy as np
import pytest

from conftest import ROOT
from meas import loop, raw, response


@pytest.fixture(scope="module")
def probe_runs(tmp_path_factory):
    work = tmp_path_factory.mktemp("tian")
    shutil.copy(ROOT / "tests" / "cases" / "tian_loop.sp", work)
    subprocess.run(["ngspice", "-b", "tian_loop.sp"], cwd=work, check=True, capture_output=True)
    return raw.read(work / "tian_loop.raw")


def expected(freq):
    divider = (100e3 * 50e3 / 150e3) / (10e3 + 100e3 * 50e3 / 150e3)
    pole = 1 / (2 * np.pi * 1e3 * 159.155e-12)
    # the b-side 1 pF adds a second pole through the 10k || 100k || 50k source
    source = 1 / (1 / 10e3 + 1 / 100e3 + 1 / 50e3)
    return 100 * divider / (1 + 1j * freq / pole) / (1 + 2j * np.pi * freq * source * 1e-12)


def test_known_loop(probe_runs):
    voltage_run, current_run = probe_runs
    freq = voltage_run.scale.real
    gain = loop.loop_gain(voltage_run["v(b)"], voltage_run["v(a)"], -current_run["i(vi)"])
    assert np.allclose(gain, expected(freq), rtol=2e-3)


def test_margin_of_known_loop(probe_runs):
    voltage_run, current_run = probe_runs
    freq = voltage_run.scale.real
    gain = loop.loop_gain(voltage_run["v(b)"], voltage_run["v(a)"], -current_run["i(vi)"])
    reference = response.phase_margin_deg(freq, expected(freq))[0]
    assert response.phase_margin_deg(freq, gain)[0] == pytest.approx(reference, abs=0.5)


def test_swapped_probe_sides_are_caught(probe_runs):
    voltage_run, current_run = probe_runs
    swapped = loop.loop_gain(voltage_run["v(a)"], voltage_run["v(b)"], -current_run["i(vi)"])
    assert abs(swapped[0]) < 1 or abs(swapped[0] - 76.92) > 5
