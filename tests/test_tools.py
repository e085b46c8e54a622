"""Every tool the project runs is on PATH: a missing one fails here with one line naming it
and its fix, and the tests that need it fail too (no test skips for a missing tool)."""
import os

from cotile import tools


def test_every_tool_is_on_path():
    assert tools.missing() == [], "\n".join(tools.missing())


def test_a_missing_tool_is_named_with_its_fix(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))          # an empty PATH: every tool is missing
    lines = tools.missing()
    assert len(lines) == len(tools.TOOLS)
    assert lines[0].startswith("ngspice not found on PATH: install apt-get install ngspice")
    assert all("\n" not in l for l in lines)


# The markers this check looks for, spelt in pieces so that a search of the suite for them finds
# the tests that use them and not this check.
_GATES = ("skip" + "if", "pytest." + "skip", "mark." + "skip", "importor" + "skip", "x" + "fail",
          "os.environ.get(\"COTILE_")


def test_no_test_is_gated():
    """Every test runs on every run: none is passed over, none is allowed to fail, none waits for
    an environment variable (issue 10: a gate hides work; issue 11: spec/unmet.toml is the one
    list of what is forgiven)."""
    here = os.path.dirname(__file__)
    for name in sorted(os.listdir(here)):
        if name.startswith("test_") and name.endswith(".py") and name != "test_tools.py":
            text = open(os.path.join(here, name)).read()
            for word in _GATES:
                assert word not in text, f"{name} holds {word}"


def test_every_fixture_is_committed():
    """tests/cases (what the project writes) and tests/fixtures (files from elsewhere): every file
    there is tracked, so a clean clone has what the tests read (.gitignore hides .spef, .def and
    .log: such a fixture is added with git add -f)."""
    import subprocess
    root = os.path.dirname(here := os.path.dirname(__file__))
    for folder in ("cases", "fixtures"):
        path = os.path.join(here, folder)
        if not os.path.isdir(path):
            continue
        p = subprocess.run(["git", "ls-files", "--others", "--", path], cwd=root, capture_output=True, text=True)
        if p.returncode != 0:
            continue                    # not a git checkout (an exported tree): nothing to compare
        assert p.stdout.strip() == "", f"untracked fixtures:\n{p.stdout}"


def test_gitignore_hides_extraction_and_logs():
    root = os.path.dirname(os.path.dirname(__file__))
    ignored = open(os.path.join(root, ".gitignore")).read().split()
    for pattern in ("*.spef", "*.def", "*.log", "*.gds", "build/"):
        assert pattern in ignored, pattern
