# ----------------------------------------------------------------
# model/cmult.py  admittance and noise of the VCII multiplier
# ----------------------------------------------------------------
"""The grounded parallel-type immittance simulator of "Realisation of
simulated immittances using modern active building blocks" (section
4.3, Circuit 1, and its parasitic model), whose ideal admittance is
(1/Z1)(1 + beta1 alpha2 Z3/Z2). Here it carries all three gains, those
of the input conveyor xin (VCII+) and of the output conveyor xout
(VCII-), and the port parasitics."""
from dataclasses import dataclass

import numpy as np

from . import BOLTZMANN
from .grid import value
from .vcii import Conveyor, ports


@dataclass
class Multiplier:
    c1: float           # C1 with the layout's coupling across it
    rs: float
    r2: float
    r3: float           # at the trim code, switches included
    cn: float           # CN with the layout's coupling across it
    r_cn: float         # lead resistor in series with CN
    c_nn: float         # other layout capacitance at N
    xin: Conveyor
    xout: Conveyor

    def __post_init__(self):
        for name in ("c1", "r2", "r3"):
            setattr(self, name, value(name, getattr(self, name)))
        for name in ("rs", "cn", "r_cn", "c_nn"):
            setattr(self, name, value(name, getattr(self, name), positive=False))


def _lead(mult, s):
    """Admittance of CN in series with its lead resistor."""
    return s * mult.cn / (1 + s * mult.cn * mult.r_cn)


def impedances(mult, freq):
    """Z1, Z2 and Z3 of the loop, and the gain K = beta_out alpha_in beta_in Z3/Z2."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    xin, xout = ports(mult.xin, freq), ports(mult.xout, freq)
    z1 = mult.rs + xin.z_y + 1 / (s * mult.c1)
    z2 = mult.r2 + xin.z_z + xout.z_y
    z3 = 1 / (1 / mult.r3 + _lead(mult, s) + s * mult.c_nn + xin.y_x)
    k = xout.beta * xin.alpha * xin.beta * z3 / z2
    return z1, z2, z3, k, xin, xout


def admittance(mult, freq):
    """Y(s) = sC1/(1 + sC1(Rs + R_Y,in)) (1 + beta_out alpha_in beta_in Z3/Z2) + 1/R_X,out + sC_X,out

    with Z3 = R3 || (R_CN + 1/sCN) || C_N || X of xin, and Z2 = R2 + R_Z,in + R_Y,out."""
    z1, _, _, k, _, xout = impedances(mult, freq)
    return (1 + k) / z1 + xout.y_x


def noise_current(mult, freq, temp_k):
    """One-sided density (A^2/Hz) of the current that the multiplier's noise drives into n.

    Each source reaches n by its own path:
      in series with Z1 (Y of xin, Rs)            times (1 + K)/Z1
      at N (X of xin, R3, the CN lead resistor)   times beta_out alpha_in Z3/Z2
      in series with Z2 (Z of xin, R2, Y of xout)  times beta_out/Z2
      at n (X of xout)                             as it is

    Where xout's X current was measured with its Y returned through R2,
    that current holds xout's Y and X noise together, correlated, and
    xout's v_y leaves the Z2 path."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    z1, z2, z3, k, xin, xout = impedances(mult, freq)
    thermal = 4 * BOLTZMANN * temp_k

    series_z1 = np.abs(xin.v_y) ** 2 + thermal * mult.rs
    at_nn = np.abs(xin.i_x) ** 2 + thermal / mult.r3 + thermal * mult.r_cn * np.abs(_lead(mult, s)) ** 2
    if mult.xout.loaded is None:
        series_z2 = np.abs(xin.v_z) ** 2 + thermal * mult.r2 + np.abs(xout.v_y) ** 2
        at_n = np.abs(xout.i_x) ** 2
    else:
        series_z2 = np.abs(xin.v_z) ** 2 + thermal * mult.r2
        at_n = np.abs(mult.xout.loaded.at("i_x", freq)) ** 2

    return (series_z1 * np.abs((1 + k) / z1) ** 2
            + at_nn * np.abs(xout.beta * xin.alpha * z3 / z2) ** 2
            + series_z2 * np.abs(xout.beta / z2) ** 2
            + at_n)
