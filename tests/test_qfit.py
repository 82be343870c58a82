import numpy as np
import pytest

from biquad import qfit, raw
from rawfile import write

FREQUENCY = np.logspace(3, 7, 401)


def ac_file(path, responses):
    """One AC plot for each response, in order, in one raw file."""
    parts = []
    for index, response in enumerate(responses):
        part = path.with_name(f"{path.stem}_{index}.raw")
        write(part, {"frequency": FREQUENCY, "v(outp)": 0.8 + response / 2, "v(outn)": 0.8 - response / 2,
                     "v(inp)": np.full(len(FREQUENCY), 0.5 + 0j), "v(inn)": np.full(len(FREQUENCY), -0.5 + 0j)},
              complex_values=True, plotname="AC Analysis")
        parts.append(part.read_bytes())
    path.write_bytes(b"".join(parts))
    return path


@pytest.mark.parametrize("q", [0.5, 0.69, 0.7071, 0.74, 1.4])
def test_known_q(q):
    gain, f0, fitted, residual = qfit.fit(FREQUENCY, qfit.lowpass(FREQUENCY, 0.97, 1.12e6, q))
    assert fitted == pytest.approx(q, rel=1e-6)
    assert f0 == pytest.approx(1.12e6, rel=1e-6)
    assert gain == pytest.approx(0.97, rel=1e-6)
    assert residual < 1e-6


def test_far_pole_moves_q_little():
    response = qfit.lowpass(FREQUENCY, 1.0, 1e6, 0.7071) / (1 + 1j * FREQUENCY / 500e6)
    assert qfit.fit(FREQUENCY, response)[2] == pytest.approx(0.7071, rel=0.005)


@pytest.mark.parametrize("first, second", [(0.69, 0.74), (0.74, 0.69)])
def test_the_last_plot_is_fitted(tmp_path, first, second):
    path = ac_file(tmp_path / "q.raw", [qfit.lowpass(FREQUENCY, 1.0, 1e6, q) for q in (first, second)])
    assert qfit.from_raw(path)[2] == pytest.approx(second, rel=1e-6)


def test_butterworth_error_sign(capsys, tmp_path):
    path = ac_file(tmp_path / "q.raw", [qfit.lowpass(FREQUENCY, 1.0, 1e6, 0.75)])
    qfit.main([str(path)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["q_err_pct"]) == pytest.approx(100 * (0.75 * np.sqrt(2) - 1), abs=1e-3)
    assert float(printed["f0_hz"]) == pytest.approx(1e6, rel=1e-6)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(raw.RawError):
        qfit.from_raw(tmp_path / "q.raw")


def test_flat_response_fails():
    with pytest.raises(ValueError):
        qfit.fit(FREQUENCY, np.ones(len(FREQUENCY), dtype=complex))


def test_first_order_response_fails():
    with pytest.raises(ValueError):
        qfit.fit(FREQUENCY, 1 / (1 + 1j * FREQUENCY / 1e6))


def test_not_finite_fails():
    response = qfit.lowpass(FREQUENCY, 1.0, 1e6, 0.7071)
    response[50] = np.nan
    with pytest.raises(ValueError):
        qfit.fit(FREQUENCY, response)
