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
    admittance and output noise for a quiet input (V/rtHz).

    The driver's load is the sampler, which tracks or holds. Its gain
    and noise are taken while it tracks, and where the sweep also holds
    gain_open, that is its gain while the gate is open."""

    sweep: Sweep        # gain, y_in (complex), noise (real), gain_open (complex)

    def __post_init__(self):
        for key in ("gain", "y_in", "noise"):
            self.sweep.at(key, self.sweep.freq[:1])

    def gain(self, freq, gate_open=False):
        if gate_open and "gain_open" in self.sweep.series:
            return self.sweep.at("gain_open", freq)
        return self.sweep.at("gain", freq)


@dataclass
class Pole:
    """r_pole from n1 into c_pole to vssa, at the input of ota_buf."""

    r_pole: float
    c_pole: float

    def __post_init__(self):
        self.r_pole = value("r_pole", self.r_pole)
        self.c_pole = value("c_pole", self.c_pole)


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
    pole: Pole = None

    def __post_init__(self):
        self.r_source = value("r_source", self.r_source, positive=False)
        self.c_sample = value("c_sample", self.c_sample)
        self.temp_k = value("temp_k", self.temp_k)
        self.sampler.at("h", self.sampler.freq[:1])


def pole_terms(channel, freq):
    """Admittance that the pole and ota_buf put at n1, and the gain from n1 to ota_buf's input.

    Z_p = 1/(sC_pole + Y_in,ota), Y_n1 = 1/(R_pole + Z_p), gain = Z_p/(R_pole + Z_p)."""
    y_ota = channel.ota.sweep.at("y_in", freq)
    if channel.pole is None:
        return y_ota, np.ones(np.shape(freq), dtype=complex)
    z_p = 1 / (2j * np.pi * freq * channel.pole.c_pole + y_ota)
    return 1 / (channel.pole.r_pole + z_p), z_p / (channel.pole.r_pole + z_p)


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
    """Gains from the source to out while the sampler holds, and to the sampling capacitor while it tracks."""
    freq = np.asarray(freq, dtype=float)
    y_n1, to_ota = pole_terms(channel, freq)
    first, _, _ = section_gains(channel.first, freq, y_n1, channel.r_source)
    second, _, _ = section_gains(channel.second, freq, channel.drv.sweep.at("y_in", freq), 0.0)
    at_n2 = first * to_ota * channel.ota.gain(freq) * second
    out = at_n2 * channel.drv.gain(freq, gate_open=True)
    return out, at_n2 * channel.drv.gain(freq) * channel.sampler.at("h", freq)


def output_noise(channel, freq):
    """Density (V^2/Hz) at out while the sampler tracks, each source carried by its own transfer."""
    freq = np.asarray(freq, dtype=float)
    ota_gain = channel.ota.gain(freq)
    drv_gain = channel.drv.gain(freq)
    y_n1, to_ota = pole_terms(channel, freq)
    at_n1, _ = _section_noise(channel.first, freq, y_n1, channel.r_source, channel.temp_k)
    at_ota = at_n1 * np.abs(to_ota) ** 2
    if channel.pole is not None:
        # r_pole's own noise, in series between n1 (without the pole) and Z_p
        _, z_n1, _ = section_gains(channel.first, freq, 0.0, channel.r_source)
        z_p = 1 / (2j * np.pi * freq * channel.pole.c_pole + channel.ota.sweep.at("y_in", freq))
        at_ota = at_ota + (4 * BOLTZMANN * channel.temp_k * channel.pole.r_pole
                           * np.abs(z_p / (z_n1 + channel.pole.r_pole + z_p)) ** 2)
    at_n2, second = _section_noise(channel.second, freq, channel.drv.sweep.at("y_in", freq),
                                   0.0, channel.temp_k)
    at_b1 = at_ota * np.abs(ota_gain) ** 2 + channel.ota.sweep.at("noise", freq) ** 2
    at_n2 = at_n2 + at_b1 * np.abs(second) ** 2
    return at_n2 * np.abs(drv_gain) ** 2 + channel.drv.sweep.at("noise", freq) ** 2


def sampled_noise(channel, freq):
    """Density (V^2/Hz) on the sampling capacitor while it tracks, without its own kT/C."""
    return output_noise(channel, freq) * np.abs(channel.sampler.at("h", freq)) ** 2


def ktc_rms(channel):
    return float(np.sqrt(BOLTZMANN * channel.temp_k / channel.c_sample))
