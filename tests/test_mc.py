"""Monte Carlo and planted circuit faults (issue 3).

Fast unit tests: the monotonicity, offset and statistics functions, each also fed a wrong input
that must fail; the kits' Monte Carlo lines.  Simulation tests (short form, fixed seeds): the
Monte Carlo of both kits and both planted faults, which must be caught.

Short form in CI (budget: 12 minutes on 2 cores for this file): offset and OTA gain on all 30
samples, ladder monotonicity on the first LADDER_CI, the calibration transients on the first
TRAN_CI, each trimmed at 37 C and read at 20 and 42 C x VDD min and max (20 C is the side that
failed before issue 12); the planted faults by their DC checks.  `make mc` runs all checks on
all 30 samples in every draw, `make faults` every check of every fault.  Design misses are
listed with their reasons in spec/unmet.toml (rows mc_* and fault:* of block osc): a miss
without its row fails, and so does a listed row whose samples (or fault check) this run measured
and found met (cotile/unmet.reconcile)."""
from pathlib import Path

import numpy as np
import pytest

from cotile import faults, mc, unmet
from cotile.kits import KitError, get_kit

# The CI form's sample counts, temperatures and draws: spec/conditions.toml [mc.forms.ci] (ladder:
# a 5-ladder deck takes ~5 min on sg13g2 (r3_cmc); calibration transients: three samples on
# sky130, each read at 20 and 42 C x VDD min/max; sg13g2: none, its calibrated error is
# unmeasured on the present design: spec/unmet.toml sg13g2_osc_mc_page)
CI = {k: mc.form_args(k, "ci") for k in ("sky130", "sg13g2")}
CI_DRAW = {k: mc.form_draws(k, "ci")[0] for k in ("sky130", "sg13g2")}
LADDER_CI = {k: a["n_ladder"] for k, a in CI.items()}
TRAN_CI = {k: a["n_tran"] for k, a in CI.items()}
# CI short form of the planted faults: the DC check of each, against the fault-free circuit (the
# transient checks, period after trim and calibrated error, run in `make faults`)
FAULT_CHECKS_CI = {k: {"ota_input_double_w": ["offset"], "msb_unit_half": ["monotonicity"],
                       "ota_output_stuck": ["ota gain"], "ota_output_leak": ["ota gain"]}
                   for k in ("sky130", "sg13g2")}


# ------------------------------------------------------------------ pure functions
def ideal_ladder(lsb=20e3, r0=2.48e6):
    return r0 + lsb * np.arange(256)


def test_monotonicity_of_a_straight_ladder():
    m = mc.monotonicity(ideal_ladder())
    assert m["ok"] and m["n_bad"] == 0
    assert m["min_step_lsb"] == pytest.approx(1.0)
    assert m["min_step_ohm"] == pytest.approx(20e3)


def test_monotonicity_catches_a_short_msb():
    r = ideal_ladder()
    r[128:] -= 40e3                     # MSB unit at half length: 128 -> R drops by 2 LSB - 1 LSB
    m = mc.monotonicity(r)
    assert not m["ok"]
    assert m["at_code"] == 127 and m["n_bad"] == 1
    assert m["min_step_ohm"] == pytest.approx(-20e3, rel=1e-9)
    assert m["min_step_lsb"] < 0


def test_monotonicity_flat_step_fails():
    r = ideal_ladder()
    r[64] = r[63]                       # a zero step is not an increase
    assert not mc.monotonicity(r)["ok"]


def test_monotonicity_needs_all_codes():
    with pytest.raises(ValueError):
        mc.monotonicity(ideal_ladder()[:255])


PRED = dict(v_ref_mV=151.2, t_ramp_us=13.85, tc_f_ppm=3.7)


def test_offset_limits_from_the_hand_figures():
    lim = mc.offset_limits(PRED, "sky130")
    assert lim["static_max_V"] == pytest.approx(0.1 * 0.1512)
    assert lim["ramp_share"] == pytest.approx(13.85e-6 * 2 * 32768)
    assert lim["drift_max_pct"] == pytest.approx(1.0 - 3.7 * 22e-4 - mc.SUPPLY_SHARE_PCT)
    assert lim["gain_min"] == pytest.approx(0.9 / (mc.GAIN_OFFSET_SHARE * 0.1 * 0.1512))


def test_ota_gain_from_the_two_operating_points():
    """The offset bench raises the output's set point by GAIN_STEP: a working OTA follows it to
    within GAIN_STEP / (1 + A); one stuck at a rail does not move (gain 0), one with low gain
    follows by A / (1 + A) only."""
    step = mc.GAIN_STEP
    for a in (50.0, 600.0, 1e4, 1e6):
        for off in (0.0, 4e-3, -6e-3):                      # the first reading is the offset itself
            assert mc.ota_gain(off, off - step / (1 + a)) == pytest.approx(a, rel=1e-6)
    assert mc.ota_gain(0.9, 0.9 - step) == 0.0              # stuck at a rail: V_out does not move
    assert mc.ota_gain(0.0, -1.5 * step) == 0.0             # moves the wrong way: no gain
    assert mc.ota_gain(1e-3, 1e-3) == 0.0                   # follows exactly or past the step: no
    assert mc.ota_gain(1e-3, 2e-3) == 0.0                   # negative feedback, never infinity
    lim = mc.offset_limits(PRED, "sky130")
    fig = _fig(1e-3, 1e-3, 1e-3)
    fig["gain"] = {str(t): 1e4 for t in mc.offset_temps()}
    assert mc.gain_check(fig, lim) and mc.offset_check(fig, lim)["ok"]
    fig["gain"]["20.0"] = 0.0                               # stuck at one temperature
    chk = mc.offset_check(fig, lim)
    assert not mc.gain_check(fig, lim) and not chk["ok"] and not chk["gain_ok"] and chk["static_ok"]
    fig["gain"]["20.0"] = lim["gain_min"] * 0.99            # low gain, just past the limit
    assert not mc.gain_check(fig, lim)
    fig["gain"]["20.0"] = lim["gain_min"] * 1.01
    assert mc.gain_check(fig, lim)


class _OffsetRun:
    """A finished mc_offset run as parse_offset reads it (a deliberate test double): RESULT lines
    of n instances at every offset temperature, the set point swept from 0.6 V by `raised`."""
    def __init__(self, n=2, raised=mc.GAIN_STEP, drop=()):
        self.ok, self.name, self.folder = True, "offset_test", Path("/nonexistent")
        self.results = {}
        for t in mc.offset_temps():
            self.results[f"vmid@{t}"], self.results[f"vmidg@{t}"] = 0.6, 0.6 + raised
            for k in range(n):
                self.results.update({f"off{k}@{t}": 1e-3, f"vref{k}@{t}": 0.15, f"offg{k}@{t}": 1e-3 - 1e-5})
        for key in drop:
            del self.results[key]


def test_offset_reader_needs_the_raised_set_point_reached():
    """The offset bench reaches its second operating point by a DC sweep of the set point: a run
    whose sweep stopped short of GAIN_STEP (its gain would be read from a smaller step), or that
    lacks a point's set point, is a failed run (SimError), never a gain."""
    from cotile.sim.ngspice import SimError
    lim = mc.offset_limits(PRED, "sky130")
    figs = mc.parse_offset(_OffsetRun(), 2, lim)
    assert len(figs) == 2 and all(g == pytest.approx(mc.ota_gain(1e-3, 1e-3 - 1e-5)) for g in figs[0]["gain"].values())
    t = mc.offset_temps()[-1]
    for bad in (_OffsetRun(raised=mc.GAIN_STEP * 0.8), _OffsetRun(drop=[f"vmidg@{t}"]), _OffsetRun(drop=[f"vmid@{t}"]),
                _OffsetRun(drop=[f"offg1@{t}"])):
        with pytest.raises(SimError):
            mc.parse_offset(bad, 2, lim)


def test_offset_limits_refuse_a_design_without_budget():
    with pytest.raises(ValueError):
        mc.offset_limits(dict(PRED, tc_f_ppm=400.0), "sky130")      # 0.88 % systematic + 0.25 % supply


def _fig(off20, off37, off42, vref=(0.149, 0.1566, 0.1587)):
    v = dict(zip(mc.offset_temps(), vref))
    o = dict(zip(mc.offset_temps(), (off20, off37, off42)))
    return mc.offset_figures(v, {t: v[t] + o[t] for t in v}, 0.9)


def test_offset_check_passes_a_small_offset_and_fails_a_doubled_input():
    lim = mc.offset_limits(PRED, "sky130")
    assert mc.offset_check(_fig(1e-3, 1e-3, 1e-3), lim)["ok"]
    # doubled W of one input device in weak inversion: n U_T ln 2 ~ 28 mV
    bad = mc.offset_check(_fig(27e-3, 28e-3, 28.5e-3), lim)
    assert not bad["ok"] and not bad["static_ok"]


def test_offset_check_fails_a_drifting_offset():
    lim = mc.offset_limits(PRED, "sky130")
    # 10 mV at 20 C, 2 mV at 42 C: inside the static limit, the drift moves the period by ~5 %
    chk = mc.offset_check(_fig(10e-3, 5e-3, 2e-3), lim)
    assert chk["static_ok"] and not chk["drift_ok"] and not chk["ok"]


def test_statistics_values_and_sigma_distance():
    st = mc.statistics([1.0, 2.0, 3.0, 4.0], lo=0.0, hi=3.5)
    assert st["mean"] == pytest.approx(2.5)
    assert st["sigma"] == pytest.approx(np.std([1, 2, 3, 4], ddof=1))
    assert st["yield"] == pytest.approx(0.75)
    assert st["lo_sigma"] == pytest.approx(2.5 / st["sigma"])
    assert st["hi_sigma"] == pytest.approx(1.0 / st["sigma"])


def test_statistics_refuse_too_few_values():
    with pytest.raises(ValueError):
        mc.statistics([1.0, None, float("nan")])


def test_calibrability_check():
    assert mc.calibrability_check((0.45, 0.45), "sky130")
    assert not mc.calibrability_check((0.45, -0.01), "sky130")
    assert not mc.calibrability_check(None, "sky130")
    assert not mc.calibrability_check((0.1,), "sky130")


def test_summary_fails_on_one_bad_sample():
    lim = mc.offset_limits(PRED, "sky130")
    good = dict(sample=0, ladder_seed=1, ladder_ok=True, ladder=mc.monotonicity(ideal_ladder()),
                offset=dict(ok=True, gain_ok=True), offset_37_V=1e-3, drift_pct=0.01, ok=True,
                gain={str(t): 1e4 for t in mc.offset_temps()})
    r = ideal_ladder()
    r[128:] -= 40e3
    bad = dict(good, sample=1, ladder_ok=False, ladder=mc.monotonicity(r), ok=False)
    res = dict(offset_limits=lim, cal_err_limit_pct=mc.cal_err_limit("sky130"), samples=[good, dict(good, sample=2)],
               cal_note=None)
    assert mc.summarise(res)["pass"]
    res["samples"].append(bad)
    s = mc.summarise(res)
    assert not s["pass"] and s["fails"]["ladder"] == [1]
    res["samples"][-1] = dict(good, sample=3, offset=dict(ok=False, gain_ok=False), gain={"20.0": 0.0}, ok=False)
    s = mc.summarise(res)
    assert not s["pass"] and s["fails"]["ota_gain"] == [3] and s["fails"]["offset"] == [3]


def _cal(sample, errs, limit=1.0):
    """A calibrated sample as _cal_summary leaves it: errors at (20 C, 42 C) x (VDD min, max)."""
    rows = [dict(temp=t, vdd=v, err_pct=e) for (t, v), e in zip(((20.0, 1.62), (20.0, 1.98), (42.0, 1.62), (42.0, 1.98)), errs)]
    worst = max(errs, key=abs)
    return dict(sample=sample, cal_seed=sample + 1, offset=dict(ok=True, gain_ok=True), offset_37_V=1e-3, drift_pct=0.0,
                gain={"20.0": 1e4}, ok=abs(worst) <= limit,
                cal=dict(ok=abs(worst) <= limit, calib_ok=True, err_ok=abs(worst) <= limit, margins=[0.4, 0.3],
                         err_max_pct=worst, margin_pct=limit - abs(worst), code=100, n_exact=100.2, rows=rows))


def test_calibrated_error_on_every_sample_with_its_margin():
    """The calibrated error is held on every sample at each point of 20/42 C x VDD min/max; the
    summary gives the worst margin and the 20 C spread, the report prints a row per sample."""
    lim = mc.offset_limits(PRED, "sky130")
    samples = [_cal(0, [0.2, -0.1, 0.1, -0.2]), _cal(1, [0.6, 0.3, 0.2, 0.0]), _cal(2, [-0.4, -0.7, -0.1, -0.3])]
    res = dict(kit="sky130", draw="die", n=3, seed0=1, seeds=[1, 2, 3], n_tran=3, n_ladder=0, cal_temps=[20.0, 42.0],
               models=[".include die"], offset_limits=lim, cal_err_limit_pct=mc.cal_err_limit("sky130"), typical=None,
               samples=samples, cal_note=None, rule=None, unit={})
    s = mc.summarise(res)
    assert s["pass"] and s["cal_margin_min_pct"] == pytest.approx(0.3)
    assert s["err_20C_pct"]["mean"] == pytest.approx(np.mean([0.05, 0.45, -0.55]))
    text = "\n".join(mc.report_lines(dict(res, summary=s)))
    for e in samples:
        assert f"| {e['sample']} | {e['cal_seed']} |" in text
    assert "Worst margin: 0.300 %" in text
    # the 20 and 42 C rows have no limit: no yield and no distance is shown for them
    row20 = next(l for l in text.splitlines() if l.startswith("| calibrated error at 20 C"))
    assert row20.endswith("| - | - | - | none |"), row20
    res["samples"][2] = _cal(2, [-0.4, -1.01, -0.1, -0.3])      # one point just past the limit
    s = mc.summarise(res)
    assert not s["pass"] and s["fails"]["cal_error"] == [2]


# ------------------------------------------------------------------ kit Monte Carlo lines
def test_kit_mc_lines(tmp_path):
    sky = get_kit("sky130").model_lines("tt", mc=True, tc_mode="model")
    assert sky[0].endswith(" mc") and ".param MC_MM_SWITCH=1" in sky
    sg = get_kit("sg13g2").model_lines("tt", mc=True)
    assert ".lib cornerMOSlv.lib mos_tt_mismatch" in sg
    assert ".include sg13g2_moslv_stat.lib" in sg and ".include resistors_stat.lib" in sg
    assert not any(l.endswith("_mod.lib") for l in sg)     # the plain model would replace the mismatch one
    for k in ("sky130", "sg13g2"):
        assert get_kit(k).mc_seed_lines(7) == [".option seed=7"]
        with pytest.raises(KitError):
            get_kit(k).mc_seed_lines(0)
    # per die (sky130): section tt_mm with the die's process parameters in a library file of its own
    die = get_kit("sky130").model_lines("tt", mc=True, tc_mode="model", build=tmp_path, draw="die", die=7)
    assert die[0].startswith(".include ") and die[0].endswith("tt_die7_model.spice")
    text = Path(die[0].split()[1]).read_text()
    assert ".param MC_MM_SWITCH=1" in text and ".param MC_PR_SWITCH=0" in text
    d7 = get_kit("sky130").process_die(7)
    assert f".param sw_activecd = {d7['sw_activecd']:.9g}" in text
    assert f".param sw_sky130_fd_pr__res_xhigh_po_rs = {d7['sw_sky130_fd_pr__res_xhigh_po_rs']:.9g}" in text
    assert get_kit("sky130").process_die(7) == d7 != get_kit("sky130").process_die(8)
    with pytest.raises(KitError):
        get_kit("sg13g2").model_lines("tt", mc=True, draw="die")
    with pytest.raises(KitError):
        get_kit("sky130").model_lines("tt", mc=True, tc_mode="model", build=tmp_path, draw="wafer", die=7)


def test_the_forms_draws():
    for form in ("ci", "short", "long"):
        assert mc.form_draws("sky130", form) == ["die"]
        assert mc.form_draws("sg13g2", form) == ["device"]
    assert mc.page_stem("sky130", "short", ["die"]) == "mc" and mc.page_stem("sky130", "short", ["device"]) == "mc_device"
    assert mc.page_stem("sky130", "long", ["die"]) == "mc_long"


def test_fault_registry():
    assert set(faults.FAULTS) >= {"ota_input_double_w", "msb_unit_half", "ota_output_stuck", "ota_output_leak"}
    assert set(faults.FAULTS["ota_output_stuck"].checks) == {"ota gain"}
    assert set(faults.FAULTS["ota_output_leak"].checks) == {"ota gain"}
    assert set(faults.FAULTS["ota_input_double_w"].checks) == {"offset", "period"}
    assert set(faults.FAULTS["msb_unit_half"].checks) == {"monotonicity", "calibrated error"}
    with pytest.raises(KitError):
        faults.run_faults("sky130", ["no_such_fault"])


# ------------------------------------------------------------------ simulations (short form)
_COMPILED = {}


def compiled(kit):
    """One compile per kit for this file (the Monte Carlo and the reproducibility test share it)."""
    if kit not in _COMPILED:
        from cotile import flow
        _COMPILED[kit] = flow.compile_kit(kit)
    return _COMPILED[kit]


# Compiled into a folder of its own (build/test_mc/<kit>, the same sizing and netlists as the
# kit's build), so that make test runs it in the kit-free process, beside the kits' chains
# (tests/conftest.py own_build): the sky130 process then ends with the sg13g2 one.
MC_BUILD = Path(__file__).resolve().parents[1] / "build" / "test_mc"


@pytest.mark.own_build
@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_monte_carlo_short_form(kit, tmp_path):
    from cotile import flow
    comp = flow.compile_kit(kit, build=MC_BUILD / kit)
    res = mc.run_mc(kit, **CI[kit], out_dir=tmp_path / "mc_ci" / CI_DRAW[kit], write_views=False, comp=comp,
                    draw=CI_DRAW[kit])
    print("\n".join(mc.report_lines(res)))
    s = res["summary"]
    assert s["n_failed_runs"] == 0
    assert len(res["samples"]) == CI[kit]["n"] and res["n_ladder"] == LADDER_CI[kit]
    assert sum("cal" in e for e in res["samples"]) == TRAN_CI[kit]
    # every calibrated sample read at both edges of 20-42 C, both supplies: the cold side is seen
    for e in res["samples"]:
        if "cal" in e:
            assert {(r["temp"], r["vdd"]) for r in e["cal"].get("rows", [])} == {
                (t, v) for t in (20.0, 42.0) for v in (get_kit(kit).vdd_min, get_kit(kit).vdd_max)}, e["cal"]
    # the OTA gain is read on every sample, and it is a real figure (not a constant)
    gains = [g for e in res["samples"] for g in e["gain"].values()]
    assert len(gains) == 3 * CI[kit]["n"] and len(set(gains)) > 1
    # every sample measured: offsets differ from sample to sample (a draw happened)
    offs = [e["offset_37_V"] for e in res["samples"]]
    assert len(set(offs)) == len(offs)
    verdicts = mc.sample_verdicts(res)
    assert len(verdicts) == CI[kit]["n"] + LADDER_CI[kit] + 2 * TRAN_CI[kit]      # every check that ran
    problems = unmet.reconcile(kit, "osc", "schematic", verdicts)
    assert not problems, "\n".join(problems) + f"\n{s['fails']}"


@pytest.mark.parametrize("kit", ["sg13g2"])     # the kit in the test's id: make test runs it in
def test_same_seed_same_numbers(kit, tmp_path):  # the process that owns build/sg13g2 (tests/run.py)
    """Reproducible: the same offset deck twice gives identical numbers; another seed does not."""
    from cotile.sim import benches
    comp = compiled(kit)
    ctx = comp["ctx"]
    lim = mc.offset_limits(comp["design"].predictions, kit)
    cases = []
    for tag, seed in (("a", 5), ("b", 5), ("c", 6)):
        name, folder, deck = mc.offset_case(ctx, seed, 2, sub="repro")
        cases.append((f"{tag}_{name}", folder.parent / f"{tag}_{name}", deck))
    runs = benches.run(cases, ctx.kit, "reproducibility")
    a, b, c = (mc.parse_offset(runs[n], 2, lim) for n, _, _ in cases)
    assert [x["offset_V"] for x in a] == [x["offset_V"] for x in b]
    assert [x["offset_V"] for x in a] != [x["offset_V"] for x in c]


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_planted_faults_are_caught(kit):
    res = faults.run_faults(kit, list(FAULT_CHECKS_CI[kit]), ref=compiled(kit), only_checks=FAULT_CHECKS_CI[kit])
    for name, caught, how in res:
        print(kit, name, "CAUGHT" if caught else "NOT CAUGHT", how)
    assert [n for n, _, _ in res] == list(FAULT_CHECKS_CI[kit])
    verdicts = faults.check_verdicts(kit)
    assert set(verdicts) == {(faults.unmet_row(n, c), None) for n, cs in FAULT_CHECKS_CI[kit].items() for c in cs}
    problems = unmet.reconcile(kit, "osc", "schematic", verdicts)
    assert not problems, "\n".join(problems) + "\n" + "\n".join(f"{n}: {h}" for n, _, h in res)


def test_systematic_offset_limit_keeps_three_sigma_inside_the_static_limit():
    lim = mc.offset_limits(dict(v_ref_mV=150.0, t_ramp_us=14.0, tc_f_ppm=0.0), "sky130")
    assert abs(lim["systematic_max_V"] - 0.015 * (1 - 3 / 4)) < 1e-12
    fig = dict(offset_V={"20.0": 0.0030, "37.0": 0.0035, "42.0": 0.0036})
    assert mc.systematic_offset_check(fig, lim)
    fig["offset_V"]["42.0"] = 0.0040
    assert not mc.systematic_offset_check(fig, lim)


def test_the_ci_form_measures_one_half_period_and_the_short_form_two(monkeypatch, tmp_path):
    """spec/conditions.toml [mc.forms.*] halves reaches the calibration transients: run_mc hands
    the form's count to calibrate_samples (a stand-in here records it; no ngspice), and a plan
    of one half period per code ends sooner than one of two."""
    from types import SimpleNamespace
    from cotile import characterise
    from cotile.sim import benches
    assert mc.form_args("sky130", "ci")["n_halves"] == 1
    assert mc.form_args("sky130", "short")["n_halves"] == 2 and mc.form_args("sky130", "long")["n_halves"] == 2
    seen = {}
    monkeypatch.setattr(mc, "dc_samples", lambda ctx, n, seed0, lim, **kw: ([{"offset": {"ok": True}} for _ in range(n)], None))
    monkeypatch.setattr(mc, "offset_limits", lambda *a, **k: {})
    monkeypatch.setattr(characterise, "calibrate_samples", lambda ctx, seeds, **kw: seen.update(kw) or {})
    kit = get_kit("sky130")
    ctx = SimpleNamespace(kit=kit, build=tmp_path, mc_models=lambda *a, **k: [])
    comp = dict(ctx=ctx, design=SimpleNamespace(predictions={}))
    for form, want in (("ci", 1), ("short", 2)):
        args = dict(mc.form_args("sky130", form), n=2, n_tran=1, n_ladder=0, with_typical=False)
        try:
            mc.run_mc("sky130", comp=comp, out_dir=tmp_path / form, **args)
        except Exception:
            pass                          # what follows the transients needs real results; the hand-over is read
        assert seen.get("n_halves") == want, (form, seen)
    b = tmp_path / "b"
    c = benches.Ctx(kit, b, b / "osc_bench.sp", b / "osc_split.sp", "model")
    one = characterise._cal_case(c, "cal", "tt", n_halves=1)[1][1]
    two = characterise._cal_case(c, "cal", "tt", n_halves=2)[1][1]
    assert one < two
