import math
import re
from pathlib import Path

import numpy as np
import pytest

from biquad import model, modelbench, yieldsweep
from biquad.bench import BenchError

C_MID = 51.3
ROOT = Path(__file__).resolve().parents[1]
# a gain of 1e8 stays clear of round-off in the node equations
IDEAL = model.OpAmp(dc_gain=1e8, pole1_hz=1e12, pole2_hz=1e18)
R_UNIT = 40e3 / 17
C_UNIT = 77.5e-15


def bare_network(**changes):
    values = dict(r_unit=R_UNIT, c_unit=C_UNIT, c_bank_extra=(0.0, 0.0), c_lead=0.0)
    values.update(changes)
    return model.Network(**values)


def butterworth_like_corner(code):
    """-3 dB point of Gin G2 / (s^2 C1 C2 + s C2 Gq + G2 G3) with equal C and R, Q = 12 / 17."""
    f0 = 1 / (2 * math.pi * 17 * R_UNIT * (36 + code) * C_UNIT)
    q = model.RQ_UNITS / model.R_UNITS
    a = 1 - 1 / (2 * q * q)
    return f0 * math.sqrt(a + math.sqrt(a * a + 1))


# predistortion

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
        assert model.ideal_corner_hz(units, rc_scale) == pytest.approx(model.ideal_corner_hz(C_MID), rel=1e-12)


def test_mid_code_corner():
    assert model.ideal_corner_hz(C_MID) == pytest.approx(1.0e6, rel=0.005)


# op-amp

def test_opamp_from_bench_recovers_its_poles():
    known = model.OpAmp(dc_gain=5000, pole1_hz=16e3, pole2_hz=300e6)
    at = known.gain(1e6)
    rebuilt = model.OpAmp.from_bench(20 * math.log10(5000), abs(at) * 1e6, [1e6], [math.degrees(np.angle(at))])
    assert rebuilt.pole1_hz == pytest.approx(16e3, rel=1e-6)
    assert rebuilt.pole2_hz == pytest.approx(300e6, rel=1e-4)


def test_opamp_rejects_a_leading_phase():
    with pytest.raises(ValueError):
        model.OpAmp.from_bench(74, 80e6, [1e6], [10])


# the op-amp bench's grid points 224 and 240 of 40 a decade from 10 Hz
BENCH_POINTS = {"adm4": 10 ** 6.6, "adm10": 1e7}


def bench_figures(opamp):
    """The op-amp bench's figures for a known op-amp."""
    at_1mhz = complex(opamp.gain(1e6))
    values = {"gain_db": 20 * math.log10(opamp.dc_gain), "gbw_mhz": abs(at_1mhz), "cin_ff": 1000.0, "gin_us": 0.7,
              "offset_mv": 0.0, "noise_nv": 16.0, "noise_1k_nv": 99.0}
    for name, frequency in BENCH_POINTS.items():
        gain = complex(opamp.gain(frequency))
        values.update({f"{name}_mhz": frequency / 1e6, f"{name}_mag": abs(gain), f"{name}_phase_deg": math.degrees(np.angle(gain))})
    return values


def bench_log(values):
    return "".join(f"{name} = {value:.5g}\n" for name, value in values.items())


@pytest.mark.parametrize("pole2", [60e6, 150e6, 400e6])
def test_second_pole_from_the_bench_phase(pole2):
    known = model.OpAmp(dc_gain=5012, pole1_hz=16.5e3, pole2_hz=pole2)
    values = modelbench.opamp_inputs(bench_log(bench_figures(known)))
    rebuilt = model.opamp_from(values)
    assert rebuilt.pole1_hz == pytest.approx(16.5e3, rel=1e-3)
    assert rebuilt.pole2_hz == pytest.approx(pole2, rel=0.01)
    assert rebuilt.zero_hz == math.inf
    assert rebuilt.excess_lag_deg(4e6) == pytest.approx(math.degrees(math.atan(4e6 / pole2)), rel=0.01)
    assert modelbench.opamp_gain_error_pct(rebuilt, values) == pytest.approx(0, abs=0.01)


def test_leading_phase_gives_a_zero():
    known = model.OpAmp(dc_gain=5012, pole1_hz=16.5e3, zero_hz=200e6)
    rebuilt = model.opamp_from(modelbench.opamp_inputs(bench_log(bench_figures(known))))
    assert rebuilt.zero_hz == pytest.approx(200e6, rel=0.01)
    assert rebuilt.pole2_hz == math.inf
    assert rebuilt.excess_lag_deg(4e6) == pytest.approx(-math.degrees(math.atan(4e6 / 200e6)), rel=0.01)


@pytest.mark.parametrize("changes", [dict(pole2_hz=12e6), dict(pole2_hz=1e15), dict(zero_hz=15e6), dict(zero_hz=50e9),
                                     dict(pole2_hz=250e6, zero_hz=250e6)])
def test_fit_at_its_bound_fails(changes):
    known = model.OpAmp(dc_gain=5012, pole1_hz=16.5e3, **changes)
    with pytest.raises(ValueError, match="outside"):
        model.opamp_from(bench_figures(known))


def test_two_singularities_are_not_one():
    # they lag 4 MHz as one pole at 103 MHz would, and 10 MHz as one at 120 MHz
    known = model.OpAmp(dc_gain=5012, pole1_hz=16.5e3, pole2_hz=20e6, zero_hz=25e6)
    with pytest.raises(ValueError, match="not that of one pole"):
        model.opamp_from(bench_figures(known))


def test_phase_points_swapped_fail():
    values = bench_figures(model.OpAmp(dc_gain=5012, pole1_hz=16.5e3, pole2_hz=150e6))
    crossed = dict(values, adm4_phase_deg=values["adm10_phase_deg"], adm10_phase_deg=values["adm4_phase_deg"])
    with pytest.raises(ValueError):
        model.opamp_from(crossed)


@pytest.mark.parametrize("name", ["adm4_mhz", "adm4_phase_deg", "adm10_mag", "adm10_phase_deg"])
@pytest.mark.parametrize("broken", [None, "-8x.6", "nan"])
def test_missing_or_garbled_phase_point_fails(name, broken):
    values = bench_figures(model.OpAmp(dc_gain=5012, pole1_hz=16.5e3, pole2_hz=150e6))
    log = bench_log(values)
    line = f"{name} = {values[name]:.5g}\n"
    assert line in log
    log = log.replace(line, "" if broken is None else f"{name} = {broken}\n")
    with pytest.raises(BenchError):
        modelbench.opamp_inputs(log)


def test_noise_terms_recover_floor_and_corner():
    white, corner = 16e-9, 30e3
    low, high = white * math.sqrt(1 + corner / 1e3), white * math.sqrt(1 + corner / 1e5)
    assert model.OpAmp.noise_terms(low, 1e3, high, 1e5) == pytest.approx((white, corner), rel=1e-9)
    with pytest.raises(ValueError):
        model.OpAmp.noise_terms(high, 1e3, low, 1e5)


# filter network

@pytest.mark.parametrize("code", [0, 16, 31])
def test_ideal_network_corner_is_the_analytic_one(code):
    network = bare_network()
    assert abs(network.response(1.0, code, (IDEAL, IDEAL))[0]) == pytest.approx(1.0, rel=1e-6)
    assert network.corner_hz(code, (IDEAL, IDEAL)) == pytest.approx(butterworth_like_corner(code), rel=1e-6)


def test_capacitor_per_code():
    network = bare_network(c_bank_extra=(10e-15, 20e-15))
    assert network.capacitor(0, 5) == pytest.approx(41 * C_UNIT + 10e-15)
    assert network.capacitor(1, 5) == pytest.approx(41 * C_UNIT + 20e-15)


def test_lead_capacitor_follows_the_analytic_response():
    c_lead = 3 * C_UNIT
    network = bare_network(c_lead=c_lead)
    frequency = 1.3e6
    s = 2j * math.pi * frequency
    g, gq = 1 / (17 * R_UNIT), 1 / (12 * R_UNIT)
    c = 52 * C_UNIT
    analytic = g * (g + s * c_lead) / (s * s * c * c + s * (c * gq + c_lead * g) + g * g)
    assert network.response(frequency, 16, (IDEAL, IDEAL))[0] == pytest.approx(analytic, rel=1e-6)


def node_solution(network, frequency, code, opamps):
    """o2 / vin from the four node equations in s1, s2, o1 and o2, solved as a matrix."""
    s = 2j * math.pi * frequency
    g = 1 / network.r_unit
    y_in, y_q = g / 17 + s * network.c_across_input, g / 12 + s * network.capacitor(0, code)
    y_3, y_2, y_c2 = g / 17 + s * network.c_across_r3, g / 17 + s * network.c_lead, s * network.capacitor(1, code)
    y_s1 = s * network.c_node[0] + opamps[0].input_admittance(frequency)
    y_s2 = s * network.c_node[1] + opamps[1].input_admittance(frequency)
    a1, a2 = (opamp.gain(frequency) for opamp in opamps)
    matrix = np.array([[-(y_in + y_q + y_3 + y_s1), 0, y_q, -y_3],
                       [0, -(y_2 + y_c2 + y_s2), y_2, y_c2],
                       [a1, 0, 1, 0],
                       [0, a2, 0, 1]], dtype=complex)
    return np.linalg.solve(matrix, np.array([-y_in, 0, 0, 0], dtype=complex))[3]


def test_network_response_against_the_node_matrix():
    network = bare_network(c_bank_extra=(13e-15, 1e-15), c_lead=208e-15, c_node=(410e-15, 540e-15),
                           c_across_input=-14e-15, c_across_r3=-10e-15)
    opamp = model.OpAmp(dc_gain=5000, pole1_hz=16e3, pole2_hz=1e9, input_farads=1e-12, input_siemens=0.7e-6)
    for frequency in (1e4, 9e5, 1.4e6):
        for code in (0, 31):
            expected = node_solution(network, frequency, code, (opamp, opamp))
            assert network.response(frequency, code, (opamp, opamp))[0] == pytest.approx(expected, rel=1e-9)


def test_finite_gain_bandwidth_moves_the_corner_in_proportion():
    network = bare_network()
    ideal = network.corner_hz(16, (IDEAL, IDEAL))
    shifts = []
    for unity_hz in (80e6, 160e6):
        opamp = model.OpAmp(dc_gain=1e4, pole1_hz=unity_hz / 1e4, pole2_hz=1e15)
        shifts.append(network.corner_hz(16, (opamp, opamp)) - ideal)
    assert abs(shifts[0]) > 1e-3 * ideal
    assert shifts[0] / shifts[1] == pytest.approx(2.0, rel=0.1)


def test_resistor_noise_at_low_frequency():
    network = bare_network()
    temperature = 300.0
    four_kt_r = 4 * model.BOLTZMANN * temperature * 17 * R_UNIT
    ratio = model.R_UNITS / model.RQ_UNITS
    # each side: rin, r3 and rq into s1 with gain r3, r2 into s2 with gain r3 r2 / rq
    expected = math.sqrt(2 * four_kt_r * (2 + ratio + ratio ** 2))
    assert network.output_noise_density(10.0, 16, (IDEAL, IDEAL), temperature)[0] == pytest.approx(expected, rel=1e-6)


def test_opamp_noise_gain_at_low_frequency():
    network = bare_network()
    noisy = model.OpAmp(dc_gain=1e8, pole1_hz=1e12, pole2_hz=1e18, noise_white=10e-9)
    quiet = IDEAL
    # op-amp 1: 1 + r3 / rin + r3 / rq; op-amp 2 sets o1 through r2, which reaches the output by r3 / rq
    ratio = model.R_UNITS / model.RQ_UNITS
    assert network.output_noise_density(10.0, 16, (noisy, quiet), 0.0)[0] == pytest.approx((2 + ratio) * 10e-9, rel=1e-6)
    assert network.output_noise_density(10.0, 16, (quiet, noisy), 0.0)[0] == pytest.approx(ratio * 10e-9, rel=1e-6)


def test_dynamic_range():
    assert model.dynamic_range_db(100e-6) == pytest.approx(20 * math.log10(0.4 / math.sqrt(2) / 100e-6), rel=1e-12)
    assert model.dynamic_range_db(100e-6) == pytest.approx(69.03, abs=0.01)


# replica and count

def test_replica_ramp():
    assert model.Replica(c_rep=10e-12, drive_a=1e-6, trip_v=0.5).trip_s() == pytest.approx(5e-6, rel=1e-12)
    late = model.Replica(c_rep=10e-12, drive_a=1e-6, trip_v=0.5, comparator_offset_v=1e-3)
    assert late.trip_s() == pytest.approx(10e-12 * 0.502 / 1e-6, rel=1e-12)
    early = model.Replica(c_rep=10e-12, drive_a=1e-6, trip_v=0.5, head_start_s=100e-9)
    assert early.trip_s() == pytest.approx(4.9e-6, rel=1e-12)


def test_replica_opamp_offset_counts_twice():
    base = model.Replica(c_rep=10e-12, drive_a=1e-6, trip_v=0.5)
    offset = replace_offset(base, 1e-3)
    assert (offset.trip_s() / base.trip_s() - 1) == pytest.approx(-2 * 1e-3 / 0.5, rel=0.01)
    assert replace_offset(base, -1e-3).trip_s() > base.trip_s()


def replace_offset(replica, offset):
    return model.Replica(replica.c_rep, replica.drive_a, replica.trip_v, opamp_offset_v=offset)


@pytest.mark.parametrize("trip_cycles, count", [(123.61, 126), (122.90, 125), (122.94, 126), (0.5, 3)])
def test_count_from_the_trip(trip_cycles, count):
    assert model.Count(launch_cycles=0.08).count(trip_cycles / model.CLOCK_HZ) == count


def test_slow_comparator_adds_a_cycle():
    assert model.Count(0.08, comparator_delay_s=40e-9).count(123.61 / model.CLOCK_HZ) == 127


def test_calibration_follows_the_rc():
    network = bare_network()
    opamps = (IDEAL, IDEAL)
    counts = []
    for scale in (0.8, 1.0, 1.25):
        replica = model.Replica(c_rep=8.7e-12 * scale, drive_a=1.2e-6, trip_v=0.55)
        part = model.Part(network, opamps, replica, model.Count(0.08))
        counts.append(part.calibrate()[0])
    assert counts[0] < counts[1] < counts[2]


# engine

PLAN = dict(n0_16=40, knom_16=1960, c_mid_16=821, n_lo=63, n_hi=250)


def test_engine_defaults_follow_the_package():
    text = (ROOT / "rtl/cal_pkg.sv").read_text()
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


# bench outputs

def test_figures_read_the_last_value():
    log = "gain_db = 70\nnoise = 3\ngain_db = 74.5\n"
    assert modelbench.figures(log, ["gain_db"], "test") == {"gain_db": 74.5}


@pytest.mark.parametrize("log", ["noise = 3\n", "gain_db = 7x\n", "gain_db = nan\n", "gain_db =\n", ""])
def test_missing_or_garbled_figure_fails(log):
    with pytest.raises(BenchError):
        modelbench.figures(log, ["gain_db"], "test")


def test_comparator_without_trip_fails():
    with pytest.raises(BenchError):
        modelbench.comparator_inputs("trip_found = 0\n")


@pytest.mark.parametrize("model_hz, ac_hz, worst, code", [
    ([1.0, 2.0, 3.0], [1.0, 2.1, 3.0], 100 * 0.1 / 2.1, 1),
    ([1.1, 2.0, 3.0], [1.0, 2.0, 3.03], 10.0, 0),
    ([1.0, 2.0, 3.3], [1.1, 2.0, 3.0], 10.0, 2),
    ([1.0, 2.0, 2.8], [1.1, 2.0, 3.0], 100 * 0.1 / 1.1, 0),
])
def test_worst_error_in_either_order(model_hz, ac_hz, worst, code):
    assert modelbench.worst_error(model_hz, ac_hz) == (pytest.approx(worst), code)


@pytest.mark.parametrize("errors, index", [([0.5, -3.0, 2.0], 1), ([-3.0, 0.5, 3.5], 2), ([3.5, -0.5, -3.0], 0)])
def test_yield_worst_draw_in_either_order(errors, index):
    assert yieldsweep.worst(np.array(errors)) == index


def test_missing_ac_file_fails(tmp_path):
    from biquad import raw
    with pytest.raises(raw.RawError):
        modelbench.filter_responses(tmp_path / "ac.raw")


def test_network_from_admittances():
    omega = 2 * math.pi * model.MEASURE_HZ
    g = 1 / (17 * R_UNIT)
    y = {"y_s1_in_0": g + 1j * omega * 2e-15, "y_s1_o1_0": g * 17 / 12 + 1j * omega * (36 * C_UNIT + 30e-15),
         "y_s1_o1_31": g * 17 / 12 + 1j * omega * (67 * C_UNIT + 30e-15), "y_s2_o2_0": 1j * omega * (36 * C_UNIT + 5e-15),
         "y_s2_o2_31": 1j * omega * (67 * C_UNIT + 5e-15), "y_s1_o2_0": -g - 1j * omega * 1e-15,
         "y_s2_o1_0": g + 1j * omega * 230e-15}
    y["y_s1_s1_0"] = -(y["y_s1_in_0"] + y["y_s1_o1_0"] - y["y_s1_o2_0"] + 1j * omega * 400e-15)
    y["y_s2_s2_0"] = -(y["y_s2_o1_0"] + y["y_s2_o2_0"] + 1j * omega * 500e-15)
    network = model.network_from(y)
    assert network.r_unit == pytest.approx(R_UNIT, rel=1e-12)
    assert network.c_unit == pytest.approx(C_UNIT, rel=1e-9)
    assert network.c_bank_extra == pytest.approx((30e-15, 5e-15), abs=1e-19)
    assert network.c_lead == pytest.approx(230e-15, rel=1e-9)
    assert network.c_node == pytest.approx((400e-15, 500e-15), rel=1e-9)
    assert network.c_across_input == pytest.approx(2e-15, rel=1e-9)
    assert network.c_across_r3 == pytest.approx(1e-15, rel=1e-9)


def test_launch_delay_from_the_engine_bridges():
    assert model.launch_cycles(ROOT) == pytest.approx(2e-9 * model.CLOCK_HZ)


def test_yield_spreads_and_rebuild():
    network = bare_network()
    replica = model.Replica(c_rep=8.7e-12, drive_a=1.2e-6, trip_v=0.55)
    parts = [model.Part(model.Network(R_UNIT * scale, C_UNIT), (IDEAL, IDEAL), replica, model.Count(0.08))
             for scale in (0.99, 1.0, 1.01)]
    spread = yieldsweep.spreads(parts)
    assert spread["network.r_unit"] == pytest.approx((R_UNIT, 0.01 * R_UNIT), rel=1e-9)
    assert spread["replica.c_rep"] == (pytest.approx(8.7e-12), 0.0)
    rebuilt = yieldsweep.rebuild(parts[0], {name: mean for name, (mean, _) in spread.items()})
    assert rebuilt.network.r_unit == pytest.approx(R_UNIT)
    assert rebuilt.network.c_bank_extra == network.c_bank_extra
    with pytest.raises(yieldsweep.SweepError):
        yieldsweep.spreads(parts[:1])


def test_yield_spreads_refuse_a_pole_in_some_samples_only():
    replica = model.Replica(c_rep=8.7e-12, drive_a=1.2e-6, trip_v=0.55)
    opamps = [model.OpAmp(dc_gain=5012, pole1_hz=16.5e3, pole2_hz=150e6), model.OpAmp(dc_gain=5012, pole1_hz=16.5e3, zero_hz=400e6)]
    parts = [model.Part(bare_network(), (opamp, opamp), replica, model.Count(0.08)) for opamp in opamps]
    with pytest.raises(yieldsweep.SweepError):
        yieldsweep.spreads(parts)
    for part in (parts[0], parts[1]):
        assert yieldsweep.spreads([part, part])["opamp.zero_hz"][1] == 0.0


def test_yield_sweep_is_repeatable():
    replica = model.Replica(c_rep=8.6e-12, drive_a=1.2e-6, trip_v=0.552, head_start_s=160e-9)
    parts = [model.Part(model.Network(R_UNIT * scale, C_UNIT), (IDEAL, IDEAL), replica, model.Count(0.08))
             for scale in (0.998, 1.0, 1.002)]
    first = yieldsweep.sweep(parts, count=20, seed=5)
    assert first == yieldsweep.sweep(parts, count=20, seed=5)
    assert 0 <= first["within_stretch"] <= first["within_limit"] <= 1
