"""Yield of the calibrated corner: the model's inputs drawn from their spreads over mismatch samples of the block benches."""

import argparse
import json
import math
import sys
from dataclasses import fields, replace
from pathlib import Path

import numpy as np

from .model import launch_cycles, part_from

DRAWS = 1000
SEED = 20261223
LIMIT_PCT = 4.0
STRETCH_PCT = 2.0


class SweepError(RuntimeError):
    pass


def samples(folder, bench="model_inputs"):
    """{corner: [inputs of each mismatch sample]} from a signoff sim run folder, nominal runs left out."""
    found = {}
    for path in sorted(Path(folder).glob(f"spec/{bench}/*/inputs.json")):
        corner, _, sample = path.parent.name.partition("_sample_")
        if sample:
            found.setdefault(corner, []).append(json.loads(path.read_text()))
    if not found:
        raise SweepError(f"no mismatch samples under {folder}/spec/{bench}")
    return found


def flatten(part):
    """The model's scalar inputs of one part, by name."""
    values = {}
    for group in ("network", "replica"):
        item = getattr(part, group)
        for field in fields(item):
            value = getattr(item, field.name)
            if isinstance(value, tuple):
                values.update({f"{group}.{field.name}.{index}": entry for index, entry in enumerate(value)})
            else:
                values[f"{group}.{field.name}"] = value
    for field in fields(part.opamps[0]):
        values[f"opamp.{field.name}"] = getattr(part.opamps[0], field.name)
    values["count.comparator_delay_s"] = part.count.comparator_delay_s
    return values


def rebuild(template, values):
    """A part like template with the named inputs replaced."""
    groups = {}
    for name, value in values.items():
        group, field, *index = name.split(".")
        groups.setdefault(group, {})
        if index:
            groups[group].setdefault(field, {})[int(index[0])] = value
        else:
            groups[group][field] = value
    for group in groups.values():
        for field, entry in group.items():
            if isinstance(entry, dict):
                group[field] = tuple(entry[index] for index in sorted(entry))
    opamp = replace(template.opamps[0], **groups["opamp"])
    return replace(template, network=replace(template.network, **groups["network"]),
                   replica=replace(template.replica, **groups["replica"]), opamps=(opamp, opamp),
                   count=replace(template.count, **groups["count"]))


def spreads(parts):
    """Mean and standard deviation of every input over the samples."""
    if len(parts) < 2:
        raise SweepError("a spread needs two samples or more")
    table = [flatten(part) for part in parts]
    found = {}
    for name in table[0]:
        values = np.array([row[name] for row in table], dtype=float)
        # an input that no sample moves (an ideal op-amp's bandwidth, an absent second pole or zero) is kept as it is
        if np.all(values == values[0]):
            found[name] = (float(values[0]), 0.0)
        elif np.all(np.isfinite(values)):
            found[name] = (float(values.mean()), float(values.std(ddof=1)))
        else:
            raise SweepError(f"{name} is infinite in some samples only")
    return found


def draw(parts, count, seed):
    """Parts with every input drawn from a normal distribution of its measured mean and spread, and a clock phase."""
    spread = spreads(parts)
    generator = np.random.default_rng(seed)
    drawn = []
    for _ in range(count):
        values = {name: generator.normal(mean, sigma) for name, (mean, sigma) in spread.items()}
        drawn.append((rebuild(parts[0], values), float(generator.uniform())))
    return drawn


def worst(errors):
    """Index of the largest |error|."""
    return int(np.argmax(np.abs(errors)))


def sweep(parts, count=DRAWS, seed=SEED):
    errors, codes = [], []
    for part, phase in draw(parts, count, seed):
        _, code, _ = part.calibrate(phase=phase)
        codes.append(code)
        errors.append(part.corner_error_pct(code))
    errors = np.array(errors)
    index = worst(errors)
    return {"draws": count, "within_limit": float(np.mean(np.abs(errors) <= LIMIT_PCT)),
            "within_stretch": float(np.mean(np.abs(errors) <= STRETCH_PCT)), "mean": float(errors.mean()),
            "sigma": float(errors.std(ddof=1)), "worst": float(errors[index]), "worst_code": codes[index],
            "worst_draw": index}


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m biquad.yieldsweep")
    parser.add_argument("folder", help="signoff sim output folder of the model_inputs bench with mismatch samples")
    parser.add_argument("--draws", type=int, default=DRAWS)
    parser.add_argument("--seed", type=int, default=SEED)
    options = parser.parse_args(argv)
    launch = launch_cycles(Path.cwd())
    for index, (corner, found) in enumerate(sorted(samples(options.folder).items())):
        parts = [part_from(inputs, launch) for inputs in found]
        result = sweep(parts, options.draws, options.seed + index)
        spread = spreads(parts)
        print(f"{corner}: {len(parts)} samples, {result['draws']} draws (seed {options.seed + index})")
        print(f"  within +-{LIMIT_PCT:g} %: {100 * result['within_limit']:.1f} %   within +-{STRETCH_PCT:g} %: "
              f"{100 * result['within_stretch']:.1f} %")
        print(f"  calibrated corner error: mean {result['mean']:+.3f} %, sigma {result['sigma']:.3f} %, "
              f"worst {result['worst']:+.3f} % (draw {result['worst_draw']}, code {result['worst_code']})")
        for name in ("network.r_unit", "network.c_unit", "replica.c_rep", "replica.drive_a", "replica.trip_v",
                     "replica.head_start_s", "replica.opamp_offset_v", "replica.comparator_offset_v"):
            mean, sigma = spread[name]
            relative = f"{100 * sigma / abs(mean):.3f} %" if mean and "offset" not in name else f"{sigma:.4g}"
            print(f"  {name}: mean {mean:.5g}, sigma {relative}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (SweepError, OSError, ValueError, KeyError) as error:
        print(f"yield: {error}", file=sys.stderr)
        sys.exit(1)
