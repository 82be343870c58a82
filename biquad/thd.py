"""THD of the differential output of a transient run."""

import sys

import numpy as np

from .bench import thd_dbc, tone_record


def tone_vpp(samples, cycles):
    """Peak-to-peak amplitude of the fundamental."""
    samples = np.asarray(samples, dtype=float)
    return 4 * np.abs(np.fft.rfft(samples - samples.mean())[cycles]) / len(samples)


def from_raw(path, frequency, start, cycles, plus="v(outp)", minus="v(outn)"):
    return thd_dbc(tone_record(path, frequency, start, cycles, plus, minus), cycles)


def main(argv):
    path, frequency, start, cycles = argv[0], float(argv[1]), float(argv[2]), int(argv[3])
    signal = tone_record(path, frequency, start, cycles)
    print(f"tone_vpp = {tone_vpp(signal, cycles):.4f}")
    print(f"thd_dbc = {thd_dbc(signal, cycles):.3f}")


if __name__ == "__main__":
    main(sys.argv[1:])
