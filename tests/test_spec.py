"""The specification table is frozen: a limit moves only with a written reason, and this
test is the record of the frozen values (milestone 1, 2026-12-16)."""
from cotile import check

FROZEN = {
    "supply": {"sky130": {"min": 1.62, "max": 1.98}, "sg13g2": {"min": 1.08, "max": 1.32}},
    "f_trim": {"sky130": {"abs_max": 0.3}, "sg13g2": {"abs_max": 0.3}},
    "f_pvt": {"sky130": {"abs_max": 1.0}, "sg13g2": {"abs_max": 1.0}},
    "i_total": {"sky130": {"max": 150.0}, "sg13g2": {"max": 150.0}},
    "i_typ": {"sky130": {"max": 100.0}, "sg13g2": {"max": 100.0}},      # the brief's own figure (issue 11)
    "i_ratio": {"sky130": {"max": 2.0}, "sg13g2": {"max": 2.0}},
    "t_edge": {"sky130": {"max": 50.0}, "sg13g2": {"max": 50.0}},
    "duty": {"sky130": {"min": 49.0, "max": 51.0}, "sg13g2": {"min": 49.0, "max": 51.0}},
    "enable": {"sky130": {"max": 0}, "sg13g2": {"max": 0}},
    "jitter": {"sky130": {"max": 1.0}, "sg13g2": {"max": 1.0}},
    "area": {"sky130": {"max": 0.06}, "sg13g2": {"max": 0.06}},
    "startup": {"sky130": {"max": 100.0}, "sg13g2": {"max": 100.0}},
    "calibrable": {"sky130": {"min": 0.0}, "sg13g2": {"min": 0.0}},
}

BRIEF_ROWS = ["supply", "f_trim", "f_pvt", "i_total", "i_typ", "i_ratio", "t_edge", "enable", "jitter", "area"]


def test_limits_are_the_frozen_ones():
    rows = {r["id"]: r for r in check.load_spec()}
    assert set(rows) == set(FROZEN)
    for rid, lim in FROZEN.items():
        for kit in ("sky130", "sg13g2"):
            assert rows[rid][kit] == lim[kit], f"limit {rid}/{kit} differs from the frozen one"


def test_every_row_prints_the_brief_figure():
    for r in check.load_spec():
        assert r["brief"].strip(), r["id"]
    ids = {r["id"] for r in check.load_spec()}
    assert set(BRIEF_ROWS) <= ids
