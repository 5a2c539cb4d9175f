# ----------------------------------------------------------------
# tests/test_settle.py  settling time
# ----------------------------------------------------------------
import numpy as np
import pytest

from meas import settle

TAU = 10e-9
START = 50e-9
TIME = np.linspace(0, 400e-9, 40001)


def step(direction, ringing=0.0):
    shape = np.where(TIME < START, 0.0, np.exp(-(TIME - START) / TAU) * (1 + ringing * np.sin((TIME - START) / TAU * 3)))
    return 1.7 + direction * (-1.0 * shape)


@pytest.mark.parametrize("direction", [1, -1])
def test_exponential_both_directions(direction):
    found = settle.settling_time(TIME, step(direction), START, 200e-6)
    assert found == pytest.approx(TAU * np.log(1.0 / 200e-6), rel=2e-3)


def test_start_is_the_switch_edge():
    later = settle.settling_time(TIME, step(1), START + 20e-9, 200e-6)
    assert later == pytest.approx(TAU * np.log(1.0 / 200e-6) - 20e-9, rel=5e-3)


def test_given_final_value():
    # an offset of 1 mV against the stated final value never settles to 200 uV
    with pytest.raises(settle.MeasureError):
        settle.settling_time(TIME, step(1) + 1e-3, START, 200e-6, final=1.7)
    found = settle.settling_time(TIME, step(1) + 1e-3, START, 2e-3, final=1.7)
    assert found == pytest.approx(TAU * np.log(1.0 / 3e-3), rel=5e-3)


def test_unsettled_waveform_fails():
    with pytest.raises(settle.MeasureError):
        settle.settling_time(TIME, step(1) + 1e-3 * (TIME > 399e-9), START, 200e-6, final=1.7)


def test_default_final_of_unsettled_record_fails():
    # a slow ramp to the end: the last sample is always inside its own band
    ramp = step(1) + 2e-3 * TIME / TIME[-1]
    with pytest.raises(settle.MeasureError):
        settle.settling_time(TIME, ramp, START, 200e-6)


def test_default_final_of_settled_record():
    found = settle.settling_time(TIME, step(-1), START, 200e-6)
    assert found == pytest.approx(TAU * np.log(1.0 / 200e-6), rel=2e-3)


def test_record_with_nan_fails():
    values = step(1)
    values[20000] = np.nan
    with pytest.raises(settle.MeasureError):
        settle.settling_time(TIME, values, START, 200e-6, final=1.7)
