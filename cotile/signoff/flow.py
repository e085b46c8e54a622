"""Sign-off steps of the laid-out blocks: the reference resistor `rref` on its own, and the
whole oscillator `osc` (its resistor array holds R_REF and R_PTAT).

    layout(kit)  -> build/<kit>/layout/{rref,osc}.gds   (drawn from build/<kit>/netlist/osc.sp)
    drc(kit)     -> Magic drc(full) + the kit's KLayout deck, both must report 0
    lvs(kit)     -> Magic extraction + netgen against the unit-by-unit netlist
    pex(kit)     -> extracted netlist with parasitic C, for the benches; osc: the comparator
                    chain's wiring C against its budget (spec/signoff.toml chain_wiring)
    rules(kit)   -> the layout rule script (guard ring closed, dummies at row ends)

Every step prints one line per result and returns True only when clean."""
from __future__ import annotations

import hashlib
import json
import re
import sys
import time
from pathlib import Path

import gdstk

from ..blocks import osc_layout, rref_layout
from .. import spec
from ..kits import get_kit, unknown_kit
from ..kits.base import KitError
from . import LAID_OUT, klayout, magic, netgen, rules

ROOT = Path(__file__).resolve().parents[2]
BLOCKS = ("rref", "osc")


def say(msg: str) -> None:
    print(msg, flush=True)


def require_kit(kit_name: str):
    if kit_name not in LAID_OUT:
        raise KitError(f"not yet laid out for {kit_name}: layout sign-off exists for {', '.join(LAID_OUT)} only")
    return get_kit(kit_name)


def build_dir(kit_name: str) -> Path:
    return ROOT / "build" / kit_name


def record_path(build: Path, block: str = "osc") -> Path:
    """The drawn block's record (<build>/layout/<block>.json): its area and bounding box as read
    back from the GDS, and the fingerprint of the netlist it was drawn from.  The spec check's
    area row reads it (cotile/check.py)."""
    return build / "layout" / f"{block}.json"


def fingerprint(netlist_text: str) -> str:
    """sha256 of a netlist's text: ties a drawn layout to the netlist the benches simulated."""
    return hashlib.sha256(netlist_text.encode()).hexdigest()


def gds_extent(gds: Path, top: str) -> tuple:
    """Bounding box (x0, y0, x1, y1, um) of cell `top` as read back from the written GDS: what
    DRC, LVS and the LEF see, standard cells and every layer included."""
    cells = [c for c in gdstk.read_gds(str(gds)).cells if c.name == top]
    if len(cells) != 1 or cells[0].bounding_box() is None:
        raise KitError(f"{gds}: no top cell '{top}' with geometry")
    (x0, y0), (x1, y1) = cells[0].bounding_box()
    return (x0, y0, x1, y1)


def layout(kit_name: str, build: Path | None = None, netlist_text: str | None = None,
           blocks: tuple = BLOCKS) -> dict:
    """Draw each block into <build>/layout/<block>.gds (+ .json, + its LVS reference)."""
    kit = require_kit(kit_name)
    build = build or build_dir(kit_name)
    if netlist_text is None:
        netlist_text = rref_layout.signed_off_netlist(kit, build).read_text()
    out = {}
    (build / "layout").mkdir(parents=True, exist_ok=True)
    (build / "layout" / "source.sp").write_text(netlist_text)      # what the layout was drawn from
    for block in blocks:
        gds = build / "layout" / f"{block}.gds"
        t0 = time.time()
        if block == "rref":
            net = rref_layout.read_rref(kit, netlist_text)
            drawn = rref_layout.draw_rref(kit, net, gds)
            array = drawn
            what = (f"{len(net.units)} units + {sum(k == 'dummy' for r in drawn.rows for k, *_ in r)} dummies, "
                    f"{drawn.tracks} tracks")
        else:
            drawn = osc_layout.draw_osc(kit, netlist_text, gds)
            array = drawn.array
            what = f"resistor array {_dims(array.bbox)} + {drawn.tiers} device tiers"
        # the block's size is the top cell's bounding box in the file as written
        bbox = gds_extent(gds, drawn.top)
        area = (bbox[2] - bbox[0]) * (bbox[3] - bbox[1])
        record_path(build, block).write_text(json.dumps(dict(
            gds=str(gds), top=drawn.top, area_um2=area, bbox=bbox, netlist_sha256=fingerprint(netlist_text),
            drawn=time.strftime("%Y-%m-%d %H:%M:%S UTC", time.gmtime()), tracks=array.tracks,
            ring=array.ring, rows=array.rows, tracks_at=array.track_info), indent=1))
        (build / "layout" / f"{block}_schematic.spice").write_text(lvs_schematic(netlist_text, array, block))
        say(f"[{kit.name}] layout {block}: {_dims(bbox)} = {area:.0f} um^2 "
            f"({area / 1e6:.4f} mm^2), {what} ({time.time() - t0:.1f} s) -> "
            f"{gds.relative_to(ROOT) if gds.is_relative_to(ROOT) else gds}")
        out[block] = drawn
    return out


def _dims(bbox) -> str:
    x0, y0, x1, y1 = bbox
    return f"{x1 - x0:.1f} x {y1 - y0:.1f} um"


def lvs_schematic(netlist_text: str, array, block: str = "rref") -> str:
    """The LVS reference: the signed-off netlist's subcircuits unchanged (rref: ladder_unit and
    rref; osc: the whole file), plus, inside rref, one line per strip of each drawn dummy
    unit with every node on vss: dummies are real strips that the extraction sees."""
    units = [m.group(0) for m in re.finditer(r"^\.subckt (ladder_unit\w*)\b.*?^\.ends \1\b", netlist_text, re.S | re.M)]
    rref = re.search(r"^\.subckt rref\b.*?^\.ends rref", netlist_text, re.S | re.M).group(0)
    dummies = [inst for r in array.rows for kind, inst, _x in r if kind == "dummy"]
    strips = [l.split() for l in units[0].splitlines()[1:-1] if l.strip() and not l.startswith("*")]
    extra = "* dummy units drawn at both ends of every row (every node on vss)\n" + "".join(
        f"X{d}_{t[0][1:]} vss vss vss {' '.join(t[4:])}\n" for d in dummies for t in strips)
    rref_d = rref.replace(".ends rref", extra + ".ends rref")
    if block == "rref":
        return ("* LVS reference of rref: ladder_unit and rref from osc.sp (signed-off view), "
                "dummy units added\n" + "\n\n".join(units) + "\n\n" + rref_d + "\n")
    return ("* LVS reference of osc: osc.sp (signed-off view), dummy units added to rref\n"
            + netlist_text.replace(rref, rref_d))


def _gds(build: Path, block: str) -> Path:
    g = build / "layout" / f"{block}.gds"
    if not g.exists():
        raise KitError(f"{g} missing: run `make drc KIT=sky130` (it draws the layout first)")
    return g


def drc(kit_name: str, build: Path | None = None, blocks: tuple = BLOCKS) -> bool:
    kit = require_kit(kit_name)
    build = build or build_dir(kit_name)
    ok = True
    for block in blocks:
        gds = _gds(build, block)
        out = build / "signoff" / "drc" / block
        t0 = time.time()
        m = magic.drc(kit, gds, block, out)
        say(f"[{kit.name}] DRC {block} magic {kit.layout.magic_drc_style}: {m.count} errors ({time.time() - t0:.0f} s)"
            + "".join(f"\n    {n:5d}  {why}" for why, n in sorted(m.by_rule.items())))
        t0 = time.time()
        k = klayout.drc(kit, gds, block, out)
        deck = Path(kit.layout.klayout_drc).name
        groups = ", ".join(n for n, v in kit.layout.klayout_drc_vars if v == "true")
        say(f"[{kit.name}] DRC {block} klayout {deck} ({groups}): {k.count} errors "
            f"({time.time() - t0:.0f} s)" + "".join(f"\n    {n:5d}  {why}" for why, n in sorted(k.by_rule.items())))
        ok &= m.clean and k.clean
    return ok


def lvs(kit_name: str, build: Path | None = None, blocks: tuple = BLOCKS) -> bool:
    kit = require_kit(kit_name)
    build = build or build_dir(kit_name)
    ok = True
    for block in blocks:
        gds = _gds(build, block)
        out = build / "signoff" / "lvs" / block
        t0 = time.time()
        sp = magic.extract(kit, gds, block, out)
        sch = build / "layout" / f"{block}_schematic.spice"
        r = netgen.lvs(kit, sp, block, sch, block, out)
        say(f"[{kit.name}] LVS {block} (netgen, kit setup): {r.summary} ({time.time() - t0:.0f} s), report {r.report}")
        ok &= r.clean
    return ok


def pex(kit_name: str, build: Path | None = None, blocks: tuple = BLOCKS) -> bool:
    kit = require_kit(kit_name)
    build = build or build_dir(kit_name)
    ok = True
    for block in blocks:
        gds = _gds(build, block)
        out = build / "signoff" / "pex" / block
        t0 = time.time()
        sp = magic.extract(kit, gds, block, out, parasitics=True)
        text = sp.read_text()
        caps = re.findall(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)", text, re.M)
        total = sum(_value(c[2]) for c in caps)
        on = {n: sum(_value(c[2]) for c in caps if n in (c[0], c[1])) for n in ("vref", "vcap")}
        say(f"[{kit.name}] PEX {block}: {len(caps)} parasitic capacitors, {total * 1e15:.1f} fF in all, "
            + ", ".join(f"{v * 1e15:.2f} fF on {n}" for n, v in on.items() if v)
            + f" ({time.time() - t0:.0f} s) -> {sp}")
        if not caps:
            ok = False
            continue
        ports = re.search(rf"^\.subckt {block} ([^\n]*)", text, re.M)
        want = re.search(rf"^\.subckt {block} ([^\n]*)", (build / "layout" / f"{block}_schematic.spice").read_text(), re.M)
        if not ports or not want or ports.group(1).split() != want.group(1).split():
            say(f"[{kit.name}] PEX {block}: port order differs from the netlist's; benches cannot use it as is")
            ok = False
        if block == "osc":
            table = chain_caps(caps)
            (out / "chain_caps.md").write_text(table + "\n")
            say(f"[{kit.name}] PEX osc, the comparator chain (wiring C from the extraction; device "
                f"junctions are in the devices' AD/AS, gates in the models):\n{table}")
            wired, c = chain_wiring_check(net_caps(caps))
            say(f"[{kit.name}] PEX osc, wiring on the chain's slow nodes: largest {max(c.values()):.1f} fF "
                f"(limit {spec.value('signoff', 'chain_wiring', 'max'):g} fF, spec/signoff.toml chain_wiring): "
                f"{'PASS' if wired else 'FAIL'}")
            ok &= wired
        if block == "rref":
            from . import postlayout
            good, table = postlayout.run(kit, build, sp, rref_layout.signed_off_netlist(kit, build), out)
            say(f"[{kit.name}] post-layout R_REF(N), tt 27 C:\n{table}")
            ok &= good
    return ok


def views(kit_name: str, build: Path | None = None) -> bool:
    """LEF and behavioural Verilog of osc into <build>/views/; the Verilog must compile in iverilog."""
    import subprocess
    from ..blocks import osc_views
    from .tools import require
    kit = require_kit(kit_name)
    build = build or build_dir(kit_name)
    out = build / "views"
    lef = osc_views.write_lef(kit, _gds(build, "osc"), "osc", out / "osc.lef")
    v = osc_views.write_verilog(kit, ROOT / "datasheets" / kit.name / "datasheet.md", out / "osc.v")
    require("iverilog", "install Icarus Verilog (apt-get install iverilog)")
    p = subprocess.run(["iverilog", "-g2012", "-o", str(out / "osc.vvp"), str(v)], capture_output=True, text=True)
    say(f"[{kit.name}] views: {lef} , {v} (iverilog: {'compiles' if p.returncode == 0 else 'FAILED ' + p.stderr.strip()})")
    return p.returncode == 0


# the comparator chain's nodes (ota.sp.j2, osc.sp.j2 names): slow, high-impedance, each fF
# costs C dV / I of t_delay; the inputs and the bias lines beside them
CHAIN_NETS = ("Xota_x1", "Xota_x2", "Xota_tail", "cmp", "st0", "st1", "st2", "cross_n",
              "vcap", "vref", "pbias", "nbias")


def net_caps(caps: list) -> dict:
    """{net: {other net: fF}} from the C lines (a, b, value) of a PEX netlist, both ends."""
    per = {}
    for a, b, v in caps:
        f = _value(v) * 1e15
        for x, y in ((a, b), (b, a)):
            per.setdefault(x, {})
            per[x][y] = per[x].get(y, 0.0) + f
    return per


# the chain's slow nodes the wiring budget holds (spec/signoff.toml row chain_wiring)
CHAIN_SLOW_NETS = ("Xota_x1", "Xota_x2", "cmp", "st0", "st1", "st2")


def chain_wiring_check(per: dict, nets: tuple = CHAIN_SLOW_NETS) -> tuple[bool, dict]:
    """Extracted C (fF, net_caps) on each slow node of the comparator chain against spec/signoff.toml
    row chain_wiring; (ok, {net: fF}).  A net missing from the extraction fails."""
    c = {n: sum(per.get(n, {}).values()) for n in nets}
    limit = spec.value("signoff", "chain_wiring", "max")
    return bool(all(n in per for n in nets) and max(c.values()) <= limit), c


def read_caps(spice: Path) -> list:
    return re.findall(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)", spice.read_text(), re.M)


def chain_caps(caps: list, nets: tuple = CHAIN_NETS) -> str:
    """Markdown table: per net its extracted C in all, to vss and vdd, and its three largest
    couplings (C lines of the PEX netlist, both ends)."""
    per = net_caps(caps)
    rows = ["| net | C total (fF) | to vss | to vdd | largest couplings (fF) |", "|---|---|---|---|---|"]
    for n in nets:
        d = per.get(n, {})
        other = sorted(((k, v) for k, v in d.items() if k not in ("vss", "vdd")), key=lambda kv: -kv[1])[:3]
        rows.append(f"| {n} | {sum(d.values()):.1f} | {d.get('vss', 0.0):.1f} | {d.get('vdd', 0.0):.1f} | "
                    + ", ".join(f"{k} {v:.1f}" for k, v in other) + " |")
    return "\n".join(rows)


def _value(s: str) -> float:
    m = re.match(r"([0-9.eE+-]+)([a-zA-Z]*)", s)
    v = float(m.group(1))
    scale = {"": 1, "f": 1e-15, "F": 1e-15, "p": 1e-12, "P": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}
    return v * scale.get(m.group(2)[:1], 1)


def check_rules(kit_name: str, build: Path | None = None, blocks: tuple = BLOCKS) -> bool:
    kit = require_kit(kit_name)
    build = build or build_dir(kit_name)
    ok = True
    for block in blocks:
        problems = rules.check(kit, _gds(build, block), block)
        for p in problems:
            say(f"[{kit.name}] RULE {block}: {p}")
        good = rules.clean(problems)
        say(f"[{kit.name}] layout rules {block}: {'clean' if good else f'{len(problems)} violations'}")
        ok &= good
    return ok


def main(argv=None) -> int:
    import argparse
    p = argparse.ArgumentParser(prog="python -m cotile.signoff", description=__doc__)
    p.add_argument("step", choices=["layout", "drc", "lvs", "pex", "rules", "all", "faults", "views", "postlayout",
                                    "store"])
    p.add_argument("--kit", default="sky130")
    a = p.parse_args(argv)
    if unknown_kit("cotile.signoff", a.kit):
        return 2
    if a.step == "store":
        # the 8T trim store's layout sign-off (cotile/signoff/store.py)
        from . import store
        return store.main(["--kit", a.kit])
    try:
        kit = require_kit(a.kit)
        ok = True
        if a.step in ("layout", "drc", "lvs", "pex", "rules", "all", "views", "postlayout"):
            layout(a.kit)
        if a.step in ("drc", "all"):
            ok &= drc(a.kit)
        if a.step in ("drc", "rules", "all"):
            ok &= check_rules(a.kit)
        if a.step in ("lvs", "all"):
            ok &= lvs(a.kit)
        if a.step == "pex":
            ok &= lvs(a.kit)
        if a.step in ("pex", "all"):
            ok &= pex(a.kit)
        if a.step == "postlayout":
            ok &= lvs(a.kit, blocks=("osc",))
            ok &= pex(a.kit, blocks=("osc",))
            from . import postlayout_osc
            ok &= postlayout_osc.run(kit, build_dir(a.kit), build_dir(a.kit) / "signoff" / "pex" / "osc" / "osc_pex.spice",
                                     ROOT, say=say)
        if a.step in ("views", "all"):
            ok &= views(a.kit)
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
