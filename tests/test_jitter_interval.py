"""The jitter figure carries its confidence interval, and the row judges its upper end (issue 37).

An rms read from n periods scatters from one noise draw to the next (about 1/sqrt(2 (n - 1)),
29 % at 7 periods); cotile/sim/measure.py rms_interval gives the chi-square interval of n - 1
degrees of freedom and cotile/check.py judges its upper end against the limit (1 % of T).
"""
import copy
import json
import math

import numpy as np
import pytest

from cotile import check
from cotile.sim import measure
from synthetic import osc_results

# chi-square quantiles of 6 degrees of freedom from a printed table (not from scipy):
# chi2_{0.025; 6} = 1.2373, chi2_{0.975; 6} = 14.4494
TABLE_6DOF = (1.2373, 14.4494)


def test_rms_interval_is_the_chi_square_interval():
    lo, hi = measure.rms_interval(1.0, 7, 0.95)
    assert lo == pytest.approx(math.sqrt(6 / TABLE_6DOF[1]), rel=1e-4)      # 0.644
    assert hi == pytest.approx(math.sqrt(6 / TABLE_6DOF[0]), rel=1e-4)      # 2.202
    # more periods, a narrower interval; a higher confidence, a wider one
    lo12, hi12 = measure.rms_interval(1.0, 12, 0.95)
    assert lo < lo12 < 1.0 < hi12 < hi
    lo99, hi99 = measure.rms_interval(1.0, 7, 0.99)
    assert lo99 < lo and hi99 > hi
    for bad in ((1.0, 1, 0.95), (float("nan"), 7, 0.95), (-1.0, 7, 0.95), (1.0, 7, 1.0)):
        with pytest.raises(ValueError):
            measure.rms_interval(*bad)


def test_rms_interval_covers_the_true_rms_at_its_confidence():
    """Independent of the equation: 20000 draws of 7 Gaussian periods of rms 1; the interval of
    each draw holds 1 in 95 % of them (+-0.5 %, 3 sigma), below it in 2.5 %, above in 2.5 %."""
    rng = np.random.Generator(np.random.PCG64(37))
    s = np.std(rng.standard_normal((20000, 7)), axis=1, ddof=1)
    f_lo, f_hi = measure.rms_interval(1.0, 7, 0.95)
    below, above = np.mean(s * f_hi < 1.0), np.mean(s * f_lo > 1.0)
    assert abs(below - 0.025) < 0.0035 and abs(above - 0.025) < 0.0035


def _check(tmp_path, rms_pct, n):
    res = copy.deepcopy(osc_results("sky130"))
    res["jitter"].update(rms_pct=rms_pct, n_periods=n)
    p = tmp_path / "results.json"
    p.write_text(json.dumps(res))
    _, text = check.check("sky130", p)
    item = next(r["item"] for r in check.load_spec() if r["id"] == "jitter")
    (line,) = [ln for ln in text.splitlines() if ln.startswith(f"| {item} |")]
    return line


@pytest.mark.parametrize("rms_pct, n, passes", [
    (0.40, 7, True),        # upper end 0.88 %
    (0.50, 7, False),       # estimate inside the limit, upper end 1.10 %: the upper end is judged
    (0.50, 40, True),       # the same estimate over 40 periods: upper end 0.64 %
    (0.30, 3, False),       # 3 periods: upper end 1.89 % (the interval is wide with few periods)
    (float("nan"), 7, False),
])
def test_the_jitter_row_judges_the_upper_end_of_the_interval(tmp_path, rms_pct, n, passes):
    line = _check(tmp_path, rms_pct, n)
    assert line.rstrip().endswith("PASS |" if passes else "FAIL |"), line
    if rms_pct == rms_pct:
        lo, hi = measure.rms_interval(rms_pct, n)
        assert f"| {hi:.4g} % of T |" in line and f"interval {lo:.3f}..{hi:.3f} %" in line, line


def test_the_item_names_the_confidence_it_is_judged_at():
    item = next(r["item"] for r in check.load_spec() if r["id"] == "jitter")
    assert f"{100 * measure.JITTER_CONFIDENCE:g} % confidence interval" in item
