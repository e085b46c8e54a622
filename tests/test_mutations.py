"""The worst-case tests must fail on code whose worst case became a best case (issue 32).

Each entry of MUTANTS is a DELIBERATE TEST BUG: a one-line patch that the test applies to a
copy of a product module in a temporary folder (never to the product), loaded beside the real
one.  The tests of tests/test_worst_case.py then run against the copy and must report problems;
a patch that no longer matches its line fails the test, so the list cannot go stale silently.
"""
import importlib.util
import sys
from pathlib import Path

import pytest

from cotile import check, mc

sys.path.insert(0, str(Path(__file__).parent))
import test_worst_case as W          # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# (module, what the deliberate bug does, the line as it is, the line as the bug writes it)
MUTANTS = [
    ("aggregate", "DELIBERATE TEST BUG: the current ratio takes the least corner",
     "return max(ratios.values()), where", "return min(ratios.values()), where"),
    ("aggregate", "DELIBERATE TEST BUG: eq. 5.3's margin takes the largest corner",
     "elif worst is None or m < worst[0]:", "elif worst is None or m > worst[0]:"),
    ("aggregate", "DELIBERATE TEST BUG: the 37 C current takes the smallest corner",
     "if worst is None or i > worst[0]:", "if worst is None or i < worst[0]:"),
    ("aggregate", "DELIBERATE TEST BUG: f_trim takes the smallest |error| over corners",
     "e = max(errs, key=abs)\n        if worst is None or abs(e) > abs(worst[0]):",
     "e = max(errs, key=abs)\n        if worst is None or abs(e) < abs(worst[0]):"),
    ("aggregate", "DELIBERATE TEST BUG: f_pvt takes the smallest |error| over runs",
     "e = run_error(r)\n            if worst is None or abs(e) > abs(worst[0]):",
     "e = run_error(r)\n            if worst is None or abs(e) < abs(worst[0]):"),
    ("aggregate", "DELIBERATE TEST BUG: start-up takes the fastest run",
     "k, v = max(su.items(), key=lambda kv: kv[1][\"t_settled\"])",
     "k, v = min(su.items(), key=lambda kv: kv[1][\"t_settled\"])"),
    ("aggregate", "DELIBERATE TEST BUG: a corner's current ratio is min over max",
     "ratios[c] = max(every) / min(every)", "ratios[c] = min(every) / max(every)"),
    ("mc", "DELIBERATE TEST BUG: a sample's OTA gain is its highest temperature's",
     'out["ota_gain"] = statistics([min(e["gain"].values()) for e in ok]',
     'out["ota_gain"] = statistics([max(e["gain"].values()) for e in ok]'),
    ("mc", "DELIBERATE TEST BUG: the worst calibration margin is set by the smallest |error|",
     'out["cal_margin_min_pct"] = float(cal_lim - max(abs(x) for x in errs))',
     'out["cal_margin_min_pct"] = float(cal_lim - min(abs(x) for x in errs))'),
    ("mc", "DELIBERATE TEST BUG: statistics swap min and max",
     "out = dict(n=int(len(v)), mean=mu, sigma=sd, min=float(v.min()), max=float(v.max()))",
     "out = dict(n=int(len(v)), mean=mu, sigma=sd, min=float(v.max()), max=float(v.min()))"),
    ("store", "DELIBERATE TEST BUG: the least hold SNM is the greatest",
     'd["snm_hold_min"], d["snm_hold_at"] = worst_of(snm_c + snm_s, greatest=False)',
     'd["snm_hold_min"], d["snm_hold_at"] = worst_of(snm_c + snm_s, greatest=True)'),
    ("store", "DELIBERATE TEST BUG: the Monte Carlo's least hold SNM is its greatest",
     'd["snm_mc_min"], d["snm_mc_at"] = worst_of(snm_s, greatest=False)',
     'd["snm_mc_min"], d["snm_mc_at"] = worst_of(snm_s, greatest=True)'),
    ("store", "DELIBERATE TEST BUG: the worst periphery leakage is the least leaky corner",
     "p_val, p_at = worst_of(per[mode], greatest=True, valid=_positive)",
     "p_val, p_at = worst_of(per[mode], greatest=False, valid=_positive)"),
    ("store", "DELIBERATE TEST BUG: the worst cell leakage is the least leaky corner point",
     "c_val, c_at = worst_of([(r.get(key), k) for k, r in cell55.items()], greatest=True, valid=_positive)",
     "c_val, c_at = worst_of([(r.get(key), k) for k, r in cell55.items()], greatest=False, valid=_positive)"),
    ("store", "DELIBERATE TEST BUG: the array's leakage is one cell's",
     'd[f"leak_{mode}"] = p_val + n * c_val', 'd[f"leak_{mode}"] = p_val + c_val'),
    ("store", "DELIBERATE TEST BUG: the worst-DRV point is the least DRV's",
     "return max(points, key=lambda k: _drv_rank(points[k]))",
     "return min(points, key=lambda k: _drv_rank(points[k]))"),
    ("store", "DELIBERATE TEST BUG: the Monte Carlo's worst DRV is its first sample",
     "s_w = samples[worst_drv_key(dict(enumerate(samples)))]", "s_w = samples[0]"),
    ("store", "DELIBERATE TEST BUG: the worst DRV is the lesser of the corners' and the Monte Carlo's",
     'drv_worst=max(cells[c_at]["drv"], s_w["drv"]))', 'drv_worst=min(cells[c_at]["drv"], s_w["drv"]))'),
    ("store", "DELIBERATE TEST BUG: worst_of swaps greatest and least",
     "pick = max if greatest else min", "pick = min if greatest else max"),
    ("store", "DELIBERATE TEST BUG: the hold-SNM row's floor is checked as a ceiling",
     "ok = meets(val, lo=cap)", "ok = meets(val, hi=cap)"),
    ("store", "DELIBERATE TEST BUG: the leakage rows' cap is checked as a floor",
     'ok = bool(d["leak_complete"] and meets(val, hi=cap) and val > 0)',
     'ok = bool(d["leak_complete"] and meets(val, lo=cap) and val > 0)'),
]


def mutant(module: str, what: str, old: str, new: str, tmp: Path):
    """A copy of cotile/<module>.py with `old` replaced by `new` and the bug's note on top, loaded
    as cotile._mutant_<module> (its relative imports resolve to the real package)."""
    src = (ROOT / "cotile" / f"{module}.py").read_text()
    assert src.count(old) == 1, f"the deliberate bug no longer matches cotile/{module}.py: {old!r}"
    path = tmp / f"_mutant_{module}.py"
    path.write_text(f"# {what}\n# (a copy made by tests/test_mutations.py; never the product)\n" + src.replace(old, new))
    spec = importlib.util.spec_from_file_location(f"cotile._mutant_{module}", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


@pytest.mark.parametrize("module, what, old, new", MUTANTS, ids=[m[1].split(": ")[1] for m in MUTANTS])
def test_the_worst_case_tests_catch_a_swapped_selection(module, what, old, new, tmp_path, monkeypatch):
    mod = mutant(module, what, old, new, tmp_path)
    if module == "aggregate":
        monkeypatch.setattr(check, "aggregate", mod)
        problems = any(W.worst_case_problems(kit, rid, order, tmp_path)      # stops at the first
                       for kit in W.KITS for rid in W.ROWS for order in W.ORDERS.values())
    elif module == "store":
        # the copy's derived and check on the per-point rows (spec/store.toml passed to its check)
        problems = W.store_unequal_problems(mod) or any(
            W.store_worst_case_problems(kit, rid, term, reverse, st=mod)
            for kit in W.KITS for rid, term in W.STORE_TERMS for reverse in (False, True))
    else:
        problems = W.mc_summary_problems(mod.summarise)
    assert problems, f"{what}: the worst-case tests did not notice"
