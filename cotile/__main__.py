"""Command line: python -m cotile {compile,sim,check,datasheet,all} --kit sky130|sg13g2 [--full]."""
from __future__ import annotations

import argparse
import sys

from .kits import KitError, unknown_kit


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="cotile", description=__doc__)
    p.add_argument("step", choices=["compile", "sim", "check", "datasheet", "all", "hand", "jitter"])
    p.add_argument("--kit", default="sky130")
    p.add_argument("--full", action="store_true", help="every corner and the full PVT grid")
    a = p.parse_args(argv)
    if unknown_kit("cotile", a.kit):
        return 2
    try:
        from .sim.ngspice import require_tool
        if a.step in ("compile", "sim", "all"):
            require_tool("ngspice", "apt-get install ngspice")
        if a.step == "hand":
            from .views import report
            print(report.hand_table(a.kit))
            return 0
        if a.step == "jitter":
            from . import characterise
            print(characterise.rerun_jitter(a.kit))
            return 0
        if a.step == "compile":
            from . import flow
            c = flow.compile_kit(a.kit)
            print(f"{a.kit}: netlists in {c['ctx'].netlist.parent}")
            return 0
        if a.step in ("sim", "all"):
            from . import characterise
            characterise.run(a.kit, full=a.full)
        rc = 0
        if a.step in ("check", "all"):
            from . import check
            misses, text = check.check(a.kit)
            print(text)
            rc = 1 if misses else 0
        if a.step in ("datasheet", "all"):
            from .views import datasheet
            path = datasheet.write(a.kit)
            print(f"{a.kit}: datasheet {path}")
        return rc
    except (KitError, RuntimeError, FileNotFoundError) as e:
        print(f"cotile: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
