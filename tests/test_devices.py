import re
from pathlib import Path

SPICE = Path(__file__).resolve().parents[1] / "spice"
ALLOWED = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"}


def transistor_types(text):
    return set(re.findall(r"sky130_fd_pr__[a-z0-9]*fet[a-z0-9_]*", text.lower()))


def test_only_the_named_transistors():
    found = {}
    for path in sorted(SPICE.glob("*.sp")):
        for name in transistor_types(path.read_text()) - ALLOWED:
            found.setdefault(name, []).append(path.name)
    assert not found, found


def test_other_types_are_seen():
    deck = "xm1 d g s b sky130_fd_pr__pfet_01v8_lvt w=1 l=1\nxm2 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1\n"
    assert transistor_types(deck) - ALLOWED == {"sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__nfet_g5v0d10v5"}
