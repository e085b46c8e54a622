"""Run ngspice decks in batch, in parallel, and read back what they wrote.

A bench writes its vectors with `wrdata` (one time column, names in the header) and
its scalars with `echo RESULT name value`.  Each run lives in its own folder under
build/<kit>/sim/<bench>/<case>/ with the deck (deck.cir, as rendered), the kit's side files and
the log; where the kit runs another text (sky130: its FET cards narrowed, kits/sky130_bins.py),
that text is run.cir beside it.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from cotile.sim import slots


class SimError(RuntimeError):
    pass


def require_tool(tool: str, fix: str = "") -> str:
    path = shutil.which(tool)
    if path is None:
        raise SimError(f"{tool} not found on PATH: install {tool}{' (' + fix + ')' if fix else ''} and re-run")
    return path


@dataclass
class Run:
    name: str
    folder: Path
    ok: bool
    seconds: float
    results: dict = field(default_factory=dict)
    log: str = ""
    cpu: float | None = None     # CPU seconds of the ngspice process (user + system)
    retried: bool = False        # rerun at trtol=1 after 'timestep too small' (run_many)

    def table(self, fname: str = "wave.txt") -> dict:
        """Columns of a wrdata file (wr_singlescale, wr_vecnames) as numpy arrays."""
        path = self.folder / fname
        if not path.is_file():
            raise SimError(f"{self.name}: {fname} was not written; see {self.folder / 'ngspice.log'}")
        with path.open() as fh:
            header = fh.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
        return {h: data[:, k] for k, h in enumerate(header)}


def jobs() -> int:
    env = os.environ.get("COTILE_JOBS")
    if env:
        return max(1, int(env))
    try:    # the CPUs this process may run on (a CI runner or taskset may give fewer than the machine has)
        return max(1, len(os.sched_getaffinity(0)))
    except (AttributeError, OSError):
        return max(1, os.cpu_count() or 1)


# One thread per ngspice run: parallelism comes from running decks side by side.  ngspice
# (built with OpenMP) evaluates its devices on `num_threads` threads, 2 unless set, and ignores
# OMP_NUM_THREADS.  Two decks per core then spin against each other at every barrier: measured
# on this 8-core machine, an SG13G2 calibration deck took 37 CPU-s alone and 350 CPU-s (341 s
# wall) with seven copies beside it, 33 CPU-s each with num_threads=1 (docs/decisions.md 16).
# The variable must be set before the circuit is read, hence .spiceinit, ahead of the kit's own.
ONE_THREAD = "set num_threads=1\n"


def spiceinit(kit) -> str:
    """The .spiceinit written beside every deck: one thread, then the kit's own lines."""
    return ONE_THREAD + kit.deck_files().get(".spiceinit", "")


def run_deck(name: str, folder: Path, deck: str, kit, timeout: float = 5400.0) -> Run:
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.txt"):    # what wrdata wrote in an earlier run of this folder is not
        old.unlink()                    # this run's: a run that stops before wrdata leaves nothing
    for fname, text in kit.deck_files().items():
        (folder / fname).write_text(text)
    (folder / ".spiceinit").write_text(spiceinit(kit))
    (folder / "deck.cir").write_text(deck)
    # deck.cir is the deck as rendered (compared byte for byte where a run is read again); the
    # kit may run a text that differs from it only in where ngspice finds the kit's models
    # (sky130: the FET cards narrowed to the bins the deck uses, cotile/kits/sky130_bins.py)
    text = kit.run_text(deck, folder)
    run_file = "deck.cir" if text == deck else "run.cir"
    (folder / "run.cir").unlink(missing_ok=True)
    if text != deck:
        (folder / run_file).write_text(text)
    env = dict(os.environ)
    env.update(kit.sim_env())
    env["OMP_NUM_THREADS"] = "1"
    log_path = folder / "ngspice.log"
    with slots.held(), log_path.open("w") as fh:    # one deck per core across the suite's processes
        t0 = time.time()
        p = subprocess.Popen([require_tool("ngspice"), "-b", run_file], cwd=folder, env=env,
                             stdout=fh, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        status, usage, timed_out = _wait(p, timeout)
    log = log_path.read_text(errors="replace")
    ok = (not timed_out) and os.WIFEXITED(status) and os.WEXITSTATUS(status) == 0
    if timed_out:
        log = f"timeout after {timeout} s\n" + log
        log_path.write_text(log)
    # CPU seconds of this ngspice alone (user + system): the cost of a bench whatever else runs
    cpu = usage.ru_utime + usage.ru_stime if usage is not None else None
    results = {}
    for line in log.splitlines():
        if line.startswith("RESULT "):
            parts = line.split()
            if len(parts) >= 3:
                try:
                    results[parts[1]] = float(parts[2])
                except ValueError:
                    results[parts[1]] = parts[2]
    if "fatal" in log.lower() or "simulation(s) aborted" in log.lower() or "timestep too small" in log.lower():
        ok = False
    return Run(name=name, folder=folder, ok=ok, seconds=time.time() - t0, results=results, log=log, cpu=cpu)


def _wait(p: subprocess.Popen, timeout: float):
    """Reap the child with its resource usage (os.wait4); kill it after `timeout` seconds."""
    t_end = time.time() + timeout
    while True:
        pid, status, usage = os.wait4(p.pid, os.WNOHANG)
        if pid:
            p.returncode = status
            return status, usage, False
        if time.time() > t_end:
            p.kill()
            _, status, usage = os.wait4(p.pid, 0)
            p.returncode = status
            return status, usage, True
        time.sleep(0.2)


def run_many(cases: list[tuple[str, Path, str]], kit, label: str = "", timeout: float = 5400.0) -> dict:
    """Run (name, folder, deck) cases in parallel; print progress; return name -> Run."""
    out = {}
    n = len(cases)
    if n == 0:
        return out
    t0 = time.time()
    with ThreadPoolExecutor(max_workers=jobs()) as pool:
        futs = [pool.submit(run_deck, name, folder, deck, kit, timeout) for name, folder, deck in cases]
        for k, fut in enumerate(as_completed(futs), 1):
            r = fut.result()
            out[r.name] = r
            cpu = f" (cpu {r.cpu:.0f} s)" if r.cpu is not None else ""
            print(f"  [{kit.name}] {label} {k}/{n} {r.name} {r.seconds:.0f} s{cpu}{'' if r.ok else ' FAILED'}",
                  file=sys.stderr, flush=True)
    # A run that lost its time step at a loose truncation-error factor is run once more at
    # trtol=1 (seen on SG13G2's PSP runs at trtol 3, at the enable edge: docs/decisions.md 9,
    # 12); the retry is printed, marked in the ledger and its CPU added to the run's.
    again = [(name, folder, deck) for name, folder, deck in cases
             if not out[name].ok and "timestep too small" in out[name].log.lower()
             and re.search(r"\btrtol=(?!1\b)\d", deck)]
    if again:
        with ThreadPoolExecutor(max_workers=jobs()) as pool:
            futs = {pool.submit(run_deck, name, folder, re.sub(r"\btrtol=\d+", "trtol=1", deck), kit, timeout): name
                    for name, folder, deck in again}
            for fut in as_completed(futs):
                r = fut.result()
                r.cpu = (r.cpu or 0) + (out[r.name].cpu or 0)
                r.retried = True
                out[r.name] = r
                print(f"  [{kit.name}] {label} {r.name}: timestep too small at the kit's trtol, rerun at trtol=1: "
                      f"{'ok' if r.ok else 'FAILED'}", file=sys.stderr, flush=True)
    ledger = os.environ.get("COTILE_RUN_LEDGER")
    if ledger:   # one line per run: where the CPU of a bench goes (the CI budget is CPU time)
        with open(ledger, "a") as fh:
            fh.writelines(f"{kit.name}\t{label}\t{r.name}\t{r.cpu or 0:.1f}\t{r.seconds:.1f}{chr(9) + 'retried at trtol=1' if r.retried else ''}\n" for r in out.values())
    bad = [r.name for r in out.values() if not r.ok]
    print(f"  [{kit.name}] {label}: {n} runs in {time.time() - t0:.0f} s"
          + (f", FAILED: {', '.join(bad[:5])}" if bad else ""), file=sys.stderr, flush=True)
    return out
