# ----------------------------------------------------------------
# tests/test_raw.py  raw-file reader
# ----------------------------------------------------------------
import numpy as np
import pytest

from meas import raw


def expected_b(freq):
    s = 2j * np.pi * freq
    r1, c1, r2, c2 = 1e3, 10e-9, 10e3, 100e-12
    z2 = r2 + 1 / (s * c2)
    za = 1 / (s * c1 + 1 / z2)
    va = za / (r1 + za)
    return va / (s * c2 * z2)


@pytest.mark.parametrize("which", [0, 1])
def test_reads_ngspice_ac(rc_raw, which):
    plot = raw.plot(rc_raw[which], "AC")
    freq = plot.scale.real
    assert len(freq) == 51
    assert np.allclose(plot["v(b)"], expected_b(freq), rtol=1e-4, atol=1e-9)


def test_truncated_file_fails(rc_raw, tmp_path):
    blob = rc_raw[0].read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(blob[: len(blob) - 100])
    with pytest.raises(raw.RawError):
        raw.read(cut)


def test_truncated_ascii_file_fails(rc_raw, tmp_path):
    blob = rc_raw[1].read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(blob[: len(blob) * 2 // 3])
    with pytest.raises(raw.RawError):
        raw.read(cut)


@pytest.mark.parametrize("short", [1, 2, 3])
def test_ascii_file_cut_inside_last_value_fails(rc_raw, tmp_path, short):
    blob = rc_raw[1].read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(blob[: len(blob) - short])
    with pytest.raises(raw.RawError):
        raw.read(cut)


def test_garbled_header_fails(rc_raw, tmp_path):
    blob = rc_raw[0].read_bytes()
    bad = tmp_path / "bad.raw"
    bad.write_bytes(blob.replace(b"No. Points:", b"No. P@ints", 1))
    with pytest.raises(raw.RawError):
        raw.read(bad)


def test_garbled_ascii_value_fails(rc_raw, tmp_path):
    text = rc_raw[1].read_text()
    head, values = text.split("Values:\n", 1)
    bad = tmp_path / "bad.raw"
    bad.write_text(head + "Values:\n" + values.replace("e", "#", 5))
    with pytest.raises(raw.RawError):
        raw.read(bad)


def test_not_a_raw_file_fails(tmp_path):
    other = tmp_path / "other.raw"
    other.write_text("this is a log, not a raw file\n")
    with pytest.raises(raw.RawError):
        raw.read(other)


def test_missing_vector_fails(rc_raw):
    with pytest.raises(raw.RawError):
        raw.plot(rc_raw[0], "AC")["v(out)"]


def nan_in_vector(rc_raw, tmp_path):
    """The binary file with the first value of v(a) set to NaN."""
    blob = bytearray(rc_raw[0].read_bytes())
    names = raw.plot(rc_raw[0], "AC").names
    assert names[1] == "v(a)"
    start = blob.index(b"Binary:\n") + len(b"Binary:\n")
    # complex values, two doubles a variable: the real part of variable 1 at point 0
    offset = start + 1 * 16
    blob[offset:offset + 8] = np.array([np.nan], dtype="<f8").tobytes()
    bad = tmp_path / "nan.raw"
    bad.write_bytes(bytes(blob))
    return bad


def test_nonfinite_vector_fails(rc_raw, tmp_path):
    with pytest.raises(raw.RawError):
        raw.read(nan_in_vector(rc_raw, tmp_path))


def test_nonfinite_vector_dropped_and_named(rc_raw, tmp_path):
    plot = raw.plot(nan_in_vector(rc_raw, tmp_path), "AC", drop_nonfinite=True)
    assert plot.dropped == ["v(a)"]
    assert "v(a)" not in plot.names
    assert np.allclose(plot["v(b)"], expected_b(plot.scale.real), rtol=1e-4, atol=1e-9)
