"""THD of the differential output of a transient run."""

import sys

import numpy as np

from . import raw


def thd_dbc(samples, cycles, harmonics=9):
    """THD in dBc of a uniformly sampled record that holds exactly `cycles` periods of the tone."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 4 * harmonics * cycles:
        raise ValueError("record too short for the harmonics asked")
    spectrum = np.abs(np.fft.rfft(samples - samples.mean()))
    bins = [cycles * order for order in range(1, harmonics + 1) if cycles * order < len(spectrum)]
    fundamental = spectrum[bins[0]]
    if fundamental <= 0:
        raise ValueError("no tone in the record")
    power = sum(spectrum[index] ** 2 for index in bins[1:])
    return 10 * np.log10(power / fundamental ** 2)


def tone_vpp(samples, cycles):
    """Peak-to-peak amplitude of the fundamental."""
    samples = np.asarray(samples, dtype=float)
    return 4 * np.abs(np.fft.rfft(samples - samples.mean())[cycles]) / len(samples)


def record(path, frequency, start, cycles, plus="v(outp)", minus="v(outn)"):
    """plus - minus over `cycles` periods from `start`, from a raw file written on a uniform time grid."""
    plot = raw.last(path, ["time", plus, minus])
    time = plot["time"]
    step = np.diff(time)
    if len(step) == 0 or np.ptp(step) > 1e-6 * step.mean():
        raise raw.RawError(f"{path}: time grid is not uniform (run linearize first)")
    first = int(round((start - time[0]) / step.mean()))
    count = int(round(cycles / frequency / step.mean()))
    if first < 0 or first + count > len(time):
        raise raw.RawError(f"{path}: the run ends before {cycles} periods from {start:g} s")
    return (plot[plus] - plot[minus])[first:first + count]


def from_raw(path, frequency, start, cycles, plus="v(outp)", minus="v(outn)"):
    return thd_dbc(record(path, frequency, start, cycles, plus, minus), cycles)


def main(argv):
    path, frequency, start, cycles = argv[0], float(argv[1]), float(argv[2]), int(argv[3])
    signal = record(path, frequency, start, cycles)
    print(f"tone_vpp = {tone_vpp(signal, cycles):.4f}")
    print(f"thd_dbc = {thd_dbc(signal, cycles):.3f}")


if __name__ == "__main__":
    main(sys.argv[1:])
