import numpy as np
import pytest

from biquad import raw
from rawfile import write


def test_binary_real_round_trip(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    write(tmp_path / "a.raw", {"time": time, "v(outp)": np.sin(time * 1e6)})
    plot = raw.read(tmp_path / "a.raw")[0]
    assert np.allclose(plot["v(outp)"], np.sin(time * 1e6))
    assert plot["__plotname__"] == "Transient Analysis"


def test_binary_complex(tmp_path):
    frequency = np.array([1e3, 1e4, 1e5])
    response = np.array([1 + 0j, 0.5 - 0.5j, -0.1j])
    write(tmp_path / "b.raw", {"frequency": frequency, "v(outp)": response}, complex_values=True, plotname="AC Analysis")
    plot = raw.read(tmp_path / "b.raw")[0]
    assert np.allclose(plot["v(outp)"], response)


def test_ascii(tmp_path):
    write(tmp_path / "c.raw", {"time": [0, 1], "v(a)": [0, 0]}, values_text=" 0\t0.0\n\t2.5\n 1\t1.0\n\t-3.5\n")
    plot = raw.read(tmp_path / "c.raw")[0]
    assert list(plot["v(a)"]) == [2.5, -3.5]


def test_missing_file_fails(tmp_path):
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "none.raw")


def test_cut_file_fails(tmp_path):
    write(tmp_path / "d.raw", {"time": np.arange(100.0), "v(a)": np.zeros(100)}, cut=8)
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "d.raw")


def test_garbled_header_fails(tmp_path):
    (tmp_path / "e.raw").write_bytes(b"Title: x\nNo. Variables: two\nNo. Points: 3\nVariables:\n")
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "e.raw")


def test_garbled_value_fails(tmp_path):
    write(tmp_path / "f.raw", {"time": [0], "v(a)": [0]}, values_text=" 0\t0.0\n\tabc\n")
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "f.raw")


def test_not_a_number_fails(tmp_path):
    write(tmp_path / "g.raw", {"time": [0.0, 1.0], "v(a)": [0.0, np.nan]})
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "g.raw")
