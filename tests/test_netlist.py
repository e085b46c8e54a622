"""The netlister: real kit devices only, the brief's ladder, sizes from the hand design."""
import re

import pytest

from cotile.analysis import design
from cotile.blocks import netlist
from cotile.kits import get_kit


def _design(kit):
    k = get_kit(kit)
    unit = dict(neg_fraction=0.1, r_neg_sq=k.res_neg.r_sq, r_pos_sq=k.res_pos.r_sq, tc_unit_ppm=0.0)
    return k, design.size(k, unit)


def _subckt(text, name):
    m = re.search(rf"^\.subckt {name}\b.*?^\.ends {name}", text, re.S | re.M)
    assert m, name
    return m.group(0)


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_no_ideal_element_in_the_signed_off_netlist(kit):
    k, d = _design(kit)
    text = netlist.render_all(k, d)
    for line in text.splitlines():
        s = line.strip()
        if not s or s.startswith("*") or s.startswith(".") or s.startswith("+"):
            continue
        assert s[0].upper() == "X", f"not a kit device or subcircuit: {s}"


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_every_instance_is_a_kit_device_or_our_block(kit):
    k, d = _design(kit)
    text = netlist.render_all(k, d)
    ours = set(re.findall(r"^\.subckt (\S+)", text, re.M))
    kit_cells = {c for c, _ in k.cells.values()}
    devices = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__cap_mim_m3_1",
               k.res_neg.device, k.res_pos.device, "sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim"}
    for line in text.splitlines():
        if line.startswith("X"):
            toks = [t for t in line.split() if "=" not in t]
            assert toks[-1] in ours | kit_cells | devices, line
    for cell in kit_cells & {l.split()[-1] for l in text.splitlines() if l.startswith("X")}:
        k.cell_ports(cell)      # exists in the kit's own standard-cell netlist


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_ladder_is_31_fixed_plus_binary_units(kit):
    k, d = _design(kit)
    rref = _subckt(netlist.render_all(k, d), "rref")
    units = re.findall(r"^X(\S+) .* ladder_unit$", rref, re.M)
    assert len([u for u in units if u.startswith("fix")]) == 31
    per_bit = {b: len([u for u in units if u.startswith(f"b{b}u")]) for b in range(8)}
    # bit b = 2^b x 20 kOhm: 4 parallel, 2 parallel, 1, then 2^(b-2) in series
    assert per_bit == {0: 4, 1: 2, 2: 1, 3: 2, 4: 4, 5: 8, 6: 16, 7: 32}
    # each bit has a series and a bypass switch of equal size (d.sw_stack devices each)
    for b in range(8):
        assert len(re.findall(rf"^Xsel{b}_\d", rref, re.M)) == d.sw_stack
        assert len(re.findall(rf"^Xbyp{b}_\d", rref, re.M)) == d.sw_stack


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_sizes_come_from_the_design(kit):
    k, d = _design(kit)
    ota = _subckt(netlist.render_all(k, d), "ota")
    line = next(l for l in ota.splitlines() if l.startswith("Xm1 "))
    assert k.fmt_len(d.pair.w) in line and k.fmt_len(d.pair.l) in line
    d.pair.w *= 2                                   # a mis-sized input device shows in the netlist
    ota2 = _subckt(netlist.render_all(k, d), "ota")
    assert ota2 != ota


def test_split_variant_is_the_same_circuit():
    k, d = _design("sg13g2")
    a = netlist.render_osc(k, d)
    b = netlist.render_osc(k, d, split=True)
    strip = lambda t: [re.sub(r"\bvdd(_\w+)?\b", "vdd", l) for l in t.splitlines() if l.startswith("X")]
    assert strip(a) == strip(b)
