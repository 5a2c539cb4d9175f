# ----------------------------------------------------------------
# model/channel.py  two R-C sections, buffer, driver and sampler
# ----------------------------------------------------------------
from dataclasses import dataclass

import numpy as np

from . import BOLTZMANN, ModelError
from .cmult import Multiplier, admittance, noise_current
from .grid import Sweep, value


@dataclass
class Section:
    """RF in two halves with the midpoint capacitor to vssa, into node n.

    n carries the multiplier, its damping branch (r_damp, c_damp to vcm)
    and c_node, the capacitance that is not synthesised (wires and the
    layout's capacitance at n)."""

    r_a: float
    r_b: float
    c_mid: float
    multiplier: Multiplier
    r_damp: float
    c_damp: float
    c_node: float

    def __post_init__(self):
        for name in ("r_a", "r_b"):
            setattr(self, name, value(name, getattr(self, name)))
        for name in ("c_mid", "r_damp", "c_damp", "c_node"):
            setattr(self, name, value(name, getattr(self, name), positive=False))


@dataclass
class Buffer:
    """A unity-gain stage as measured with its load: gain A(f), input
    admittance and output noise for a quiet input (V/rtHz)."""

    sweep: Sweep        # gain, y_in (complex), noise (real)

    def __post_init__(self):
        for key in ("gain", "y_in", "noise"):
            self.sweep.at(key, self.sweep.freq[:1])


@dataclass
class Channel:
    r_source: float
    first: Section
    second: Section
    ota: Buffer
    drv: Buffer
    sampler: Sweep      # h: cs / out with the switch closed
    c_sample: float
    temp_k: float

    def __post_init__(self):
        self.r_source = value("r_source", self.r_source, positive=False)
        self.c_sample = value("c_sample", self.c_sample)
        self.temp_k = value("temp_k", self.temp_k)
        self.sampler.at("h", self.sampler.freq[:1])


def section_gains(section, freq, y_load, r_drive):
    """Transfers of one section from its nodal equations at the midpoint m and at n.

    Returns the gain from the driving voltage to n, the impedance at n
    with the driver quiet, and the gain from a voltage in series with r_b."""
    s = 2j * np.pi * freq
    z_a = r_drive + section.r_a
    z_b = section.r_b
    y_n = (admittance(section.multiplier, freq) + y_load + s * section.c_node
           + s * section.c_damp / (1 + s * section.c_damp * section.r_damp))
    g_mm = 1 / z_a + 1 / z_b + s * section.c_mid
    g_nn = 1 / z_b + y_n
    det = g_mm * g_nn - 1 / z_b ** 2
    if np.any(det == 0):
        raise ModelError("section's nodal equations are singular")
    drive = 1 / (z_a * z_b * det)
    z_n = g_mm / det
    series_b = (1 / z_a + s * section.c_mid) / (z_b * det)
    return drive, z_n, series_b


def _section_noise(section, freq, y_load, r_drive, temp_k):
    """Density (V^2/Hz) at n from the section's own sources, and its drive gain."""
    s = 2j * np.pi * freq
    thermal = 4 * BOLTZMANN * temp_k
    drive, z_n, series_b = section_gains(section, freq, y_load, r_drive)
    damping = thermal * section.r_damp * np.abs(s * section.c_damp / (1 + s * section.c_damp * section.r_damp)) ** 2
    current = noise_current(section.multiplier, freq, temp_k) + damping
    density = (thermal * (r_drive + section.r_a) * np.abs(drive) ** 2
               + thermal * section.r_b * np.abs(series_b) ** 2
               + current * np.abs(z_n) ** 2)
    return density, drive


def response(channel, freq):
    """Gains from the source to out and to the sampling capacitor."""
    freq = np.asarray(freq, dtype=float)
    first, _, _ = section_gains(channel.first, freq, channel.ota.sweep.at("y_in", freq), channel.r_source)
    second, _, _ = section_gains(channel.second, freq, channel.drv.sweep.at("y_in", freq), 0.0)
    out = first * channel.ota.sweep.at("gain", freq) * second * channel.drv.sweep.at("gain", freq)
    return out, out * channel.sampler.at("h", freq)


def output_noise(channel, freq):
    """Density (V^2/Hz) at out, each source carried by its own transfer."""
    freq = np.asarray(freq, dtype=float)
    ota_gain = channel.ota.sweep.at("gain", freq)
    drv_gain = channel.drv.sweep.at("gain", freq)
    at_n1, _ = _section_noise(channel.first, freq, channel.ota.sweep.at("y_in", freq),
                              channel.r_source, channel.temp_k)
    at_n2, second = _section_noise(channel.second, freq, channel.drv.sweep.at("y_in", freq),
                                   0.0, channel.temp_k)
    at_b1 = at_n1 * np.abs(ota_gain) ** 2 + channel.ota.sweep.at("noise", freq) ** 2
    at_n2 = at_n2 + at_b1 * np.abs(second) ** 2
    return at_n2 * np.abs(drv_gain) ** 2 + channel.drv.sweep.at("noise", freq) ** 2


def sampled_noise(channel, freq):
    """Density (V^2/Hz) on the sampling capacitor while it tracks, without its own kT/C."""
    return output_noise(channel, freq) * np.abs(channel.sampler.at("h", freq)) ** 2


def ktc_rms(channel):
    return float(np.sqrt(BOLTZMANN * channel.temp_k / channel.c_sample))
