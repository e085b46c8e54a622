"""Physical constants and the ACM/EKV transistor relations used by the hand analysis.

The kits give the EKV specific current per square, I_spec = 2 n mu Cox U_T^2 (IC = I_D / I_spec).
The thesis writes the ACM form with I_S = mu n Cox U_T^2 W / 2L = I_spec / 4, so its
inversion coefficient is i_f = 4 IC.
"""
from __future__ import annotations

import math

K_B = 1.380649e-23
Q_E = 1.602176634e-19
T0_K = 273.15


def u_t(temp_c: float) -> float:
    """Thermal voltage U_T = kT/q (V)."""
    return K_B * (temp_c + T0_K) / Q_E


def i_spec(i_sq_27: float, w: float, l: float, temp_c: float = 27.0) -> float:
    """EKV specific current I_spec = 2 n mu Cox U_T^2 W/L at temp_c.

    Scales with U_T^2 and mobility ~ T^-1.5, i.e. about T^0.5 overall."""
    return i_sq_27 * (w / l) * ((temp_c + T0_K) / (27.0 + T0_K)) ** 0.5


def gm_over_id(ic: float, n: float, temp_c: float) -> float:
    """gm/I_D = 2 / (n U_T (sqrt(1 + i_f) + 1)) with i_f = 4 IC  (thesis eq. 2.28, ACM)."""
    i_f = 4.0 * ic
    return 2.0 / (n * u_t(temp_c) * (math.sqrt(1.0 + i_f) + 1.0))


def acm_vp_minus_vs(ic: float, temp_c: float) -> float:
    """V_P - V_S = U_T (sqrt(1+i_f) - 2 + ln(sqrt(1+i_f) - 1)), i_f = 4 IC  (thesis eq. 2.10)."""
    s = math.sqrt(1.0 + 4.0 * ic)
    return u_t(temp_c) * (s - 2.0 + math.log(s - 1.0))


def wl_for(i_d: float, ic: float, i_sq: float) -> float:
    """W/L that puts a device carrying i_d at inversion coefficient IC."""
    return i_d / (ic * i_sq)
