from pathlib import Path

import numpy as np
import pytest

from biquad import plots, spectra
from rawfile import write

CONFIG = Path(__file__).parents[1] / "signoff" / "biquad.toml"
MISMATCH_RUN = "signoff sim signoff/biquad.toml cal --corner ss_cold,ff_hot --samples 2 -j 4 --out build/mismatch"
CLOSING = "Not a sign-off. Schematic of opamp, comparator, bias; runs in build/mismatch/spec"
PER_SAMPLE = """per sample:
ff_hot: code = 30 corner_err_pct = 0.2622 
ff_hot_sample_1: code = 29 corner_err_pct = 2.2834 
ff_hot_sample_2: code = 30 corner_err_pct = 0.0066 
ss_cold: code = 4 corner_err_pct = -0.8181 
ss_cold_sample_1: code = 4 corner_err_pct = -0.5123 
ss_cold_sample_2: code = 5 corner_err_pct = -1.0567 
"""


def mismatch_text(per_sample=PER_SAMPLE, closing=CLOSING):
    return "\n".join([f"$ {MISMATCH_RUN}",
                      "cal ss_cold: latch_us=5.9874, code=4, corner_err_pct=-0.8181, untrimmed_err_pct=-23.487",
                      "cal ss_cold mismatch: code=4..5(sigma 0.5), corner_err_pct=-1.0567..-0.5123(sigma 0.28)",
                      closing, per_sample])


def ac_text(codes=range(32)):
    frequency = np.logspace(4, 7, 7)
    lines = ["# python3 -m biquad.model --ac, rc_array extracted from its layout", "# more words",
             ",".join(["frequency_hz", *(f"code_{code}" for code in codes)])]
    lines += [",".join([f"{f:g}", *(f"{-0.5 * code - row:g}" for code in codes)]) for row, f in enumerate(frequency)]
    return "\n".join(lines) + "\n"


# reference response

def test_butterworth_reference():
    assert plots.butterworth_db(1e6) == pytest.approx(-3.0103, abs=1e-3)
    assert plots.butterworth_db(1e3) == pytest.approx(0.0, abs=1e-6)
    assert plots.butterworth_db(1e9) - plots.butterworth_db(1e8) == pytest.approx(-40.0, abs=1e-3)
    assert plots.butterworth_db(2e6) == pytest.approx(-12.30, abs=0.01)


# csv records

def test_ac_record(tmp_path):
    (tmp_path / "ac.csv").write_text(ac_text())
    table = plots.read_ac(tmp_path / "ac.csv")
    assert table.origin.startswith("python3 -m biquad.model")
    assert list(table.codes) == list(range(32))
    assert table.frequency[0] == 1e4 and table.frequency[-1] == 1e7
    assert table.codes[7][2] == pytest.approx(-5.5)
    assert table.codes[30][0] == pytest.approx(-15.0)


def test_ac_record_without_a_code_fails(tmp_path):
    (tmp_path / "ac.csv").write_text(ac_text([code for code in range(32) if code != 17]))
    with pytest.raises(plots.RecordError, match="code_17"):
        plots.read_ac(tmp_path / "ac.csv")


@pytest.mark.parametrize("change", [
    lambda text: text.replace("-7.5,", "-7.5x,", 1),
    lambda text: text.rsplit("\n", 2)[0] + "\n1e8,1\n",
    lambda text: text.replace("frequency_hz", "freq"),
    lambda text: "".join(line + "\n" for line in text.splitlines() if not line.startswith("#")),
    lambda text: "".join(line + "\n" for line in text.splitlines()[:3]),
    lambda text: text.replace("10000,", "1e9,", 1),
])
def test_garbled_ac_record_fails(tmp_path, change):
    (tmp_path / "ac.csv").write_text(change(ac_text()))
    with pytest.raises(plots.RecordError):
        plots.read_ac(tmp_path / "ac.csv")


def test_missing_record_fails(tmp_path):
    with pytest.raises(plots.RecordError, match="no such record"):
        plots.read_ac(tmp_path / "absent.csv")
    with pytest.raises(SystemExit) as stop:
        plots.main(["thd", str(tmp_path / "absent.csv"), str(tmp_path / "thd.png")])
    assert "no such record" in str(stop.value.code)
    assert not (tmp_path / "thd.png").exists()


def test_spectrum_record(tmp_path):
    path = tmp_path / "thd.csv"
    spectra.write_record(path, "$ signoff sim x (rc_array extracted from its layout)",
                         {"unit": "dBc", "thd_dbc code_0": -118.42, "thd_dbc code_16": -118.05},
                         np.array([5e4, 1e5, 1.5e5]), {0: np.array([-150.0, 0.0, -140.0]), 16: np.array([-151.0, 0.0, -139.5])})
    table, figures = plots.read_spectrum(path, "dBc", ["thd_dbc"])
    assert figures == {"thd_dbc": {0: -118.42, 16: -118.05}}
    assert table.codes[16][2] == -139.5 and table.codes[0][0] == -150.0
    with pytest.raises(plots.RecordError, match="unit"):
        plots.read_spectrum(path, "nV/sqrt(Hz)", ["thd_dbc"])
    with pytest.raises(plots.RecordError, match="noise_uvrms code_0"):
        plots.read_spectrum(path, "dBc", ["noise_uvrms"])


# signoff sim records

def test_netlist_words():
    assert plots.netlist(CLOSING) == "rc_array extracted from its layout, opamp from its schematic"
    assert plots.netlist("Not a sign-off. Schematic of opamp, rc_array, comparator, bias; runs in x") == \
        "opamp and rc_array from their schematics"
    assert plots.netlist("Not a sign-off. Schematic of comparator, bias; runs in x") == \
        "opamp and rc_array extracted from their layouts"
    assert plots.netlist("Not a sign-off. Extracted netlists; runs in x") == "opamp and rc_array extracted from their layouts"


def test_log_netlist(tmp_path):
    log = tmp_path / "response.log"
    log.write_text("model tt: model_corner_err_pct=0.2\nNot a sign-off. Schematic of comparator, bias; runs in x\n")
    assert plots.log_netlist(log) == "opamp and rc_array extracted from their layouts"
    log.write_text("Traceback (most recent call last):\n")
    with pytest.raises(plots.RecordError):
        plots.log_netlist(log)
    with pytest.raises(plots.RecordError):
        plots.log_netlist(tmp_path / "missing.log")
    with pytest.raises(plots.RecordError):
        plots.netlist("Not a sign-off. Something else")


def test_samples(tmp_path):
    (tmp_path / "mismatch.txt").write_text(mismatch_text())
    run, points = plots.read_samples(tmp_path / "mismatch.txt")
    assert run.command == MISMATCH_RUN and run.netlist == "rc_array extracted from its layout, opamp from its schematic"
    assert [(point.corner, point.sample, point.code) for point in points[:3]] == \
        [("ff_hot", 0, 30), ("ff_hot", 1, 29), ("ff_hot", 2, 30)]
    assert points[5].corner == "ss_cold" and points[5].code == 5 and points[5].error_pct == -1.0567


@pytest.mark.parametrize("per_sample", [
    PER_SAMPLE.replace("ss_cold_sample_2: code = 5 corner_err_pct = -1.0567 \n", ""),
    PER_SAMPLE.replace("ff_hot_sample_1: code = 29 corner_err_pct = 2.2834", "ff_hot_sample_1: code = 29"),
    PER_SAMPLE.replace("ss_cold: code = 4", "ss_cold: code = four"),
    PER_SAMPLE + "ls: cannot access 'build/mismatch/spec/cal/*/command.log'\n",
    PER_SAMPLE.replace("code = 4 corner", "code = 40 corner"),
    PER_SAMPLE + "tt: code = 13 corner_err_pct = 1.5248 \n",
    "",
    "per sample:\n",
])
def test_garbled_samples_fail(tmp_path, per_sample):
    (tmp_path / "mismatch.txt").write_text(mismatch_text(per_sample))
    with pytest.raises(plots.RecordError):
        plots.read_samples(tmp_path / "mismatch.txt")


def test_unfinished_run_fails(tmp_path):
    (tmp_path / "mismatch.txt").write_text(mismatch_text(closing="Traceback (most recent call last):"))
    with pytest.raises(plots.RecordError, match="did not finish"):
        plots.read_samples(tmp_path / "mismatch.txt")


def test_nominal(tmp_path):
    (tmp_path / "crossings.txt").write_text("\n".join([
        "$ signoff sim benches/crossings.toml cal --corner ss_cold_rc_typical,tt_cold_rc_low --samples 0",
        "cal ss_cold_rc_typical: latch_us=4.8311, code=16, err=0, corner_err_pct=0.146, untrimmed_err_pct=0.146",
        "cal tt_cold_rc_low: latch_us=3.8624, code=31, err=0, corner_err_pct=5.1326, untrimmed_err_pct=35.221",
        "Not a sign-off. Schematic of opamp, comparator, bias, rc_array; runs in build/crossings/spec",
        "$ signoff sim benches/crossings.toml cal_early --corner tt --samples 0",
        "cal_early tt: code=14, corner_err_pct=0.8322",
        "Not a sign-off. Schematic of opamp, rc_array, comparator, bias; runs in build/crossings_early/spec", ""]))
    [(run, points)] = plots.read_nominal(tmp_path / "crossings.txt")
    assert run.netlist == "opamp and rc_array from their schematics"
    assert [(point.corner, point.code, point.error_pct) for point in points] == \
        [("ss_cold_rc_typical", 16, 0.146), ("tt_cold_rc_low", 31, 5.1326)]


def test_nominal_without_corner_error_fails(tmp_path):
    (tmp_path / "crossings.txt").write_text(f"$ signoff sim x\ncal tt: code=16, err=0\n{CLOSING}\n")
    with pytest.raises(plots.RecordError, match="corner_err_pct"):
        plots.read_nominal(tmp_path / "crossings.txt")


# spectrum records from run folders

def thd_run(folder, third_dbc, printed_dbc):
    folder.mkdir(parents=True)
    time = np.arange(6000) * 5e-9
    phase = 2 * np.pi * 100e3 * time
    signal = 0.4 * np.sin(phase) + 0.4 * 10 ** (third_dbc / 20) * np.sin(3 * phase)
    write(folder / "thd.raw", {"time": time, "v(outp)": 0.8 + signal / 2, "v(outn)": 0.8 - signal / 2})
    (folder / "post.log").write_text(f"tone_vpp = 0.8000\nthd_dbc = {printed_dbc:.3f}\n")


def noise_run(folder, density, printed_uv):
    folder.mkdir(parents=True)
    frequency = np.logspace(3, 6, 151)
    write(folder / "noise_spectrum.raw", {"frequency": frequency, "noise1.onoise_spectrum": np.full(151, density)},
          plotname="Noise Spectral Density Curves")
    (folder / "run.log").write_text(f"noise_uvrms = {printed_uv:e}\n")


def test_thd_spectrum(tmp_path):
    thd_run(tmp_path / "thd" / "tt_code_0", -60.0, -60.0)
    thd_run(tmp_path / "thd" / "tt_code_16", -54.0, -54.0)
    notes, frequency, columns = spectra.thd_record(tmp_path, CONFIG)
    assert frequency[0] == pytest.approx(50e3) and frequency[-1] == pytest.approx(1.1e6)
    assert columns[0][list(frequency).index(3e5)] == pytest.approx(-60.0, abs=0.01)
    assert columns[16][list(frequency).index(3e5)] == pytest.approx(-54.0, abs=0.01)
    assert columns[0][list(frequency).index(1e5)] == 0.0
    assert notes["thd_dbc code_16"] == "-54"
    assert notes["tone_vpp code_16"] == "0.8"


def test_thd_spectrum_from_another_window_fails(tmp_path):
    thd_run(tmp_path / "thd" / "tt_code_0", -60.0, -66.0)
    with pytest.raises(plots.RecordError, match="printed"):
        spectra.thd_record(tmp_path, CONFIG)


def test_noise_spectrum(tmp_path):
    total = 100e-9 * np.sqrt(1e6 - 1e3) * 1e6
    noise_run(tmp_path / "noise" / "tt_code_31", 100e-9, total)
    notes, frequency, columns = spectra.noise_record(tmp_path)
    assert list(columns) == [31]
    assert columns[31] == pytest.approx(np.full(151, 100.0))
    assert float(notes["noise_uvrms code_31"]) == pytest.approx(total, rel=1e-4)


def test_noise_spectrum_off_by_two_fails(tmp_path):
    noise_run(tmp_path / "noise" / "tt_code_0", 200e-9, 100e-9 * np.sqrt(1e6 - 1e3) * 1e6)
    with pytest.raises(plots.RecordError, match="integrates"):
        spectra.noise_record(tmp_path)


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(plots.RecordError, match="no run folders"):
        spectra.noise_record(tmp_path)


# drawing

def test_plots_are_small(tmp_path):
    from PIL import Image

    (tmp_path / "ac.csv").write_text(ac_text())
    (tmp_path / "mismatch.txt").write_text(mismatch_text())
    plots.main(["ac", str(tmp_path / "ac.csv"), str(tmp_path / "ac.png")])
    plots.main(["corner", str(tmp_path / "mismatch.txt"), str(tmp_path / "corner.png")])
    for name in ("ac.png", "corner.png"):
        with Image.open(tmp_path / name) as image:
            assert 600 <= image.width <= 800
        assert (tmp_path / name).stat().st_size < 80_000
