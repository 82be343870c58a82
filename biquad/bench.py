"""Helpers shared by the command benches, their post scripts and the records."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from . import raw


class BenchError(RuntimeError):
    pass


def signoff_environment(numbers):
    """The run's header, netlist and folder, then the named corner figures, as signoff sets them."""
    try:
        paths = [os.environ[f"SIGNOFF_{name}"] for name in ("HEADER", "NETLIST", "DIR")]
        values = [float(os.environ[f"SIGNOFF_{name}"]) for name in numbers]
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; run the bench through signoff") from None
    return (*paths, *values)


def run(folder, name, text, title, klu=True):
    deck = Path(folder) / f"{name}.sp"
    # KLU solves the extracted array's matrix about twice as fast as the default solver, with the same figures, but
    # it breaks .noise
    solver = ".options klu\n" if klu else ""
    deck.write_text(f"* {title} {name}\n{text}\n{solver}.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    bad = [line for line in log.split("\n") if re.search(r"^\s*(Error|ERROR|Fatal)\b|error:|Timestep too small|simulation\(s\) aborted", line)]
    if done.returncode or bad:
        raise BenchError(f"ngspice {name}: {(bad or ['exit code %d' % done.returncode])[0].strip()}")
    return log


def differential_response(path):
    """Frequency and (outp - outn) / (inp - inn) of the last AC plot of a raw file that holds them."""
    plot = raw.last(path, ["frequency", "v(outp)", "v(outn)", "v(inp)", "v(inn)"])
    return np.real(plot["frequency"]), (plot["v(outp)"] - plot["v(outn)"]) / (plot["v(inp)"] - plot["v(inn)"])


def minus_3db_hz(frequency, response):
    """-3 dB frequency of a response, against its gain at the lowest frequency."""
    gain = 20 * np.log10(np.abs(response))
    level = gain[0] - 10 * np.log10(2)
    below = np.nonzero(gain < level)[0]
    if len(below) == 0 or below[0] == 0:
        raise BenchError("no -3 dB point in the sweep")
    index = below[0] - 1
    share = (gain[index] - level) / (gain[index] - gain[index + 1])
    return float(np.exp(np.log(frequency[index]) + share * np.log(frequency[index + 1] / frequency[index])))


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


def tone_record(path, frequency, start, cycles, plus="v(outp)", minus="v(outn)"):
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
