"""Process kits: one module per kit, every kit fact lives there."""
from __future__ import annotations

from .base import Kit, KitError

KITS = ("sky130", "sg13g2")
USE_A_KIT = "use KIT=sky130 or KIT=sg13g2"     # the fix named for an unknown kit, wherever it is met


def get_kit(name: str) -> Kit:
    if name == "sky130":
        from .sky130 import KIT
    elif name == "sg13g2":
        from .sg13g2 import KIT
    else:
        raise KitError(f"unknown kit '{name}': {USE_A_KIT}")
    return KIT


def unknown_kit(prog: str, name: str) -> int | None:
    """For a command line: one line naming the fix and exit status 2 if `name` is no kit of ours,
    else None.  Called before anything is built, so nothing in build/ is touched."""
    if name in KITS:
        return None
    import sys
    print(f"{prog}: unknown kit '{name}': {USE_A_KIT}", file=sys.stderr)
    return 2
