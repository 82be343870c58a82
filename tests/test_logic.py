import re
import shutil
import subprocess
from pathlib import Path

import pytest

from biquad import vectors

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["rtl/cal_pkg.sv", "rtl/cal_engine.sv", "tb/cal_engine_tb.sv"]


def read_rows(path):
    rows = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields[0] == "trip":
            rows[int(fields[1])] = (int(fields[2]), int(fields[3]))
        elif fields[0] == "timeout":
            rows[None] = (int(fields[1]), int(fields[2]))
    return rows


@pytest.fixture(scope="module")
def vector_file(tmp_path_factory):
    path = tmp_path_factory.mktemp("vectors") / "engine_vectors.txt"
    subprocess.run(["python3", "-m", "biquad.vectors", str(path)], cwd=ROOT, check=True, capture_output=True, text=True)
    return path


@pytest.fixture(scope="module")
def bench_image(tmp_path_factory):
    image = tmp_path_factory.mktemp("bench") / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image)] + [str(ROOT / source) for source in SOURCES],
                   check=True, capture_output=True, text=True)
    return image


def run_bench(image, *plusargs):
    return subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True, timeout=600)


# worked by hand at N0_16 41, KNOM_16 1978, C_MID_16 798: q = (3200 K + d) // 2d with d = 16 N - N0,
# units = (2 C q + 25600) // 51200, code = units - 36 clamped to 0..31
@pytest.mark.parametrize("count, code", [(125, 14), (155, 4), (100, 27), (64, 31), (250, 0)])
def test_vectors_at_hand_worked_counts(vector_file, count, code):
    assert read_rows(vector_file)[count] == (code, 0)


@pytest.mark.parametrize("count", [1, 63, 251, 255, None])
def test_vectors_keep_reset_code_on_errors(vector_file, count):
    assert read_rows(vector_file)[count] == (16, 1)


def test_vectors_cover_every_count(vector_file):
    assert sorted(read_rows(vector_file), key=lambda count: -1 if count is None else count) == [None] + list(range(1, 256))
    assert "engine 41 1978 798 64 250 255" in vector_file.read_text().splitlines()


def test_vectors_refuse_an_unreadable_package():
    package = (ROOT / "rtl/cal_pkg.sv").read_text()
    engine = (ROOT / "rtl/cal_engine.sv").read_text()
    with pytest.raises(vectors.VectorError):
        vectors.rtl_constants(package.replace("N_HI = 250", "N_HI = N_LO + 186"), engine)
    with pytest.raises(vectors.VectorError):
        vectors.rtl_constants(package, engine.replace("COUNT_MAX", "COUNT_LIMIT"))


def test_vectors_refuse_constants_other_than_the_model():
    constants = vectors.rtl_constants((ROOT / "rtl/cal_pkg.sv").read_text(), (ROOT / "rtl/cal_engine.sv").read_text())
    with pytest.raises(vectors.VectorError):
        vectors.engine_for(dict(constants, N_LO=constants["N_LO"] + 1))


def test_engine_bench_passes(bench_image, vector_file):
    done = run_bench(bench_image, f"+vectors={vector_file}")
    summary = re.search(r"(?m)^(\d+) cases passed, (\d+) failed; (\d+) checks, (\d+) failed$", done.stdout)
    assert summary, done.stdout[-2000:]
    assert int(summary[1]) > 0 and int(summary[3]) > 0
    assert int(summary[2]) == 0 and int(summary[4]) == 0, done.stdout[-4000:]
    assert re.findall(r"(?m)^failures = .*$", done.stdout) == ["failures = 0"]


def spoil(path, how):
    lines = path.read_text().splitlines()
    if how == "short":
        lines = lines[:100]
    elif how == "garbled":
        lines = [line.replace(" 14 0", " l4 0") if line.startswith("trip 125 ") else line for line in lines]
    elif how == "wrong code":
        lines = [line.replace(" 14 0", " 15 0") if line.startswith("trip 125 ") else line for line in lines]
    elif how == "stale":
        lines = [line.replace("engine 41 ", "engine 40 ") for line in lines]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("how", ["missing", "no plusarg", "short", "garbled", "wrong code", "stale"])
def test_bad_vectors_fail_the_bench(bench_image, vector_file, tmp_path, how):
    path = tmp_path / "engine_vectors.txt"
    if how != "missing":
        path.write_text(spoil(vector_file, how))
    done = run_bench(bench_image, *([] if how == "no plusarg" else [f"+vectors={path}"]))
    figures = re.findall(r"(?m)^failures = (\d+)$", done.stdout)
    assert done.returncode != 0 or (len(figures) == 1 and int(figures[0]) > 0), done.stdout[-2000:]


def patched_image(tmp_path, patch):
    copy = tmp_path / "engine"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "--no-backup-if-mismatch", "-d", str(copy),
                              "-i", str(ROOT / "tests/faults" / patch)], capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert not re.search(r"offset|fuzz", applied.stdout), applied.stdout
    image = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(copy / "rtl/cal_pkg.sv"),
                    str(copy / "rtl/cal_engine.sv"), str(ROOT / "tb/cal_engine_tb.sv")],
                   check=True, capture_output=True, text=True)
    return image


GATE_CASES = ["gate after a calibration", "gate after a window fault", "gate after a timeout"]


@pytest.mark.parametrize("patch, cases", [
    ("clock_runs_after_done.patch", GATE_CASES),
    ("gate_closes_before_latch.patch", GATE_CASES),
    ("err_without_reset_value.patch", ["reset test"]),
    ("window_high_end_rejected.patch", ["window high end"]),
])
def test_engine_faults_fail_the_bench(vector_file, tmp_path, patch, cases):
    done = run_bench(patched_image(tmp_path, patch), f"+vectors={vector_file}")
    figures = re.findall(r"(?m)^failures = (\d+)$", done.stdout)
    assert len(figures) == 1 and int(figures[0]) > 0, done.stdout[-2000:]
    failed = done.stdout.splitlines()
    assert all(f"FAIL {case}" in failed for case in cases), done.stdout[-2000:]
