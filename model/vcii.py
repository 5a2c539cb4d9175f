# ----------------------------------------------------------------
# model/vcii.py  second-generation voltage conveyor ports
# ----------------------------------------------------------------
from dataclasses import dataclass
from types import SimpleNamespace

import numpy as np

from . import ModelError
from .grid import Sweep, value


@dataclass
class Conveyor:
    """One VCII as its ports behave in the multiplier.

    beta is the current gain from Y to X and alpha the voltage gain from
    X to Z, each taken with the cell's own polarity (X sinks for a VCII+,
    sources for a VCII-), so both are near +1 when ideal. The noise is a
    voltage in series with Y, a short-circuit current at X and a voltage
    at Z, as one-sided densities.

    Below the conveyor's loop bandwidth its ports are R_Y, R_X || C_X and
    R_Z. Above it they turn reactive (Y of xout is mostly inductive from
    100 kHz), so where the block bench gives them as measured sweeps,
    those are used at every frequency.

    v_y and i_x come from the same devices, so they are correlated. Where
    the bench gives the X current with Y returned through the resistor
    that the loop puts there (loaded), that one figure holds both."""

    gains: Sweep        # beta, alpha (complex)
    noise: Sweep        # v_y (V/rtHz), i_x (A/rtHz), v_z (V/rtHz)
    r_x: float
    c_x: float
    r_y: float
    r_z: float
    measured: Sweep = None      # z_y, y_x, z_z (complex)
    loaded: Sweep = None        # i_x (A/rtHz) with Y returned through the loop's resistor

    def __post_init__(self):
        for key in ("beta", "alpha"):
            self.gains.at(key, self.gains.freq[:1])
        for key in ("v_y", "i_x", "v_z"):
            self.noise.at(key, self.noise.freq[:1])
        self.r_x = value("R_X", self.r_x, positive=False, infinite=True)
        if self.r_x == 0:
            raise ModelError("R_X is zero")
        self.c_x = value("C_X", self.c_x, positive=False)
        self.r_y = value("R_Y", self.r_y, positive=False)
        self.r_z = value("R_Z", self.r_z, positive=False)
        if self.measured is not None:
            for key in ("z_y", "y_x", "z_z"):
                self.measured.at(key, self.measured.freq[:1])
        if self.loaded is not None:
            self.loaded.at("i_x", self.loaded.freq[:1])


def ports(conveyor, freq):
    """Port relations at freq:

        V_Y = R_Y I_Y (+ v_y)
        I_X = beta I_Y + V_X (1/R_X + s C_X) (+ i_x), into X
        V_Z = alpha V_X - R_Z I_Z (+ v_z)

    with Z_Y(f), Y_X(f) and Z_Z(f) in place of R_Y, 1/R_X + sC_X and
    R_Z where they were measured."""
    freq = np.asarray(freq, dtype=float)
    s = 2j * np.pi * freq
    if conveyor.measured is None:
        z_y = np.full(freq.shape, conveyor.r_y, dtype=complex)
        y_x = 1 / conveyor.r_x + s * conveyor.c_x
        z_z = np.full(freq.shape, conveyor.r_z, dtype=complex)
    else:
        z_y, y_x, z_z = (conveyor.measured.at(key, freq) for key in ("z_y", "y_x", "z_z"))
    return SimpleNamespace(
        beta=conveyor.gains.at("beta", freq),
        alpha=conveyor.gains.at("alpha", freq),
        z_y=z_y,
        y_x=y_x,
        z_z=z_z,
        v_y=conveyor.noise.at("v_y", freq),
        i_x=conveyor.noise.at("i_x", freq),
        v_z=conveyor.noise.at("v_z", freq),
    )
