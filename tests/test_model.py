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


def test_engine_nominal_count_gives_mid_code():
    engine = model.Engine()
    assert engine.error_16(125) == 0
    assert engine.result(125) == (15, False)


@pytest.mark.parametrize("count, code", [(155, 5), (156, 5), (104, 26), (63, 31), (250, 0), (180, 0), (105, 25)])
def test_engine_codes(count, code):
    assert model.Engine().result(count) == (code, False)


@pytest.mark.parametrize("count", [None, 1, 62, 251, 255])
def test_engine_errors_keep_reset_code(count):
    assert model.Engine().result(count) == (model.RESET_CODE, True)


def test_engine_follows_a_slow_replica():
    engine = model.Engine()
    assert engine.result(140)[0] < engine.result(125)[0] < engine.result(110)[0]
