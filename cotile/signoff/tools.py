"""Running the sign-off tools: one subprocess each, log kept beside the script."""
from __future__ import annotations

import os
import shutil
import subprocess
import time
from pathlib import Path

from ..kits.base import KitError, pdk_root
from ..sim import slots


class SignoffError(RuntimeError):
    """A tool is missing or failed to run (not a DRC/LVS verdict)."""


def require(tool: str, fix: str) -> str:
    path = shutil.which(tool)
    if path is None:
        raise SignoffError(f"{tool} not found on PATH: {fix}")
    return path


def kit_file(rel: str) -> Path:
    p = pdk_root() / rel
    if not p.exists():
        raise KitError(f"kit file {p} is missing: check PDK_ROOT (expected sky130A under it)")
    return p


def run(cmd: list[str], cwd: Path, log: Path, timeout: float = 1800, env: dict | None = None) -> str:
    """Run cmd in cwd, write stdout+stderr to log, return the text.  A timeout, a missing
    binary or a non-zero exit is a SignoffError: a tool that stopped on an error may still have
    written a report (KLayout writes its rule database when the deck raises half-way), and a
    count read from it decides nothing.  Magic and netgen exit 0 after `quit`."""
    e = dict(os.environ)
    e.setdefault("PDK_ROOT", str(pdk_root()))
    if env:
        e.update(env)
    with slots.held():          # one tool or deck per core across the suite's processes
        t0 = time.time()
        try:
            p = subprocess.run(cmd, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                               text=True, timeout=timeout, env=e, stdin=subprocess.DEVNULL)
        except subprocess.TimeoutExpired:
            raise SignoffError(f"{cmd[0]} timed out after {timeout:.0f} s: see {log}")
    log.write_text(p.stdout)
    with open(log, "a") as f:
        f.write(f"\n# exit {p.returncode} after {time.time() - t0:.1f} s\n")
    if p.returncode != 0:
        raise SignoffError(f"{cmd[0]} exited with {p.returncode}: see {log}")
    return p.stdout


def drawn_top(gds: Path, top: str) -> tuple:
    """The bounding box (um) of cell `top` as gdstk reads `gds`: the independent reading that a
    sign-off step's own must agree with.  A file that does not read, a missing cell or an empty
    one is a SignoffError: a step that checked no geometry has not shown anything clean."""
    import gdstk
    if not gds.is_file():
        raise SignoffError(f"{gds} is missing: draw the layout first (make drc KIT=sky130)")
    try:
        lib = gdstk.read_gds(str(gds))
    except Exception as e:              # gdstk raises OSError / RuntimeError on a garbled file
        raise SignoffError(f"{gds} does not read as GDS ({e}): draw it again (make drc KIT=sky130)")
    cell = next((c for c in lib.cells if c.name == top), None)
    if cell is None:
        raise SignoffError(f"{gds} has no cell {top!r} (its cells: "
                           f"{', '.join(sorted(c.name for c in lib.cells)[:8])}): check the top cell's name")
    bb = cell.bounding_box()
    if bb is None:
        raise SignoffError(f"cell {top!r} of {gds} holds no geometry: nothing to check")
    (x0, y0), (x1, y1) = bb
    return (x0, y0, x1, y1)
