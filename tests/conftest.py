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

# ---------------------------------------------------------------- make test's three processes
# tests/run.py runs the suite as three pytest processes side by side, one per group: each kit's
# tests, and the kit-free tests ("unit").  A kit's build folder (build/<kit>/...) is written
# by one process only, so a test's group is the kit it builds: the kit named in its id, else its
# build_kit marker; a test marked own_build builds in a folder of its own and runs with the
# kit-free tests (the Monte Carlo short forms: a chain of stages off the kits' processes);
# every other test is kit-free and may neither read nor write a kit's build
# folder (the write guard below fails it if it does).  COTILE_TEST_GROUP selects one group.
KITS = ("sg13g2", "sky130")        # in this order: an id naming both belongs to sg13g2 (as before)
GROUPS = (*KITS, "unit")
_GROUP = os.environ.get("COTILE_TEST_GROUP")


def group_of(item) -> str:
    """The process a test runs in: 'unit' for a test marked own_build (it builds in a folder of
    its own, never a kit's), else the first kit its id names, else its build_kit marker (of the
    test or its module), else 'unit'."""
    if item.get_closest_marker("own_build"):
        return "unit"
    named = next((k for k in KITS if k in item.nodeid), None)
    if named:
        return named
    mark = item.get_closest_marker("build_kit")
    if mark:
        if not mark.args or mark.args[0] not in KITS:
            raise pytest.UsageError(f"{item.nodeid}: build_kit names one of {KITS}, got {mark.args}")
        return mark.args[0]
    return "unit"


def pytest_configure(config):
    config.addinivalue_line("markers", "build_kit(kit): the test writes build/<kit>/ (its netlists, runs or "
                                       "library copy) without naming the kit in its id: it runs in that kit's process")
    config.addinivalue_line("markers", "own_build: the test compiles and simulates in a build folder of its own "
                                       "(build/test_*), never a kit's: it runs in the kit-free process, whatever "
                                       "kit its id names")
    if _GROUP is not None and _GROUP not in GROUPS:
        raise pytest.UsageError(f"COTILE_TEST_GROUP={_GROUP!r}: use one of {', '.join(GROUPS)}")


def pytest_collection_modifyitems(config, items):
    if _GROUP is None:
        return
    keep = [i for i in items if group_of(i) == _GROUP]
    drop = [i for i in items if group_of(i) != _GROUP]
    if drop:
        config.hook.pytest_deselected(items=drop)
        items[:] = keep


# The write guard of the kit-free process: an audit hook (PEP 578) sees every file the Python
# side opens, creates, renames or removes; a path under build/<kit>/ outside the shared caches
# fails the test that touched it.  The caches are build/<kit>/pdk/sections/ (and its bins/):
# files named by their content, written through a temporary name unique to the process and
# thread, then renamed, so that any process may write them (cotile/kits/sky130.py
# section_library, cotile/kits/sky130_bins.py).  A tool a test starts (ngspice, Magic) writes
# into folders the Python side made first, so the guard sees those too.
_KIT_BUILDS = tuple(str(ROOT / "build" / k) + os.sep for k in KITS)
_SHARED_CACHES = tuple(str(ROOT / "build" / k / "pdk" / "sections") + os.sep for k in KITS)
_TOUCHED: list = []


def _touched(event, args):
    if event == "open":
        path = args[0]
    elif event in ("os.mkdir", "os.remove", "os.rmdir", "shutil.rmtree", "os.listdir", "os.scandir"):
        path = args[0]
    elif event in ("os.rename", "os.symlink", "shutil.copytree", "shutil.copyfile"):
        path = args[1]
    else:
        return
    if path is None or isinstance(path, int):
        return
    try:
        p = os.path.abspath(os.fsdecode(path))
    except (TypeError, ValueError):
        return
    if not p.startswith(_KIT_BUILDS) or p.startswith(_SHARED_CACHES):
        return
    if event == "os.mkdir" and any(c.startswith(p + os.sep) for c in _SHARED_CACHES):
        return              # a cache's parent folder (mkdir parents=True)
    _TOUCHED.append(f"{event} {p}")


if _GROUP == "unit":
    sys.addaudithook(_touched)


@pytest.hookimpl(tryfirst=True)
def pytest_runtest_setup(item):
    _TOUCHED.clear()        # what a test touched: its setup (module fixtures too), call and teardown


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    outcome = yield
    rep = outcome.get_result()
    if _GROUP == "unit" and call.when == "teardown" and _TOUCHED and not rep.failed:
        rep.outcome = "failed"
        rep.longrepr = (f"{item.nodeid} is in the kit-free process but touched a kit's build folder "
                        f"({_TOUCHED[0]}{f' and {len(_TOUCHED) - 1} more' if len(_TOUCHED) > 1 else ''}): name "
                        "the kit in its id or mark it @pytest.mark.build_kit(kit), so that it runs in that kit's "
                        "process")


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
