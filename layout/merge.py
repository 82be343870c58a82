import re
import sys
from collections import defaultdict

TRANSISTOR = re.compile(r"fet|[np]mos", re.I)
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", re.I)
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
AREAS = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
COUNTS = ("m", "mult")


class Unreadable(Exception):
    pass


def number(text, where):
    found = NUMBER.fullmatch(text)
    if not found:
        raise Unreadable(f"{where}: {text!r} is not a number")
    return float(found[1]) * SCALES.get((found[2] or "").lower(), 1)


def statements(text):
    """(first line number, the physical lines) of each statement, with '+' lines joined to the one above."""
    found = []
    for index, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not found or found[-1][1][0].lstrip()[:1] in ("", "*"):
                raise Unreadable(f"line {index}: a continuation with no statement above it")
            found[-1][1].append(line)
        else:
            found.append((index, [line]))
    return found


def element(index, lines):
    """(name, nodes, model, {key: value}) of an element line, or None for comments, cards and blank lines."""
    words = " ".join([lines[0], *(line[1:] for line in lines[1:])]).split()
    if not words or words[0][0] in "*.":
        return None
    if not words[0][0].isalpha():
        raise Unreadable(f"line {index}: {lines[0]!r} is no element, card or comment")
    where = f"line {index} ({words[0]})"
    split = next((n for n, word in enumerate(words) if "=" in word), len(words))
    values = {}
    for word in words[split:]:
        key, _, value = word.partition("=")
        if not key or not value or "=" in value:
            raise Unreadable(f"{where}: {word!r} is not a parameter")
        values[key.lower()] = value
    positional = words[1:split]
    if words[0][0] in "CcRr" and len(positional) < 2 + ("r" not in values and "c" not in values):
        raise Unreadable(f"{where}: a capacitor or resistor needs two nodes and a value")
    if words[0][0] in "XxMm" and not positional:
        raise Unreadable(f"{where}: no nodes or model")
    model = positional[-1] if words[0][0] in "XxMm" else ""
    return words[0], positional[:-1] if model else positional, model, values


def transistor(index, found):
    name, nodes, model, values = found
    where = f"line {index} ({name})"
    if len(nodes) != 4:
        raise Unreadable(f"{where}: a transistor needs drain, gate, source and bulk, and has {len(nodes)} nodes")
    for key in ("w", "l", *AREAS):
        if key not in values:
            raise Unreadable(f"{where}: no {key}")
    sizes = {key: number(value, where) for key, value in values.items() if key in ("w", "l", *AREAS, *COUNTS)}
    for key in COUNTS:
        if key in sizes and (sizes[key] < 1 or sizes[key] != round(sizes[key])):
            raise Unreadable(f"{where}: {key} = {values[key]} is no whole count")
    return sizes


def merge(text):
    """The netlist with parallel fingers merged, and (transistors before, devices after)."""
    found = statements(text)
    groups, order, subcircuit = defaultdict(list), [], ""
    for index, lines in found:
        head = lines[0].split()
        if head and head[0].lower() == ".subckt":
            subcircuit = head[1] if len(head) > 1 else ""
        if head and head[0].lower() == ".ends":
            subcircuit = ""
        parsed = element(index, lines)
        if not parsed or parsed[0][0] not in "XxMm" or not TRANSISTOR.search(parsed[2]):
            order.append(lines)
            continue
        sizes = transistor(index, parsed)
        name, (drain, gate, source, bulk), model, values = parsed
        others = tuple(sorted((key, value) for key, value in values.items() if key not in ("w", "l", *AREAS, *COUNTS)))
        counts = tuple(sizes.get(key, 1) for key in COUNTS)
        key = (subcircuit, frozenset((drain, source)), gate, bulk, model.lower(), sizes["w"], sizes["l"], counts, others)
        if key not in groups:
            order.append(key)
        groups[key].append((parsed, sizes, lines))

    out, devices = [], 0
    for entry in order:
        if isinstance(entry, list):
            out += entry
            continue
        fingers = groups[entry]
        devices += 1
        if len(fingers) == 1:
            out += fingers[0][2]
            continue
        (name, nodes, model, values), sizes, _ = fingers[0]
        totals = dict.fromkeys(AREAS, 0.0)
        for (_, (drain, *_), _, _), own, _ in fingers:
            turned = drain != nodes[0]
            for key in AREAS:
                totals[SWAPPED[key] if turned else key] += own[key]
        merged = {key: value for key, value in values.items() if key not in COUNTS}
        merged |= {key: f"{totals[key] / len(fingers):.6g}" for key in AREAS}
        merged |= {key: f"{sizes.get(key, 1) * len(fingers):g}" for key in COUNTS}
        out.append(" ".join([name, *nodes, model, *(f"{key}={value}" for key, value in merged.items())]))
    return "\n".join(out) + "\n", sum(len(fingers) for fingers in groups.values()), devices


def main(source, target):
    try:
        with open(source) as file:
            text, before, after = merge(file.read())
    except Unreadable as error:
        sys.exit(f"{source}: {error}")
    with open(target, "w") as file:
        file.write(text)
    print(f"{target}: {before} transistors merged into {after} devices")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge.py EXTRACTED MERGED")
    main(*sys.argv[1:])
