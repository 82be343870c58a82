import importlib
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np
import pytest

# the layout scripts import their primitives by name, as they do when make runs them
sys.path.insert(0, str(Path(__file__).parent.parent / "layout"))


@pytest.fixture(scope="module")
def script():
    return importlib.import_module("rc_array")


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


@pytest.fixture(scope="module")
def opamp():
    return importlib.import_module("opamp")


@pytest.fixture(scope="module")
def primitives():
    return importlib.import_module("primitives")


def finger_sites(primitives, opamp, rows, sources=("vss", "vdd")):
    """{(gate, drain): [(x, row)]} for every finger, from the islands as the row places them."""
    sites = defaultdict(list)
    for index, islands in enumerate(rows):
        x = 1.2
        for _, wf, l, gates, nets in islands:
            step = primitives.pitch(l)
            for i, gate in enumerate(gates):
                drain = nets[i] if nets[i + 1] in sources else nets[i + 1]
                sites[gate, drain].append((x + 0.285 + i * step + l / 2, index, wf))
            x += len(gates) * step + 0.29 + opamp.ISLAND_GAP
    return sites, x - opamp.ISLAND_GAP


def test_input_pair_is_common_centroid_in_both_axes(primitives, opamp):
    sites, _ = finger_sites(primitives, opamp, opamp.pair_rows(), ("vss", "tail"))
    for device in (("inp", "o1p"), ("inn", "o1n"), ("vcm", "o1p"), ("vcm", "o1n")):
        xs = np.array([x for x, _, _ in sites[device]])
        rows = [r for _, r, _ in sites[device]]
        assert rows.count(0) == rows.count(1), device
        assert abs(xs.mean() - np.mean([x for x, _, _ in sites["inp", "o1p"] + sites["inn", "o1n"]])) < 1e-6, device
    assert sum(wf for _, _, wf in sites["inp", "o1p"]) == sum(wf for _, _, wf in sites["inn", "o1n"]) == 200
    assert sum(wf for _, _, wf in sites["vcm", "o1p"]) == sum(wf for _, _, wf in sites["vcm", "o1n"]) == 14
    assert all(gate == "vss" for gate, drain in sites if drain == "vss")


def test_tail_row_has_the_diode_in_the_middle(primitives, opamp):
    upper, _ = opamp.tail_rows()
    sites, _ = finger_sites(primitives, opamp, [upper])
    widths = {drain: sum(wf for _, _, wf in sites["nb", drain]) for drain in ("tail", "nb", "tc1", "tc2")}
    assert widths == {"tail": 400, "nb": 40, "tc1": 160, "tc2": 160}
    middle = np.mean([x for x, _, _ in sites["nb", "nb"]])
    for drain in ("tail", "tc1", "tc2"):
        assert abs(np.mean([x for x, _, _ in sites["nb", drain]]) - middle) < 1e-6, drain
    gates = upper[0][3]
    assert gates[0] == gates[-1] == "vss"


def test_loads_are_common_centroid_per_pair(primitives, opamp):
    sites = {}
    for rows in (opamp.cmfb_load_rows(), opamp.bias_load_rows()):
        sites.update(finger_sites(primitives, opamp, rows)[0])
    widths = {key: sum(wf for _, _, wf in value) for key, value in sites.items()}
    assert widths[("pb", "o1p")] == widths[("pb", "o1n")] == 8
    assert widths[("cmp", "o1p")] == widths[("cmp", "o1n")] == 36
    assert widths[("cmp", "cmp")] == widths[("cmr", "cmr")] == 32
    assert widths[("pb", "pb")] == widths[("pb", "nb")] == widths[("pb", "ns")] == 16
    for family in ([("cmp", "o1p"), ("cmp", "o1n"), ("cmp", "cmp"), ("cmr", "cmr")],
                   [("pb", "pb"), ("pb", "nb"), ("pb", "ns"), ("pb", "o1p"), ("pb", "o1n")]):
        assert len({wf for device in family for _, _, wf in sites[device]}) == 1, family
    for group in ([("pb", "o1p"), ("pb", "o1n")], [("cmp", "cmp"), ("cmr", "cmr")],
                  [("pb", "pb"), ("pb", "nb"), ("pb", "ns")]):
        centres = [np.mean([(x, r) for x, r, _ in sites[device]], axis=0) for device in group]
        assert np.allclose(centres, centres[0]), group

    # nine units a side cannot split evenly over two rows, so the shares are centred in x and cross over in y
    shares = [sites[device] for device in (("cmp", "o1p"), ("cmp", "o1n"))]
    diode = np.mean([x for x, _, _ in sites["cmp", "cmp"]])
    for fingers in shares:
        assert abs(np.mean([x for x, _, _ in fingers]) - diode) < 1e-6
    split = [[sum(r == row for _, r, _ in fingers) for row in (0, 1)] for fingers in shares]
    assert split[0] == split[1][::-1] and abs(split[0][0] - split[0][1]) == 2


def test_capacitor_sides_and_centroids(opamp):
    grid = opamp.mim_grid()
    groups = defaultdict(list)
    for site, unit in grid.items():
        groups[unit].append(site)
    assert len(groups[("o1p", "ccp")]) == len(groups[("o1n", "ccn")]) == 23
    assert len(groups[("senp", "cms")]) == len(groups[("senn", "cms")]) == 5
    columns = 1 + max(c for c, _ in grid)
    rows = 1 + max(r for _, r in grid)
    assert len(groups[("vss", "vss")]) == 2 * (columns + rows) - 4
    centre = np.array([(columns - 1) / 2, (rows - 1) / 2])
    for unit in (("o1p", "ccp"), ("o1n", "ccn"), ("senp", "cms"), ("senn", "cms")):
        offset = np.mean(groups[unit], axis=0) - centre
        assert np.all(np.abs(offset) <= 0.5 / len(groups[unit]) + 1.5 / 23 * (unit[1] != "cms") + 1e-9), unit


def test_resistor_lengths(opamp):
    length, units = defaultdict(float), defaultdict(int)
    for runs in opamp.RES_ROWS:
        for name, count, body, _, _ in runs:
            length[name] += count * body
            units[name] += count
    assert units["rzpa"] == units["rzpb"] == units["rzna"] == units["rznb"] == 1
    assert length["rzpa"] == length["rzna"] == 7.47
    assert abs(length["rsp"] - 867) < 1e-9 and abs(length["rsn"] - 867) < 1e-9
    assert units["rsp"] == units["rsn"]
    assert length["rdc"] == 40


def test_output_stage_devices_are_mirror_images(primitives, opamp):
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    cell, _ = opamp.output_stage(layout)
    for name in ("diff", "poly", "licon", "li", "nsdm", "psdm", "nwell"):
        index = layout.layer(*primitives.LAYERS[name])
        region = db.Region(cell.begin_shapes_rec(index))
        axis = (region.bbox().left + region.bbox().right)
        mirrored = region.transformed(db.Trans(db.Trans.M90, db.Vector(axis, 0)))
        assert (region ^ mirrored).is_empty(), name


def test_every_port_is_labelled_on_a_metal_of_the_top_cell(primitives, opamp):
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    top = opamp.draw(layout)
    labels = set()
    for name in ("met1", "met2", "met3", "met4"):
        index = layout.layer(*primitives.LAYERS[name + ".label"])
        labels |= {shape.text.string for shape in top.shapes(index).each() if shape.is_text()}
    assert labels == set(opamp.PORTS)


# Magic's finger-by-finger netlist of the drawn op-amp, which make layout writes before pytest runs, and the
# schematic. The kit picks a model bin by a device's own width, so a mirror family keeps one finger width and length.
MIRROR_FAMILIES = {"pb": ("pb",), "nb": ("nb",), "ns": ("ns",), "cmp": ("cmp", "cmr")}


def fingers_by_gate(text):
    units = defaultdict(set)
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0] in "Xx" and "fet_01v8" in words[5]:
            values = dict(word.split("=") for word in words[6:] if "=" in word)
            units[words[2]].add((float(values["w"]), float(values["l"])))
    return units


@pytest.mark.parametrize("source", ["build/fingers/opamp.spice", "spice/opamp.sp"])
def test_mirror_families_have_one_unit_finger(source):
    path = Path(__file__).parent.parent / source
    assert path.exists(), f"{source} is missing: make layout writes the extracted netlist"
    units = fingers_by_gate(path.read_text())
    for family, gates in MIRROR_FAMILIES.items():
        found = set().union(*(units[gate] for gate in gates))
        assert len(found) == 1, (family, found)
