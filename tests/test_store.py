"""The 8T trim store: sizing rules (fast), netlists (fast), and the short-form benches of
both kits with the planted fault (slow: ngspice; the flow runs once per kit)."""
from pathlib import Path

import numpy as np
import pytest

from cotile.analysis import sram
from cotile.kits import get_kit



# ----------------------------------------------------------------------------- sizing rules
def _vtc(vin, vdd, gain, vm=None):
    vm = vdd / 2 if vm is None else vm
    return vdd / 2 * (1 - np.tanh(gain * (vin - vm) / vdd * 2))


def test_butterfly_symmetric_square_is_positive_and_equal():
    v = np.linspace(0, 1.0, 401)
    out = _vtc(v, 1.0, 8)
    a, b = sram.butterfly_snm(v, out, out)
    assert a == pytest.approx(b, rel=1e-3)
    assert 0.25 < a < 0.5


def test_butterfly_ideal_inverter_gives_half_supply():
    v = np.linspace(0, 1.0, 2001)
    out = np.where(v < 0.5, 1.0, 0.0)
    out = np.interp(v, [0, 0.4999, 0.5001, 1], [1, 1, 0, 0])
    assert sram.hold_snm(v, out, out) == pytest.approx(0.5, abs=0.01)


def test_butterfly_monostable_pair_has_no_snm():
    v = np.linspace(0, 1.0, 401)
    out = _vtc(v, 1.0, 0.6)          # loop gain below 1: one crossing only
    assert sram.hold_snm(v, out, out) == 0.0


def test_butterfly_skewed_half_cell_lowers_one_lobe():
    v = np.linspace(0, 1.0, 801)
    a, b = sram.butterfly_snm(v, _vtc(v, 1.0, 8), _vtc(v, 1.0, 8, vm=0.65))
    assert min(a, b) < sram.hold_snm(v, _vtc(v, 1.0, 8), _vtc(v, 1.0, 8)) - 0.05
    assert abs(a - b) > 0.05


def test_drv_is_the_lowest_holding_supply_above_the_first_failure_from_the_top():
    """(tests/test_store_drv.py holds the case c-drv-sweep-side and the margin row.)"""
    sup = [0.1, 0.2, 0.3, 0.4, 0.5]
    snm = [0.0, 0.0, 0.02, 0.05, 0.1]
    assert sram.drv(sup, snm) == sram.Drv(0.3, 0.2)
    assert sram.drv(sup, snm, floor=0.035) == sram.Drv(0.4, 0.3)
    with pytest.raises(sram.StoreError):
        sram.drv(sup, [0, 0, 0, 0, 0])


def test_retention_supply_rounds_up_to_grid():
    assert sram.retention_supply(0.43, 0.1) == pytest.approx(0.55)
    assert sram.retention_supply(0.45, 0.1) == pytest.approx(0.55)
    assert sram.retention_supply(0.451, 0.1) == pytest.approx(0.6)


def test_leakage_budget_and_array():
    assert sram.leakage_budget(110e-9, 0.1) == pytest.approx(11e-9)
    with pytest.raises(sram.StoreError):
        sram.leakage_budget(110e-9, 1.5)
    assert sram.array_leakage(16, 16, 1e-12, 3e-12) == pytest.approx(768e-12)


def test_choose_cell_prefers_smallest_that_fits():
    cands = sram.cell_candidates(0.15, 0.42)
    leak = {"Lmin": 400e-12, "L0p3": 29e-12, "L0p5": 14e-12}
    drv = {"Lmin": 0.45, "L0p3": 0.30, "L0p5": 0.40}
    assert sram.choose_cell(cands, leak, drv, 20e-12, 1.8, 0.1) == (cands[2], True)
    assert sram.choose_cell(cands, leak, drv, 40e-12, 1.8, 0.1) == (cands[1], True)
    # nothing fits: the lowest-leakage candidate, flagged as a miss
    assert sram.choose_cell(cands, leak, drv, 1e-12, 1.8, 0.1) == (cands[2], False)
    assert sram.cell_leak_budget(110e-9, 0.1, 256) == pytest.approx(21.5e-12, rel=1e-2)


def test_thick_oxide_candidate_is_offered_only_where_the_kit_declares_it_and_chosen_when_thin_ones_miss():
    k = get_kit("sg13g2")
    cands = sram.cell_candidates(k.lmin, k.wmin, k.thick)
    hv = cands[-1]
    assert hv.name == "HV" and hv.thick and hv.pu_l == k.thick.lmin_p and hv.pd_l == k.thick.lmin_n
    assert hv.rd_l == k.lmin and hv.rd_w == k.wmin            # the read port stays thin
    assert [c.name for c in sram.cell_candidates(0.15, 0.42)] == ["Lmin", "L0p3", "L0p5"]
    assert get_kit("sky130").thick is None
    # sg13g2 figures of docs/store.md (ff/55 C, per cell at the retention supply)
    leak = {"Lmin": 290e-12, "L0p3": 1500e-12, "L0p5": 2600e-12, "HV": 8.4e-12}
    drv = {"Lmin": 0.15, "L0p3": 0.2, "L0p5": 0.25, "HV": 0.2}
    assert sram.choose_cell(cands, leak, drv, 21.5e-12, 1.2, 0.1) == (hv, True)
    # a thin candidate that fitted would win on area
    assert sram.choose_cell(cands, dict(leak, Lmin=20e-12), drv, 21.5e-12, 1.2, 0.1)[0].name == "Lmin"
    assert sram.output_latch(k.thick).ln == k.thick.lmin_n
    with pytest.raises(sram.StoreError):
        sram.output_latch(None)


@pytest.mark.parametrize("words,bits", [(3, 16), (32, 16), (16, 4), (16, 17), (0, 8)])
def test_impossible_organisation_is_a_one_line_error(words, bits):
    with pytest.raises(sram.StoreError) as e:
        sram.check_organisation(words, bits)
    assert "\n" not in str(e.value) and "use" in str(e.value)


def test_patterns_cover_every_column_with_a_lone_one():
    from cotile.sim.store_stim import patterns
    for words, bits in ((4, 8), (4, 16), (16, 16)):
        p = patterns(words, bits)
        ones = set()
        for rnd in p["walking1"]:
            for v in rnd:
                assert bin(v).count("1") == 1
                ones.add(v.bit_length() - 1)
        assert ones == set(range(bits))
        sh, shi = p["shift"][0], p["shift_inv"][0]
        full = (1 << bits) - 1
        assert all(a ^ b == full for a, b in zip(sh, shi)) and len(set(sh)) == words
        assert all(((a << 1) & full) >> 1 == b >> 1 for a, b in zip(sh, sh[1:]))   # one clock apart
        if (words, bits) == (4, 8):
            assert len({tuple((v >> b) & 1 for v in sh) for b in range(bits)}) == bits
        ch, inv = p["checker"][0], p["checker_inv"][0]
        full = (1 << bits) - 1
        assert all(a ^ b == full for a, b in zip(ch, inv))
        assert ch[0] != ch[1]           # neighbouring rows differ


def test_min_shift_loader_writes_reach_every_word():
    from cotile.sim.store_stim import Stim
    st = Stim(vdd=1.8, abits=2, bits=8)
    clocks = []
    for v in (0x4b, 0x96, 0x2d, 0x5a, 0x00, 0xff, 0x5a):
        clocks.append(st.shifts_needed(v))
        st.write(0, v, min_shift=True)
        assert st.loader == v and st.loads[-1][1] == v
    assert clocks == [7, 1, 1, 1, 7, 8, 8]


# ----------------------------------------------------------------------------- netlists
@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_store_netlist_uses_kit_devices_and_cells_by_reference(kit_name):
    from cotile.blocks.sram_array import render_store
    k = get_kit(kit_name)
    c = sram.cell_candidates(k.lmin, k.wmin, k.thick)[-1]
    text = render_store(k, c, 16, 16)
    assert text.count("sram8t\n") >= 256 or text.count(" sram8t") >= 256
    assert "open_rwl" not in text
    assert k.cells["dffr"][0] in text and k.cells["and4"][0] in text
    if k.store_latch_thick:
        # the project's own thick-oxide output latch (the kit's latch leaks past the budget)
        assert "latch_p" not in k.cells or k.cells["latch_p"][0] not in text
        assert len([l for l in text.splitlines() if l.startswith("Xol") and l.endswith(" store_olatch")]) == 16
        assert ".subckt store_olatch" in text
        assert k.thick.nmos in text.split(".subckt store_olatch")[1]
    else:
        assert k.cells["latch_p"][0] in text and "store_olatch" not in text
    assert ".subckt " + k.cells["dffr"][0] not in text          # referenced, never copied


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_planted_open_read_wordline_is_a_patch_of_a_copy(kit_name):
    """The store's planted fault (fault_patches.OPEN_RWL) on a copy of the generated netlist:
    its banner first, one cell swapped for sram8t_open_rwl, whose read access gate leaves rwl;
    every other line as generated.  A cell outside the array does not apply: PatchError."""
    from cotile import fault_patches as fp
    from cotile.blocks.sram_array import render_store
    k = get_kit(kit_name)
    c = sram.cell_candidates(k.lmin, k.wmin, k.thick)[-1]
    text = render_store(k, c, 4, 8)
    faulty = fp.OPEN_RWL.apply(text, row=3, bit=5)
    assert faulty.startswith("* DELIBERATE TEST BUG (planted fault open_rwl)") and fp.is_patched(faulty, "open_rwl")
    cells = {ln.split()[0]: ln.split()[-1] for ln in faulty.splitlines() if ln.startswith("Xc")}
    assert len(cells) == 32 and [n for n, s in cells.items() if s != "sram8t"] == ["Xc3_5"]
    assert cells["Xc3_5"] == "sram8t_open_rwl"
    bad = fp.subckt(faulty, "sram8t_open_rwl").group(0)
    acc = fp.instance_line(bad, "Xrd_acc").split()
    assert acc[2] == "rwl_open" and "Ropen rwl_open vss 1e12" in bad
    assert [ln for ln in bad.splitlines() if ln.startswith("X") and not ln.startswith("Xrd_acc")] == \
        [ln for ln in fp.subckt(text, "sram8t").group(0).splitlines() if ln.startswith("X") and not ln.startswith("Xrd_acc")]
    # the copy differs from the generated text only by what the patch adds or swaps
    gone = set(text.splitlines()) - set(faulty.splitlines())
    assert gone == {ln for ln in text.splitlines() if ln.startswith("Xc3_5 ")}, gone
    for row, bit in ((4, 0), (0, 8)):
        with pytest.raises(fp.PatchError):
            fp.OPEN_RWL.apply(text, row=row, bit=bit)
    with pytest.raises(fp.PatchError):
        fp.OPEN_RWL.apply(faulty, row=3, bit=5)      # already there: sram8t_open_rwl would be defined twice


# ----------------------------------------------------------------------------- benches
_FLOW = {}


def _flow(kit_name, form):
    if (kit_name, form) not in _FLOW:
        from cotile import store
        _FLOW[kit_name, form] = store.run_flow(kit_name, form=form,
                                               build=store.store_dir(kit_name).parent / f"store_{form}")
    return _FLOW[kit_name, form]


def _misses_are_the_listed_ones(kit_name, text):
    """Every miss has its figure row in spec/unmet.toml, and no listed row of the store's
    schematic check passes (cotile/unmet.reconcile)."""
    from cotile import store, unmet
    failed = set(store.failed_rows(text))
    verdicts = {(rid, None): rid not in failed for rid in store.row_ids(text)}
    assert len(verdicts) >= 11, text            # every row of the check was read
    problems = unmet.reconcile(kit_name, "store", "schematic", verdicts)
    assert not problems, "\n".join(problems) + "\n" + text


# The CI form (default run): every bench once, at the point where it can fail (cotile/store.py
# run_flow, form "ci"): the cell over corners and temperatures, the Monte Carlo, the leakage,
# one retention deck with mismatch (v_ret and the control supply), one pattern deck at the
# retention supply at the worst-DRV corner, and the planted fault.  Measured cost: see
# docs/store.md, "Benches and their cost".
@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_store_ci_form_meets_its_spec_and_catches_the_fault(kit_name):
    from cotile import store
    res = _flow(kit_name, "ci")
    misses, text = store.check(res)
    print(text, f"\n{kit_name} ci form: {res['cpu_s']} ngspice CPU-s")
    d = res["derived"]
    assert d["open_rwl_caught"], "the opened read wordline was not caught by the pattern test"
    assert d["pattern_errors"] == 0 and d["loader_errors"] == 0, text
    # the retention deck: no bit lost at v_ret; at the control supply at least a quarter of the
    # bits (measured: half, every cell written against its preference); zero would mean the
    # bench can no longer reveal a retention failure
    (r,) = res["retention"].values()
    at_ret, ctl = r["supplies"][f"{res['v_ret']:g}"], r["supplies"][f"{store.control_supply():g}"]
    assert at_ret["lost"] == 0, at_ret
    assert ctl["lost"] >= ctl["bits"] // 4, ctl
    # the stated worst corner DRV held in a transient (nominal devices) keeps every bit
    assert d["drv_hold_lost"] == 0 and d["drv_hold_bits"] > 0, text
    _misses_are_the_listed_ones(kit_name, text)


# The store's short form (`make store`: three pattern decks, four retention decks, the pattern
# deck's own control) is not a test: measured 2026-12-17 with one thread per deck it costs 9.1
# (sky130) and 20.6 (sg13g2) CPU-min, a third of the CI budget, for the same benches the ci form
# above already runs once each where they can fail (README, "CI budget").


# ----------------------------------------------------------------------------- Verilog view
def _iverilog(tmp_path, model):
    import subprocess
    root = Path(__file__).resolve().parents[1]
    out = tmp_path / "tb"
    subprocess.run(["iverilog", "-g2005", "-o", str(out), str(model), str(root / "tests" / "cases" / "store_tb.v")],
                   check=True)
    log = subprocess.run(["vvp", "-n", str(out)], capture_output=True, text=True, check=True).stdout
    return int(next(ln.split()[2] for ln in log.splitlines() if ln.startswith("RESULT errors")))


def test_verilog_model_passes_the_pattern_and_the_planted_fault_fails(tmp_path):
    """The view as committed passes the pattern bench; a copy patched with the planted fault
    (fault_patches.OPEN_RWL_VERILOG: word WORDS-1, bit 5 reads 0) must read errors."""
    from cotile import fault_patches as fp
    view = Path(__file__).resolve().parents[1] / "views" / "store.v"
    assert _iverilog(tmp_path, view) == 0
    bad = fp.OPEN_RWL_VERILOG.apply_file(view, tmp_path / "store_open_rwl.v")
    assert bad.read_text().startswith("// DELIBERATE TEST BUG")
    assert _iverilog(tmp_path, bad) > 0


# ----------------------------------------------------------------------------- the check itself
def _fake_result(**over):
    d = dict(drv_corners=0.40, drv_corners_at="ss@-15", drv_mc=0.42, drv_worst=0.42, drv_margin=0.13,
             snm_hold_min=0.6, leak_awake=7e-9, leak_awake_at="x", leak_ret=2e-9, leak_ret_at="x",
             leak_complete=True, pattern_errors=0, loader_errors=0, open_rwl_caught=True,
             collapse_caught=True, retention_lost_vret=0, retention_lost_control=[32, 32], drv_hold_lost=0,
             drv_hold_bits=4, drv_hold_lost_at=[])
    d.update(over)
    from cotile import store
    v_ret = store.design_choice("sky130", store.load_spec())["v_ret"]
    return dict(kit="sky130", form="short", cell=dict(name="L0p5"), v_ret=v_ret, vdd=1.8, derived=d,
                pattern={"a": {}}, loader={"b": {}})


def test_check_passes_a_good_result_and_fails_each_kind_of_miss():
    from cotile import store
    misses, text = store.check(_fake_result())
    assert misses == 0, text
    for bad in (dict(drv_margin=0.05), dict(snm_hold_min=0.2), dict(leak_ret=20e-9), dict(leak_awake=200e-9),
                dict(leak_complete=False), dict(pattern_errors=1), dict(pattern_errors=None), dict(loader_errors=2),
                dict(open_rwl_caught=False), dict(collapse_caught=False), dict(retention_lost_vret=1),
                dict(retention_lost_vret=None), dict(drv_hold_lost=1), dict(drv_hold_lost=None),
                dict(drv_margin=None)):
        misses, text = store.check(_fake_result(**bad))
        assert misses >= 1, (bad, text)
        assert "FAIL" in text


def test_row_ids_read_every_row_of_the_check():
    """The unmet reconciliation reads every row of the check, PASS and FAIL."""
    from cotile import store
    misses, text = store.check(_fake_result(leak_awake=200e-9))
    ids = store.row_ids(text)
    assert ids[:3] == ["v_ret", "drv_margin", "drv_hold"] and ids[-2:] == ["fault", "control"] and len(ids) == 11, ids
    assert store.failed_rows(text) == ["leak_awake"]
