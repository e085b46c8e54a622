"""An unknown kit (`nokit`) given to every command-line entry and every make target: one line
naming the fix, a non-zero exit, and nothing in build/ touched.  The entries and targets are
found, not listed: every module with a `__main__` guard that takes a kit, each of its steps, and
every .PHONY target of the Makefile."""
import re
import subprocess
import sys
from pathlib import Path

from cotile.kits import KITS

ROOT = Path(__file__).resolve().parents[1]
FIX = "use KIT=sky130 or KIT=sg13g2"


def cli_entries() -> list[list[str]]:
    """[module, args...] for every command line of the package that takes a kit."""
    out = []
    for path in sorted((ROOT / "cotile").rglob("*.py")):
        text = path.read_text()
        if 'if __name__ == "__main__"' not in text and path.name != "__main__.py":
            continue
        rel = path.relative_to(ROOT).with_suffix("")
        mod = ".".join(rel.parts[:-1] if rel.name == "__main__" else rel.parts)
        if "def main(argv" in text and "kit = argv[0]" in text:
            out.append([mod, "nokit"])               # the kit as the first argument
            continue
        usage = subprocess.run([sys.executable, "-m", mod, "--help"], cwd=ROOT, capture_output=True,
                               text=True, env={"PYTHONPATH": str(ROOT), "PATH": "/usr/bin:/bin"}).stdout
        if "--kit" not in usage:
            continue                                 # takes no kit (cotile.tools)
        steps = re.search(r"\{([\w,-]+)\}", usage)
        for step in (steps.group(1).split(",") if steps else [None]):
            out.append([mod] + ([step] if step else []) + ["--kit", "nokit"])
    return out


def make_targets() -> list[str]:
    text = (ROOT / "Makefile").read_text().replace("\\\n", " ")
    return re.search(r"^\.PHONY:(.*)$", text, re.M).group(1).split()


def _snapshot() -> dict:
    """Every file under build/ but the folders that the suite's other processes write while this
    test runs (make test runs three pytest processes side by side, tests/run.py): a kit's own
    folder, the test runner's, and the scratch folders of test modules (build/test_*).  An
    unknown kit has no folder of its own to write into."""
    build = ROOT / "build"
    if not build.exists():
        return {}
    busy = {build / k for k in KITS} | {build / "tests"}
    # the busy folders are not even listed: the kit-free process may not read a kit's folder
    # (tests/conftest.py)
    tops = [p for p in build.iterdir() if p not in busy and not p.name.startswith("test_")]
    files = [q for p in tops for q in ([p] + (list(p.rglob("*")) if p.is_dir() else []))]
    return {str(q): (q.stat().st_mtime_ns, q.stat().st_size) for q in files}


def _one_line(p) -> str:
    lines = [l for l in p.stderr.splitlines() if l.strip()]
    assert len(lines) == 1, f"{p.args}: {len(lines)} lines on stderr:\n{p.stderr}"
    return lines[0]


def test_the_entries_and_targets_are_found():
    mods = {e[0] for e in cli_entries()}
    assert {"cotile", "cotile.store", "cotile.mc", "cotile.top", "cotile.faults", "cotile.check",
            "cotile.signoff", "cotile.signoff.store", "cotile.views.liberty"} <= mods, mods
    assert {"all", "test", "check", "mc", "store", "top", "drc", "lvs", "pex"} <= set(make_targets())


def test_nokit_everywhere_is_one_line_and_a_failure():
    before = _snapshot()
    env = {"PYTHONPATH": str(ROOT), "PATH": "/usr/local/bin:/usr/bin:/bin", "PDK_ROOT": "/opt/pdk"}
    for entry in cli_entries():
        p = subprocess.run([sys.executable, "-m", *entry], cwd=ROOT, capture_output=True, text=True, env=env,
                           timeout=120)
        assert p.returncode != 0, entry
        line = _one_line(p)
        assert "nokit" in line and FIX in line, (entry, line)
    for target in make_targets():
        p = subprocess.run(["make", "-s", target, "KIT=nokit"], cwd=ROOT, capture_output=True, text=True,
                           timeout=60)
        assert p.returncode != 0, target
        line = _one_line(p)
        assert "nokit" in line and FIX in line, (target, line)
    assert _snapshot() == before, "an unknown kit touched build/"


def test_a_known_kit_passes_the_make_guard():
    p = subprocess.run(["make", "-n", "hand", "KIT=sg13g2"], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert p.returncode == 0 and "--kit sg13g2" in p.stdout, p.stdout + p.stderr
