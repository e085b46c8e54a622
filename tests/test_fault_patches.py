"""Planted faults as patches of copies (cotile/fault_patches.py, issue 35): each patch applies to
the netlists the product generates today, changes only what its fault names, puts its banner
first, and fails loudly (PatchError) where its target is missing; the fault runner plants them
in copies; the product's own code holds no fault switch.  Fast (no simulation)."""
import re
import subprocess
from pathlib import Path

import pytest

from cotile import fault_patches as fp
from cotile import faults
from cotile.analysis import design
from cotile.blocks import netlist
from cotile.kits import get_kit

ROOT = Path(__file__).resolve().parents[1]
KITS = ("sky130", "sg13g2")


def _netlists(kit_name, out: Path) -> tuple:
    """The oscillator's netlists of the hand design, bench view with a merge, in out."""
    k = get_kit(kit_name)
    d = design.size(k, dict(neg_fraction=0.065, r_neg_sq=k.res_neg.r_sq, r_pos_sq=k.res_pos.r_sq, tc_unit_ppm=0.0))
    merge = {"neg": (k.res_neg.r_sq, -200.0), "pos": (k.res_pos.r_sq, 900.0)}
    return d, netlist.write_netlists(k, d, out, merge=merge)


def _changed(a: str, b: str) -> tuple[set, set]:
    """(lines only in a, lines only in b)."""
    la, lb = set(a.splitlines()), set(b.splitlines())
    return la - lb, lb - la


@pytest.mark.parametrize("kit_name", KITS)
def test_each_oscillator_patch_changes_only_its_target(kit_name, tmp_path):
    d, paths = _netlists(kit_name, tmp_path)
    for name, files in fp.OSC.items():
        assert set(files) == {"osc.sp", "osc_bench.sp"}, name
        for fname, patch in files.items():
            text = (tmp_path / fname).read_text()
            new = patch.apply(text, design=d)
            assert new.startswith(f"* {fp.BANNER} (planted fault {name})") and fp.is_patched(new, name)
            assert not fp.is_patched(text, name)
            gone, added = _changed(text, new)
            added = {ln for ln in added if not ln.startswith("*")}
            if name == "ota_input_double_w":
                (old,), (line,) = gone, added
                assert old.split()[0] == line.split()[0] == "Xm1"
                assert fp.param(line, "w") == pytest.approx(2 * fp.param(old, "w"))
            elif name in ("ota_output_stuck", "ota_output_leak"):
                (line,) = added
                assert not gone and line.split()[1:3] == (["out", "vdd"] if name.endswith("stuck") else ["out", "vss"])
                # inside .subckt ota
                assert line in fp.subckt(new, "ota").group(0)
            elif fname == "osc.sp":          # msb_unit_half, signed-off view
                (old,) = gone
                assert old.split()[0] == "Xb7u0" and old.split()[-1] == "ladder_unit"
                half = fp.subckt(new, "ladder_unit_half").group(0)
                unit = fp.subckt(new, "ladder_unit").group(0)
                for s in ("Xneg", "Xpos"):
                    assert fp.param(fp.instance_line(half, s), "l") == \
                        pytest.approx(fp.param(fp.instance_line(unit, s), "l") / 2)
                assert [ln.split()[-1] for ln in new.splitlines() if ln.startswith("Xb7u0 ")] == ["ladder_unit_half"]
            else:                            # msb_unit_half, bench view: bit 7's strips shorter by half a unit
                unit = fp.subckt(text, "ladder_unit").group(0)
                assert {ln.split()[0] for ln in gone} == {"Xb7_neg", "Xb7_pos"}
                for s in ("neg", "pos"):
                    a = fp.param(fp.instance_line(text, f"Xb7_{s}"), "l")
                    b = fp.param(fp.instance_line(new, f"Xb7_{s}"), "l")
                    assert a - b == pytest.approx(fp.param(fp.instance_line(unit, f"X{s}"), "l") / 2, abs=1e-5 * a)


@pytest.mark.parametrize("kit_name", KITS)
def test_a_patch_whose_target_is_gone_fails_loudly(kit_name, tmp_path):
    d, _ = _netlists(kit_name, tmp_path)
    text = (tmp_path / "osc.sp").read_text()
    bench = (tmp_path / "osc_bench.sp").read_text()
    # (the text with the patch's target gone, the patches that need that target)
    broken = [(text.replace("\nXm1 ", "\nXm9 "), (fp.OTA_INPUT_DOUBLE_W,)),
              (text.replace("\nXm7 ", "\nXm9 "), (fp.OTA_OUTPUT_STUCK, fp.OTA_OUTPUT_LEAK)),
              (text.replace(".subckt ota ", ".subckt ota2 "), (fp.OTA_INPUT_DOUBLE_W, fp.OTA_OUTPUT_STUCK,
                                                               fp.OTA_OUTPUT_LEAK)),
              (text.replace("\nXb7u0 ", "\nXb7uX "), (fp.MSB_UNIT_HALF,)),
              (bench.replace("\nXb7_pos ", "\nXb7_p "), (fp.MSB_UNIT_HALF_BENCH,))]
    for t, patches in broken:
        assert t not in (text, bench)
        for p in patches:
            with pytest.raises(fp.PatchError):
                p.apply(t, design=d)
    with pytest.raises(fp.PatchError):                       # the signed-off patch on the bench view
        fp.MSB_UNIT_HALF.apply(bench)
    with pytest.raises(fp.PatchError):                       # and the bench-view patch on the signed-off view
        fp.MSB_UNIT_HALF_BENCH.apply(text)
    with pytest.raises(fp.PatchError):                       # twice: ladder_unit_half is there already
        fp.MSB_UNIT_HALF.apply(fp.MSB_UNIT_HALF.apply(text))
    with pytest.raises(fp.PatchError):
        fp.OTA_OUTPUT_LEAK.apply(text)                       # sized from the design: none given
    with pytest.raises(fp.PatchError):                       # an edit that changes nothing is no fault
        fp.Patch("nothing", "no change", lambda s, **_: s).apply(text)


def test_apply_file_writes_a_copy_never_the_source(tmp_path):
    src = tmp_path / "top.sp"
    src.write_text("* t\n.subckt top a\nXosc vdd vss en code0 code1 code2 code3 code4 code5 code6 code7 out osc\n.ends top\n")
    before = src.read_text()
    with pytest.raises(fp.PatchError):
        fp.CODE_SWAP_MSB.apply_file(src, src)
    dst = fp.CODE_SWAP_MSB.apply_file(src, tmp_path / "faults" / "top.sp")
    assert src.read_text() == before and fp.is_patched(dst.read_text(), "code_swap_msb")
    assert "code7 code6 out" in dst.read_text()


def test_swap_ports_and_scale_device_touch_one_line(tmp_path):
    text = ".subckt ota vdd vss inm inp out\nXm1 x1 inm tail vdd pfet W=1.34 L=5.01 nf=1 m=1\n.ends ota\n"
    s = fp.swap_ports(text, "ota", "inm", "inp")
    assert s.splitlines()[0] == ".subckt ota vdd vss inp inm out" and s.splitlines()[1:] == text.splitlines()[1:]
    w = fp.scale_device(text, "ota", "Xm1", "w", 1.015)
    assert "W=1.3601 L=5.01" in w
    assert "l=5.08515u" in fp.scale_param("Xa d g s b n w=1.34u l=5.01u ng=1", "l", 1.015)
    for bad in (lambda: fp.swap_ports(text, "ota", "inm", "nope"), lambda: fp.scale_device(text, "ota", "Xm2", "w", 2),
                lambda: fp.scale_device(text, "cmp", "Xm1", "w", 2), lambda: fp.scale_device(text, "ota", "Xm1", "ad", 2)):
        with pytest.raises(fp.PatchError):
            bad()


@pytest.mark.parametrize("kit_name", KITS)
def test_the_runner_plants_each_fault_in_a_copy_of_the_reference_build(kit_name, tmp_path):
    """cotile.faults.plant: the reference folder copied, the fault's files patched, the benches'
    netlists pointing at the copies; the reference's files unchanged."""
    from cotile.sim import benches
    k = get_kit(kit_name)
    d, paths = _netlists(kit_name, tmp_path / "ref" / "netlist")
    ctx = benches.Ctx(kit=k, build=tmp_path / "ref", netlist=paths["osc_bench"], netlist_split=paths["osc_split"],
                      tc_mode=k.tc_modes[0], netlist_signoff=paths["osc"])
    ref = dict(ctx=ctx, design=d, info={})
    before = {p.name: p.read_text() for p in paths.values()}
    for name, f in faults.FAULTS.items():
        comp = faults.plant(ref, tmp_path / name, f)
        faults._check_planted(comp, f)
        c = comp["ctx"]
        assert comp["planted"] == name and c.netlist_signoff.parent == tmp_path / name / "netlist"
        assert fp.is_patched(c.netlist_signoff.read_text(), name) and fp.is_patched(c.netlist.read_text(), name)
        for p in paths.values():
            if p.name not in f.patches:
                assert (c.netlist_signoff.parent / p.name).read_text() == before[p.name]
    assert {p.name: p.read_text() for p in paths.values()} == before
    # a copy without the patch is refused before any check runs
    comp = faults.plant(ref, tmp_path / "again", faults.FAULTS["ota_output_stuck"])
    comp["ctx"].netlist_signoff.write_text(before["osc.sp"])
    with pytest.raises(RuntimeError):
        faults._check_planted(comp, faults.FAULTS["ota_output_stuck"])


def test_no_fault_switch_in_the_product():
    """The product's code and views (cotile/, views/, files whose path does not name a fault)
    hold no fault switch: the names the old switches had are gone (issue 35)."""
    files = subprocess.run(["git", "ls-files", "cotile", "views"], cwd=ROOT, capture_output=True, text=True,
                           check=True).stdout.split()
    assert len(files) > 50
    hits = [f"{f}:{n}" for f in files if "fault" not in f.lower()
            for n, ln in enumerate((ROOT / f).read_text(errors="replace").splitlines(), 1)
            if re.search(r"fault_cell|fault_open_rwl|code_swap_msb|FAULT_|faults=", ln)]
    assert not hits, hits
