"""The subsystem `top` (store + oscillator) and its top-level bench (cotile/top.py).

Fast: the netlist (no source or ideal element, dout[7:0] on the oscillator's code pins, the
planted fault crosses exactly two wires).  Slow (ngspice): the short form of the bench on
each kit, schematic view, tt only (calibration + one subsystem transient + the planted
fault); `make top` runs tt, ss, ff and, on sky130, the extracted views.  CPU cost measured
in the docstring of test_top_bench_short_form."""
import re

import pytest

from cotile.blocks.top import osc_code_nets, render_top
from cotile.kits import get_kit



def _instances(text):
    body = text[text.index(".subckt top"):text.index(".ends top")]
    body = body.replace("\n+", " ")
    return {ln.split()[0]: ln.split()[1:] for ln in body.splitlines() if ln.startswith("X")}


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_top_netlist_wires_dout_low_byte_to_the_ladder_code(kit_name):
    kit = get_kit(kit_name)
    text = render_top(kit)
    inst = _instances(text)
    assert set(inst) == {"Xstore", "Xosc"}
    # no source, no controlled source, no behavioural element, no ideal C/R in the subsystem
    body = text[text.index(".subckt top"):text.index(".ends top")]
    assert not re.search(r"^[VIEGFHBCRL]\w*\s", body, re.M | re.I)
    st, osc = inst["Xstore"], inst["Xosc"]
    assert st[-1] == "store_16x16" and osc[-1] == "osc"
    # store pins: ... a0..a3 dout0..dout15 ; osc pins: vdd vss en code0..7 out
    dout = st[-17:-1]
    assert dout == [f"code{b}" for b in range(8)] + [f"chk{b}" for b in range(8)]
    assert osc[3:11] == dout[:8]
    assert osc[0] == st[0] == "vdd"       # the latches and the oscillator share the always-on supply


def test_top_fault_is_a_patched_copy_that_crosses_the_two_msb_wires_only():
    from cotile import fault_patches as fp
    kit = get_kit("sky130")
    text = render_top(kit)
    patched = fp.CODE_SWAP_MSB.apply(text)
    assert fp.is_patched(patched, "code_swap_msb") and not fp.is_patched(text, "code_swap_msb")
    assert patched.startswith("* DELIBERATE TEST BUG")
    good, bad = _instances(text)["Xosc"], _instances(patched)["Xosc"]
    diff = [k for k, (a, b) in enumerate(zip(good, bad)) if a != b]
    assert diff == [9, 10] and bad[9] == "code7" and bad[10] == "code6"
    # the bench reads the wiring from the netlist it ran
    assert osc_code_nets(text) == [f"code{b}" for b in range(8)]
    assert osc_code_nets(patched)[6:] == ["code7", "code6"] and osc_code_nets(patched)[:6] == osc_code_nets(text)[:6]
    with pytest.raises(ValueError):
        osc_code_nets(text.replace("Xosc ", "Xoscx "))
    # a patch that no longer applies fails loudly: applying it twice finds no code6 code7 pair
    with pytest.raises(fp.PatchError):
        fp.CODE_SWAP_MSB.apply(patched)


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_top_bench_short_form(kit_name):
    """tt, schematic, the trimmed 4 x 16 store (the store's CI form trims its array too; make top
    runs 16 x 16): the word goes through loader, array and latches to the ladder, the oscillator
    runs within the f_trim limit on it, and the crossed MSB wires are caught by both the bit
    check and the frequency.  In CI on every run.  Measured 2026-12-17 (ngspice CPU-s, one thread
    per deck): sky130 calibration 24, phase 1 135 + 124 (fault), phase 2 24 + 21: 6 CPU-min;
    sg13g2 43, 233 + 235, 31 + 30: 10 CPU-min (docs/top.md)."""
    from cotile import top, unmet
    res = top.run_flow(kit_name, form="ci")     # spec/conditions.toml [top.forms.ci]
    e = res["top"]["schematic"]["tt"]
    assert e.get("samples"), e.get("error")
    print(top.summary(res))
    f = res["fault"]
    # the rows of this bench (docs/top.md, Checks): the bits through loader, dout and the ladder's
    # switch gates; the hand-over levels; the frequency; and the planted fault, which the bit check
    # and the frequency must each catch while the fault-free run passes
    ref_ok = bool(f["reference_passes"])
    verdicts = {("bits", "tt"): bool(e["bits_ok"]), ("handover", "tt"): bool(e["levels_valid"]),
                ("f_trim", "tt"): bool(e["f_ok"]),
                ("fault:code_swap_msb:bits", None): bool(f["caught_by_bits"]) and ref_ok,
                ("fault:code_swap_msb:frequency", None): bool(f["caught_by_f"]) and ref_ok}
    problems = unmet.reconcile(kit_name, "top", "schematic", verdicts)
    assert not problems, "\n".join(problems) + f"\nf error {e['err_pct']} % (limit +-{res['f_trim_limit_pct']} %); fault {f}"
