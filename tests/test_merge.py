import subprocess
import sys
from collections import Counter, defaultdict
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import merge  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
SCALES = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def finger(name, drain, gate, source, bulk="vss", model=NFET, w=5, l=0.5, ad=0.7, pd=5.28, as_=0.7, ps=5.28, extra=""):
    return f"{name} {drain} {gate} {source} {bulk} {model} ad={ad} pd={pd} as={as_} ps={ps} w={w} l={l}{extra}"


def deck(*lines):
    return "\n".join(["* cell, extracted by Magic", ".subckt cell a b c g h vdd vss", *lines, ".ends cell", ""])


def devices(text):
    """{name: (nodes, model, {key: float})} of the transistor lines."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0] in "Xx" and "fet" in words[5]:
            found[words[0]] = (words[1:5], words[5], {key: value(number) for key, number in (word.split("=") for word in words[6:])})
    return found


def value(text):
    for suffix, scale in SCALES.items():
        if text.lower().endswith(suffix):
            return float(text[:-len(suffix)]) * scale
    return float(text)


def run(tmp_path, text):
    source, target = tmp_path / "fingers.spice", tmp_path / "merged.spice"
    source.write_text(text)
    done = subprocess.run([sys.executable, ROOT / "layout/merge.py", source, target], capture_output=True, text=True)
    return done, target


def test_parallel_fingers_merge():
    text, before, after = merge.merge(deck(*(finger(f"X{n}", "a", "g", "b", ad=0.7 + n, as_=0.3) for n in range(3))))
    found = devices(text)
    assert (before, after) == (3, 1)
    assert list(found) == ["X0"]
    nodes, model, values = found["X0"]
    assert nodes == ["a", "g", "b", "vss"] and model == NFET
    assert values["w"] == 5 and values["l"] == 0.5 and values["m"] == 3 and values["mult"] == 3
    assert values["ad"] == pytest.approx(1.7) and values["as"] == pytest.approx(0.3)


def test_swapped_finger_merges_with_its_areas_swapped():
    text, _, after = merge.merge(deck(finger("X0", "a", "g", "b", ad=1.0, pd=6.0, as_=2.0, ps=8.0),
                                      finger("X1", "b", "g", "a", ad=4.0, pd=12.0, as_=3.0, ps=10.0)))
    nodes, _, values = devices(text)["X0"]
    assert after == 1 and nodes[0] == "a" and nodes[2] == "b"
    assert (values["ad"], values["as"], values["pd"], values["ps"]) == pytest.approx((2.0, 3.0, 8.0, 10.0))
    assert values["m"] == 2 and values["mult"] == 2


@pytest.mark.parametrize("other", [
    finger("X1", "c", "g", "b"),
    finger("X1", "a", "h", "b"),
    finger("X1", "a", "g", "b", bulk="vdd"),
    finger("X1", "a", "g", "b", model="sky130_fd_pr__nfet_01v8_lvt"),
    finger("X1", "a", "g", "b", l=1),
    finger("X1", "a", "g", "b", w=4),
    finger("X1", "a", "g", "b", extra=" m=2"),
])
def test_different_fingers_stay_apart(other):
    text, before, after = merge.merge(deck(finger("X0", "a", "g", "b"), other))
    assert (before, after) == (2, 2)
    assert text == deck(finger("X0", "a", "g", "b"), other)


def test_existing_counts_multiply():
    text, _, _ = merge.merge(deck(*(finger(f"X{n}", "a", "g", "b", extra=" m=2 mult=2") for n in range(3))))
    values = devices(text)["X0"][2]
    assert values["m"] == 6 and values["mult"] == 6


def test_passives_and_cards_pass_unchanged():
    passives = ["X10 a b sky130_fd_pr__cap_mim_m3_1 l=6.075 w=6.075", "X11 a c vss sky130_fd_pr__res_high_po_1p41 l=30.965",
                "Cw0 a vss 2.54e-17", "Rtie0 c b 1m", "Rfloat0 h 0 1e15", "* a comment", ".global vss"]
    text, _, _ = merge.merge(deck(passives[0], finger("X0", "a", "g", "b"), *passives[1:4], finger("X1", "b", "g", "a"),
                                  *passives[4:]))
    lines = text.splitlines()
    assert [line for line in lines if line in passives] == passives
    assert len(devices(text)) == 1


def test_continuation_lines_are_read():
    wrapped = finger("X1", "a", "g", "b").replace(" w=", "\n+ w=")
    text, before, after = merge.merge(deck(finger("X0", "a", "g", "b"), wrapped, "Cw0 a b\n+ 1e-15"))
    assert (before, after) == (2, 1)
    assert "Cw0 a b\n+ 1e-15" in text


@pytest.mark.parametrize("line", [
    finger("X0", "a", "g", "b").replace(" w=5", ""),
    finger("X0", "a", "g", "b").replace("ad=0.7", "ad="),
    finger("X0", "a", "g", "b").replace("w=5", "w={wf}"),
    finger("X0", "a", "g", "b").replace(" vss ", " "),
    finger("X0", "a", "g", "b") + " stray",
    "Cw0 a 1e-15",
    "+ w=5",
    "1 a b c",
])
def test_unreadable_line_fails(tmp_path, line):
    done, target = run(tmp_path, "* cell\n" + line + "\n")
    assert done.returncode != 0
    assert "line 2" in done.stderr
    assert not target.exists()


def test_command_line(tmp_path):
    done, target = run(tmp_path, deck(finger("X0", "a", "g", "b"), finger("X1", "a", "g", "b")))
    assert done.returncode == 0, done.stderr
    assert "2 transistors merged into 1 devices" in done.stdout
    assert len(devices(target.read_text())) == 1


# Magic's netlists of the drawn cells, which make layout writes before pytest runs
@pytest.fixture(params=["opamp", "rc_array"])
def extracted(request):
    path = ROOT / "build/fingers" / f"{request.param}.spice"
    assert path.exists(), f"{path.relative_to(ROOT)} is missing: make layout writes it"
    text = path.read_text()
    return text, merge.merge(text)[0]


def widths(text):
    total = defaultdict(float)
    for (drain, gate, source, bulk), model, values in devices(text).values():
        key = (frozenset((drain, source)), gate, bulk, model, values["l"])
        total[key] += values["w"] * values.get("m", 1)
    return total


def test_extracted_device_count_drops(extracted):
    fingers, merged = extracted
    assert 0 < len(devices(merged)) < len(devices(fingers))


def test_extracted_width_is_conserved(extracted):
    fingers, merged = extracted
    before, after = widths(fingers), widths(merged)
    assert before.keys() == after.keys()
    for key in before:
        assert after[key] == pytest.approx(before[key], rel=1e-9), key


def test_extracted_passives_are_unchanged(extracted):
    fingers, merged = extracted
    others = []
    for text in fingers, merged:
        transistors = devices(text)
        others.append(Counter(line for line in text.splitlines() if line.split()[:1] and line.split()[0] not in transistors))
    assert others[0] == others[1]
    farads = [sum(value(line.split()[3]) for line in text.splitlines() if line[:1] in "Cc") for text in (fingers, merged)]
    assert farads[0] > 0 and farads[1] == farads[0]
