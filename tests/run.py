"""`make test`: the whole suite as three pytest processes side by side, then one CPU ledger held
against the budget the README states.

Why several: most of the suite's CPU is in chains of simulation stages (calibrate, then run at
the trimmed code; phase 1, then phase 2), each stage as long as its slowest deck, so one
process leaves a core idle for much of the run.  The tests are split into groups
(tests/conftest.py group_of): each kit's tests (the kit named in the test's id, or its build_kit
marker) and the kit-free tests ("unit").  A kit's build folders (build/<kit>/...) are written by
one process only; the kit-free process fails a test that touches one (conftest's guard).  Each
process has its own pytest temporary folder.  All run their decks and sign-off tools on every
CPU this process may use, and share one deck slot per physical core (cotile/sim/slots.py), so
that together they never run more decks than there are cores; the kit-free tests, mostly
Python, fill the time a kit's chain waits on its slowest deck (with two processes, the
kit-free tests ran in the sky130 one, which then ended 11 minutes after the sg13g2 one on 2
cores: README, "CI budget").

The ledger: each process writes one line per test (CPU-s of the test and of every tool it ran,
wall-s, node id: tests/conftest.py); the lines are merged, printed, and the total is held against
the README's budget ("must fit **N CPU-minutes**").  Over the budget, `make test` fails unless
spec/unmet.toml lists the miss (block ci, row cpu_budget), as every listed miss does not fail CI.
Exit status: non-zero if any process failed, or a ledger is missing or empty, or it is over a
budget whose miss is not listed.
"""
from __future__ import annotations

import os
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from cotile import unmet  # noqa: E402  (the runner is started as a script)
from cotile.sim import slots  # noqa: E402
GROUPS = ("sky130", "sg13g2", "unit")      # tests/conftest.py GROUPS


def budget_cpu_min(readme: Path = ROOT / "README.md") -> float:
    """The CI budget the README states: the figure in '... must fit **N CPU-minutes**'."""
    m = re.search(r"must fit \*\*(\d+(?:\.\d+)?) CPU-minutes\*\*", readme.read_text())
    if not m:
        raise SystemExit(f"{readme} states no CI budget ('must fit **N CPU-minutes**'): write it there")
    return float(m.group(1))


def read_ledger(path: Path) -> list[tuple[float, float, str]]:
    """(CPU-s, wall-s, node id) per test; a missing file or a line that does not parse is an error."""
    if not path.is_file():
        raise SystemExit(f"no CPU ledger at {path}: the pytest process did not finish")
    out = []
    for n, line in enumerate(path.read_text().splitlines(), 1):
        parts = line.split("\t")
        try:
            cpu, wall, node = float(parts[0]), float(parts[1]), parts[2]
        except (IndexError, ValueError):
            raise SystemExit(f"{path}:{n}: ledger line does not parse: {line!r}")
        out.append((cpu, wall, node))
    return out


def verdict(ledger: list, budget_min: float) -> tuple[bool, float]:
    """(within budget, total CPU-min); an empty ledger is no pass."""
    total = sum(c for c, _, _ in ledger) / 60.0
    return bool(ledger) and total <= budget_min, total


BUDGET_ROW = dict(kit="all", block="ci", row="cpu_budget")


def gate(ledger: list, budget_min: float, listed: list) -> tuple[bool, str]:
    """(make test may pass, the line it prints).  Over the budget the suite fails unless
    spec/unmet.toml lists the miss (block ci, row cpu_budget: limit, best figure and its run,
    dated attempts), as every other listed miss does not fail CI.  An empty ledger fails either
    way.  A listed row on a run within the budget does not fail: CPU time depends on the
    machine and its load (one deck alone read 25-64 CPU-s on this kind of machine,
    docs/decisions.md 20), and the row leaves the list once the CI runner's own ledger is within
    the budget, which this run cannot tell; the line says so."""
    within, total = verdict(ledger, budget_min)
    if not ledger:
        return False, "== no test in the CPU ledger: nothing measured is no pass"
    ids = ", ".join(r["id"] for r in listed)
    if within:
        return True, (f"== within the README's budget: {total:.1f} of {budget_min:g} CPU-min"
                      + (f"; {ids} stands until the CI runner's ledger is within it too" if listed else ""))
    if listed:
        return True, (f"== OVER BUDGET: {total:.1f} CPU-min against the README's {budget_min:g}, a listed miss "
                      f"({ids}, spec/unmet.toml)")
    return False, (f"== OVER BUDGET: {total:.1f} CPU-min against the README's {budget_min:g}, and spec/unmet.toml "
                   "does not list it (block ci, row cpu_budget): make the suite cheaper, or list the miss with "
                   "its figure and run")


def _relay(proc, tag: str) -> None:
    for line in proc.stdout:
        sys.stdout.write(f"[{tag}] {line}")
        sys.stdout.flush()


def main(argv=None) -> int:
    extra = list(argv if argv is not None else sys.argv[1:])
    budget = budget_cpu_min()
    out = ROOT / "build" / "tests"
    out.mkdir(parents=True, exist_ok=True)
    # one slot per physical core, shared by both processes (cotile/sim/slots.py)
    shared = slots.setup(out / "slots", slots.physical_cores())
    t0 = time.time()
    procs = {}
    for tag in GROUPS:
        ledger = out / f"ledger_{tag}.tsv"
        ledger.unlink(missing_ok=True)
        # unbuffered: the processes' progress lines reach the console as they come
        env = dict(os.environ, PYTHONPATH=str(ROOT), COTILE_CPU_LEDGER=str(ledger), PYTHONUNBUFFERED="1",
                   COTILE_TEST_GROUP=tag, **shared)
        paths = [] if any(a.endswith(".py") or "::" in a for a in extra) else [str(ROOT / "tests")]
        cmd = [sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
               f"--basetemp={out / ('tmp_' + tag)}", *extra, *paths]
        procs[tag] = (subprocess.Popen(cmd, cwd=ROOT, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                       text=True, bufsize=1), ledger)
    threads = [threading.Thread(target=_relay, args=(p, tag)) for tag, (p, _) in procs.items()]
    for t in threads:
        t.start()
    rc = {tag: p.wait() for tag, (p, _) in procs.items()}
    for t in threads:
        t.join()
    wall = time.time() - t0
    ledger = [row for _, path in procs.values() for row in read_ledger(path)]
    ok, line = gate(ledger, budget, unmet.find(kinds=("figure",), **BUDGET_ROW))
    total = verdict(ledger, budget)[1]
    print(f"\n== make test: {len(ledger)} tests, {total:.1f} CPU-min in all (budget {budget:g}, README), "
          f"{wall / 60:.1f} min wall on {len(os.sched_getaffinity(0))} CPUs "
          f"({shared['COTILE_SLOT_COUNT']} deck slots, one per core); "
          + ", ".join(f"{tag} exit {c}" for tag, c in rc.items()))
    for cpu, w, node in sorted(ledger, reverse=True)[:25]:
        if cpu >= 30:
            print(f"{cpu / 60:7.2f} CPU-min {w / 60:6.2f} min  {node}")
    print(line)
    return 0 if ok and all(c == 0 for c in rc.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
