"""Period, R and C: thesis eqs. 2.4-2.8 and the resistor trim of chapter 5.

T = 2 (k R C + t_delay), k = I_REF / I_CAP  (eq. 2.7);  T' = k R C is the ramp
time to V_REF, t_delay the rest of the half period (section 3.2.1).
R_total(N) = R_fixed + N R0 (eq. 5.2), calibrable when
1.5 T_RC + t_delay >= T_obj/2 >= t_delay + 0.5 T_RC (eq. 5.3).
"""
from __future__ import annotations

from .. import spec

# The brief's trim: 31 x 80 kOhm fixed + N x 20 kOhm, N = 0..255, code 128 nominal.
R_UNIT = 80e3
N_FIXED_UNITS = 31
R0 = 20e3
N_BITS = 8
CODE_NOMINAL = 128


def r_total(code: int) -> float:
    """R_total = R_fixed + N R0  (thesis eq. 5.2)."""
    if not 0 <= code < 2 ** N_BITS:
        raise ValueError(f"trim code {code} out of range: use 0..{2 ** N_BITS - 1}")
    return N_FIXED_UNITS * R_UNIT + code * R0


def half_period(f_out: float) -> float:
    """T_obj / 2 = 1 / (2 f): the toggle flip-flop halves the comparator rate (eq. 2.8)."""
    return 0.5 / f_out


def t_ramp(k: float, r: float, c: float) -> float:
    """T' = (I_REF / I_CAP) R C  (thesis eq. 2.4)."""
    return k * r * c


def c_for(f_out: float, t_delay: float, k: float, r: float) -> float:
    """C that puts the half period at 1/(2f) with the given t_delay (eq. 2.7 solved for C)."""
    return (half_period(f_out) - t_delay) / (k * r)


def frequency(k: float, r: float, c: float, t_delay: float) -> float:
    """f = 1 / (2 (k R C + t_delay))  (thesis eq. 2.8)."""
    return 1.0 / (2.0 * (t_ramp(k, r, c) + t_delay))


def calibrable(t_rc: float, t_delay: float, f_out: float) -> tuple[float, float]:
    """Margins of eq. 5.3 as fractions of T_obj/2: (upper side, lower side); both >= 0 to pass."""
    th = half_period(f_out)
    return ((1.5 * t_rc + t_delay) - th) / th, (th - (t_delay + 0.5 * t_rc)) / th


def two_point_code(n1: int, t1: float, n2: int, t2: float, t_target: float) -> float:
    """Linear interpolation of the period between two codes to the target (chapter 5)."""
    return n1 + (t_target - t1) * (n2 - n1) / (t2 - t1)


def code_in_range(n: float) -> bool:
    """The interpolated code lies where the ladder can be set: spec/mc.toml row trim_code
    (0..255, the brief's 8-bit N); a sample or corner outside cannot be calibrated."""
    lim = spec.limit("mc", "trim_code")
    return bool(lim["min"] <= n <= lim["max"])
