"""The ngspice runner: every deck runs on one thread (cotile/sim/ngspice.py, ONE_THREAD).

ngspice's OpenMP device evaluation uses 2 threads unless `num_threads` is set before the
circuit is read; two decks per core then spin against each other (measured 10x the CPU time,
docs/decisions.md 16).  The deck below asks ngspice itself what it runs with."""
import pytest

from cotile.kits import get_kit
from cotile.sim import ngspice

DECK = """* what the runner gives ngspice
R1 a 0 1k
V1 a 0 1
.control
op
echo RESULT num_threads $num_threads
.endc
.end
"""


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_every_deck_runs_on_one_thread(kit_name, tmp_path):
    kit = get_kit(kit_name)
    r = ngspice.run_deck("threads", tmp_path / kit_name, DECK, kit)
    assert r.ok, r.log
    assert r.results.get("num_threads") == 1, r.log
    # the kit's own start-up lines still follow (sg13g2: the OSDI models)
    init = (tmp_path / kit_name / ".spiceinit").read_text()
    assert init.startswith(ngspice.ONE_THREAD)
    for line in kit.deck_files().get(".spiceinit", "").splitlines():
        assert line in init

