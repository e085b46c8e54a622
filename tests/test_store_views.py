"""LEF view of the store (views/store_sky130.lef; issue 5 item 6): written from the laid-out
16 x 16 store by the oscillator's LEF writer (cotile/blocks/osc_views.write_lef through
cotile/signoff/store.write_lef).  OpenROAD reads it on top of the kit's technology LEF together
with the store's Liberty view, and every pin of the store netlist (and of the Liberty cell)
must be a LEF pin with the right direction; the same check must fail on a LEF with one pin
removed.  The committed LEF must equal a fresh one drawn from the present layout code.
Cost: about 10 CPU-s (the drawing of the 16 x 16 store; OpenROAD reads in < 1 s)."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from cotile.kits import get_kit
from cotile.kits.base import pdk_root

ROOT = Path(__file__).resolve().parents[1]
LEF = ROOT / "views" / "store_sky130.lef"
LIB = ROOT / "views" / "store_sky130_tt.lib"
KIT = get_kit("sky130")


def netlist_ports() -> list[str]:
    """Ports of store_16x16 in the store netlist the benches simulate (continuation lines joined)."""
    from cotile.blocks import sram_layout as sl
    text = sl.store_netlist(KIT, 16, 16).replace("\n+", " ")
    m = re.search(r"^\.subckt store_16x16 (.*)$", text, re.M)
    return m.group(1).split()


def liberty_pins() -> set[str]:
    text = LIB.read_text()
    return set(re.findall(r"\bpin \((\w+)\)", text)) | set(re.findall(r"\bpg_pin \((\w+)\)", text))


def openroad_read(lef: Path, tmp_path: Path) -> tuple[int, str, dict]:
    """OpenROAD reads tech LEF + lef + Liberty; returns (rc, log, {pin: (io, sig)})."""
    script = tmp_path / "read.tcl"
    script.write_text(f"""read_lef {pdk_root() / KIT.tech_lef}
read_lef {lef}
read_liberty {LIB}
set m [[ord::get_db] findMaster store_16x16]
puts "MASTER [$m getName] [$m getWidth] [$m getHeight]"
foreach mt [$m getMTerms] {{ puts "PIN [$mt getName] [$mt getIoType] [$mt getSigType]" }}
puts "LIBCELLS [llength [get_lib_cells */store_16x16]]"
""")
    p = subprocess.run(["openroad", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=120)
    out = p.stdout + p.stderr
    pins = {m.group(1): (m.group(2), m.group(3)) for m in re.finditer(r"^PIN (\S+) (\S+) (\S+)$", out, re.M)}
    return p.returncode, out, pins


def pin_problems(pins: dict) -> list[str]:
    """Every netlist port and Liberty pin must be a LEF pin, with its direction and use."""
    want = set(netlist_ports()) | liberty_pins()
    probs = [f"missing pin {n}" for n in sorted(want - set(pins))]
    probs += [f"extra pin {n}" for n in sorted(set(pins) - want)]
    for n, (io, sig) in pins.items():
        exp = (("INOUT", "GROUND") if n == "vss" else ("INOUT", "POWER") if n.startswith("vdd")
               else ("OUTPUT", "SIGNAL") if n.startswith("dout") or n == "sdout" else ("INPUT", "SIGNAL"))
        if (io, sig) != exp:
            probs.append(f"pin {n} is {io} {sig}, expected {exp[0]} {exp[1]}")
    return probs


def test_openroad_reads_the_store_lef_with_tech_lef_and_liberty(tmp_path):
    rc, out, pins = openroad_read(LEF, tmp_path)
    assert rc == 0, out
    assert "ERROR" not in out.upper().replace("[INFO", ""), out
    assert "created 1 library cells" in out and "LIBCELLS 1" in out, out
    size = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", LEF.read_text())
    m = re.search(r"^MASTER store_16x16 (\d+) (\d+)$", out, re.M)
    assert m and int(m.group(1)) == round(float(size.group(1)) * 1000) and int(m.group(2)) == round(float(size.group(2)) * 1000)
    assert len(pins) == 32, pins
    assert pin_problems(pins) == []


def test_a_lef_with_a_pin_missing_fails(tmp_path):
    text = LEF.read_text()
    bad = re.sub(r"  PIN dout7\n.*?  END dout7\n", "", text, flags=re.S)
    assert bad != text
    p = tmp_path / "store_missing_pin.lef"
    p.write_text(bad)
    rc, out, pins = openroad_read(p, tmp_path)
    assert rc == 0, out
    assert pin_problems(pins) == ["missing pin dout7"]


def test_committed_lef_is_the_drawn_layout(tmp_path):
    """A fresh drawing of the 16 x 16 store gives the committed LEF (the view is not stale)."""
    from cotile.signoff import store as ss
    fresh = ss.write_lef("sky130", out=tmp_path / "store_sky130.lef", build=tmp_path)
    strip = lambda t: "\n".join(l for l in t.splitlines() if not l.startswith("#"))
    assert strip(fresh.read_text()) == strip(LEF.read_text()), "views/store_sky130.lef is stale: make store-lef KIT=sky130"
