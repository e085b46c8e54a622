"""Sign-off of the 8T trim store's layout (SKY130): the cell, the tiled array and the whole
store with its standard-cell periphery, each through the same runners as the oscillator
(Magic drc(full), the kit's KLayout deck, Magic extraction with `extract do local`, netgen
with the kit setup and our verdict: match, no property error, no pin error).

    python -m cotile.signoff.store --kit sky130            # cell, 4x8 array + store, 16x16 array + store,
                                                         # extraction and the pattern test on the extracted 4x8
    python -m cotile.signoff.store --kit sky130 --quick    # cell, 4x8 array and store only (CI size)
    python -m cotile.signoff.store --kit sky130 --no-pattern   # every block, no transient (make store)

Everything goes to build/<kit>/store_layout/<block>/ (GDS, scripts, logs, reports).
"""
from __future__ import annotations

import json
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import spec
from ..blocks import sram_layout as sl
from ..fault_patches import OPEN_RWL_BIT
from ..kits import unknown_kit
from ..kits.base import KitError
from . import klayout, magic, netgen
from .faults import plant_open_rwl
from .flow import require_kit, say

ROOT = Path(__file__).resolve().parents[2]
TRIM = (4, 8)          # the CI pattern test's array (cotile/store.py short form)
FULL = (16, 16)


def out_dir(kit_name: str, build: Path | None = None) -> Path:
    return (build or ROOT / "build" / kit_name) / "store_layout"


@dataclass
class Result:
    block: str
    top: str
    gds: Path
    area_um2: float
    size: tuple
    magic_drc: int | None = None
    magic_by_rule: dict = field(default_factory=dict)
    klayout_drc: int | None = None
    klayout_by_rule: dict = field(default_factory=dict)
    lvs: str | None = None
    lvs_clean: bool | None = None
    seconds: dict = field(default_factory=dict)

    @property
    def clean(self) -> bool:
        """DRC counts within spec/signoff.toml rows drc_magic and drc_klayout (0; a count not
        measured fails), and the LVS verdict clean (netgen.LvsResult.clean)."""
        return (self.magic_drc is not None and self.magic_drc <= spec.value("signoff", "drc_magic", "max")
                and self.klayout_drc is not None and self.klayout_drc <= spec.value("signoff", "drc_klayout", "max")
                and bool(self.lvs_clean))

    def as_dict(self) -> dict:
        d = dict(self.__dict__)
        d["gds"] = str(self.gds)
        d["clean"] = self.clean
        return d


def subckt_text(text: str, names) -> str:
    return "\n".join(re.search(rf"^\.subckt {n}\b.*?^\.ends {n}\b", text, re.S | re.M).group(0)
                     for n in names) + "\n"


def _bbox_size(canvas):
    x0, y0, x1, y1 = canvas.bbox()
    return (round(x1 - x0, 3), round(y1 - y0, 3))


def draw(kit, block: str, out: Path, words: int = 4, bits: int = 8, text: str | None = None) -> tuple[Result, str]:
    """Draw one block ('cell', 'array' or 'store') into out/<top>.gds and write its LVS
    reference beside it.  Returns (result so far, LVS reference text)."""
    text = text or sl.store_netlist(kit, words, bits)
    out.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    if block == "cell":
        top = "sram8t"
        cd = sl.write_cell_gds(kit, text, out / f"{top}.gds")
        size = (cd.pitch_x, cd.pitch_y)
        ref = subckt_text(text, ["sram8t"])
    elif block == "array":
        top = sl.array_name(words, bits)
        ad = sl.write_array_gds(kit, text, words, bits, out / f"{top}.gds")
        size = _bbox_size(ad.canvas)
        ref = subckt_text(text, ["sram8t", top])
    elif block == "store":
        from ..blocks import store_layout
        top = f"store_{words}x{bits}"
        sd = store_layout.write_store_gds(kit, text, words, bits, out / f"{top}.gds")
        size = sd.size
        ref = text
    else:
        raise KitError(f"unknown store block {block}: use cell, array or store")
    (out / f"{top}_schematic.spice").write_text(
        f"* LVS reference of {top}: the store netlist's own subcircuits (cotile/blocks/sram_array.py)\n" + ref)
    r = Result(block, top, out / f"{top}.gds", round(size[0] * size[1], 1), size)
    r.seconds["draw"] = round(time.time() - t0, 1)
    return r, ref


def check(kit, r: Result, out: Path, drc: bool = True, lvs: bool = True, klayout_deck: bool = True) -> Result:
    if drc:
        t0 = time.time()
        m = magic.drc(kit, r.gds, r.top, out / "drc")
        r.magic_drc, r.magic_by_rule = m.count, m.by_rule
        r.seconds["magic_drc"] = round(time.time() - t0, 1)
        say(f"[{kit.name}] DRC {r.top} magic {kit.layout.magic_drc_style}: {m.count} errors"
            + "".join(f"\n    {n:5d}  {why}" for why, n in sorted(m.by_rule.items())))
        if klayout_deck:
            t0 = time.time()
            k = klayout.drc(kit, r.gds, r.top, out / "drc")
            r.klayout_drc, r.klayout_by_rule = k.count, k.by_rule
            r.seconds["klayout_drc"] = round(time.time() - t0, 1)
            say(f"[{kit.name}] DRC {r.top} klayout {Path(kit.layout.klayout_drc).name}: {k.count} errors"
                + "".join(f"\n    {n:5d}  {why}" for why, n in sorted(k.by_rule.items())))
    if lvs:
        t0 = time.time()
        sp = magic.extract(kit, r.gds, r.top, out / "lvs")
        v = netgen.lvs(kit, sp, r.top, out / f"{r.top}_schematic.spice", r.top, out / "lvs")
        r.lvs, r.lvs_clean = v.summary, v.clean
        r.seconds["lvs"] = round(time.time() - t0, 1)
        say(f"[{kit.name}] LVS {r.top} (netgen, kit setup): {v.summary}, report {v.report}")
    return r


def signoff_block(kit_name: str, block: str, words: int = 4, bits: int = 8, build: Path | None = None,
                  **kw) -> Result:
    kit = require_kit(kit_name)
    name = {"cell": "sram8t", "array": sl.array_name(words, bits), "store": f"store_{words}x{bits}"}[block]
    out = out_dir(kit_name, build) / name
    r, _ = draw(kit, block, out, words, bits)
    say(f"[{kit.name}] layout {r.top}: {r.size[0]:.2f} x {r.size[1]:.2f} um = {r.area_um2:.1f} um^2 -> {r.gds}")
    return check(kit, r, out, **kw)


# ------------------------------------------------------------------ planted layout fault
PLANTED_CELL = (TRIM[0] - 1, OPEN_RWL_BIT)   # the schematic fault's cell (cotile/store.py: row words-1, bit 5)


def layout_fault(kit_name: str, build: Path | None = None) -> tuple[bool, str]:
    """The store's layout fault (issue 5 item 7 at layout level): the fault-free 4x8 array
    drawn into build/<kit>/faults/store_layout, then that copy patched by
    signoff/faults.plant_open_rwl (the cell at PLANTED_CELL without the via stack from its read
    access gate to rwl: the read wordline open in one cell), compared by LVS with the
    fault-free netlist.  Caught = the LVS verdict fails while the fault-free 4x8 array, drawn
    and compared the same way, passes (an LVS that fails every array catches nothing; one
    without a verdict raises).  The fault-free array in build/<kit>/faults/store_layout/reference."""
    kit = require_kit(kit_name)
    out = (build or ROOT / "build" / kit_name) / "faults" / "store_layout"
    words, bits = TRIM
    r, ref = draw(kit, "array", out, words, bits)
    what = plant_open_rwl(kit, r.gds, ref, r.top, *PLANTED_CELL)
    check(kit, r, out, drc=False)
    clean, _ = draw(kit, "array", out / "reference", words, bits)
    check(kit, clean, out / "reference", drc=False)
    caught = fault_caught(r.lvs_clean, clean.lvs_clean)
    say(f"[{kit.name}] layout fault open_rwl ({what}): LVS {r.lvs}; fault-free array: LVS {clean.lvs}: "
        f"{'CAUGHT' if caught else 'NOT caught'}")
    return caught, r.lvs


def fault_caught(fault_clean, reference_clean) -> bool:
    """A layout fault is caught when its copy fails the check and the fault-free block passes it."""
    return fault_clean is False and reference_clean is True


# ------------------------------------------------------------------ extracted view + pattern test
PATTERN_GROUPS = ("solid", "checker", "walking1")


def patterns_pass(results: dict, kit_name: str) -> bool:
    """Every pattern run on the extracted view completed with its bit errors within the store's
    pattern row (spec/store.toml, 0)."""
    from .. import store as st
    limit = next(r for r in st.load_spec()["row"] if r["id"] == "pattern")[kit_name]["max"]
    return bool(results) and all(r["ok"] and r["errors"] is not None and r["errors"] <= limit
                                 for r in results.values())


def extracted_store(kit, build: Path | None, words: int, bits: int, out: Path | None = None) -> tuple[Path, dict]:
    """Magic extraction with parasitic C (extract do local) of store_<w>x<b> (the GDS in
    `out`, by default the sign-off's folder), made a drop-in for the schematic's subcircuit:
    the .subckt line rewritten to the netlist's port order (the same names; Magic orders
    ports its own way).  Returns (netlist path, counts)."""
    top = f"store_{words}x{bits}"
    out = out or out_dir(kit.name, build) / top
    gds = out / f"{top}.gds"
    if not gds.exists():
        raise KitError(f"{gds} missing: run the store layout sign-off first")
    t0 = time.time()
    sp = magic.extract(kit, gds, top, out / "pex", parasitics=True)
    text = sp.read_text()
    want = sl.subckts(sl.store_netlist(kit, words, bits))[top][0]
    m = re.search(rf"^\.subckt {top} ([^\n]*(?:\n\+[^\n]*)*)", text, re.M)
    if not m:
        raise RuntimeError(f"no .subckt {top} in {sp}")
    have = m.group(1).replace("\n+", " ").split()
    if sorted(have) != sorted(want):
        raise RuntimeError(f"extracted ports of {top} differ from the netlist's: {sorted(set(have) ^ set(want))}")
    text = text[:m.start()] + f".subckt {top} " + " ".join(want) + text[m.end():]
    view = out / "pex" / f"{top}_extracted.sp"
    view.write_text(f"* {top}: Magic extraction with parasitic C (cotile/signoff/store.py), ports in the netlist's order\n"
                    + text)
    caps = re.findall(r"^C\S*\s+\S+\s+\S+\s+(\S+)", text, re.M)
    from .flow import _value
    info = dict(devices=len(re.findall(r"^X\S*\s.*sky130_fd_pr__", text, re.M)), caps=len(caps),
                c_total_fF=round(sum(_value(c) for c in caps) * 1e15, 1), seconds=round(time.time() - t0, 1))
    say(f"[{kit.name}] PEX {top}: {info['devices']} devices, {info['caps']} parasitic capacitors, "
        f"{info['c_total_fF']} fF in all ({info['seconds']} s) -> {view}")
    return view, info


def pattern_on_extracted(kit_name: str, build: Path | None = None, words: int = 4, bits: int = 8,
                         corner: str | None = None, temp: float | None = None, schematic_too: bool = True,
                         controls: bool = True) -> dict:
    """The store's own pattern bench (cotile/store.pattern_case: write, st.T_HOLD (20 ms) at v_ret, read)
    on the extracted view, every pattern (all-0, all-1, checkerboard, inverse, walking one) at
    one corner (default: spec/conditions.toml [postlayout] store, tt 27 C); with schematic_too the
    same decks on the schematic netlist beside it."""
    from .. import conditions
    from .. import store as st
    from ..analysis import sram
    from ..sim import ngspice
    from ..sim.store_stim import patterns
    kit = require_kit(kit_name)
    point = conditions.section("postlayout")["store"]
    corner = point["corner"] if corner is None else corner
    temp = point["temp"] if temp is None else temp
    view, info = extracted_store(kit, build, words, bits)
    choice = st.design_choice(kit.name, st.load_spec())
    folder = out_dir(kit.name, build) / f"store_{words}x{bits}" / "pattern"
    sch = folder / f"store_{words}x{bits}.sp"
    folder.mkdir(parents=True, exist_ok=True)
    sch.write_text(sl.store_netlist(kit, words, bits))
    pats = patterns(words, bits)
    rounds = {"solid": [pats["all0"][0], pats["all1"][0]],
              "checker": [pats["checker"][0], pats["checker_inv"][0]],
              "walking1": pats["walking1"]}
    cases, stims = [], {}
    views = [("extracted", view)] + ([("schematic", sch)] if schematic_too else [])
    for tag, net in views:
        for g in PATTERN_GROUPS:
            name = f"{tag}_{g}_{corner}_{temp:g}C"
            (n, f, deck), stim = st.pattern_case(kit, name, folder, net, words, bits, corner, temp, rounds[g],
                                                 choice["v_ret"])
            if tag == "extracted":
                # the extracted view is flat: the loader stages are nodes sq<b> of the store itself
                deck = deck.replace("xstore.xperiph.sq", "xstore.sq")
            cases.append((n, f, deck))
            stims[name] = (tag, g, stim)
    if controls:
        # the same bench must be able to fail on the extracted view: (1) the layout fault (read
        # wordline open in cell (words - 1, OPEN_RWL_BIT): a drawn copy patched by
        # plant_open_rwl, extracted) read back after the all-1 round; (2) the
        # retention-collapse control of cotile/store.py (hold at the control supply)
        fout = (build or ROOT / "build" / kit.name) / "faults" / "store_layout" / f"store_{words}x{bits}"
        r, ref = draw(kit, "store", fout, words, bits)
        plant_open_rwl(kit, r.gds, ref, sl.array_name(words, bits), words - 1, OPEN_RWL_BIT)
        fview, _ = extracted_store(kit, build, words, bits, out=fout)
        for name, net, rnd, v in (("planted_open_rwl", fview, [pats["all1"][0]], choice["v_ret"]),
                                  ("control_collapse", view, [pats["checker"][0]], st.control_supply())):
            (n, f, deck), stim = st.pattern_case(kit, f"extracted_{name}", folder, net, words, bits, corner, temp,
                                                 rnd, v)
            cases.append((n, f, deck.replace("xstore.xperiph.sq", "xstore.sq")))
            stims[n] = ("controls", name, stim)
    runs = ngspice.run_many(cases, kit, f"store pattern test, extracted {words}x{bits}", timeout=7200)
    res = {}
    for name, (tag, g, stim) in stims.items():
        r = st.read_pattern(runs[name], stim, bits, kit.vdd_nom)
        r["cpu_s"] = runs[name].cpu
        res.setdefault(tag, {})[g] = r
    ok = patterns_pass(res["extracted"], kit.name)
    if controls:
        f = res["controls"]["planted_open_rwl"]
        caught = bool(f["ok"] and f["errors"] and f["errors"] > 0)
        c = res["controls"]["control_collapse"]
        lost = bool(c["ok"] and c["errors"] and c["errors"] > 0)
        res["controls"]["planted_open_rwl"]["caught"] = caught
        res["controls"]["control_collapse"]["data_lost"] = lost
        say(f"[{kit.name}] extracted layout fault open_rwl (all-1 round): {'CAUGHT' if caught else 'NOT caught'}; "
            f"retention-collapse control (hold at {st.control_supply()} V): {'data lost (the hold can reveal a loss)' if lost else 'NOT lost (the hold cannot reveal a retention loss)'}")
        # both controls must fire: the fault caught, and the hold at the control supply (20 ms since
        # the third session) losing data; measured on the extraction: 16 of 32 bits lost
        ok &= caught and lost
    for tag in res:
        for g, r in res[tag].items():
            words_got = ", ".join(x["got"] for x in r["reads"])
            say(f"[{kit.name}] pattern {tag} {g} {corner} {temp:g} C: "
                + (f"{r['errors']} bit errors ({words_got})" if r["ok"] else r.get("note", "failed")))
    out = dict(view=str(view), extraction=info, corner=corner, temp=temp, v_ret=choice["v_ret"], t_hold=st.T_HOLD,
               results=res, ok=ok)
    (folder / "results.json").write_text(json.dumps(out, indent=1))
    say(f"[{kit.name}] pattern test on the extracted {words}x{bits} store: {'PASS' if ok else 'FAIL'}")
    return out


# ------------------------------------------------------------------ datasheet section
SECTION = "## Layout (SKY130 sign-off)"


def _stamp(path: Path) -> str:
    return time.strftime("%Y-%m-%d %H:%M", time.localtime(path.stat().st_mtime))


def layout_section(kit_name: str, build: Path | None = None) -> str:
    """Markdown of the last layout sign-off (results.json) and pattern test on the extraction,
    for datasheets/<kit>/store.md; '' when the kit has no layout run."""
    res = out_dir(kit_name, build) / "results.json"
    if not res.exists():
        return ""
    rows = json.loads(res.read_text())
    L = [SECTION, "",
         f"From `python -m cotile.signoff.store --kit {kit_name}` (make store-layout), run of {_stamp(res)}; "
         "every figure measured in that run.", "",
         "| block | size (um) | area (um^2) | Magic drc(full) | KLayout deck | LVS (netgen) | |",
         "|---|---|---|---|---|---|---|"]
    for r in rows:
        L.append(f"| {r['top']} | {r['size'][0]:.2f} x {r['size'][1]:.2f} | {r['area_um2']:.0f} | {r['magic_drc']} errors | "
                 f"{r['klayout_drc']} errors | {r['lvs']} | {'PASS' if r['clean'] else 'FAIL'} |")
    pat = out_dir(kit_name, build) / f"store_{TRIM[0]}x{TRIM[1]}" / "pattern" / "results.json"
    if pat.exists():
        p = json.loads(pat.read_text())
        L += ["", f"Pattern test on the extracted {TRIM[0]} x {TRIM[1]} store (run of {_stamp(pat)}; {p['extraction']['devices']} devices, "
              f"{p['extraction']['caps']} parasitic capacitors, {p['extraction']['c_total_fF']} fF), "
              f"{p['corner']} {p['temp']:g} C, hold at {p['v_ret']} V for "
              + (f"{p['t_hold'] * 1e3:g} ms:" if "t_hold" in p else "200 us (a run before the 20 ms hold, docs/store.md):"),
              "",
              "| view | patterns | bit errors | words read |", "|---|---|---|---|"]
        for tag, groups in p["results"].items():
            for g, r in groups.items():
                L.append(f"| {tag} | {g} | {r['errors'] if r['ok'] else 'run failed'} | "
                         + ", ".join(x["got"] for x in r.get("reads", [])) + " |")
        cc = p["results"].get("controls", {}).get("control_collapse", {})
        lost = bool(cc.get("ok") and cc.get("errors"))
        L += ["", "Controls: `planted_open_rwl` is the layout fault (read wordline open in cell (3, 5): a drawn "
              "copy of the store patched by cotile/signoff/faults.plant_open_rwl), extracted and read back after an "
              "all-1 round: it must read errors (caught = the bench can fail on the extracted view).  "
              "`control_collapse` holds at 0.05 V (below every DRV): it must lose data; "
              "0 errors means the hold cannot reveal a retention loss (docs/store.md).", "",
              f"Extracted view: {'PASS' if p['ok'] and lost else 'FAIL'} (patterns without error, both controls fired)"
              + ("" if lost else ": the collapse control lost no data")]
    return "\n".join(L) + "\n"


def update_datasheet(kit_name: str) -> Path | None:
    """Replace (or append) the layout section of datasheets/<kit>/store.md."""
    path = ROOT / "datasheets" / kit_name / "store.md"
    sec = layout_section(kit_name)
    if not sec or not path.exists():
        return None
    text = path.read_text()
    i = text.find(SECTION)
    text = (text[:i].rstrip("\n") if i >= 0 else text.rstrip("\n")) + "\n\n" + sec
    path.write_text(text)
    return path


# pin directions of the store's LEF (names not listed: INPUT SIGNAL)
LEF_DIRECTIONS = {"vdd": ("INOUT", "POWER"), "vdd_p": ("INOUT", "POWER"), "vdd_cell": ("INOUT", "POWER"),
                  "vss": ("INOUT", "GROUND"), "sdout": ("OUTPUT", "SIGNAL"),
                  **{f"dout{b}": ("OUTPUT", "SIGNAL") for b in range(16)}}
LEF_VIEW = ROOT / "views"


def write_lef(kit_name: str, out: Path | None = None, build: Path | None = None, words: int = 16,
              bits: int = 16) -> Path:
    """LEF of the laid-out store (size, pins, obstructions) through the oscillator's LEF writer
    (blocks/osc_views.write_lef, corridor access: the store's pins sit at the right edge on
    met3 and vdd_cell on its met2 strap inside the block).  Draws the store if its GDS is not
    in the build yet (drawing only: the sign-off is `make store-layout`).  Default output
    views/store_<kit>.lef."""
    from ..blocks import osc_views
    from ..kits import get_kit
    kit = get_kit(kit_name)
    require_kit(kit_name)
    top = f"store_{words}x{bits}"
    folder = out_dir(kit_name, build) / top
    gds = folder / f"{top}.gds"
    if not gds.exists():
        draw(kit, "store", folder, words, bits)
    out = out or LEF_VIEW / f"store_{kit_name}.lef"
    return osc_views.write_lef(kit, gds, top, out, directions=LEF_DIRECTIONS, access="corridor")


def main(argv=None) -> int:
    import argparse
    p = argparse.ArgumentParser(prog="python -m cotile.signoff.store", description=__doc__,
                                formatter_class=argparse.RawDescriptionHelpFormatter)
    p.add_argument("--kit", default="sky130")
    p.add_argument("--quick", action="store_true", help="cell and the 4x8 array/store only")
    p.add_argument("--no-pattern", action="store_true",
                   help="sign-off of cell, 4x8 and 16x16 only, without the pattern test on the extraction (make store)")
    p.add_argument("--faults", action="store_true", help="only the planted layout fault (make faults)")
    p.add_argument("--lef", action="store_true", help="only the LEF view of the 16x16 store (views/store_<kit>.lef)")
    a = p.parse_args(argv)
    if unknown_kit("cotile.signoff.store", a.kit):
        return 2
    try:
        require_kit(a.kit)
        if a.lef:
            say(f"[{a.kit}] store LEF -> {write_lef(a.kit)}")
            return 0
        if a.faults:
            caught, _ = layout_fault(a.kit)
            return 0 if caught else 1
        results = [signoff_block(a.kit, "cell")]
        sizes = [TRIM] if a.quick else [TRIM, FULL]
        for w, b in sizes:
            results.append(signoff_block(a.kit, "array", w, b))
            results.append(signoff_block(a.kit, "store", w, b))
        ok = all(r.clean for r in results)
        if not a.quick and not a.no_pattern:
            pat = pattern_on_extracted(a.kit, words=TRIM[0], bits=TRIM[1])
            ok &= pat["ok"]
        path = out_dir(a.kit) / "results.json"
        path.write_text(json.dumps([r.as_dict() for r in results], indent=1))
        for r in results:
            say(f"[{a.kit}] {r.top}: {r.size[0]:.2f} x {r.size[1]:.2f} um = {r.area_um2:.0f} um^2, magic {r.magic_drc}, "
                f"klayout {r.klayout_drc}, LVS {r.lvs}: {'PASS' if r.clean else 'FAIL'}")
        if not a.quick:
            ds = update_datasheet(a.kit)
            if ds:
                say(f"[{a.kit}] datasheet layout section -> {ds}")
        say(f"[{a.kit}] store layout: {'PASS' if ok else 'FAIL'} ({path})")
        return 0 if ok else 1
    except KitError as e:
        print(f"cotile.signoff.store: {e}", file=sys.stderr)
        return 2
    except RuntimeError as e:
        print(f"cotile.signoff.store: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
