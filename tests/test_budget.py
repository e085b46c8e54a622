"""The CI budget gate of `make test` (tests/run.py): the README's figure, the ledger's total
against it, and what a missing or garbled ledger gives (never a pass)."""
import pytest

import run as suite


def test_the_readme_states_the_budget_the_gate_reads():
    assert suite.budget_cpu_min() > 0


def test_a_readme_without_a_budget_stops_the_gate(tmp_path):
    (tmp_path / "README.md").write_text("# no budget here\n")
    with pytest.raises(SystemExit):
        suite.budget_cpu_min(tmp_path / "README.md")


def _rows(n):
    return [(60.0 * n, 1.0, "a")]


def test_over_the_budget_fails_unless_the_miss_is_listed():
    listed = [{"id": "ci_cpu_budget"}]
    assert suite.gate(_rows(80.1), 80.0, [])[0] is False          # over, not listed: make test fails
    ok, line = suite.gate(_rows(80.1), 80.0, listed)               # over, listed: a listed miss
    assert ok and "OVER BUDGET" in line and "ci_cpu_budget" in line
    ok, line = suite.gate(_rows(79.9), 80.0, listed)               # within, listed: says the row stands
    assert ok and "ci_cpu_budget stands" in line
    assert suite.gate(_rows(79.9), 80.0, []) == (True, "== within the README's budget: 79.9 of 80 CPU-min")
    assert suite.gate([], 80.0, listed)[0] is False                 # nothing measured
    assert suite.gate([], 80.0, [])[0] is False


def test_the_listed_budget_row_holds_the_readmes_budget():
    """The one list's row of the suite's CPU (spec/unmet.toml, block ci) is found by the gate's
    key and holds the README's figure as its limit, in CPU-min."""
    from cotile import unmet
    rows = unmet.find(kinds=("figure",), **suite.BUDGET_ROW)
    for r in rows:
        assert r["limit"] == {"max": suite.budget_cpu_min()} and r["best"]["unit"] == "CPU-min", r


def test_over_and_under_the_budget():
    rows = [(60.0 * 39.9, 1.0, "a"), (60.0 * 40.0, 1.0, "b")]
    assert suite.verdict(rows, 80.0) == (True, pytest.approx(79.9))
    assert suite.verdict(rows + [(60.0 * 0.2, 1.0, "c")], 80.0)[0] is False      # 80.1 CPU-min
    assert suite.verdict([], 80.0)[0] is False                                    # nothing measured


@pytest.mark.parametrize("text", ["12.0\t3.0\n", "x\t1.0\tnode\n", "1.0 2.0 node\n"])
def test_a_garbled_ledger_is_an_error(text, tmp_path):
    p = tmp_path / "ledger.tsv"
    p.write_text(text)
    with pytest.raises(SystemExit):
        suite.read_ledger(p)


def test_a_missing_ledger_is_an_error(tmp_path):
    with pytest.raises(SystemExit):
        suite.read_ledger(tmp_path / "none.tsv")


def test_deck_slots_never_run_more_decks_than_slots(tmp_path, monkeypatch):
    """Six workers, two slots: at most two bodies at once, and every worker gets its turn."""
    import threading
    import time
    from cotile.sim import slots
    monkeypatch.setenv("COTILE_SLOTS", "")
    env = slots.setup(tmp_path / "slots", 2)
    for k, v in env.items():
        monkeypatch.setenv(k, v)
    lock, state, got = threading.Lock(), {"now": 0, "peak": 0}, []

    def work():
        with slots.held() as i:
            with lock:
                state["now"] += 1
                state["peak"] = max(state["peak"], state["now"])
                got.append(i)
            time.sleep(0.15)
            with lock:
                state["now"] -= 1

    ts = [threading.Thread(target=work) for _ in range(6)]
    for t in ts:
        t.start()
    for t in ts:
        t.join()
    assert state["peak"] == 2 and len(got) == 6 and set(got) == {0, 1}


def test_without_the_suite_no_slot_is_held(monkeypatch):
    from cotile.sim import slots
    monkeypatch.delenv("COTILE_SLOTS", raising=False)
    with slots.held() as i:
        assert i is None


def test_a_slot_folder_without_a_count_is_an_error(tmp_path, monkeypatch):
    from cotile.sim import slots
    monkeypatch.setenv("COTILE_SLOTS", str(tmp_path))
    monkeypatch.setenv("COTILE_SLOT_COUNT", "0")
    with pytest.raises(RuntimeError):
        with slots.held():
            pass
    with pytest.raises(ValueError):
        slots.setup(tmp_path, 0)


def test_physical_cores_counts_each_core_once():
    import os
    from cotile.sim import slots
    cpus = os.sched_getaffinity(0)
    assert 1 <= slots.physical_cores(cpus) <= len(cpus)
    assert slots.physical_cores({min(cpus)}) == 1
