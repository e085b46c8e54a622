import os
import resource
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

# CPU ledger: the CI budget is counted in CPU time (a 2-core machine runs the suite in about
# CPU / 2), so every test's own CPU (this process + every tool it waited for: ngspice, Magic,
# netgen, KLayout) is recorded and the costliest are printed at the end of the run.
_LEDGER = []


def _cpu() -> float:
    s, c = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return s.ru_utime + s.ru_stime + c.ru_utime + c.ru_stime


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_protocol(item, nextitem):
    c0, t0 = _cpu(), time.time()
    yield
    _LEDGER.append((_cpu() - c0, time.time() - t0, item.nodeid))


BUDGET_CPU_MIN = 80     # README, "CI budget": 2 cores finish in about 45 minutes


def pytest_terminal_summary(terminalreporter):
    if not _LEDGER:
        return
    total = sum(c for c, _, _ in _LEDGER)
    wall = sum(w for _, w, _ in _LEDGER)
    tr = terminalreporter
    tr.write_sep("-", f"CPU ledger: {total / 60:.1f} CPU-min in all, {wall / 60:.1f} min of tests "
                      f"(budget {BUDGET_CPU_MIN} CPU-min; a 2-core machine needs about half the CPU in minutes)")
    small = 0.0
    for cpu, wall, node in sorted(_LEDGER, reverse=True):
        if cpu < 1:
            small += cpu
            continue
        tr.write_line(f"{cpu / 60:7.2f} CPU-min {wall / 60:6.2f} min  {node}")
    tr.write_line(f"{small / 60:7.2f} CPU-min in the {sum(1 for c, _, _ in _LEDGER if c < 1)} tests under 1 CPU-s each")
    out = os.environ.get("COTILE_CPU_LEDGER")
    if out:
        Path(out).write_text("".join(f"{c:.1f}\t{w:.1f}\t{n}\n" for c, w, n in _LEDGER))
