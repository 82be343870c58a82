"""Loop gain by Tian's method, and phase margin, from the raw file of the stb bench."""

import sys

import numpy as np

from . import raw

LOOPS = ("1", "2", "3")
MODES = ("dm", "cm")


def tian(v1, i1, v2, i2):
    """Return ratio T from a voltage-injection run (v1, i1) and a current-injection run (v2, i2).

    The probe source is written from the driving side x to the load side y, so v(x) - v(y) is the injected
    voltage; v is v(x), i the current through the probe from x to y, and the test current is injected into x.
    """
    cross = i1 * v2 - v1 * i2
    return -1 / (1 - 1 / (2 * cross + v1 + i2))


def phase_margin(frequency, loop):
    """Smallest phase margin in degrees over every unity crossing of |T|, which must exist.

    The margin is the angle between T and -1 at the crossing. The sign of T at low frequency is not used, because
    breaking the first integrator's output also opens the filter's own resonator path through R_Q, and T there
    starts near -180 degrees although the closed loop is stable.
    """
    frequency = np.real(np.asarray(frequency))
    loop = np.asarray(loop)
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    crossings = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(crossings) == 0:
        raise ValueError("|T| never crosses unity going down")
    margins = []
    for index in crossings:
        y0, y1 = np.log(magnitude[index]), np.log(magnitude[index + 1])
        weight = y0 / (y0 - y1)
        angle = phase[index] + weight * (phase[index + 1] - phase[index])
        margins.append(180 - abs((angle + 180) % 360 - 180))
    return min(margins)


def loop_gain(voltage_run, current_run, loop, mode):
    """T of op-amp `loop` in mode dm or cm, from the two AC plots of that loop."""
    sign = -1 if mode == "dm" else 1

    def pick(plot):
        v = (plot[f"v(d{loop}p)"] + sign * plot[f"v(d{loop}n)"]) / 2
        i = (plot[f"i(vt{loop}p)"] + sign * plot[f"i(vt{loop}n)"]) / 2
        return v, i

    v1, i1 = pick(voltage_run)
    v2, i2 = pick(current_run)
    return tian(v1, i1, v2, i2)


def margins(path):
    """{(loop, mode): phase margin}. The file holds, for each loop and mode in order, a voltage run then a current run."""
    plots = [plot for plot in raw.read(path) if "frequency" in plot]
    if len(plots) != 2 * len(LOOPS) * len(MODES):
        raise raw.RawError(f"{path}: {len(plots)} AC plots, {2 * len(LOOPS) * len(MODES)} expected")
    found, runs = {}, iter(plots)
    for loop in LOOPS:
        for mode in MODES:
            voltage_run, current_run = next(runs), next(runs)
            found[loop, mode] = phase_margin(voltage_run["frequency"], loop_gain(voltage_run, current_run, loop, mode))
    return found


def main(argv):
    found = margins(argv[0])
    for (loop, mode), value in found.items():
        print(f"pm_{mode}_{loop} = {value:.2f}")
    print(f"pm_dm_deg = {min(value for (loop, mode), value in found.items() if mode == 'dm'):.2f}")
    print(f"pm_cm_deg = {min(value for (loop, mode), value in found.items() if mode == 'cm'):.2f}")


if __name__ == "__main__":
    main(sys.argv[1:])
