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
