import numpy as np
import pytest

from biquad import stb


def two_pole(frequency, gain, first, second):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def analytic_margin(gain, first, second):
    frequency = np.logspace(0, 12, 2_000_001)
    loop = two_pole(frequency, gain, first, second)
    index = np.argmin(np.abs(np.abs(loop) - 1))
    return 180 + np.degrees(np.angle(loop[index]))


def test_two_pole_margin():
    frequency = np.logspace(2, 10, 801)
    loop = two_pole(frequency, 1e4, 1e3, 20e6)
    assert stb.phase_margin(frequency, loop) == pytest.approx(analytic_margin(1e4, 1e3, 20e6), abs=0.1)


def test_margin_below_the_limit_is_told_apart():
    frequency = np.logspace(2, 10, 801)
    loop = two_pole(frequency, 1e4, 1e3, 5e6)
    margin = stb.phase_margin(frequency, loop)
    assert margin == pytest.approx(analytic_margin(1e4, 1e3, 5e6), abs=0.1)
    assert margin < 45


@pytest.mark.parametrize("margins", [(60.0, 30.0), (30.0, 60.0)])
def test_worst_of_two_crossings(margins):
    frequency = np.logspace(3, 9, 601)
    level = np.interp(np.log10(frequency), [3, 5, 6, 7, 9], [1.0, -0.3, 0.3, -1.0, -2.0])
    phase = np.where(np.log10(frequency) < 5.5, margins[0] - 180, margins[1] - 180)
    loop = 10 ** level * np.exp(1j * np.radians(phase))
    loop[0] = 10.0
    assert stb.phase_margin(frequency, loop) == pytest.approx(min(margins), abs=1e-6)


def test_no_crossing_fails():
    frequency = np.logspace(2, 10, 81)
    with pytest.raises(ValueError):
        stb.phase_margin(frequency, 0.5 * np.ones_like(frequency))


def test_margin_is_the_angle_to_minus_one():
    # a loop that starts near -180 degrees, as the first integrator's does, and crosses unity at -100 degrees
    frequency = np.logspace(2, 9, 701)
    level = np.interp(np.log10(frequency), [2, 9], [4.0, -1.0])
    phase = np.interp(np.log10(frequency), [2, 5, 9], [-179.0, -90.0, -110.0])
    loop = 10 ** level * np.exp(1j * np.radians(phase))
    crossing = np.interp(0.0, level[::-1], np.log10(frequency)[::-1])
    expected = 180 + np.interp(crossing, [5, 9], [-90.0, -110.0])
    assert stb.phase_margin(frequency, loop) == pytest.approx(expected, abs=0.05)


def test_tian_recovers_a_known_loop():
    # a voltage-controlled source of gain -a behind ro drives node x, with rl at x and ri behind the probe
    a, ro, rl, ri = 37 / 3, 5 / 7, 17 / 19, 11 / 13

    def run(injected_volts, injected_amps):
        # unknowns vx, vy, i with vx - vy = injected_volts and the test current into x
        matrix = np.array([[-1 / ro - 1 / rl, -a / ro, -1], [1, -1, 0], [0, -1 / ri, 1]])
        right = np.array([-injected_amps, injected_volts, 0])
        vx, _, current = np.linalg.solve(matrix, right)
        return vx, current

    v1, i1 = run(1, 0)
    v2, i2 = run(0, 1)
    parallel = rl * ri / (rl + ri)
    assert stb.tian(v1, i1, v2, i2) == pytest.approx(a * parallel / (ro + parallel), rel=1e-9)
