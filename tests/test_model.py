# ----------------------------------------------------------------
# tests/test_model.py  model equations and sampled records
# ----------------------------------------------------------------
import sys

import numpy as np
import pytest

from conftest import ROOT
from meas import response
from model import ModelError, channel, cmult, record, vcii
from model.grid import Sweep
from model.vcii import Conveyor

sys.path.append(str(ROOT / "benches"))
import blocks  # noqa: E402

FREQ = np.geomspace(10, 100e6, 561)


def conveyor(beta=1.0, alpha=1.0, freq=FREQ, **ports):
    quiet = np.zeros(freq.size)
    gains = Sweep("test", freq, beta=np.full(freq.size, beta, dtype=complex),
                  alpha=np.full(freq.size, alpha, dtype=complex))
    settings = dict(r_x=np.inf, c_x=0.0, r_y=0.0, r_z=0.0)
    settings.update(ports)
    return Conveyor(gains=gains, noise=Sweep("test noise", freq, v_y=quiet, i_x=quiet, v_z=quiet), **settings)


def multiplier(c1=8e-12, r2=50e3, r3=450e3, **values):
    settings = dict(rs=0.0, cn=0.0, r_cn=0.0, c_nn=0.0, xin=conveyor(), xout=conveyor())
    settings.update(values)
    return cmult.Multiplier(c1=c1, r2=r2, r3=r3, **settings)


def section(ceq, r=64e3):
    # r3/r2 = ceq/c1 - 1 with ideal conveyors
    c1 = 8e-12
    mult = multiplier(c1=c1, r2=50e3, r3=50e3 * (ceq / c1 - 1))
    return channel.Section(r_a=r / 2, r_b=r / 2, c_mid=0.0, multiplier=mult, r_damp=0.0, c_damp=0.0, c_node=0.0)


def ideal_channel(first, second):
    ones = np.ones(FREQ.size, dtype=complex)
    buffer = channel.Buffer(Sweep("buffer", FREQ, gain=ones, y_in=0 * ones, noise=np.zeros(FREQ.size)))
    return channel.Channel(r_source=0.0, first=first, second=second, ota=buffer, drv=buffer,
                           sampler=Sweep("sampler", FREQ, h=ones), c_sample=5e-12, temp_k=300.0)


# ================================================================
# Multiplier and channel
# ================================================================

def test_ideal_conveyors_give_the_ideal_admittance():
    s = 2j * np.pi * FREQ
    found = cmult.admittance(multiplier(), FREQ)
    assert np.allclose(found, s * 8e-12 * (1 + 450e3 / 50e3), rtol=1e-12, atol=0)


def test_gain_below_one_lowers_the_ratio():
    mult = multiplier(xout=conveyor(beta=0.9))
    found = cmult.admittance(mult, np.array([1e3])) / (2j * np.pi * 1e3 * 8e-12)
    assert found.real[0] == pytest.approx(1 + 0.9 * 9, rel=1e-9)


def test_single_rc_has_its_analytic_corner():
    sec = section(80e-12)
    gain, _, _ = channel.section_gains(sec, FREQ, np.zeros(FREQ.size), 0.0)
    expected = 1 / (2 * np.pi * 64e3 * 80e-12)
    assert response.corner_hz(FREQ, gain, 10) == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("order", [(60e-12, 100e-12), (100e-12, 60e-12)])
def test_unequal_sections_in_either_order(order):
    first, second = (1 / (2 * np.pi * 64e3 * c) for c in (60e-12, 100e-12))
    out, _ = channel.response(ideal_channel(section(order[0]), section(order[1])), FREQ)
    p = 1 / first ** 2 + 1 / second ** 2
    q = 1 / (first * second) ** 2
    expected = np.sqrt((-p + np.sqrt(p ** 2 + 4 * q)) / (2 * q))
    assert response.corner_hz(FREQ, out, 10) == pytest.approx(expected, rel=2e-3)


def test_noise_reaches_n_by_its_own_path():
    kelvin, r2, r3 = 300.0, 50e3, 450e3
    thermal = 4 * 1.380649e-23 * kelvin
    quiet = cmult.noise_current(multiplier(r2=r2, r3=r3), FREQ[:5], kelvin)
    # R3 at N times R3/R2, R2 in series with Z2
    assert np.allclose(quiet, thermal / r3 * (r3 / r2) ** 2 + thermal / r2, rtol=1e-9)

    noisy = conveyor()
    noisy.noise.series["i_x"] = np.full(FREQ.size, 1e-12)
    louder = cmult.noise_current(multiplier(r2=r2, r3=r3, xin=noisy), FREQ[:5], kelvin)
    assert np.allclose(louder - quiet, (1e-12 * r3 / r2) ** 2, rtol=1e-9)


def test_loaded_x_noise_of_xout_replaces_its_y_and_x_noise():
    kelvin, r2, r3 = 300.0, 50e3, 450e3
    output = conveyor()
    output.noise.series["v_y"] = np.full(FREQ.size, 1e-6)
    output.noise.series["i_x"] = np.full(FREQ.size, 1e-12)
    apart = cmult.noise_current(multiplier(r2=r2, r3=r3, xout=output), FREQ[:5], kelvin)
    quiet = cmult.noise_current(multiplier(r2=r2, r3=r3), FREQ[:5], kelvin)
    # Y noise through Z2 and the X current, as the model adds them when they are apart
    assert np.allclose(apart - quiet, (1e-6 / r2) ** 2 + 1e-24, rtol=1e-9)

    # measured with Y loaded, one current holds both, here as if they cancelled in part
    output.loaded = Sweep("loaded", FREQ, i_x=np.full(FREQ.size, 0.5e-12))
    loaded = cmult.noise_current(multiplier(r2=r2, r3=r3, xout=output), FREQ[:5], kelvin)
    assert np.allclose(loaded - quiet, 0.25e-24, rtol=1e-9)


# ================================================================
# Refused inputs
# ================================================================

def test_nan_in_a_gain_fails():
    beta = np.ones(FREQ.size, dtype=complex)
    beta[10] = np.nan
    with pytest.raises(ModelError):
        Sweep("xin", FREQ, beta=beta, alpha=beta)


def test_empty_sweep_fails():
    with pytest.raises(ModelError):
        Sweep("xin", [], beta=[], alpha=[])


def test_missing_parameter_fails():
    with pytest.raises(ModelError):
        multiplier(r3=None)
    with pytest.raises(ModelError):
        conveyor(r_y=None)


def test_frequency_outside_the_sweep_fails():
    with pytest.raises(ModelError):
        cmult.admittance(multiplier(), np.array([1e9]))


def test_empty_record_fails():
    with pytest.raises(ModelError):
        record.quantise([])
    with pytest.raises(ModelError):
        record.snr_db([np.nan] * 64, 3)


# ================================================================
# Sampled records
# ================================================================

@pytest.mark.parametrize("bits", [8, 12])
def test_ideal_quantiser_snr(bits):
    count, cycles = 8192, 83
    sine = 1.7 + 0.5 * np.sin(2 * np.pi * cycles * np.arange(count) / count)
    found = record.snr_db(record.quantise(sine, bits=bits), cycles)
    assert found == pytest.approx(6.02 * bits + 1.76, abs=0.2)


@pytest.mark.parametrize("multiple, sign", [(1, 1), (5, 1), (2, -1)])
def test_tone_above_the_band_lands_where_aliasing_says(multiple, sign):
    count, cycles = 8192, 83
    hz = multiple * record.RATE + sign * cycles * record.RATE / count
    samples = 1.7 + record.tone(hz, 0.3, 1.0, count)
    assert record.alias_bin(hz, count) == cycles
    assert np.argmax(record.spectrum(samples)) == cycles


def test_folded_noise_holds_every_image():
    count = 4096
    freq = np.geomspace(1, 3 * record.RATE, 400)
    density = np.full(freq.size, 1e-14)
    bins, folded = record.folded_density(freq, density, count)
    samples = record.noise_record(bins, folded, count, np.random.default_rng(1))
    # white to 3 MHz: six Nyquist zones of 500 kHz fold onto the record
    assert np.var(samples) == pytest.approx(1e-14 * 3 * record.RATE, rel=0.1)


def test_incoherent_tone_is_refused():
    with pytest.raises(ModelError):
        record.alias_bin(1.0001e6 + 0.3, 8192)


# ================================================================
# Block simulations read back
# ================================================================

def test_port_equations_are_solved():
    u = np.array([1.0, 0.2 + 0.1j])
    v = np.array([0.3, 2.0])
    p, q = 0.98 - 0.01j, 4e-7
    found_p, found_q = blocks._solve((u[0], v[0], p * u[0] - q * v[0]), (u[1], v[1], p * u[1] - q * v[1]))
    assert found_p == pytest.approx(p)
    assert found_q == pytest.approx(q)


def test_layout_capacitance_is_split(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cmult n nx vcm\nC0 c n 3e-13\nC1 n vssa 2e-14\nC2 nn cnz 1e-14\n"
                       "C3 vcm nn 5e-15\nX0 n c sky130_fd_pr__cap_mim_m3_1 l=1 w=1\n.ends\n")
    found = blocks.layout_caps(netlist)
    assert found == pytest.approx({"c1": 3e-13, "n": 2e-14, "cn": 1e-14, "nn": 5e-15})


def test_layout_capacitance_leaves_out_the_conveyors_own(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cmult n nx vcm\nC0 nn xin_g 4e-15\nC1 n xout_spy 1e-14\nC2 nn vssa 1e-14\n.ends\n")
    found = blocks.layout_caps(netlist)
    assert found == pytest.approx({"c1": 0.0, "n": 0.0, "cn": 0.0, "nn": 1e-14})


DRAWN = ["X0 yin xin_g xin_sny vssa sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2",
         "X1 c yin vssa sky130_fd_pr__res_high_po_0p35 l=9.09",
         "X2 xin_cz net_1 vssa sky130_fd_pr__res_high_po_0p35 l=14.5",
         "X3 net_1 z vssa sky130_fd_pr__res_high_po_0p35 l=14.5",
         "X4 z net_2 vssa sky130_fd_pr__res_high_po_0p35 l=11.6",
         "X5 net_2 yout vssa sky130_fd_pr__res_high_po_0p35 l=11.6",
         "X6 nn xin_g xin_snx vssa sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2",
         "X7 nn net_3 vssa sky130_fd_pr__res_high_po_0p35 l=11.6",
         "X8 yout xout_g xout_sny vssa sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1",
         "X9 nx xout_ni xout_sno vssa sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1",
         "C0 nx vcm 1e-15",
         "C1 nn xin_b 5e-15",
         "C2 nn xout_b 5e-17"]


def test_drawn_conveyor_pins_are_cut():
    cut = blocks._probe_drawn(list(DRAWN))
    assert cut[0].split()[1] == "pyin"                 # transistor of xin
    assert cut[1].split()[2] == "yin"                  # Rs stays outside
    assert cut[3].split()[2] == "pz"                   # xin's Z resistor, through net_1 to xin_cz
    assert cut[4].split()[1] == "z"                    # R2 stays outside
    assert cut[7].split()[1] == "nn"                   # R3 stays outside
    assert cut[11].split()[1] == "pnn"                 # coupling inside xin
    assert cut[12].split()[1] == "nn"                  # coupling to xout stays on nn


def test_drawn_pin_without_its_conveyor_fails():
    with pytest.raises(blocks.trim.RunError):
        blocks._probe_drawn([line for line in DRAWN if not line.startswith("X9")])


def test_layout_without_the_multiplier_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(blocks.trim.RunError):
        blocks.layout_caps(netlist)


def test_device_lines_are_placed():
    placed = blocks.place(["xr2_1 z r2_1 vssa sky130_fd_pr__res_high_po_0p35 l=11.6"], "q", {"z": "qz", "vssa": "0"})
    assert placed == ["xq_r2_1 qz q_r2_1 0 sky130_fd_pr__res_high_po_0p35 l=11.6"]


def test_snr_leaves_out_harmonics_that_sinad_holds():
    count, cycles = 8192, 83
    phase = 2 * np.pi * cycles * np.arange(count) / count
    noise = np.random.default_rng(7).standard_normal(count) * 1e-4
    # third harmonic 40 dB down, noise 71 dB below a 0.5 V tone
    samples = 1.7 + 0.5 * np.sin(phase) + 5e-3 * np.sin(3 * phase) + noise
    tone, harmonic, floor = 0.5 ** 2 / 2, 5e-3 ** 2 / 2, 1e-8
    assert record.snr_db(samples, cycles) == pytest.approx(10 * np.log10(tone / floor), abs=0.2)
    assert record.sinad_db(samples, cycles) == pytest.approx(10 * np.log10(tone / (floor + harmonic)), abs=0.2)


def test_harmonic_that_folds_is_left_out():
    count, cycles = 1024, 301
    phase = 2 * np.pi * cycles * np.arange(count) / count
    noise = np.random.default_rng(3).standard_normal(count) * 1e-4
    samples = 0.5 * np.sin(phase) + 5e-3 * np.sin(2 * phase) + noise
    # 2 x 301 folds to bin 422
    assert record.snr_db(samples, cycles) == pytest.approx(10 * np.log10(0.125 / 1e-8), abs=0.4)


def test_pole_before_the_buffer_is_a_single_rc():
    built = ideal_channel(section(80e-12), section(80e-12))
    built.pole = channel.Pole(r_pole=64e3, c_pole=10e-12)
    s = 2j * np.pi * FREQ
    y_n1, to_ota = channel.pole_terms(built, FREQ)
    assert np.allclose(to_ota, 1 / (1 + s * 64e3 * 10e-12), rtol=1e-9)
    assert np.allclose(y_n1, s * 10e-12 / (1 + s * 64e3 * 10e-12), rtol=1e-9)


def test_measured_ports_replace_the_resistive_ones():
    z_y = np.full(FREQ.size, 2e3 + 5e3j)
    measured = Sweep("ports", FREQ, z_y=z_y, y_x=np.full(FREQ.size, 1e-6 + 0j), z_z=np.zeros(FREQ.size, dtype=complex))
    plain, reactive = conveyor(r_y=2e3), conveyor(r_y=2e3, measured=measured)
    assert np.allclose(vcii.ports(plain, FREQ).z_y, 2e3)
    assert np.allclose(vcii.ports(reactive, FREQ).z_y, 2e3 + 5e3j)
