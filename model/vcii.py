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
    at Z, as one-sided densities."""

    gains: Sweep        # beta, alpha (complex)
    noise: Sweep        # v_y (V/rtHz), i_x (A/rtHz), v_z (V/rtHz)
    r_x: float
    c_x: float
    r_y: float
    r_z: float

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


def ports(conveyor, freq):
    """Port relations at freq:

        V_Y = R_Y I_Y (+ v_y)
        I_X = beta I_Y + V_X (1/R_X + s C_X) (+ i_x), into X
        V_Z = alpha V_X - R_Z I_Z (+ v_z)
    """
    freq = np.asarray(freq, dtype=float)
    s = 2j * np.pi * freq
    return SimpleNamespace(
        beta=conveyor.gains.at("beta", freq),
        alpha=conveyor.gains.at("alpha", freq),
        z_y=np.full(freq.shape, conveyor.r_y, dtype=complex),
        y_x=1 / conveyor.r_x + s * conveyor.c_x,
        z_z=np.full(freq.shape, conveyor.r_z, dtype=complex),
        v_y=conveyor.noise.at("v_y", freq),
        i_x=conveyor.noise.at("i_x", freq),
        v_z=conveyor.noise.at("v_z", freq),
    )
