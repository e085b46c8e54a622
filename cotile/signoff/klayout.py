"""KLayout: the kit's own sky130 DRC deck (libs.tech/klayout/drc/sky130A_mr.drc) as the
second opinion, run in batch on our GDS.  Front-end, back-end and grid groups on; density
and fill are for a finished tile only (brief), and that deck has no density group anyway.
The run line is written to build/.../klayout_drc.sh so a designer can re-run it."""
from __future__ import annotations

import shlex
import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from .. import spec
from .tools import SignoffError, drawn_top, kit_file, require, run


@dataclass
class KlayoutDrc:
    count: int
    by_rule: dict
    report: Path

    @property
    def clean(self) -> bool:
        """Errors within spec/signoff.toml row drc_klayout (0)."""
        return self.count <= spec.value("signoff", "drc_klayout", "max")


def drc(kit, gds: Path, top: str, out: Path, threads: int = 2) -> KlayoutDrc:
    require("klayout", "install KLayout (apt-get install klayout, or klayout.de)")
    drawn_top(gds, top)         # the file reads and holds the cell with geometry, or no verdict
    out.mkdir(parents=True, exist_ok=True)
    lay = kit.layout
    deck = kit_file(lay.klayout_drc)
    report = out / "klayout_drc.lyrdb"
    args = ["klayout", "-b", "-r", str(deck), "-rd", f"input={gds.resolve()}", "-rd", f"top_cell={top}",
            "-rd", f"report={report.resolve()}", "-rd", f"thr={threads}"]
    for k, v in lay.klayout_drc_vars:
        args += ["-rd", f"{k}={v}"]
    (out / "klayout_drc.sh").write_text(
        "#!/bin/sh\n# Cotile: the kit's KLayout DRC deck on our GDS (cotile/signoff/klayout.py)\n"
        + " \\\n  ".join(shlex.quote(a) for a in args) + "\n")
    if report.exists():
        report.unlink()
    log = out / "klayout_drc.log"
    run(args, out, log)
    return read_report(report, top, log)


def read_report(report: Path, top: str, log: Path) -> KlayoutDrc:
    """Error counts per rule from the deck's report database.  It must exist, name `top` and
    hold the deck's rule categories (every rule the deck ran has one, errors or not): a report
    with no category is a deck that checked nothing, not a clean layout."""
    if not report.exists():
        raise SignoffError(f"KLayout DRC wrote no report: see {log}")
    try:
        root = ET.parse(report).getroot()
    except ET.ParseError as e:
        raise SignoffError(f"KLayout DRC report {report} does not parse ({e}): see {log}")
    if (root.findtext("top-cell") or "").strip() != top:
        raise SignoffError(f"KLayout DRC report names top cell {root.findtext('top-cell')!r}, not {top!r}: see {log}")
    if root.find("categories/category") is None:
        raise SignoffError(f"KLayout DRC report {report} holds no rule: the deck ran none, see {log}")
    counts = Counter()
    for item in root.iter("item"):
        cat = item.findtext("category") or "?"
        counts[cat.strip("'")] += 1
    return KlayoutDrc(sum(counts.values()), dict(counts), report)
