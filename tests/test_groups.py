"""make test's processes (tests/run.py, tests/conftest.py): every test in exactly one group, each
kit's tests in that kit's process, and the kit-free process failing a test that touches a kit's
build folder (which the kit's own process writes at the same time)."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))
import run  # noqa: E402  (tests/run.py, the runner)
from conftest import GROUPS, KITS  # noqa: E402


def _env(**extra) -> dict:
    env = {k: v for k, v in os.environ.items() if not k.startswith("COTILE_")}   # no ledger, no slots
    env.update(PYTHONPATH=str(ROOT), **extra)
    return env


def _collected(group: str | None) -> set[str]:
    env = _env(**({"COTILE_TEST_GROUP": group} if group else {}))
    p = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "-p", "no:cacheprovider", "tests"],
                       cwd=ROOT, env=env, capture_output=True, text=True, timeout=300)
    assert p.returncode == 0, p.stdout + p.stderr
    ids = {line for line in p.stdout.splitlines() if "::" in line}
    assert ids, p.stdout
    return ids


def test_the_runner_starts_one_process_per_group():
    assert sorted(run.GROUPS) == sorted(GROUPS) and set(KITS) < set(GROUPS)


def test_every_test_is_in_exactly_one_group_and_each_kit_holds_its_named_tests():
    everything = _collected(None)
    groups = {g: _collected(g) for g in GROUPS}
    for a in GROUPS:
        for b in GROUPS:
            if a < b:
                assert not groups[a] & groups[b], (a, b, sorted(groups[a] & groups[b])[:5])
    assert set().union(*groups.values()) == everything
    for kit in KITS:
        named = {i for i in everything if kit in i and not any(k in i for k in KITS[:KITS.index(kit)])}
        # the one exception: the Monte Carlo short form builds in build/test_mc (own_build)
        own = {f"tests/test_mc.py::test_monte_carlo_short_form[{kit}]"}
        assert named - groups[kit] == own and own <= groups["unit"], (kit, sorted(named - groups[kit])[:5])
    # the module whose fixtures draw sky130 layouts into build/test_layout runs in one process
    assert {i for i in everything if i.startswith("tests/test_layout.py::")} <= groups["sky130"] | groups["sg13g2"]


PLANTED = '''# deliberate test bug: tests that touch a kit's build folder from the kit-free process
import os
from pathlib import Path
ROOT = Path({root!r})


def test_reads_a_kit_build_folder():
    try:
        open(ROOT / "build" / "sky130" / "no_such_file_of_the_guard_test")   # fails: no such file
    except FileNotFoundError:
        pass


def test_lists_a_kit_build_folder():
    try:
        os.listdir(ROOT / "build" / "sg13g2" / "no_such_folder_of_the_guard_test")
    except FileNotFoundError:
        pass


def test_reads_the_shared_cache():
    try:
        open(ROOT / "build" / "sky130" / "pdk" / "sections" / "no_such_file_of_the_guard_test")
    except FileNotFoundError:
        pass


def test_touches_nothing():
    assert True
'''


@pytest.mark.parametrize("group, failing", [("unit", {"test_reads_a_kit_build_folder", "test_lists_a_kit_build_folder"}),
                                            (None, set())])
def test_the_kit_free_process_fails_a_test_that_touches_a_kit_build(group, failing, tmp_path):
    """Planted tests (they only open or list paths that do not exist, so nothing is written):
    in the kit-free process the two that reach into build/sky130 and build/sg13g2 fail (an error
    at teardown, which fails the run) and name the fix; the one that reads the shared sections cache and the one that touches nothing
    pass.  Outside make test (no group) nothing is guarded."""
    f = tmp_path / "test_planted_guard.py"
    f.write_text(PLANTED.format(root=str(ROOT)))
    env = _env(**({"COTILE_TEST_GROUP": group} if group else {}))
    p = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-p", "conftest",
                        "-rfE", f"--rootdir={tmp_path}", str(f)], cwd=tmp_path, capture_output=True, text=True,
                       env=dict(env, PYTHONPATH=f"{ROOT}{os.pathsep}{ROOT / 'tests'}"), timeout=300)
    out = p.stdout + p.stderr
    failed = {name for name in ("test_reads_a_kit_build_folder", "test_lists_a_kit_build_folder",
                                "test_reads_the_shared_cache", "test_touches_nothing")
              if f"FAILED test_planted_guard.py::{name}" in out or f"ERROR test_planted_guard.py::{name}" in out}
    assert failed == failing, out
    assert (p.returncode != 0) == bool(failing), out
    if failing:
        assert "touched a kit's build folder" in out and "build_kit" in out, out
