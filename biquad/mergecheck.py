"""The op-amp bench on the merged netlist against the same bench finger by finger, from two `signoff sim` logs."""

import re
import sys

RELATIVE = 1e-3
# angles within 0.1 degree; leakage below 1 uA within 1 nA; an offset that is numerically zero within 1 uV
ABSOLUTE = {"_deg": 0.1, "_ua": 1e-3, "_mv": 1e-3}
FIGURE = re.compile(r"(\w+)=([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")


class CheckError(RuntimeError):
    pass


def figures(text, bench):
    """{corner: {figure: value}} from the lines that signoff sim prints for the bench."""
    found = {}
    for line in text.splitlines():
        head, colon, rest = line.partition(": ")
        words = head.split()
        if not colon or len(words) != 2 or words[0] != bench:
            continue
        values = {}
        for entry in rest.split(", "):
            match = FIGURE.fullmatch(entry.strip())
            if not match:
                raise CheckError(f"{words[1]}: can't read {entry!r}")
            values[match[1]] = float(match[2])
        found[words[1]] = values
    if not found:
        raise CheckError(f"no figures of bench {bench}")
    return found


def tolerance(name, merged, fingers):
    if name.endswith("_deg"):
        return ABSOLUTE["_deg"]
    floor = next((value for suffix, value in ABSOLUTE.items() if name.endswith(suffix)), 0.0)
    return max(RELATIVE * max(abs(merged), abs(fingers)), floor)


def compare(merged, fingers):
    """Complaints, one a line; none when both sets agree."""
    complaints = []
    for corner in sorted(merged.keys() | fingers.keys()):
        if corner not in merged or corner not in fingers:
            complaints.append(f"{corner}: run only on the {'merged' if corner in merged else 'finger-by-finger'} netlist")
            continue
        ours, theirs = merged[corner], fingers[corner]
        for name in sorted(ours.keys() | theirs.keys()):
            if name not in ours or name not in theirs:
                complaints.append(f"{corner} {name}: missing on the {'finger-by-finger' if name in ours else 'merged'} netlist")
            elif abs(ours[name] - theirs[name]) > tolerance(name, ours[name], theirs[name]):
                complaints.append(f"{corner} {name}: {ours[name]:g} merged against {theirs[name]:g} finger by finger")
    return complaints


def main(argv):
    if len(argv) != 3:
        raise CheckError("usage: python3 -m biquad.mergecheck BENCH MERGED_LOG FINGERS_LOG")
    bench, *logs = argv
    merged, fingers = (figures(open(log).read(), bench) for log in logs)
    complaints = compare(merged, fingers)
    for line in complaints:
        print(line)
    count = sum(len(values) for values in merged.values())
    if complaints:
        raise CheckError(f"{len(complaints)} of {count} figures differ between the merged and finger-by-finger netlists")
    print(f"{count} figures of bench {bench} agree on the merged and finger-by-finger netlists ({', '.join(sorted(merged))})")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (CheckError, OSError) as error:
        print(f"mergecheck: {error}", file=sys.stderr)
        sys.exit(1)
