import re
from pathlib import Path

import pytest

from biquad import model

C_MID = 51.3


@pytest.mark.parametrize("error_pct, target_hz, units, code", [(-20.0, 1.25e6, 41.0, 5), (20.0, 0.8333e6, 61.6, 26)])
def test_worked_predistortion_cases(error_pct, target_hz, units, code):
    assert model.predistorted_frequency(1e6, error_pct) == pytest.approx(target_hz, rel=1e-4)
    assert model.units_for_error(C_MID, error_pct) == pytest.approx(units, abs=0.05)
    assert model.clamp_code(round(model.units_for_error(C_MID, error_pct))) == code


@pytest.mark.parametrize("error_pct", [-20.0, 20.0])
def test_flipped_sign_fails(error_pct):
    right = model.predistorted_frequency(1e6, error_pct)
    flipped = model.predistorted_frequency(1e6, -error_pct)
    assert abs(flipped - right) / right > 0.3
    assert model.clamp_code(round(model.units_for_error(C_MID, -error_pct))) != model.clamp_code(round(model.units_for_error(C_MID, error_pct)))


def test_predistortion_lands_on_target():
    for rc_scale in (0.8, 1.0, 1.25):
        error_pct = 100 / rc_scale - 100
        units = model.units_for_error(C_MID, error_pct)
        assert model.corner_hz(units, rc_scale) == pytest.approx(model.corner_hz(C_MID), rel=1e-12)


def test_mid_code_corner():
    assert model.corner_hz(C_MID) == pytest.approx(1.0e6, rel=0.005)


PLAN = dict(n0_16=40, knom_16=1960, c_mid_16=821, n_lo=63, n_hi=250)


def test_engine_defaults_follow_the_package():
    text = (Path(__file__).resolve().parents[1] / "rtl/cal_pkg.sv").read_text()
    constants = {name: int(value) for name, value in re.findall(r"localparam int (\w+) = (\d+);", text)}
    engine = model.Engine()
    assert (engine.n0_16, engine.knom_16, engine.c_mid_16, engine.n_lo, engine.n_hi) == (
        constants["N0_16"], constants["KNOM_16"], constants["C_MID_16"], constants["N_LO"], constants["N_HI"])


def test_engine_nominal_count_gives_no_error():
    engine = model.Engine()
    nominal = round((engine.knom_16 + engine.n0_16) / 16)
    half_count = 1600 * 8 / engine.knom_16
    assert abs(engine.error_16(nominal)) <= half_count + 1


@pytest.mark.parametrize("count, code", [(125, 15), (155, 5), (156, 5), (104, 26), (63, 31), (250, 0), (180, 0), (105, 25)])
def test_engine_codes_at_the_plan_constants(count, code):
    assert model.Engine(**PLAN).result(count) == (code, False)


@pytest.mark.parametrize("count", [None, 1, 62, 251, 255])
def test_engine_errors_keep_reset_code(count):
    assert model.Engine(**PLAN).result(count) == (model.RESET_CODE, True)


def test_engine_follows_a_slow_replica():
    engine = model.Engine()
    assert engine.result(140)[0] < engine.result(128)[0] < engine.result(110)[0]
