"""Segmented transients planned from a known half period (cotile/sim/benches.plan_segments with
th, characterise.rerun_missed): on synthetic oscillations shaped like the kits' (the start-up
crossings of the kit module, a short first half period), every window holds the crossings it
measures and the supply step falls between two crossings; a circuit slower than the half period
the plan was given leaves a window short, which measures not ok and is run again with the wide
plan.  No ngspice: the waves are built here."""
import numpy as np
import pytest

from cotile import characterise
from cotile.kits import get_kit
from cotile.sim import benches, measure

VREF = 0.134


def wave(crossings, t_stop, vdd):
    """A wave table as osc_tran writes it, with a discharge pulse (dis) rising at each crossing:
    the capacitor ramps linearly from 0 after each crossing, the output toggles on each."""
    c = np.asarray(sorted(x for x in crossings if x < t_stop))
    t = np.union1d(np.linspace(0.0, t_stop, 20001), np.concatenate([c, c + 1e-9, c + 100e-9, c + 101e-9]))
    t = t[t <= t_stop]
    k = np.searchsorted(c, t, side="right")            # crossings at or before t
    dis = np.where((k > 0) & (t - c[np.maximum(k - 1, 0)] < 100e-9) & (t >= c[np.maximum(k - 1, 0)] + 1e-9),
                   vdd, 0.0)
    prev = np.where(k > 0, c[np.maximum(k - 1, 0)], 0.0)
    nxt = np.where(k < len(c), c[np.minimum(k, len(c) - 1)], t_stop + 15e-6)
    vcap = 0.15 * (t - prev) / (nxt - prev)
    out = np.where(k % 2 == 1, vdd, 0.0)
    return {"time": t, "v(xosc.dis)": dis, "v(xosc.vcap)": vcap, "v(xosc.vref)": np.full_like(t, VREF),
            "v(out)": out, "i(Vvdd)": np.full_like(t, -100e-9)}


def kit_crossings(kit, th_true, t_end, two_early=False):
    """Crossings as the kit's start-up leaves them (its kit-module facts: the first counted
    crossing at tran_start_time after the enable, or one uncounted before 2 us), a second early
    one where asked (sky130 at VDD min), then a first whole half period 12 % short and the rest
    at th_true."""
    t_en = benches.T_EN
    if kit.tran_start_crossings:
        early = [t_en + 0.85 * kit.tran_start_time]
        if two_early:
            early.append(early[0] + 2.0e-6)
    else:
        early = [t_en + 0.6 * kit.tran_start_time]
    out = list(early)
    t = early[-1] + 0.88 * th_true
    while t < t_end:
        out.append(t)
        t += th_true
    return out


CASES = [("sky130", 2, 1, False), ("sky130", 2, 1, True), ("sky130", 1, 2, False), ("sky130", 1, 2, True),
         ("sg13g2", 2, 1, False), ("sg13g2", 1, 2, False)]


@pytest.mark.parametrize("error", [-0.03, 0.0, 0.03])
@pytest.mark.parametrize("kit_name, n_supplies, n_halves, two_early", CASES)
def test_every_window_holds_its_crossings(kit_name, n_supplies, n_halves, two_early, error):
    """The plan from th; the circuit runs 3 % faster or slower than th (a PVT point away from the
    trim point): each segment measures ok, at least n_halves half periods, and the step of a
    later segment comes after the last crossing the one before it measured."""
    kit = get_kit(kit_name)
    th = 0.5 / 32768.0
    vdds = [kit.vdd_min, kit.vdd_max][:n_supplies] if n_supplies == 2 else [kit.vdd_nom]
    segs, t_stop = benches.plan_segments([(v, 100) for v in vdds], n_halves=n_halves,
                                         settle_start=kit.tran_settle_start, th=th, kit=kit,
                                         settle_supply=kit.tran_settle_supply)
    w = wave(kit_crossings(kit, th * (1 + error), t_stop + 40e-6, two_early), t_stop, kit.vdd_nom)
    ms = measure.segments(w, segs, t_stop)
    assert len(ms) == n_supplies
    for k, m in enumerate(ms):
        assert m["ok"], (k, m, segs, t_stop)
        assert m["n_crossings"] - segs[k][3] - 1 >= n_halves, (k, m)
        assert m["t_half"] == pytest.approx(th * (1 + error), rel=1e-3)
        if k + 1 < len(segs):
            assert m["window"][1] < segs[k + 1][0], (m["window"], segs[k + 1])


def test_the_tight_plan_is_shorter_than_the_wide_one():
    """What the plan is for: fewer half periods simulated than the wide plan's (both kits'
    stage-B shapes: VDD min then max, one half period each; nominal VDD, two), for a circuit
    trimmed at the nominal code (the wide plan's estimate scales with the code's R)."""
    for kit_name in ("sky130", "sg13g2"):
        kit = get_kit(kit_name)
        for vdds, nh in (([kit.vdd_min, kit.vdd_max], 1), ([kit.vdd_nom], 2)):
            cond = [(v, 128) for v in vdds]
            kw = dict(settle_supply=kit.tran_settle_supply)
            _, tight = benches.plan_segments(cond, nh, kit.tran_settle_start, th=0.5 / 32768.0, kit=kit, **kw)
            _, wide = benches.plan_segments(cond, nh, kit.tran_settle_start, **kw)
            assert tight < wide - 0.5 * 0.5 / 32768.0, (kit_name, vdds, tight, wide)


def test_a_plan_from_a_known_half_period_holds_one_code_and_a_real_period():
    kit = get_kit("sky130")
    with pytest.raises(ValueError, match="one code"):
        benches.plan_segments([(1.8, 64), (1.8, 192)], th=15e-6, kit=kit)
    for bad in (0.0, -1e-6, float("nan")):
        with pytest.raises(ValueError, match="not a positive number"):
            benches.plan_segments([(1.8, 64)], th=bad, kit=kit)


class _Run:
    def __init__(self, w, ok=True):
        self.w, self.ok = w, ok
        self.folder = "."

    def table(self):
        return self.w


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_a_slower_circuit_than_the_plan_was_given_is_run_again_wide(kit_name, monkeypatch):
    """The circuit's half period 25 % longer than the th the plan had (a planted fault, or a
    calibration far off): the tight window misses a crossing and measures not ok;
    rerun_missed runs the wide case (a stand-in ngspice here) and its run and plan take the
    first one's place.  A tight run that measured ok is not run again, nor is a failed run."""
    kit = get_kit(kit_name)
    th = 0.5 / 32768.0
    cond = [(kit.vdd_min, 100), (kit.vdd_max, 100)]
    tight = benches.plan_segments(cond, 1, kit.tran_settle_start, th=th, kit=kit, settle_supply=kit.tran_settle_supply)
    wide = benches.plan_segments(cond, 1, kit.tran_settle_start, settle_supply=kit.tran_settle_supply)
    slow = kit_crossings(kit, 1.25 * th, 400e-6)
    ok_run = _Run(wave(kit_crossings(kit, th, 400e-6), tight[1], kit.vdd_nom))
    runs = {"slow": _Run(wave(slow, tight[1], kit.vdd_nom)), "fine": ok_run, "failed": _Run(None, ok=False)}
    plans = {k: ("pvt", "tt", 20.0, tight) for k in runs}
    assert not all(m["ok"] for m in measure.segments(runs["slow"].table(), *tight))
    asked = []

    def fake_run(cases, kit_, label):
        asked.extend(c[0] for c in cases)
        return {c[0]: _Run(wave(slow, wide[1], kit.vdd_nom)) for c in cases}
    monkeypatch.setattr(benches, "run", fake_run)
    wide_cases = {k: ((k + "_wide", None, ""), wide) for k in runs}
    again = characterise.rerun_missed(runs, plans, wide_cases, kit, "test")
    assert again == ["slow"] and asked == ["slow_wide"]
    assert plans["slow"][-1] == wide and plans["fine"][-1] == tight
    assert all(m["ok"] for m in measure.segments(runs["slow"].table(), *wide))


def test_the_trimmed_half_period_is_the_calibration_line_at_the_code():
    cal = dict(ok=True, t1=24e-6, t2=40e-6, code=128)            # codes 64 and 192
    assert characterise.trimmed_half_period(cal) == pytest.approx(0.5 * 32e-6)
    assert characterise.trimmed_half_period(dict(cal, code=64)) == pytest.approx(12e-6)
    assert characterise.trimmed_half_period(dict(cal, ok=False)) is None
    assert characterise.trimmed_half_period(dict(cal, t2=None)) is None
    # a garbled calibration gives no half period (the wide plan), never a plan from nonsense
    for bad in (dict(t1=float("nan")), dict(t2=float("inf")), dict(t1=40e-6, t2=-100e-6)):
        assert characterise.trimmed_half_period(dict(cal, **bad)) is None, bad


def test_a_plan_from_a_known_half_period_needs_the_kit():
    with pytest.raises(ValueError, match="needs the kit"):
        benches.plan_segments([(1.8, 64)], th=15e-6)


@pytest.mark.parametrize("th", [None, 0.5 / 32768.0])
def test_a_supply_step_drops_the_kits_settling_half_periods(th):
    """After a supply step the plan drops the kit's tran_settle_supply half periods (sky130: one,
    its bias settling; sg13g2: none), in both plans; a code change drops one."""
    for kit_name, want in (("sky130", 1), ("sg13g2", 0)):
        kit = get_kit(kit_name)
        assert kit.tran_settle_supply == want
        segs, _ = benches.plan_segments([(kit.vdd_min, 100), (kit.vdd_max, 100)], 1, kit.tran_settle_start, th=th,
                                        kit=kit, settle_supply=kit.tran_settle_supply)
        assert [s[3] for s in segs] == [kit.tran_settle_start, want]
    segs, _ = benches.plan_segments([(1.8, 64), (1.8, 192)], 1, 4, settle_supply=0)
    assert [s[3] for s in segs] == [4, 1]
