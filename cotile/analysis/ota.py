"""Two-stage OTA used open-loop as the comparator: delay model, thesis section 2.3.1.

The half period is T_half = T' + t_delay.  t_delay is the time from V_CAP crossing
V_REF to the next start of charge.  Its parts, each a hand model:

* small-signal fall, cube-root law (eq. 2.24):
      t_ss = (6 dV C_L C_p1 / (g_m1 g_m6 S_in))^(1/3)
* first-stage slew of the gate of M6 to its threshold (eq. 2.25): t_sr1 = C_p1 V_th6 / I_tail
* output slew (eq. 2.26): t_sr2 = C_L (VDD/2) / (I_D6 - I_D7)
* recovery after the discharge: the first stage swings back (C_p1 V_th6 / I_tail) and
  M7 recharges the output (C_L VDD/2 / I_7); then the logic and the switch.

The comparator fall is taken as the larger of the small-signal and slew
estimates (the thesis measured 3.72 us against 1.14 us small-signal: slew ruled).
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from .. import spec


def t_small_signal(dv: float, c_l: float, c_p1: float, gm1: float, gm6: float, s_in: float) -> float:
    """Cube-root delay of a two-integrator comparator to a ramp (thesis eq. 2.24)."""
    return (6.0 * dv * c_l * c_p1 / (gm1 * gm6 * s_in)) ** (1.0 / 3.0)


def t_slew_first(c_p1: float, v_swing: float, i_tail: float) -> float:
    """First-stage slew time, SR_1 = I_BIAS / C_p1 (thesis eq. 2.25)."""
    return c_p1 * v_swing / i_tail


def t_slew_out(c_l: float, v_swing: float, i_net: float) -> float:
    """Output slew time, SR = (I_D6 - I_D7) / C_L (thesis eq. 2.26)."""
    return c_l * v_swing / i_net


@dataclass
class DelayParts:
    fall: float       # crossing -> OTA output at VDD/2
    logic: float      # starved inverter + gates + discharge of C
    recovery: float   # OTA output back up to VDD/2 after the discharge

    @property
    def total(self) -> float:
        return self.fall + self.logic + self.recovery


def comparator_delay(*, vdd: float, c_l: float, c_p1: float, gm1: float, gm6: float, s_in: float,
                     i_tail: float, i_7: float, i_6max: float, v_th6: float, t_logic: float) -> DelayParts:
    """t_delay estimate for the two-stage OTA comparator, parts as in the module docstring."""
    ss = t_small_signal(vdd / 2, c_l, c_p1, gm1, gm6, s_in)
    slew = t_slew_first(c_p1, v_th6, i_tail) + t_slew_out(c_l, vdd / 2, max(i_6max - i_7, 1e-12))
    fall = max(ss, slew)
    recovery = t_slew_first(c_p1, v_th6, i_tail) + t_slew_out(c_l, vdd / 2, i_7)
    return DelayParts(fall=fall, logic=t_logic, recovery=recovery)


# ------------------------------------------------------------------ input offset (Pelgrom)
# the Monte Carlo's static offset limit (spec/mc.toml row offset_static, with its reason):
TRIM_SHARE_OFFSET = spec.row("mc", "offset_static")["trim_share"]   # share of the +-50 % trim range given
                           # to the static offset: |V_os| <= TRIM_SHARE_OFFSET x V_REF
OFFSET_SIGMAS = spec.row("mc", "offset_static")["offset_sigmas"]     # the sizing puts the static limit this
                           # many sigma out: 500 Monte Carlo samples (mc-long) then expect 0.03 misses at
                           # 4 sigma, 30 (CI) expect none


def offset_sigma(avt_pair: float, wl_pair: float, avt_load: float, wl_load: float, gm_ratio: float) -> float:
    """Random input offset of the first stage (mV), Pelgrom: each pair of matched devices adds
    sqrt(2) avt / sqrt(W L); the load mirror's mismatch is referred to the input by
    gm_load / gm_pair:
        sigma_os^2 = 2 avt_pair^2 / (W L)_pair + (gm_load/gm_pair)^2 2 avt_load^2 / (W L)_load"""
    return math.sqrt(2 * avt_pair ** 2 / wl_pair + gm_ratio ** 2 * 2 * avt_load ** 2 / wl_load)


LOAD_SHARE = 0.25          # share of the offset variance left to the nMOS mirror load: its gate
                           # area loads the mirror pole (t_delay), so it grows less than the pair.
                           # Measured (sky130 MC, 30 samples): the load term was 1.7x this formula
                           # (the pair runs at IC ~0.5, not 0.1: gm ratio 1.23, not 1.03), so the
                           # quarter share lands near the target in simulation


def offset_areas(sigma_target: float, avt_pair: float, avt_load: float, gm_ratio: float,
                 wl_load_min: float, load_share: float = LOAD_SHARE) -> tuple[float, float]:
    """Gate areas (pair, load) for sigma_os = sigma_target (mV): the load keeps its area if its
    term is within load_share of the variance (else it grows to that), the pair takes the rest."""
    var_load_max = sigma_target ** 2 * load_share
    wl_load = max(wl_load_min, gm_ratio ** 2 * 2 * avt_load ** 2 / var_load_max)
    var_pair = sigma_target ** 2 - gm_ratio ** 2 * 2 * avt_load ** 2 / wl_load
    return 2 * avt_pair ** 2 / var_pair, wl_load
