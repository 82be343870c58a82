import pytest

from biquad import mergecheck

LOG = """opamp ss_cold: idd_ma=0.77361, offset_mv=-1.43e-10, pm_dm_deg=69.889, idd_pd_ua=0.000237, startup_err_mv=-16.326
row pm_cm, met: 59.2293 deg (at least 45) at ss_cold
Not a sign-off. Extracted netlists; runs in build/merge_check/merged/spec
"""


def test_equal_logs_agree():
    figures = mergecheck.figures(LOG, "opamp")
    assert figures["ss_cold"]["idd_ma"] == 0.77361
    assert mergecheck.compare(figures, figures) == []


@pytest.mark.parametrize("old, new, fails", [
    ("idd_ma=0.77361", "idd_ma=0.78603", True),
    ("idd_ma=0.77361", "idd_ma=0.77380", False),
    ("pm_dm_deg=69.889", "pm_dm_deg=70.001", True),
    ("pm_dm_deg=69.889", "pm_dm_deg=69.95", False),
    ("idd_pd_ua=0.000237", "idd_pd_ua=0.0009", False),
    ("idd_pd_ua=0.000237", "idd_pd_ua=0.0013", True),
    ("offset_mv=-1.43e-10", "offset_mv=1.3e-11", False),
    ("startup_err_mv=-16.326", "startup_err_mv=-16.119", True),
])
def test_tolerances(old, new, fails):
    merged, fingers = mergecheck.figures(LOG, "opamp"), mergecheck.figures(LOG.replace(old, new), "opamp")
    assert bool(mergecheck.compare(merged, fingers)) == fails


def test_missing_figure_fails():
    fingers = mergecheck.figures(LOG.replace(", pm_dm_deg=69.889", ""), "opamp")
    assert mergecheck.compare(mergecheck.figures(LOG, "opamp"), fingers) == ["ss_cold pm_dm_deg: missing on the finger-by-finger netlist"]


@pytest.mark.parametrize("text", [LOG.replace("idd_ma=0.77361", "idd_ma=nan"), LOG.replace("idd_ma=0.77361", "idd_ma"), "no figures\n"])
def test_unreadable_log_fails(text):
    with pytest.raises(mergecheck.CheckError):
        mergecheck.figures(text, "opamp")
