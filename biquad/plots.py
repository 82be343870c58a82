"""The datasheet's plots, drawn from the result records in results/."""

import argparse
import io
import re
import shlex
import sys
import textwrap
from dataclasses import dataclass, field
from pathlib import Path

import matplotlib
import numpy as np
from PIL import Image

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.ticker import LogLocator, NullFormatter, ScalarFormatter

CORNER_HZ = 1.00e6
BUTTERWORTH_Q = 1 / np.sqrt(2)
CODES = range(32)
LIMIT_PCT = 4.0
STRETCH_PCT = 2.0
DPI = 100
FIGURE = re.compile(r"(\w+) = (\S+)")
SUMMARY_FIGURE = re.compile(r"(\w+)=([^,]+)")


class RecordError(ValueError):
    pass


@dataclass
class Table:
    path: Path
    origin: str
    notes: dict
    frequency: np.ndarray
    codes: dict


@dataclass
class Run:
    command: str
    netlist: str = ""
    lines: list = field(default_factory=list)


@dataclass
class Point:
    corner: str
    sample: int
    code: int
    error_pct: float


def butterworth_db(frequency, corner_hz=CORNER_HZ):
    x = np.asarray(frequency, dtype=float) / corner_hz
    return -20 * np.log10(np.abs(1 - x * x + 1j * x / BUTTERWORTH_Q))


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{where}: {text!r} is not a number") from None
    if not np.isfinite(value):
        raise RecordError(f"{where}: {text!r} is not a finite number")
    return value


# csv records

def read_table(path, unit=None, codes=None):
    """'#' lines, a header frequency_hz,code_N,... and rows of numbers."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    comments = []
    while lines and lines[0].startswith("#"):
        comments.append(lines.pop(0).lstrip("#").strip())
    if not comments:
        raise RecordError(f"{path}: no '#' line naming the run that made it")
    if not lines:
        raise RecordError(f"{path}: no header line")

    header = [name.strip() for name in lines[0].split(",")]
    if header[0] != "frequency_hz" or len(set(header)) != len(header):
        raise RecordError(f"{path}: header must be frequency_hz then distinct code_N columns, not {lines[0]!r}")
    columns = {}
    for name in header[1:]:
        match = re.fullmatch(r"code_(\d+)", name)
        if not match:
            raise RecordError(f"{path}: column {name!r} is not code_N")
        columns[int(match[1])] = name
    if not columns:
        raise RecordError(f"{path}: no code columns")
    missing = [f"code_{code}" for code in codes or [] if code not in columns]
    if missing:
        raise RecordError(f"{path}: missing columns {', '.join(missing)}")

    rows = []
    for line_number, line in enumerate(lines[1:], start=len(comments) + 2):
        if line.startswith("#"):
            raise RecordError(f"{path}: '#' line {line_number} after the header")
        words = line.split(",")
        if len(words) != len(header):
            raise RecordError(f"{path}: line {line_number} has {len(words)} fields for {len(header)} columns")
        rows.append([number(word, f"{path} line {line_number}") for word in words])
    if not rows:
        raise RecordError(f"{path}: no data rows")
    table = np.array(rows)
    frequency = table[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise RecordError(f"{path}: frequencies must be positive and rising")

    notes = {}
    for comment in comments[1:]:
        key, equals, value = comment.partition(" = ")
        if equals:
            notes[key.strip()] = value.strip()
    if unit is not None and notes.get("unit") != unit:
        raise RecordError(f"{path}: unit is {notes.get('unit')!r}, the plot wants {unit!r}")
    values = {code: table[:, header.index(name)] for code, name in sorted(columns.items())}
    return Table(path, comments[0], notes, frequency, values)


def read_ac(path):
    return read_table(path, codes=CODES)


def read_spectrum(path, unit, names):
    """A spectrum record of biquad.spectra, with the named figures of each code."""
    table = read_table(path, unit=unit)
    figures = {name: {} for name in names}
    for name in names:
        for code in table.codes:
            key = f"{name} code_{code}"
            if key not in table.notes:
                raise RecordError(f"{path}: no '# {key} = ...' line")
            figures[name][code] = number(table.notes[key], f"{path} {key}")
    return table, figures


# signoff sim records

# the cells that have a layout, in the order that records name them
DRAWN = ("opamp", "rc_array")

def netlist(line):
    """Which drawn cells a 'Not a sign-off.' line of signoff sim says were extracted, and which were not."""
    match = re.match(r"Not a sign-off\. (.+?); runs in ", line)
    if not match:
        raise RecordError(f"not the closing line of signoff sim: {line!r}")
    words = match[1]
    if words.startswith("Schematic of "):
        schematic = {cell.strip() for cell in words.removeprefix("Schematic of ").split(",")}
    elif words in ("Extracted netlists", "Configured netlists"):
        schematic = set()
    else:
        raise RecordError(f"unknown netlist in {line!r}")
    extracted = [cell for cell in DRAWN if cell not in schematic]
    plain = [cell for cell in DRAWN if cell in schematic]
    parts = []
    if extracted:
        parts.append(" and ".join(extracted) + (" extracted from its layout" if len(extracted) == 1
                                                  else " extracted from their layouts"))
    if plain:
        parts.append(" and ".join(plain) + (" from its schematic" if len(plain) == 1 else " from their schematics"))
    return ", ".join(parts)


def read_runs(path):
    """The commands of a record ('$ ' lines), each with the lines it printed and its netlist."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("$ "):
        raise RecordError(f"{path}: the first line must be '$ ' and the command")
    runs = []
    for line in lines:
        if line.startswith("$ "):
            runs.append(Run(line[2:].strip()))
        elif line.startswith("Not a sign-off."):
            runs[-1].netlist = netlist(line)
        else:
            runs[-1].lines.append(line)
    for run in runs:
        if not run.netlist:
            raise RecordError(f"{path}: '{run.command}' has no closing 'Not a sign-off.' line, so it did not finish")
    return runs


def log_netlist(path):
    """The netlist words of the one closing line in a signoff sim log."""
    path = Path(path)
    closing = [line for line in path.read_text().splitlines() if line.startswith("Not a sign-off.")] if path.is_file() else []
    if len(closing) != 1:
        raise RecordError(f"{path}: {len(closing)} closing 'Not a sign-off.' lines, one expected")
    return netlist(closing[0])


def option(command, name):
    words = shlex.split(command)
    if name not in words or words.index(name) + 1 == len(words):
        raise RecordError(f"'{command}' has no {name}")
    return words[words.index(name) + 1]


def run_point(folder, figures, where):
    match = re.fullmatch(r"(.+?)(?:_sample_(\d+))?", folder)
    missing = [name for name in ("code", "corner_err_pct") if name not in figures]
    if missing:
        raise RecordError(f"{where}: no {' or '.join(missing)} for run {folder}")
    code = figures["code"]
    if code != int(code) or not 0 <= code <= 31:
        raise RecordError(f"{where}: code {code:g} of run {folder} is not 0 to 31")
    return Point(match[1], int(match[2] or 0), int(code), figures["corner_err_pct"])


def read_samples(path):
    """The 'per sample:' part of a record: one line for each run folder, nominal and samples."""
    runs = [run for run in read_runs(path) if "per sample:" in run.lines]
    if len(runs) != 1:
        raise RecordError(f"{path}: needs exactly one command with a 'per sample:' part, found {len(runs)}")
    run = runs[0]
    points = []
    part = run.lines[run.lines.index("per sample:") + 1:]
    for line_number, line in enumerate(part, start=1):
        if not line.strip():
            continue
        where = f"{path} per-sample line {line_number}"
        folder, colon, rest = line.partition(": ")
        if not colon or not re.fullmatch(r"[\w.+-]+", folder) or FIGURE.sub("", rest).strip():
            raise RecordError(f"{where}: cannot read {line!r}")
        pairs = FIGURE.findall(rest)
        names = [name for name, _ in pairs]
        if len(set(names)) != len(names):
            raise RecordError(f"{where}: a figure printed twice in {line!r}")
        points.append(run_point(folder, {name: number(value, where) for name, value in pairs}, where))
    if not points:
        raise RecordError(f"{path}: the 'per sample:' part is empty")

    # every corner asked for, its nominal run and the samples asked for
    samples = int(option(run.command, "--samples"))
    corners = option(run.command, "--corner").split(",")
    strays = sorted({point.corner for point in points} - set(corners))
    if strays:
        raise RecordError(f"{path}: runs at {', '.join(strays)}, which the command did not ask for")
    for corner in corners:
        mine = [point for point in points if point.corner == corner]
        nominal = sum(point.sample == 0 for point in mine)
        if nominal != 1 or len(mine) - nominal != samples:
            raise RecordError(f"{path}: {corner} has {nominal} nominal runs and {len(mine) - nominal} samples, "
                              f"the command asked for 1 and {samples}")
    return run, points


def read_nominal(path, bench="cal"):
    """The nominal runs that signoff sim summarised as '<bench> CORNER: name=value, ...'."""
    found = []
    for run in read_runs(path):
        points = []
        for line in run.lines:
            match = re.match(rf"{bench} ([\w.+-]+): (.*)$", line)
            if match:
                where = f"{path} '{bench} {match[1]}'"
                figures = {name: value for name, value in SUMMARY_FIGURE.findall(match[2])}
                wanted = {name: number(figures[name], where) for name in ("code", "corner_err_pct") if name in figures}
                points.append(run_point(match[1], wanted, where))
        if points:
            found.append((run, points))
    if not found:
        raise RecordError(f"{path}: no '{bench} CORNER: ...' lines")
    return found


# drawing

def caption(figure, sources):
    text = "\n".join(textwrap.fill(f"{path}: {origin}", 130, subsequent_indent="    ") for path, origin in sources)
    figure.text(0.01, 0.01, text, fontsize=6, va="bottom", ha="left", family="monospace")


def finish(figure, out, sources, bottom):
    caption(figure, sources)
    figure.subplots_adjust(bottom=bottom)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    picture = io.BytesIO()
    figure.savefig(picture, dpi=DPI, format="png")
    plt.close(figure)

    # a palette of 128 colours, because the anti-aliased curves of 32 codes alone make a PNG of about 120 kB
    with Image.open(picture) as image:
        image.convert("RGB").quantize(colors=128).save(out, optimize=True)


def plot_ac(record, out):
    table = read_ac(record)
    figure, axes = plt.subplots(figsize=(7, 4.4))
    colours = plt.get_cmap("viridis")
    for code, gain in table.codes.items():
        axes.semilogx(table.frequency, gain, color=colours(code / 31), linewidth=0.8)
    axes.semilogx(table.frequency, butterworth_db(table.frequency), "k--", linewidth=1.2,
                  label="ideal Butterworth, 1.00 MHz, Q 0.707")

    bar = figure.colorbar(plt.cm.ScalarMappable(plt.Normalize(0, 31), colours), ax=axes, pad=0.02)
    bar.set_label("capacitor code")
    axes.set_xlim(table.frequency[0], table.frequency[-1])
    axes.set_ylim(max(np.min([gain.min() for gain in table.codes.values()]), -80) - 2, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("differential gain (dB)")
    axes.set_title("AC response at tt, codes 0 to 31", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left", fontsize=8)
    finish(figure, out, [(table.path, table.origin)], 0.2)


def plot_corner(record, out, nominal_records=()):
    run, points = read_samples(record)
    extra = [(path, found) for path in nominal_records for found in read_nominal(path)]
    corners = list(dict.fromkeys(option(run.command, "--corner").split(",")
                                 + [point.corner for _, (_, found) in extra for point in found]))
    place = {corner: index for index, corner in enumerate(corners)}

    figure, (error_axes, code_axes) = plt.subplots(2, 1, figsize=(7.4, 5.6), sharex=True,
                                                   gridspec_kw={"height_ratios": [2.2, 1]})
    error_axes.axhspan(-STRETCH_PCT, STRETCH_PCT, color="tab:green", alpha=0.12, label="stretch, +-2 %")
    for limit in (-LIMIT_PCT, LIMIT_PCT):
        error_axes.axhline(limit, color="tab:red", linewidth=1, label="limit, +-4 %" if limit > 0 else None)

    # samples spread sideways so that equal codes stay visible
    samples = [point for point in points if point.sample]
    spread = {corner: np.linspace(-0.25, 0.25, max(sum(p.corner == corner for p in samples), 2)) for corner in corners}
    offsets = [spread[point.corner][sorted(p.sample for p in samples if p.corner == point.corner).index(point.sample)]
               for point in samples]
    name = Path(record).name
    for axes, value in ((error_axes, "error_pct"), (code_axes, "code")):
        axes.plot([place[p.corner] + offset for p, offset in zip(samples, offsets)],
                  [getattr(p, value) for p in samples], "o", markersize=4, markerfacecolor="none",
                  color="tab:blue", label=f"samples, {name}")
        axes.plot([place[p.corner] for p in points if not p.sample], [getattr(p, value) for p in points if not p.sample],
                  "o", markersize=8, color="tab:blue", label=f"nominal, {name}")
        for path, (other, found) in extra:
            axes.plot([place[p.corner] for p in found], [getattr(p, value) for p in found], "D", markersize=6,
                      color="tab:orange", label=f"nominal, {Path(path).name}")

    error_axes.set_ylabel("corner error after\ncalibration (%)")
    error_axes.set_title("Calibrated -3 dB corner against 1.00 MHz", fontsize=10)
    error_axes.legend(fontsize=6.5, loc="upper left", ncol=2)
    low, high = error_axes.get_ylim()
    error_axes.set_ylim(min(low, -LIMIT_PCT - 1), max(high, LIMIT_PCT + 3))
    code_axes.set_ylabel("latched code")
    code_axes.set_ylim(-2, 33)
    code_axes.set_yticks([0, 8, 16, 24, 31])
    code_axes.set_xticks(range(len(corners)), corners, rotation=15, fontsize=8)
    for axes in (error_axes, code_axes):
        axes.grid(True, linewidth=0.3)
    sources = [(record, f"$ {run.command} ({run.netlist})")]
    sources += [(path, f"$ {other.command} ({other.netlist})") for path, (other, _) in extra]
    finish(figure, out, sources, 0.14 + 0.035 * len(sources))


def plot_thd(record, out):
    table, figures = read_spectrum(record, "dBc", ["thd_dbc", "tone_vpp"])
    thd, tone_vpp = figures["thd_dbc"], figures["tone_vpp"]
    tone_hz = number(table.notes.get("tone_hz", ""), f"{record} tone_hz")
    harmonics = [order for order in range(2, 10) if order * tone_hz <= table.frequency[-1]]

    figure, axes = plt.subplots(figsize=(7, 4.2))
    for order in harmonics:
        axes.axvline(order * tone_hz / 1e3, color="grey", linewidth=0.6, linestyle=":")
        axes.annotate(f"H{order}", (order * tone_hz / 1e3, 1), xycoords=("data", "axes fraction"),
                      xytext=(0, 2), textcoords="offset points", ha="center", fontsize=7)
    for (code, level), marker in zip(table.codes.items(), "osD^v"):
        axes.plot(table.frequency / 1e3, level, marker, markersize=5, markerfacecolor="none",
                  label=f"code {code}, THD {thd[code]:.1f} dBc, tone {tone_vpp[code]:.3f} Vpp")

    axes.set_xlim(0, table.frequency[-1] / 1e3 + 25)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("differential output (dBc)")
    axes.set_title(f"Output spectrum at tt, {tone_hz / 1e3:g} kHz tone, {table.notes.get('window', '')}",
                   fontsize=10, pad=14)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="center right")
    finish(figure, out, [(table.path, table.origin)], 0.2)


def plot_noise(record, out):
    table, figures = read_spectrum(record, "nV/sqrt(Hz)", ["noise_uvrms"])
    band = f"{table.frequency[0] / 1e3:.3g} kHz to {table.frequency[-1] / 1e6:.3g} MHz"
    figure, axes = plt.subplots(figsize=(7, 4.2))
    for code, density in table.codes.items():
        axes.loglog(table.frequency, density, linewidth=1.2,
                    label=f"code {code}, {figures['noise_uvrms'][code]:.1f} uVrms from {band}")
    axes.set_xlim(table.frequency[0], table.frequency[-1])
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/sqrt(Hz))")
    axes.yaxis.set_major_locator(LogLocator(subs=(1, 2, 3, 4, 6, 8)))
    axes.yaxis.set_major_formatter(ScalarFormatter())
    axes.yaxis.set_minor_formatter(NullFormatter())
    axes.set_title("Differential output noise density at tt", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="lower left")
    finish(figure, out, [(table.path, table.origin)], 0.2)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m biquad.plots")
    kinds = parser.add_subparsers(dest="kind", required=True)
    for kind in ("ac", "corner", "thd", "noise"):
        one = kinds.add_parser(kind)
        one.add_argument("record")
        one.add_argument("png")
        if kind == "corner":
            one.add_argument("--nominal", action="append", default=[], help="more records with 'cal CORNER:' lines")
    kinds.add_parser("netlist", help="the netlist words of a signoff sim log").add_argument("log")
    args = parser.parse_args(argv)
    try:
        if args.kind == "netlist":
            print(log_netlist(args.log))
        elif args.kind == "corner":
            plot_corner(args.record, args.png, args.nominal)
        else:
            {"ac": plot_ac, "thd": plot_thd, "noise": plot_noise}[args.kind](args.record, args.png)
    except RecordError as error:
        sys.exit(f"biquad.plots: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
