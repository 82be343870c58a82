import numpy as np
import pytest

from biquad import bench, cal, raw
from rawfile import write


def butterworth(frequency, corner):
    s = 1j * frequency / corner
    return 1 / (s * s + np.sqrt(2) * s + 1)


def test_crossing_rising_and_falling():
    time = np.linspace(0, 10, 11)
    signal = np.array([0, 0, 1, 2, 2, 2, 1, 0, 0, 2, 2], dtype=float)
    assert cal.crossing(time, signal, 1.5) == pytest.approx(2.5)
    assert cal.crossing(time, signal, 1.5, rising=False) == pytest.approx(5.5)
    assert cal.crossing(time, signal, 1.5, after=3) == pytest.approx(8.75)
    assert cal.crossing(time, signal, 5) is None


@pytest.mark.parametrize("corner", [0.97e6, 1.0e6, 1.04e6])
def test_corner_of_a_butterworth(tmp_path, corner):
    frequency = np.logspace(3, 7, 801)
    response = butterworth(frequency, corner)
    write(tmp_path / "ac.raw", {"frequency": frequency, "v(outp)": 0.6 + response / 2, "v(outn)": 0.6 - response / 2,
                                "v(inp)": np.full(801, 0.5 + 0j), "v(inn)": np.full(801, -0.5 + 0j)},
          complex_values=True, plotname="AC Analysis")
    assert cal.corner_hz(tmp_path / "ac.raw") == pytest.approx(corner, rel=1e-4)


def test_corner_needs_the_point(tmp_path):
    frequency = np.logspace(3, 5, 201)
    write(tmp_path / "ac.raw", {"frequency": frequency, "v(outp)": np.ones(201) + 0j, "v(outn)": np.zeros(201) + 0j,
                                "v(inp)": np.ones(201) + 0j, "v(inn)": np.zeros(201) + 0j},
          complex_values=True, plotname="AC Analysis")
    with pytest.raises(bench.BenchError):
        cal.corner_hz(tmp_path / "ac.raw")


def test_missing_ac_raw_fails(tmp_path):
    with pytest.raises(raw.RawError):
        cal.corner_hz(tmp_path / "pass2_code.raw")


def test_window_mean_weights_by_time():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    assert cal.window_mean(time, np.array([0.0, 0.0, 2.0, 2.0]), 0.0, 4.0) == pytest.approx(1.0)
    with pytest.raises(bench.BenchError):
        cal.window_mean(time, time, 3.5, 4.0)


def gate_log(levels, offset="1.5e-05"):
    lines = [f"v(xdut.xcore.xarr.g{bit}) = {level}" for bit, level in levels.items()]
    return "\n".join(lines + [f"offset_op = {offset}"])


def test_bank_gates_must_match_the_code(tmp_path):
    log = gate_log({4: 0.0, 3: 1.8, 2: 1.8, 1: 1.8, 0: 1.8})
    with pytest.raises(bench.BenchError, match="code 15"):
        cal.read_pass_two(log, tmp_path, 1.8, 16)


def test_missing_gate_line_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        cal.read_pass_two(gate_log({4: 1.8, 3: 0.0, 2: 0.0, 1: 0.0}), tmp_path, 1.8, 16)


def common_mode_plot(first, second):
    time = np.linspace(0, 1e-6, 11)
    flat = np.ones_like(time)
    return {"time": time, "v(vcm)": 0.6 * flat, "v(ap)": (0.6 + first) * flat, "v(an)": (0.6 + first) * flat,
            "v(bp)": (0.6 + second) * flat, "v(bn)": (0.6 + second) * flat}


@pytest.mark.parametrize("first, second", [(0.01, 0.03), (0.03, 0.01), (-0.03, 0.01)])
def test_common_mode_error_takes_the_worst(first, second):
    plot = common_mode_plot(first, second)
    assert cal.common_mode_error(plot, [("ap", "an"), ("bp", "bn")], 0, 1e-6) == pytest.approx(0.03)


def test_common_mode_far_from_vcm_fails():
    with pytest.raises(bench.BenchError):
        cal.common_mode_error(common_mode_plot(0.01, 1.2), [("ap", "an"), ("bp", "bn")], 0, 1e-6)
