"""Reader for ngspice raw files, binary or ASCII."""

from pathlib import Path

import numpy as np


class RawError(ValueError):
    pass


def read(path):
    """Return the plots of a raw file as a list of dicts {vector name in lower case: numpy array}."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no raw file")
    data = path.read_bytes()
    plots, position = [], 0
    while position < len(data):
        plot, position = _plot(data, position, path)
        plots.append(plot)
    if not plots:
        raise RawError(f"{path}: empty raw file")
    return plots


def last(path, vectors):
    """The last plot of a file that holds every named vector."""
    for plot in reversed(read(path)):
        if all(name.lower() in plot for name in vectors):
            return plot
    raise RawError(f"{path}: no plot holds {', '.join(vectors)}")


def _plot(data, position, path):
    header = {}
    names = []
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends early")
        line = data[position:end].decode("ascii", "replace").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = _count(header, "no. variables", path)
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawError(f"{path}: variable list ends early")
                words = data[position:end].decode("ascii", "replace").split()
                position = end + 1
                if len(words) < 3:
                    raise RawError(f"{path}: garbled variable line {words}")
                names.append(words[1].lower())
        elif key in ("binary", "values"):
            break
        elif key:
            header[key] = value.strip()
    variables = _count(header, "no. variables", path)
    points = _count(header, "no. points", path)
    if len(names) != variables or not names:
        raise RawError(f"{path}: {len(names)} variables listed, {variables} declared")
    complex_values = "complex" in header.get("flags", "").lower()
    width = 2 if complex_values else 1
    if key == "binary":
        size = points * variables * width * 8
        if position + size > len(data):
            raise RawError(f"{path}: {points} points declared, the file is cut short")
        values = np.frombuffer(data, dtype="<f8", count=points * variables * width, offset=position)
        position += size
    else:
        values, position = _ascii(data, position, points, variables, width, path)
    values = values.reshape(points, variables, width)
    if not np.all(np.isfinite(values)):
        raise RawError(f"{path}: values that are not finite numbers")
    table = values[..., 0] + 1j * values[..., 1] if complex_values else values[..., 0]
    plot = {name: table[:, index].copy() for index, name in enumerate(names)}
    plot["__plotname__"] = header.get("plotname", "")
    while position < len(data) and data[position:position + 1] in (b"\n", b"\r"):
        position += 1
    return plot, position


def _count(header, key, path):
    try:
        count = int(header[key])
    except (KeyError, ValueError):
        raise RawError(f"{path}: header has no valid '{key}'") from None
    if count < 0:
        raise RawError(f"{path}: negative '{key}'")
    return count


def _ascii(data, position, points, variables, width, path):
    numbers = []
    text = data[position:].decode("ascii", "replace").split("\n")
    used = 0
    for line in text:
        used += len(line) + 1
        if len(numbers) == points * variables * width:
            if line.strip():
                used -= len(line) + 1
                break
            continue
        words = line.split()
        if not words:
            continue
        if len(numbers) % (variables * width) == 0:
            words = words[1:]
        for word in words:
            for part in word.split(","):
                try:
                    numbers.append(float(part))
                except ValueError:
                    raise RawError(f"{path}: garbled value {part!r}") from None
    if len(numbers) != points * variables * width:
        raise RawError(f"{path}: {len(numbers)} values for {points} points of {variables} variables")
    return np.array(numbers), position + used
