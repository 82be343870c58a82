"""Fit of a second-order low-pass to the magnitude of the filter's AC response: gain, f0 and Q."""

import sys

import numpy as np
from scipy.optimize import least_squares

from .bench import BenchError, differential_response, minus_3db_hz

BUTTERWORTH_Q = 1 / np.sqrt(2)
FIT_FLOOR_DB = -10.0
RESIDUAL_LIMIT_DB = 0.05


def lowpass(frequency, gain, f0, q):
    """H(f) = K / (1 - (f / f0)^2 + j f / (f0 Q))."""
    x = np.asarray(frequency) / f0
    return gain / (1 - x * x + 1j * x / q)


def first_guess(frequency, response):
    """Linear least squares on 1 / H = (1 - w^2 / w0^2 + j w / (w0 Q)) / K."""
    inverse = 1 / response
    real = np.stack([np.ones_like(frequency), frequency ** 2], axis=1)
    (a, b), *_ = np.linalg.lstsq(real, inverse.real, rcond=None)
    c = np.sum(inverse.imag * frequency) / np.sum(frequency ** 2)
    if a <= 0 or b >= 0 or c <= 0:
        raise ValueError("the response is not a second-order low-pass")
    f0 = np.sqrt(-a / b)
    return 1 / a, f0, a / (f0 * c)


def fit(frequency, response):
    """(K, f0, Q, largest residual in dB) over the band down to FIT_FLOOR_DB below the low-frequency gain."""
    frequency = np.real(np.asarray(frequency, dtype=complex))
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape or len(frequency) < 10:
        raise ValueError("frequency and response must be two vectors of ten points or more")
    if not np.all(np.isfinite(response)) or np.any(response == 0):
        raise ValueError("the response holds zeros or values that are not finite")
    level = 20 * np.log10(np.abs(response))
    band = np.nonzero(level < level[0] + FIT_FLOOR_DB)[0]
    stop = band[0] if len(band) else len(frequency)
    if stop < 10:
        raise ValueError("fewer than ten points above the fit floor")
    frequency, response = frequency[:stop], response[:stop]
    start = np.array(first_guess(frequency, response))

    # magnitude only, because the op-amps add a few degrees of phase that no second-order term holds
    def misfit(parameters):
        return np.log(np.abs(lowpass(frequency, *parameters) / response))

    solution = least_squares(misfit, start, x_scale=np.abs(start))
    if not solution.success:
        raise ValueError(f"the fit did not converge: {solution.message}")
    gain, f0, q = solution.x
    residual = np.max(np.abs(solution.fun)) * 20 / np.log(10)
    if residual > RESIDUAL_LIMIT_DB:
        raise ValueError(f"the best second-order fit is {residual:.3f} dB off")
    return gain, f0, q, residual


def from_raw(path):
    return fit(*differential_response(path))


def main(argv):
    frequency, response = differential_response(argv[0])
    gain, f0, q, residual = fit(frequency, response)
    print(f"corner_hz = {minus_3db_hz(frequency, response):.6g}")
    print(f"gain_db = {20 * np.log10(abs(gain)):.4f}")
    print(f"f0_hz = {f0:.6g}")
    print(f"q = {q:.5f}")
    print(f"q_err_pct = {100 * (q / BUTTERWORTH_Q - 1):.3f}")
    print(f"fit_residual_db = {residual:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ValueError, IndexError, BenchError) as error:
        print(f"qfit: {error}", file=sys.stderr)
        sys.exit(1)
