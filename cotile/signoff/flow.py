"""Sign-off steps of the laid-out blocks (today: the reference resistor `rref`).

    layout(kit)  -> build/<kit>/layout/rref.gds   (drawn from build/<kit>/netlist/osc.sp)
    drc(kit)     -> Magic drc(full) + the kit's KLayout deck, both must report 0
    lvs(kit)     -> Magic extraction + netgen against the unit-by-unit netlist
    pex(kit)     -> extracted netlist with parasitic C, for the benches
    rules(kit)   -> the layout rule script (guard ring closed, dummies at row ends)

Every step prints one line per result and returns True only when clean."""
from __future__ import annotations

import json
import re
import sys
import time
from pathlib import Path

from ..blocks import rref_layout
from ..kits import get_kit
from ..kits.base import KitError
from . import klayout, magic, netgen, rules

ROOT = Path(__file__).resolve().parents[2]
LAID_OUT = ("sky130",)
BLOCK = "rref"


def say(msg: str) -> None:
    print(msg, flush=True)


def require_kit(kit_name: str):
    if kit_name not in LAID_OUT:
        raise KitError(f"not yet laid out for {kit_name}: layout sign-off exists for {', '.join(LAID_OUT)} only")
    return get_kit(kit_name)


def build_dir(kit_name: str) -> Path:
    return ROOT / "build" / kit_name


def layout(kit_name: str, build: Path | None = None, netlist_text: str | None = None):
    """Draw rref into <build>/layout/rref.gds; returns the Drawn record (also as JSON)."""
    kit = require_kit(kit_name)
    build = build or build_dir(kit_name)
    if netlist_text is None:
        netlist_text = rref_layout.signed_off_netlist(kit, build).read_text()
    net = rref_layout.read_rref(kit, netlist_text)
    gds = build / "layout" / f"{BLOCK}.gds"
    t0 = time.time()
    drawn = rref_layout.draw_rref(kit, net, gds)
    (build / "layout" / f"{BLOCK}.json").write_text(json.dumps(dict(
        gds=str(gds), top=drawn.top, area_um2=drawn.area_um2, bbox=drawn.bbox, tracks=drawn.tracks,
        ring=drawn.ring, rows=drawn.rows, tracks_at=drawn.track_info), indent=1))
    (build / "layout" / f"{BLOCK}_schematic.spice").write_text(lvs_schematic(netlist_text, drawn))
    x0, y0, x1, y1 = drawn.bbox
    say(f"[{kit.name}] layout {BLOCK}: {x1 - x0:.1f} x {y1 - y0:.1f} um = {drawn.area_um2:.0f} um^2 "
        f"({drawn.area_um2 / 1e6:.4f} mm^2), {len(net.units)} units + "
        f"{sum(k == 'dummy' for r in drawn.rows for k, *_ in r)} dummies, {drawn.tracks} tracks "
        f"({time.time() - t0:.1f} s) -> {gds.relative_to(ROOT) if gds.is_relative_to(ROOT) else gds}")
    return drawn


def lvs_schematic(netlist_text: str, drawn) -> str:
    """The LVS reference: ladder_unit and rref exactly as in the signed-off netlist, plus one
    line per drawn dummy unit (every terminal on vss), since dummies are real strips that
    the extraction sees."""
    units = [m.group(0) for m in re.finditer(r"^\.subckt (ladder_unit\w*)\b.*?^\.ends \1\b", netlist_text, re.S | re.M)]
    unit = units[0]
    rref = re.search(r"^\.subckt rref\b.*?^\.ends rref", netlist_text, re.S | re.M).group(0)
    dummies = [inst for r in drawn.rows for kind, inst, _x in r if kind == "dummy"]
    # a dummy is the unit's strips with every node (a, mid, b, body) on vss, as drawn
    strips = [l.split() for l in unit.splitlines()[1:-1] if l.strip() and not l.startswith("*")]
    extra = "* dummy units drawn at both ends of every row (every node on vss)\n" + "".join(
        f"X{d}_{t[0][1:]} vss vss vss {' '.join(t[4:])}\n" for d in dummies for t in strips)
    rref = rref.replace(".ends rref", extra + ".ends rref")
    return ("* LVS reference of rref: ladder_unit and rref from osc.sp (signed-off view), "
            "dummy units added\n" + "\n\n".join(units) + "\n\n" + rref + "\n")


def _gds(build: Path) -> Path:
    g = build / "layout" / f"{BLOCK}.gds"
    if not g.exists():
        raise KitError(f"{g} missing: run `make drc KIT=sky130` (it draws the layout first)")
    return g


def drc(kit_name: str, build: Path | None = None) -> bool:
    kit = require_kit(kit_name)
    build = build or build_dir(kit_name)
    gds = _gds(build)
    out = build / "signoff" / "drc"
    t0 = time.time()
    m = magic.drc(kit, gds, BLOCK, out)
    say(f"[{kit.name}] DRC magic {kit.layout.magic_drc_style}: {m.count} errors ({time.time() - t0:.0f} s)"
        + "".join(f"\n    {n:5d}  {why}" for why, n in sorted(m.by_rule.items())))
    t0 = time.time()
    k = klayout.drc(kit, gds, BLOCK, out)
    say(f"[{kit.name}] DRC klayout sky130A_mr.drc (feol, beol, offgrid): {k.count} errors ({time.time() - t0:.0f} s)"
        + "".join(f"\n    {n:5d}  {why}" for why, n in sorted(k.by_rule.items())))
    return m.clean and k.clean


def lvs(kit_name: str, build: Path | None = None) -> bool:
    kit = require_kit(kit_name)
    build = build or build_dir(kit_name)
    gds = _gds(build)
    out = build / "signoff" / "lvs"
    t0 = time.time()
    sp = magic.extract(kit, gds, BLOCK, out)
    sch = build / "layout" / f"{BLOCK}_schematic.spice"
    r = netgen.lvs(kit, sp, BLOCK, sch, BLOCK, out)
    say(f"[{kit.name}] LVS {BLOCK} (netgen, kit setup): {r.summary} ({time.time() - t0:.0f} s), report {r.report}")
    return r.clean


def pex(kit_name: str, build: Path | None = None) -> bool:
    kit = require_kit(kit_name)
    build = build or build_dir(kit_name)
    gds = _gds(build)
    out = build / "signoff" / "pex"
    t0 = time.time()
    sp = magic.extract(kit, gds, BLOCK, out, parasitics=True)
    text = sp.read_text()
    caps = re.findall(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)", text, re.M)
    total = sum(_value(c[2]) for c in caps)
    vref = sum(_value(c[2]) for c in caps if "vref" in (c[0], c[1]))
    say(f"[{kit.name}] PEX {BLOCK}: {len(caps)} parasitic capacitors, {total * 1e15:.1f} fF in all, "
        f"{vref * 1e15:.2f} fF on vref ({time.time() - t0:.0f} s) -> {sp}")
    if not caps:
        say(f"[{kit.name}] PEX {BLOCK}: no parasitic capacitor extracted")
        return False
    from . import postlayout
    ok, table = postlayout.run(kit, build, sp, rref_layout.signed_off_netlist(kit, build), out)
    say(f"[{kit.name}] post-layout R_REF(N), tt 27 C:\n{table}")
    return ok


def _value(s: str) -> float:
    m = re.match(r"([0-9.eE+-]+)([a-zA-Z]*)", s)
    v = float(m.group(1))
    scale = {"": 1, "f": 1e-15, "F": 1e-15, "p": 1e-12, "P": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}
    return v * scale.get(m.group(2)[:1], 1)


def check_rules(kit_name: str, build: Path | None = None) -> bool:
    kit = require_kit(kit_name)
    build = build or build_dir(kit_name)
    gds = _gds(build)
    problems = rules.check(kit, gds, BLOCK)
    for p in problems:
        say(f"[{kit.name}] RULE {p}")
    say(f"[{kit.name}] layout rules {BLOCK}: {'clean' if not problems else f'{len(problems)} violations'}")
    return not problems


def main(argv=None) -> int:
    import argparse
    p = argparse.ArgumentParser(prog="python -m cotile.signoff", description=__doc__)
    p.add_argument("step", choices=["layout", "drc", "lvs", "pex", "rules", "all", "faults"])
    p.add_argument("--kit", default="sky130")
    a = p.parse_args(argv)
    try:
        kit = require_kit(a.kit)
        ok = True
        if a.step in ("layout", "drc", "lvs", "pex", "rules", "all"):
            layout(a.kit)
        if a.step in ("drc", "all"):
            ok &= drc(a.kit)
        if a.step in ("drc", "rules", "all"):
            ok &= check_rules(a.kit)
        if a.step in ("lvs", "all"):
            ok &= lvs(a.kit)
        if a.step in ("pex", "all"):
            ok &= lvs(a.kit)
            ok &= pex(a.kit)
        if a.step == "faults":
            from . import faults
            ok &= faults.run_all(a.kit)
        say(f"[{kit.name}] {a.step}: {'PASS' if ok else 'FAIL'}")
        return 0 if ok else 1
    except KitError as e:
        print(f"cotile.signoff: {e}", file=sys.stderr)
        return 2
    except (RuntimeError, FileNotFoundError) as e:
        print(f"cotile.signoff: {e}", file=sys.stderr)
        return 2
