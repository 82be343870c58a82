import math
import os
import re
import subprocess

import pytest

DECK = """* res_high_po unit noise
.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt
.options sparse
.temp 27
xr out 0 0 sky130_fd_pr__res_high_po w=1.41 l=9.01
vin in 0 dc 0 ac 1
rfeed in out 1e15
.noise v(out) vin lin 1 100k 100k
.control
run
setplot noise1
print onoise_spectrum
.endc
.end
"""


def test_poly_resistor_makes_thermal_noise(tmp_path):
    (tmp_path / "noise.sp").write_text(DECK.format(pdk=os.environ["PDK_ROOT"]))
    done = subprocess.run(["ngspice", "-b", "noise.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    spectrum = re.search(r"(?m)^onoise_spectrum\s*=\s*(\S+)", done.stdout)
    assert spectrum, done.stdout[-2000:]
    expected = math.sqrt(4 * 1.380649e-23 * 300.15 * 2353)
    assert float(spectrum[1]) == pytest.approx(expected, rel=0.05)
