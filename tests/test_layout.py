import importlib.util
from collections import defaultdict
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).parent.parent / "layout" / "rc_array.py"


@pytest.fixture(scope="module")
def script():
    spec = importlib.util.spec_from_file_location("rc_array_layout", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_pack_shares_a_track_only_without_overlap(script):
    track, count = script.pack([(0, 10, "a"), (12, 20, "b")], 1.0)
    assert count == 1 and track["a"] == track["b"]
    for spans in ([(0, 10, "a"), (10.5, 20, "b")], [(10.5, 20, "b"), (0, 10, "a")]):
        track, count = script.pack(spans, 1.0)
        assert count == 2 and track["a"] != track["b"]


def test_resistor_unit_counts(script):
    pieces, _ = script.plan()
    units = defaultdict(int)
    for name, path, _ in pieces:
        units[name] += len(path)
    expected = {"rinp": 17, "rinn": 17, "rqp": 12, "rqn": 12, "r3p": 17, "r3n": 17, "r2p": 17, "r2n": 17,
                "rrp": 204, "rrn": 204, "sa": 68, "sb": 68, "dl": 48, "tl": 24}
    assert dict(units) == expected


def test_filter_and_replica_resistors_are_centred(script):
    pieces, _ = script.plan()
    sites = defaultdict(list)
    for name, path, _ in pieces:
        sites[name] += path
    centre = np.array([(script.ROWS - 1) / 2, (script.COLS - 1) / 2])
    for name in ("rinp", "rinn", "rqp", "rqn", "r3p", "r3n", "r2p", "r2n", "rrp", "rrn"):
        offset = np.mean(sites[name], axis=0) - centre
        assert abs(offset[0]) < 1e-9, name
        assert abs(offset[1]) <= 2.5 / 17 + 1e-9, name      # the odd unit of a 17-unit resistor


def test_capacitor_units_and_centroids(script):
    grid = script.placement()
    columns = 1 + max(c for c, _ in grid)
    rows = 1 + max(r for _, r in grid)
    centre = np.array([(columns - 1) / 2, (rows - 1) / 2])
    groups = defaultdict(list)
    for site, unit in grid.items():
        groups[unit].append(site)
    assert len(groups[("v1n", "y1p")]) == 36 and len(groups[("v3p", "y3n")]) == 112
    assert len(groups[("y1p", "v2n")]) == 3 and len(groups[("vtp2", "vss")]) == 15
    for bank, out in (("c1p", "y1p"), ("c1n", "y1n"), ("c2p", "y2p"), ("c2n", "y2n")):
        for bit in range(5):
            sites = groups[(f"{bank}_b{bit}", out)]
            assert len(sites) == 2 ** bit
            if bit > 0:
                assert np.allclose(np.mean(sites, axis=0), centre), (bank, bit)
    for unit in (("v1n", "y1p"), ("v1p", "y1n"), ("v2n", "y2p"), ("v2p", "y2n"), ("v3p", "y3n"), ("v3n", "y3p")):
        assert np.allclose(np.mean(groups[unit], axis=0), centre), unit
