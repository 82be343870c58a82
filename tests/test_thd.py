import numpy as np
import pytest

from biquad import bench, raw, thd
from rawfile import write

FREQUENCY = 100e3
STEP = 5e-9


def tone(third_dbc, second_dbc=None, cycles=2, offset=0.6):
    time = np.arange(int(round(cycles / FREQUENCY / STEP))) * STEP
    phase = 2 * np.pi * FREQUENCY * time
    signal = offset + 0.4 * np.sin(phase) + 0.4 * 10 ** (third_dbc / 20) * np.sin(3 * phase + 0.3)
    if second_dbc is not None:
        signal += 0.4 * 10 ** (second_dbc / 20) * np.cos(2 * phase)
    return time, signal


def test_known_third_harmonic():
    _, signal = tone(-60.0)
    assert bench.thd_dbc(signal, 2) == pytest.approx(-60.0, abs=0.01)


def test_factor_of_two_is_seen():
    _, signal = tone(-60.0 + 20 * np.log10(2))
    assert bench.thd_dbc(signal, 2) == pytest.approx(-53.98, abs=0.01)


def test_harmonics_add_in_power():
    _, signal = tone(-60.0, second_dbc=-60.0)
    assert bench.thd_dbc(signal, 2) == pytest.approx(-56.99, abs=0.01)


def test_from_raw_uses_the_difference(tmp_path):
    time, signal = tone(-58.0, cycles=3)
    write(tmp_path / "thd.raw", {"time": time, "v(outp)": signal, "v(outn)": 1.2 - signal})
    assert thd.from_raw(tmp_path / "thd.raw", FREQUENCY, 10e-6, 2) == pytest.approx(-58.0, abs=0.01)


def test_short_run_fails(tmp_path):
    time, signal = tone(-58.0, cycles=2)
    write(tmp_path / "thd.raw", {"time": time, "v(outp)": signal, "v(outn)": 1.2 - signal})
    with pytest.raises(raw.RawError):
        thd.from_raw(tmp_path / "thd.raw", FREQUENCY, 10e-6, 2)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(raw.RawError):
        thd.from_raw(tmp_path / "absent.raw", FREQUENCY, 10e-6, 2)


def test_garbled_raw_fails(tmp_path):
    (tmp_path / "thd.raw").write_bytes(b"Title: thd\nPlotname: Transient Analysis\nFlags: real\nBinary:\n\x00\x01")
    with pytest.raises(raw.RawError):
        thd.from_raw(tmp_path / "thd.raw", FREQUENCY, 10e-6, 2)


def test_uneven_grid_fails(tmp_path):
    time, signal = tone(-58.0, cycles=3)
    time = time.copy()
    time[5] += STEP / 3
    write(tmp_path / "thd.raw", {"time": time, "v(outp)": signal, "v(outn)": 1.2 - signal})
    with pytest.raises(raw.RawError):
        thd.from_raw(tmp_path / "thd.raw", FREQUENCY, 10e-6, 2)


def test_tone_amplitude():
    _, signal = tone(-60.0)
    assert thd.tone_vpp(signal, 2) == pytest.approx(0.8, rel=1e-6)
