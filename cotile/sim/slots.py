"""CPU slots shared by every process of one run of the suite.

`make test` runs two pytest processes side by side (tests/run.py), each with a pool of
workers as wide as the machine.  Unchecked, both pools start their decks at once: twice as
many ngspice processes as CPUs, and on a runner whose CPUs are hyperthreads, two decks on one
core.  Neither finishes the work sooner, but each deck's CPU time grows with the sharing (the
budget is counted in CPU time).  On the CI runner of 2026-12-17 (8 CPUs, 16 decks at the start)
the two benches tests, which start together, took 31.4 (sg13g2) and 25.9 (sky130) CPU-min; the
same tests here on 2 cores with one deck per core, 28.0 and 19.3 (how much of the difference is
the sharing and how much the machine, those runs do not tell).

So a run of the suite hands out one slot per physical core: a deck holds a slot (an exclusive
flock on one file of the slot folder) while ngspice runs, and waits for one otherwise.  Outside
`make test` (COTILE_SLOTS unset) nothing is held and the pool's width alone limits the decks.
"""
from __future__ import annotations

import contextlib
import fcntl
import os
import time
from pathlib import Path

POLL_S = 0.1


def physical_cores(cpus=None) -> int:
    """Cores among `cpus` (default: the CPUs this process may use), counting hyperthread
    siblings once (sysfs topology); where the topology is unreadable, the CPUs themselves."""
    cpus = sorted(os.sched_getaffinity(0) if cpus is None else cpus)
    cores = set()
    for c in cpus:
        topo = Path(f"/sys/devices/system/cpu/cpu{c}/topology")
        try:
            cores.add((topo.joinpath("physical_package_id").read_text().strip(),
                       topo.joinpath("core_id").read_text().strip()))
        except OSError:
            cores.add(("cpu", str(c)))
    return max(1, len(cores))


def setup(folder: Path, count: int) -> dict:
    """The environment that makes every process started with it share `count` slots."""
    if count < 1:
        raise ValueError(f"slot count must be at least 1, got {count}")
    folder.mkdir(parents=True, exist_ok=True)
    for i in range(count):
        folder.joinpath(f"slot{i}").touch()
    return {"COTILE_SLOTS": str(folder), "COTILE_SLOT_COUNT": str(count)}


@contextlib.contextmanager
def held():
    """Hold one slot for the body (no-op where COTILE_SLOTS is unset).  Yields the slot's
    number, or None where no slot is shared."""
    folder = os.environ.get("COTILE_SLOTS")
    if not folder:
        yield None
        return
    count = int(os.environ.get("COTILE_SLOT_COUNT", "0"))
    if count < 1:
        raise RuntimeError(f"COTILE_SLOTS is set but COTILE_SLOT_COUNT={count!r}: set both (tests/run.py)")
    while True:
        for i in range(count):
            fh = open(Path(folder) / f"slot{i}", "a")
            try:
                fcntl.flock(fh, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                fh.close()
                continue
            try:
                yield i
            finally:
                fcntl.flock(fh, fcntl.LOCK_UN)
                fh.close()
            return
        time.sleep(POLL_S)
