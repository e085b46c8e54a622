"""Waveform measurements on synthetic waveforms with known answers."""
import numpy as np
import pytest

from cotile.sim import measure


def _square(t, period, duty, vdd, t0=0.0):
    ph = ((t - t0) / period) % 1.0
    return np.where(ph < duty, vdd, 0.0)


def test_crossings_interpolate():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 1.0, 0.0])
    assert measure.crossings(t, v, 0.25, True)[0] == pytest.approx(0.25)
    assert measure.crossings(t, v, 0.25, False)[0] == pytest.approx(1.75)


def test_pulses_find_a_runt():
    t = np.linspace(0, 100e-6, 200001)
    v = _square(t, 30e-6, 0.5, 1.2)
    v[(t > 52e-6) & (t < 52.5e-6)] = 1.2          # a 0.5 us runt in a low phase
    widths = [w for _, w, lvl in measure.pulses(t, v, 1.2) if lvl == 1]
    assert min(widths) < 1e-6


def test_oscillation_half_period_and_duty():
    t = np.linspace(0, 200e-6, 400001)
    half = 15.2e-6
    dis = _square(t, half, 0.02, 1.2, t0=3e-6)             # one short discharge pulse per crossing
    out = _square(t, 2 * half, 0.5, 1.2, t0=3e-6)
    ramp = ((t - 3e-6) % half) / half * 0.2
    w = {"time": t, "v(xosc.dis)": dis, "v(out)": out, "v(xosc.vcap)": ramp,
         "v(xosc.vref)": np.full_like(t, 0.15), "i(Vvdd)": np.full_like(t, -100e-9)}
    m = measure.oscillation(w, 1.2)
    assert m["ok"]
    assert m["t_half"] == pytest.approx(half, rel=1e-4)
    assert m["f"] == pytest.approx(0.5 / half, rel=1e-4)
    assert m["duty"] == pytest.approx(0.5, abs=0.01)
    assert m["i_total"] == pytest.approx(100e-9, rel=1e-3)
    assert m["t_ramp"] + m["t_delay"] == pytest.approx(half, rel=1e-3)
