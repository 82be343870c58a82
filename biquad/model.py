"""Calibration arithmetic of the biquad: predistortion, the engine's integer code, and the filter corner."""

import math

UNIT_OHMS = 40e3 / 17
UNIT_FARADS = 77.5e-15
R_UNITS = 17
FIXED_UNITS = 36
CODES = 32
RESET_CODE = 16


def predistorted_frequency(ideal_hz, error_pct):
    """f_set = 100 f_ideal / (100 + e), with e the corner error in percent measured before trim."""
    return 100 * ideal_hz / (100 + error_pct)


def units_for_error(c_mid_units, error_pct):
    """Capacitor units that move the corner from f_ideal to the predistorted target."""
    return c_mid_units * (100 + error_pct) / 100


def corner_hz(units, rc_scale=1.0):
    """f0 = 1 / (2 pi R C) of the Tow-Thomas with equal R and C, at a relative RC of rc_scale."""
    return 1 / (2 * math.pi * R_UNITS * UNIT_OHMS * units * UNIT_FARADS * rc_scale)


def clamp_code(units):
    return min(max(units - FIXED_UNITS, 0), CODES - 1)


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
