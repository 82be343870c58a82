"""Model of the calibrated biquad: the filter's corner at every code, the replica's count, the engine's code and the noise."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import integrate, optimize

BOLTZMANN = 1.380649e-23
CLOCK_HZ = 32e6
TARGET_HZ = 1e6
SIGNAL_RMS_V = 0.8 / (2 * math.sqrt(2))
NOISE_BAND_HZ = (1e3, 1e6)

R_UNITS = 17
RQ_UNITS = 12
FIXED_UNITS = 36
LEAD_UNITS = 3
CODES = 32
RESET_CODE = 16
SYNC_EDGES = 2

# the model bench measures the array's admittances at 1 MHz, at the bank's end codes
MEASURE_HZ = 1e6
EDGE_CODES = (0, CODES - 1)
# the op-amp bench's in-place gain near the top mode's crossover, by figure prefix
OPAMP_PHASE_POINTS = ("adm4", "adm10")

# unit values of the plan, for the worked cases
UNIT_OHMS = 40e3 / 17
UNIT_FARADS = 77.5e-15

# a pole or zero beyond the op-amp's first is looked for from 20 MHz to 10 GHz. A pole below 20 MHz would leave the
# crossover near 60 MHz little margin, and one beyond 10 GHz moves the phase at 4 MHz by under 0.03 deg.
EXCESS_BOUNDS_HZ = (20e6, 10e9)
# the phase points must agree on it within 5 %
EXCESS_SPREAD = 0.05


def predistorted_frequency(ideal_hz, error_pct):
    """f_set = 100 f_ideal / (100 + e), with e the corner error in percent measured before trim."""
    return 100 * ideal_hz / (100 + error_pct)


def units_for_error(c_mid_units, error_pct):
    """Capacitor units that move the corner from f_ideal to the predistorted target."""
    return c_mid_units * (100 + error_pct) / 100


def ideal_corner_hz(units, rc_scale=1.0):
    """f0 = 1 / (2 pi R C) of the Tow-Thomas with equal R and C, at a relative RC of rc_scale."""
    return 1 / (2 * math.pi * R_UNITS * UNIT_OHMS * units * UNIT_FARADS * rc_scale)


def clamp_code(units):
    return min(max(units - FIXED_UNITS, 0), CODES - 1)


@dataclass(frozen=True)
class OpAmp:
    """Differential gain A(f) = A0 (1 + j f / z) / ((1 + j f / p1) (1 + j f / p2)), input admittance and input noise."""

    dc_gain: float
    pole1_hz: float
    pole2_hz: float = math.inf
    zero_hz: float = math.inf
    input_farads: float = 0.0
    input_siemens: float = 0.0
    offset_v: float = 0.0
    noise_white: float = 0.0
    noise_corner_hz: float = 0.0

    @classmethod
    def from_bench(cls, gain_db, gbw_hz, frequency, phase_deg, gbw_at_hz=1e6, **rest):
        """A0 from the dc gain, p1 from the gain at gbw_at_hz, and one pole or zero beyond p1 from the phase.

        Beyond p1 the lag is atan(f / p2) for a pole and -atan(f / z) for a zero, so tan(lag) / f is 1 / p2 or -1 / z
        at every frequency, and the mean over the phase points gives one or the other by its sign.
        """
        dc_gain = 10 ** (gain_db / 20)
        frequency = np.asarray(frequency, dtype=float)
        lag = -np.radians(phase_deg)
        if not np.all((lag > 0) & (lag < math.pi)):
            raise ValueError(f"phase {phase_deg} deg is not that of a lagging amplifier")

        def excess(pole1):
            return np.tan(lag - np.arctan(frequency / pole1)) / frequency

        def amplifier(pole1):
            slope = float(np.mean(excess(pole1)))
            return cls(dc_gain, pole1, 1 / slope if slope > 0 else math.inf, -1 / slope if slope < 0 else math.inf, **rest)

        def gain_error(log_pole1):
            return math.log(abs(amplifier(math.exp(log_pole1)).gain(gbw_at_hz)) * gbw_at_hz / gbw_hz)

        pole1 = math.exp(optimize.brentq(gain_error, math.log(gbw_at_hz / dc_gain / 100), math.log(gbw_at_hz * 0.999)))
        slopes = excess(pole1)
        slope = float(np.mean(slopes))
        if np.any(np.abs(slopes - slope) > EXCESS_SPREAD * abs(slope)):
            lags = ", ".join(f"{math.degrees(math.atan(each * at)):.3f} deg at {at:.4g} Hz" for each, at in zip(slopes, frequency))
            raise ValueError(f"the lag beyond the first pole ({lags}) is not that of one pole or zero")
        low, high = EXCESS_BOUNDS_HZ
        place = 1 / abs(slope) if slope else math.inf
        if not low < place < high:
            kind = "second pole" if slope > 0 else "zero"
            raise ValueError(f"the phase beyond the first pole puts a {kind} at {place:.4g} Hz, outside {low:g} to {high:g} Hz")
        return amplifier(pole1)

    def gain(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        return (self.dc_gain * (1 + 1j * frequency / self.zero_hz)
                / ((1 + 1j * frequency / self.pole1_hz) * (1 + 1j * frequency / self.pole2_hz)))

    def excess_lag_deg(self, frequency):
        """Phase lag beyond the first pole's, from the second pole and the zero."""
        return math.degrees(math.atan(frequency / self.pole2_hz) - math.atan(frequency / self.zero_hz))

    def input_admittance(self, frequency):
        return self.input_siemens + 2j * np.pi * np.asarray(frequency, dtype=float) * self.input_farads

    def noise_density(self, frequency):
        """Input noise in V/sqrt(Hz): white floor with a 1/f corner."""
        return self.noise_white * np.sqrt(1 + self.noise_corner_hz / np.asarray(frequency, dtype=float))

    @staticmethod
    def noise_terms(density_low, low_hz, density_high, high_hz):
        """White floor and 1/f corner from two spot densities."""
        ratio = (density_low / density_high) ** 2
        corner = (ratio - 1) / (1 / low_hz - ratio / high_hz)
        if not corner > 0:
            raise ValueError("spot noise densities give no 1/f corner")
        return density_high / math.sqrt(1 + corner / high_hz), corner


@dataclass(frozen=True)
class Network:
    """Half circuit of the fully differential filter, with the extracted capacitances.

    s1 and s2 are the summing nodes (v1n, v2n), o1 and o2 the op-amp outputs on the same side (y1p, outp). Each
    branch is a conductance of R_UNITS or RQ_UNITS units with the capacitance measured across it.
    """

    r_unit: float
    c_unit: float
    c_bank_extra: tuple = (0.0, 0.0)
    c_lead: float = LEAD_UNITS * UNIT_FARADS
    c_node: tuple = (0.0, 0.0)
    c_across_input: float = 0.0
    c_across_r3: float = 0.0

    def capacitor(self, bank, code):
        """C(k) = (36 + k) C_u + C_extra, bank 0 across op-amp 1, bank 1 across op-amp 2."""
        return (FIXED_UNITS + code) * self.c_unit + self.c_bank_extra[bank]

    def response(self, frequency, code, opamps, source=("input", 1.0)):
        """o2 per unit drive, where the drive is the input half voltage, a current into s1 or s2, or an op-amp's input voltage."""
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        s = 2j * np.pi * frequency
        g_unit = 1 / self.r_unit
        y_in = g_unit / R_UNITS + s * self.c_across_input
        y_q = g_unit / RQ_UNITS + s * self.capacitor(0, code)
        y_3 = g_unit / R_UNITS + s * self.c_across_r3
        y_2 = g_unit / R_UNITS + s * self.c_lead
        y_c2 = s * self.capacitor(1, code)
        a1, a2 = (opamp.gain(frequency) for opamp in opamps)
        y_s1 = s * self.c_node[0] + opamps[0].input_admittance(frequency)
        y_s2 = s * self.c_node[1] + opamps[1].input_admittance(frequency)

        # o1 = -a1 (s1 - u1) and o2 = -a2 (s2 - u2), u the op-amp input noise
        kind, value = source
        vin = value if kind == "input" else 0
        j1 = value if kind == "current1" else 0
        j2 = value if kind == "current2" else 0
        u1 = value if kind == "opamp1" else 0
        u2 = value if kind == "opamp2" else 0

        # node equations in s1, s2
        m11 = -y_q * a1 - y_q - y_3 - y_in - y_s1
        m12 = y_3 * a2
        m21 = -y_2 * a1
        m22 = -y_c2 * a2 - y_c2 - y_2 - y_s2
        b1 = -(y_in * vin + j1 + y_q * a1 * u1 - y_3 * a2 * u2)
        b2 = -(j2 + y_2 * a1 * u1 + y_c2 * a2 * u2)
        det = m11 * m22 - m12 * m21
        s2_node = (m11 * b2 - m21 * b1) / det
        return -a2 * (s2_node - u2)

    def corner_hz(self, code, opamps):
        """-3 dB frequency against the gain at 1 kHz, found on the response's magnitude."""
        reference = abs(self.response(1e3, code, opamps)[0])

        def excess(log_frequency):
            return abs(self.response(math.exp(log_frequency), code, opamps)[0]) - reference / math.sqrt(2)

        return math.exp(optimize.brentq(excess, math.log(1e5), math.log(1e7), xtol=1e-9))

    def output_noise_density(self, frequency, code, opamps, temperature_k):
        """Differential output noise in V/sqrt(Hz) from the eight resistors and the two op-amps."""
        four_kt = 4 * BOLTZMANN * temperature_k
        resistors = [("current1", R_UNITS), ("current1", RQ_UNITS), ("current1", R_UNITS), ("current2", R_UNITS)]
        power = 0.0
        for node, units in resistors:
            # one resistor on each side, each as a current into its summing node
            power = power + 2 * four_kt / (units * self.r_unit) * np.abs(self.response(frequency, code, opamps, (node, 1.0))) ** 2
        for name, opamp in zip(("opamp1", "opamp2"), opamps):
            # the half circuit sees half the differential input noise and gives half the differential output
            power = power + np.abs(self.response(frequency, code, opamps, (name, 1.0)) * opamp.noise_density(frequency)) ** 2
        return np.sqrt(power)

    def output_noise_rms(self, code, opamps, temperature_k, band=NOISE_BAND_HZ):
        frequency = np.geomspace(band[0], band[1], 601)
        density = self.output_noise_density(frequency, code, opamps, temperature_k)
        return math.sqrt(integrate.trapezoid(density ** 2, frequency))


def dynamic_range_db(noise_rms):
    """20 log10 of the full-scale signal, 0.8 Vpp differential, over the output noise."""
    return 20 * math.log10(SIGNAL_RMS_V / noise_rms)


@dataclass(frozen=True)
class Replica:
    """The replica integrator's ramp, from its reset opening to the comparator's balance."""

    c_rep: float
    drive_a: float
    trip_v: float
    head_start_s: float = 0.0
    opamp_offset_v: float = 0.0
    comparator_offset_v: float = 0.0
    opamp_gbw_hz: float = math.inf

    def trip_s(self):
        """T = R_rep C_rep (V_trip + 2 V_os,cmp - V_os) / (V_drive + V_os) - t_head + 1 / (2 pi f_u).

        drive_a is V_drive / R_rep, so the op-amp's offset adds V_os / R_rep to it, and the ramp starts from V_os. The
        summing strings halve the ramp at the comparator, which doubles its offset. t_head is the head start that the
        drive resistors' own capacitance and the switches' charge give the ramp, and the integrator's output lags
        its ideal ramp by 1 / (2 pi f_u).
        """
        drive = self.drive_a * (1 + self.opamp_offset_v / self.drive_volts())
        swing = self.trip_v + 2 * self.comparator_offset_v - self.opamp_offset_v
        return self.c_rep * swing / drive - self.head_start_s + 1 / (2 * math.pi * self.opamp_gbw_hz)

    def drive_volts(self):
        """The drive ladder's span, vtp - vtn, taken equal to the trip span by design."""
        return self.trip_v


@dataclass(frozen=True)
class Count:
    """Clock edges the engine counts: from the reset's opening to the edge that sees the balance, and the synchroniser."""

    launch_cycles: float
    comparator_delay_s: float = 0.0

    def count(self, trip_s, phase=None):
        """N = edges in (start, deciding edge] + 2, the start launch_cycles after an edge, or at a drawn phase."""
        start = self.launch_cycles if phase is None else phase
        first_edge = 1 - start
        deciding = math.floor(trip_s * CLOCK_HZ - first_edge) + 1
        late = math.floor(self.comparator_delay_s * CLOCK_HZ)
        return deciding + 1 + SYNC_EDGES + late


class Engine:
    """The calibration engine's integer arithmetic, bit for bit."""

    def __init__(self, n0_16=41, knom_16=1978, c_mid_16=798, n_lo=64, n_hi=250, timeout=255):
        self.n0_16, self.knom_16, self.c_mid_16 = n0_16, knom_16, c_mid_16
        self.n_lo, self.n_hi, self.timeout = n_lo, n_hi, timeout

    def error_16(self, count):
        """e in 1/16 %, rounded: 1600 (N_nom - N0) / (N - N0) - 1600."""
        divisor = 16 * count - self.n0_16
        return (2 * 1600 * self.knom_16 + divisor) // (2 * divisor) - 1600

    def units(self, count):
        quotient = self.error_16(count) + 1600
        return (2 * self.c_mid_16 * quotient + 25600) // 51200

    def result(self, count):
        """(code, err) for a count; None stands for a count that never ended (timeout)."""
        if count is None or count >= self.timeout or not self.n_lo <= count <= self.n_hi:
            return RESET_CODE, True
        return clamp_code(self.units(count)), False


@dataclass(frozen=True)
class Part:
    """One filter at one corner: its network, op-amps, replica and count."""

    network: Network
    opamps: tuple
    replica: Replica
    count: Count
    temperature_k: float = 300.15

    def corners_hz(self):
        return [self.network.corner_hz(code, self.opamps) for code in range(CODES)]

    def calibrate(self, engine=None, phase=None):
        """(count, code, err) as the engine latches them."""
        count = self.count.count(self.replica.trip_s(), phase)
        code, err = (engine or Engine()).result(count)
        return count, code, err

    def corner_error_pct(self, code):
        """The corner's error from 1.00 MHz at a code, in percent."""
        return 100 * (self.network.corner_hz(code, self.opamps) / TARGET_HZ - 1)

    def calibrated_error_pct(self, engine=None, phase=None):
        _, code, _ = self.calibrate(engine, phase)
        return self.corner_error_pct(code)

    def noise_rms(self, code=RESET_CODE):
        return self.network.output_noise_rms(code, self.opamps, self.temperature_k)


def network_from(y):
    """Unit values and the extraction's capacitances from the half circuit's admittances.

    y[s, x, code] is the current into summing node s per volt on the half-circuit node x, the others held.
    """
    omega = 2 * math.pi * MEASURE_HZ
    low, high = EDGE_CODES

    def cap(value):
        return value.imag / omega

    r_unit = 1 / (R_UNITS * y["y_s1_in_0"].real)
    c_bank = [[cap(y[f"y_s1_o1_{code}"]) for code in EDGE_CODES], [cap(y[f"y_s2_o2_{code}"]) for code in EDGE_CODES]]
    c_unit = sum(top - bottom for bottom, top in c_bank) / (2 * (high - low))
    c_across_input = cap(y["y_s1_in_0"])
    c_across_r3 = -cap(y["y_s1_o2_0"])
    c_lead = cap(y["y_s2_o1_0"])
    # the rest of each summing node's own capacitance is to ground and to the other side
    c_node1 = -cap(y["y_s1_s1_0"]) - c_bank[0][0] - c_across_input - c_across_r3
    c_node2 = -cap(y["y_s2_s2_0"]) - c_bank[1][0] - c_lead
    return Network(
        r_unit=r_unit, c_unit=c_unit,
        c_bank_extra=tuple(bank[0] - FIXED_UNITS * c_unit for bank in c_bank),
        c_lead=c_lead, c_node=(c_node1, c_node2), c_across_input=c_across_input, c_across_r3=c_across_r3)


def opamp_from(values):
    white, corner = OpAmp.noise_terms(values["noise_1k_nv"] * 1e-9, 1e3, values["noise_nv"] * 1e-9, 1e5)
    frequency = [values[f"{point}_mhz"] * 1e6 for point in OPAMP_PHASE_POINTS]
    phase = [values[f"{point}_phase_deg"] for point in OPAMP_PHASE_POINTS]
    return OpAmp.from_bench(values["gain_db"], values["gbw_mhz"] * 1e6, frequency, phase,
                            input_farads=values["cin_ff"] * 1e-15, input_siemens=values["gin_us"] * 1e-6,
                            offset_v=values["offset_mv"] * 1e-3, noise_white=white, noise_corner_hz=corner)


def launch_cycles(root):
    """Delay from the clock edge to the reset's opening, from the engine's bridges in the cal bench, in cycles."""
    text = (Path(root) / "benches/cal_engine_cosim.inc").read_text()
    delays = [re.search(rf"{name}=(\S+?)n\b", text) for name in ("rise_delay", "t_fall")]
    if not all(delays):
        raise ValueError("the engine's bridge delays were not found")
    return sum(float(delay[1]) for delay in delays) * 1e-9 * CLOCK_HZ


def part_from(inputs, launch):
    """The model of one part from the block benches' figures, as saved in inputs.json."""
    opamp = opamp_from(inputs["opamp"])
    array, comparator = inputs["array"], inputs["comparator"]
    y = {name[:-3]: complex(array[name], array[name[:-3] + "_im"]) for name in array if name.startswith("y_") and name.endswith("_re")}
    network = network_from(y)
    replica = Replica(c_rep=array["c_rep_pf"] * 1e-12, drive_a=array["drive_ua"] * 1e-6,
                      trip_v=array["trip_mv"] * 1e-3, head_start_s=array["head_start_ns"] * 1e-9,
                      opamp_offset_v=opamp.offset_v, comparator_offset_v=comparator["trip_offset_mv"] * 1e-3,
                      opamp_gbw_hz=inputs["opamp"]["gbw_mhz"] * 1e6)
    count = Count(launch, comparator["delay_ns"] * 1e-9)
    return Part(network, (opamp, opamp), replica, count, inputs["temperature_c"] + 273.15)
