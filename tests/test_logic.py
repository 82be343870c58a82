import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_engine_bench_passes(tmp_path):
    image = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(ROOT / "rtl/cal_pkg.sv"), str(ROOT / "rtl/cal_engine.sv"), str(ROOT / "tb/cal_engine_tb.sv")],
                   check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    summary = re.search(r"(?m)^(\d+) passed, (\d+) failed$", done.stdout)
    assert summary, done.stdout[-2000:]
    assert int(summary[1]) > 0
    assert int(summary[2]) == 0, done.stdout[-4000:]
    assert re.search(r"(?m)^failures = 0$", done.stdout)
