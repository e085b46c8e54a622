"""The programs the project runs, and what installs each one.

    python -m cotile.tools        # one line per missing tool, exit 1 if any is missing

A missing tool fails a run with one line naming the fix; tests never skip for it
(tests/test_tools.py).  ngspice and iverilog come from Debian (`.ci/run` installs them); Magic,
netgen, KLayout, OpenROAD and OpenSTA are part of this kind of machine's image."""
from __future__ import annotations

import shutil
import sys

# tool -> how to get it
TOOLS = {
    "ngspice": "apt-get install ngspice (every bench)",
    "iverilog": "apt-get install iverilog (the Verilog models' tests)",
    "vvp": "apt-get install iverilog (runs what iverilog compiled)",
    "magic": "Magic VLSI (opencircuitdesign.com/magic): DRC and extraction of the sky130 layouts",
    "netgen": "netgen with Tcl (opencircuitdesign.com/netgen): sky130 LVS",
    "klayout": "KLayout (klayout.de): the kits' DRC decks",
    "openroad": "OpenROAD (github.com/The-OpenROAD-Project): reads the LEF views",
    "sta": "OpenSTA (github.com/parallaxsw/OpenSTA): reads the Liberty views",
}


def missing() -> list[str]:
    """One line per tool not on PATH: '<tool> not found on PATH: install <fix>'."""
    return [f"{t} not found on PATH: install {fix}" for t, fix in TOOLS.items() if shutil.which(t) is None]


def main() -> int:
    lines = missing()
    for line in lines:
        print(f"cotile: {line}", file=sys.stderr)
    return 1 if lines else 0


if __name__ == "__main__":
    sys.exit(main())
