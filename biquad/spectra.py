"""Spectrum records of the thd and noise benches, from the run folders that signoff sim left."""

import re
import shlex
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import raw
from .bench import thd_dbc, tone_record
from .plots import RecordError, option, read_runs

TOP_HZ = 1.1e6
NOISE_MATCH = 0.03


def thd_window(config):
    """Tone, start and cycles from the thd bench's post command in the configuration."""
    try:
        benches = tomllib.loads(Path(config).read_text()).get("bench", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"{config}: {error}") from None
    posts = [bench.get("post", "") for bench in benches if bench.get("name") == "thd"]
    words = shlex.split(posts[0]) if len(posts) == 1 else []
    if "biquad.thd" not in words or len(words) < words.index("biquad.thd") + 5:
        raise RecordError(f"{config}: the thd bench has no post 'python3 -m biquad.thd RAW TONE START CYCLES'")
    tone, start, cycles = words[words.index("biquad.thd") + 2:][:3]
    return float(tone), float(start), int(cycles)


def code_folders(spec, bench):
    """{code: run folder} of one bench, which ran at one corner."""
    folders = {}
    for folder in sorted(Path(spec, bench).glob("*")):
        match = re.fullmatch(r"(.+)_code_(\d+)", folder.name)
        if not match:
            raise RecordError(f"{folder}: not a CORNER_code_N run folder")
        folders[int(match[2])] = folder
    if not folders:
        raise RecordError(f"{Path(spec, bench)}: no run folders")
    corners = {folder.name.rsplit("_code_", 1)[0] for folder in folders.values()}
    if len(corners) != 1:
        raise RecordError(f"{Path(spec, bench)}: runs at {', '.join(sorted(corners))}, one corner expected")
    return dict(sorted(folders.items()))


def printed(folder, name):
    """The one value that a run's logs print as 'name = number'."""
    values = []
    for log in sorted(folder.glob("*.log")):
        values += re.findall(rf"^{name}\s*=\s*(\S+)\s*$", log.read_text(errors="replace"), re.MULTILINE)
    if len(values) != 1:
        raise RecordError(f"{folder}: {name} printed {len(values)} times, once expected")
    try:
        return float(values[0])
    except ValueError:
        raise RecordError(f"{folder}: {name} = {values[0]!r} is not a number") from None


def thd_spectrum(folder, tone_hz, start_s, cycles):
    """(frequency, dBc against the tone, THD in dBc) of the bench's own window."""
    signal = tone_record(folder / "thd.raw", tone_hz, start_s, cycles)
    magnitude = np.abs(np.fft.rfft(signal - signal.mean()))
    frequency = np.arange(len(magnitude)) * tone_hz / cycles
    kept = slice(1, int(np.searchsorted(frequency, TOP_HZ * (1 + 1e-9), side="right")))
    with np.errstate(divide="ignore"):
        level = 20 * np.log10(magnitude[kept] / magnitude[cycles])
    if not np.all(np.isfinite(level)):
        raise RecordError(f"{folder}: a bin of the spectrum is empty")
    distortion = thd_dbc(signal, cycles)
    bench = printed(folder, "thd_dbc")
    if abs(distortion - bench) > 0.002:
        raise RecordError(f"{folder}: THD over this window is {distortion:.3f} dBc, the bench printed {bench:.3f}")
    return frequency[kept], level, bench


def noise_spectrum(folder):
    """(frequency, density in nV/sqrt(Hz), integrated uVrms) of a noise run."""
    path = folder / "noise_spectrum.raw"
    for plot in reversed(raw.read(path)):
        names = [name for name in plot if name.endswith("onoise_spectrum")]
        if "frequency" in plot and len(names) == 1:
            break
    else:
        raise RecordError(f"{path}: no plot holds frequency and onoise_spectrum")
    frequency = np.real(plot["frequency"])
    density = np.abs(plot[names[0]]) * 1e9
    bench = printed(folder, "noise_uvrms")

    # the density must add up to the bench's own integral, or it is not the same run
    total = np.sqrt(np.trapezoid(density ** 2, frequency)) / 1e3
    if abs(total / bench - 1) > NOISE_MATCH:
        raise RecordError(f"{path}: the density integrates to {total:.2f} uVrms, the bench printed {bench:.2f}")
    return frequency, density, bench


def write_record(path, origin, notes, frequency, columns, digits=5):
    rows = np.column_stack([frequency, *columns.values()])
    lines = [f"# {origin}", *(f"# {key} = {value}" for key, value in notes.items()),
             ",".join(["frequency_hz", *(f"code_{code}" for code in columns)])]
    lines += [",".join([f"{row[0]:.6g}", *(f"{value:.{digits}g}" for value in row[1:])]) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def thd_record(spec, config):
    tone_hz, start_s, cycles = thd_window(config)
    notes = {"unit": "dBc", "tone_hz": f"{tone_hz:g}",
             "window": f"{cycles} cycles from {start_s * 1e6:g} us, rectangular"}
    columns, grid = {}, None
    for code, folder in code_folders(spec, "thd").items():
        frequency, level, distortion = thd_spectrum(folder, tone_hz, start_s, cycles)
        if grid is not None and not np.array_equal(frequency, grid):
            raise RecordError(f"{folder}: its bins differ from the other codes'")
        grid, columns[code] = frequency, level
        notes[f"run code_{code}"] = folder
        notes[f"thd_dbc code_{code}"] = f"{distortion:g}"
        notes[f"tone_vpp code_{code}"] = f"{printed(folder, 'tone_vpp'):g}"
    return notes, grid, columns


def noise_record(spec):
    notes = {"unit": "nV/sqrt(Hz)"}
    columns, grid = {}, None
    for code, folder in code_folders(spec, "noise").items():
        frequency, density, total = noise_spectrum(folder)
        if grid is not None and not np.allclose(frequency, grid, rtol=1e-9):
            raise RecordError(f"{folder}: its frequencies differ from the other codes'")
        grid, columns[code] = frequency, density
        notes[f"run code_{code}"] = folder
        notes[f"noise_uvrms code_{code}"] = f"{total:g}"
    return notes, grid, columns


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 -m biquad.spectra SIGNOFF_LOG RESULTS_FOLDER")
    log, results = argv
    try:
        runs = read_runs(log)
        if len(runs) != 1:
            raise RecordError(f"{log}: {len(runs)} commands, one expected")
        run = runs[0]
        words = shlex.split(run.command)
        if words[:2] != ["signoff", "sim"] or len(words) < 3:
            raise RecordError(f"{log}: '{run.command}' is not a signoff sim command")
        spec = Path(option(run.command, "--out"), "spec")
        origin = f"$ {run.command} ({run.netlist})"
        records = {"thd_spectrum.csv": thd_record(spec, words[2]), "noise_spectrum.csv": noise_record(spec)}
    except (RecordError, raw.RawError, ValueError) as error:
        sys.exit(f"biquad.spectra: {error}")

    # both records or neither
    for name, (notes, frequency, columns) in records.items():
        write_record(Path(results, name), origin, notes, frequency, columns)


if __name__ == "__main__":
    main(sys.argv[1:])
