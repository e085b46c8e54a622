"""Planted faults of the oscillator: each is a patch (cotile/fault_patches.py: a deliberate test
bug, its banner the first lines of the copy) applied to a COPY of the netlists the product
generated for the fault-free design, in a scratch folder build/<kit>/faults/<name>/netlist/.
The product's netlister has no fault switch: it renders the fault-free circuit only.  Each
fault must be CAUGHT by the checks named for it, or `make faults` exits non-zero; a patch that
no longer applies to the generated netlist raises (PatchError) and the run fails.

Registry: FAULTS maps a name to a Fault (what is planted, which checks must catch it, and the
patch of each netlist file: fault_patches.OSC).  A check
is a function check(env, which) -> (flagged: bool, how: str) on the fault's build (which='comp')
or the fault-free one (which='ref'); a fault is caught by a check only if the check flags the
fault's build and passes the fault-free one.  A check that read nothing it can judge on either
build (a run that failed, a figure that is not a finite number) raises Undecided: no catch.  env holds the fault's compiled
scratch build ('comp'), `reference(env)` the fault-free build (compiled on first use) and a
cache for shared runs.  `run_faults(kit)` runs them all.  The store's fault (an open read
wordline, cotile/store.py), the top bench's (two trim-bus wires crossed, cotile/top.py) and the
layout faults (cotile/signoff/faults.py) are patches of copies too, run by their own flows
(`make faults` runs every one).

The oscillator's faults (brief, acceptance list, and issue 12):
  ota_input_double_w  the comparator's V_CAP input device (OTA M1) drawn at twice its W:
                      caught by the offset check on the typical circuit (mc.offset_limits:
                      systematic offset past static limit - 3 sigma of the sized random offset,
                      static offset, or its drift over 20-42 C).  The period check (the period
                      after the two-point trim: spec rows f_trim and f_pvt) no longer catches it
                      on sky130 since the pair is sized for offset: the fault gives +6 mV, which
                      the trim absorbs (measured 2026-12-16).
  msb_unit_half       unit 0 of the MSB segment drawn at half length: caught by the ladder
                      monotonicity check (signed-off view) and by the calibrated error after
                      the two-point trim (spec rows f_trim and f_pvt).
  ota_output_stuck    the OTA's output shorted to the supply (a broken comparator, stuck at a
                      rail): caught by the OTA gain check of the offset bench (spec/mc.toml row
                      ota_gain), which replaced a feedback residual that was zero by construction.
  ota_output_leak     a leak from the OTA's output to ground taking 5/6 of the second stage's
                      current at the switching point: the output still crosses VDD/2, at a gain
                      of ~260 (sky130; the fault-free OTA ~1e4, which the bench's 6-digit echo reads as 7142), and the offset reads -0.35 mV,
                      inside every offset limit; caught by the gain check alone.
"""
from __future__ import annotations

import argparse
import json
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from . import conditions, fault_patches, flow, mc, spec
from .analysis import period
from .kits import KITS, KitError, get_kit, unknown_kit

ROOT = Path(__file__).resolve().parents[1]


@dataclass
class Fault:
    name: str
    what: str
    checks: dict = field(default_factory=dict)      # check name -> check(env) -> (caught, how)
    kits: tuple = KITS

    @property
    def patches(self) -> dict:
        """netlist file name -> the Patch applied to its copy (fault_patches.OSC)."""
        return fault_patches.OSC[self.name]


FAULTS: dict[str, Fault] = {}


def register(f: Fault) -> Fault:
    if f.name in FAULTS:
        raise ValueError(f"fault {f.name} registered twice")
    FAULTS[f.name] = f
    return f


def scratch_dir(kit_name: str, name: str) -> Path:
    return flow.build_dir(kit_name) / "faults" / name


# ------------------------------------------------------------------------ shared runs
def reference(env) -> dict:
    """The fault-free product build (compiled on first use, shared by every fault of the run)."""
    if env["refs"].get("comp") is None:
        env["refs"]["comp"] = flow.compile_kit(env["kit"])
    return env["refs"]["comp"]


def plant(ref: dict, build: Path, f: "Fault") -> dict:
    """The fault's scratch build: a copy of the reference build's netlist folder in
    `build`/netlist, each file of f.patches replaced by its patched copy (same sizes, same
    bench-view merge; nothing else changes).  The reference's own files are only read."""
    import shutil
    from .sim import benches
    ctx = ref["ctx"]
    src, dst = Path(ctx.netlist_signoff).parent, build / "netlist"
    if dst.exists():
        shutil.rmtree(dst)
    dst.mkdir(parents=True)
    for p in sorted(src.glob("*.sp")):
        patch = f.patches.get(p.name)
        if patch is None:
            shutil.copy(p, dst / p.name)
        else:
            patch.apply_file(p, dst / p.name, design=ref["design"])
    missing = [n for n in f.patches if not (dst / n).exists()]
    if missing:
        raise fault_patches.PatchError(f"fault {f.name}: no {', '.join(missing)} in the reference build {src}")
    fctx = benches.Ctx(kit=ctx.kit, build=build, netlist=dst / Path(ctx.netlist).name,
                       netlist_split=dst / Path(ctx.netlist_split).name, tc_mode=ctx.tc_mode,
                       netlist_signoff=dst / Path(ctx.netlist_signoff).name)
    return dict(ctx=fctx, design=ref["design"], info=ref["info"], planted=f.name)


def _build(env, which: str) -> dict:
    return env["comp"] if which == "comp" else reference(env)


def _offset_typ(env, which: str) -> dict:
    """Offset of the typical (no draw) front end of the fault ('comp') or reference ('ref')."""
    key = f"offset_{which}"
    if key not in env["cache"]:
        comp = _build(env, which)
        ctx = comp["ctx"]
        lim = mc.offset_limits(comp["design"].predictions, env["kit"])
        case = mc.offset_case(ctx, None, 1, sub="faults")
        run = mc.benches.run([case], ctx.kit, f"offset ({which})")[case[0]]
        env["cache"][key] = (mc.parse_offset(run, 1, lim)[0], lim)
    return env["cache"][key]


def _ladder_typ(env, which: str) -> dict:
    key = f"ladder_{which}"
    if key not in env["cache"]:
        ctx = _build(env, which)["ctx"]
        case = mc.ladder_case(ctx, None, 1, sub="faults")
        run = mc.benches.run([case], ctx.kit, f"ladder ({which})")[case[0]]
        env["cache"][key] = mc.monotonicity(mc.parse_ladder(run, 1)[0])
    return env["cache"][key]


def _calibration_typ(env, which: str) -> dict:
    """Two-point calibration (codes 64 and 192 at 37 C) of the typical circuit, then the trimmed
    code at 20, 37 and 42 C with VDD stepped nominal, min, max (characterise.calibrate_samples
    with seed None: the kit's typical models)."""
    key = f"cal_{which}"
    if key not in env["cache"]:
        from . import characterise
        ctx = _build(env, which)["ctx"]
        osc = characterise.osc_conditions()      # the oscillator's PVT grid (spec/conditions.toml)
        env["cache"][key] = characterise.calibrate_samples(
            ctx, [None], corner=osc["typical_corner"], temps=tuple(osc["pvt_temps"]),
            vdds=tuple(conditions.volts(ctx.kit.name, n) for n in osc["pvt_supplies"]),
            label=f"calibration ({which})", sub="faults")[None]
    return env["cache"][key]


class Undecided(RuntimeError):
    """A check that read nothing it can judge (a run that failed, a figure that is not a finite
    number): it neither flags the fault's build nor passes the fault-free one (run_faults counts
    no catch)."""


def _decided(what: str, figures) -> None:
    figures = list(figures)
    if not figures or not all(spec.finite(x) for x in figures):
        raise Undecided(f"{what} not read as finite numbers: {figures}")


def _spec_limit(row_id: str, kit_name: str) -> float:
    return float(spec.value("oscillator", row_id, "abs_max", kit_name))


def calibrated_error_caught(e_trim: float, e_pvt: float, kit_name: str) -> bool:
    """The calibrated-error check's verdict: flagged if the error at the trim point misses row
    f_trim or the worst over 20-42 C x VDD min..max misses row f_pvt (spec/oscillator.toml)."""
    return abs(e_trim) > _spec_limit("f_trim", kit_name) or abs(e_pvt) > _spec_limit("f_pvt", kit_name)


# ------------------------------------------------------------------------ checks
def offset_check(env, which="comp"):
    fig, lim = _offset_typ(env, which)
    _decided("offset and drift", [fig["offset_37_V"], fig["drift_pct"], *fig["offset_V"].values(),
                                  *fig.get("gain", {}).values()])
    chk = mc.offset_check(fig, lim)
    systematic_ok = mc.systematic_offset_check(fig, lim)
    how = (f"offset {fig['offset_37_V'] * 1e3:+.2f} mV at 37 C (typical circuit: systematic limit "
           f"+-{lim['systematic_max_V'] * 1e3:.1f} mV, static +-{lim['static_max_V'] * 1e3:.1f} mV), "
           f"drift {fig['drift_pct']:+.3f} % (limit +-{lim['drift_max_pct']:.2f} %)")
    return (not (chk["ok"] and systematic_ok)), how


def monotonicity_check(env, which="comp"):
    m = _ladder_typ(env, which)
    if m.get("n_unread", 0) or not spec.finite(m.get("min_step_ohm")):
        raise Undecided(f"R(N) not read at {m.get('n_unread')} step(s) of the ladder (from code {m.get('at_code')})")
    return (not m["ok"]), (f"smallest step {m['min_step_ohm']:+.0f} ohm = {m['min_step_lsb']:+.3f} LSB at "
                           f"{m['at_code']} -> {m['at_code'] + 1}, {m['n_bad']} non-increasing steps")


def calibrated_error_check(env, which="comp"):
    """The period after the two-point trim, typical models (the fault alone moves it), against
    the frozen specification's two calibrated-error rows: f_trim (37 C, nominal VDD: the trim
    point) and f_pvt (20-42 C x VDD min..max, the brief's +-1 %).  Caught if either is missed."""
    c = _calibration_typ(env, which)
    failed = [x["error"] for x in [c["cal"].get("split1") or {}, c["cal"].get("split2") or {}, *c["rows"]]
              if x.get("error")]
    if failed:          # a run that failed or left no wave says nothing about the circuit
        raise Undecided(f"calibration runs failed: {failed[0]}")
    if not c["cal"].get("ok") or c.get("err_max_pct") is None:
        return True, "the two-point calibration or a PVT point did not oscillate (runs complete)"
    lim_trim, lim_pvt = _spec_limit("f_trim", env["kit"]), _spec_limit("f_pvt", env["kit"])
    vn = get_kit(env["kit"]).vdd_nom
    t_trim = conditions.section("oscillator")["trim_temp"]
    trim = [r["err_pct"] for r in c["rows"] if r["temp"] == t_trim and abs(r["vdd"] - vn) < 1e-9]
    if not trim:
        raise Undecided("no measurement at the trim point (37 C, nominal VDD)")
    _decided("error at the trim point (37 C, nominal VDD) and worst PVT error", [trim[0], c["err_max_pct"]])
    e_trim, e_pvt = trim[0], c["err_max_pct"]
    caught = calibrated_error_caught(e_trim, e_pvt, env["kit"])
    return caught, (f"trimmed code {c['cal'].get('code')}: error at the trim point {e_trim:+.3f} % (f_trim limit "
                    f"+-{lim_trim} %), worst over 20-42 C x VDD min..max {e_pvt:+.3f} % (f_pvt limit +-{lim_pvt} %)")


def ota_gain_check(env, which="comp"):
    """The OTA's DC gain at its switching point on the typical circuit (the offset bench's second
    operating point), at every offset temperature, against spec/mc.toml row ota_gain."""
    fig, lim = _offset_typ(env, which)
    _decided("OTA gain", fig.get("gain", {}).values())
    low = min(fig["gain"].values())
    return (not mc.gain_check(fig, lim)), (f"OTA gain {low:.0f} at its lowest of "
                                           f"{', '.join(fig['gain'])} C (limit >= {lim['gain_min']:.0f})")


register(Fault("ota_input_double_w", "comparator input device M1 (V_CAP side) at twice its W",
               checks={"offset": offset_check, "period": calibrated_error_check}))
register(Fault("msb_unit_half", "MSB ladder unit 0 at half length",
               checks={"monotonicity": monotonicity_check, "calibrated error": calibrated_error_check}))
register(Fault("ota_output_stuck", "comparator OTA output shorted to the supply (stuck at a rail)",
               checks={"ota gain": ota_gain_check}))
register(Fault("ota_output_leak", "comparator OTA output leaking to ground (low gain)",
               checks={"ota gain": ota_gain_check}))


# ------------------------------------------------------------------------ the flow
def run_faults(kit_name: str, names=None, ref: dict | None = None,
               only_checks: dict | None = None) -> list[tuple[str, bool, str]]:
    """Plant each fault in a scratch build, run its checks; (name, caught, how) per fault.
    A fault counts as caught only if every check run for it catches it.  only_checks
    {fault: [check, ...]} runs a subset (the CI short form); by default every check."""
    kit = get_kit(kit_name)
    names = list(names or FAULTS)
    unknown = [n for n in names if n not in FAULTS]
    if unknown:
        raise KitError(f"unknown fault(s) {', '.join(unknown)}: use {', '.join(FAULTS)}")
    t0 = time.time()
    refs = {"comp": ref}
    out, report = [], {}
    cache = {}
    for n in names:
        f = FAULTS[n]
        if kit.name not in f.kits:
            continue
        flow.say(f"[{kit.name}] fault {n}: {f.what} (scratch build {scratch_dir(kit.name, n)})")
        comp = plant(reference(dict(kit=kit.name, refs=refs)), scratch_dir(kit.name, n), f)
        _check_planted(comp, f)
        env = dict(comp=comp, kit=kit.name, refs=refs, cache={k: v for k, v in cache.items() if k.endswith("_ref")})
        results = {}
        chosen = {c: fn for c, fn in f.checks.items() if only_checks is None or c in only_checks.get(n, ())}
        if not chosen:
            raise KitError(f"fault {n}: no check selected (checks: {', '.join(f.checks)})")
        for cname, fn in chosen.items():
            # a catch counts only if the same check passes on the fault-free circuit
            try:
                flagged, how = fn(env, "comp")
                flagged_ref, how_ref = fn(env, "ref")
                caught = flagged and not flagged_ref
                if flagged_ref:
                    how += f"; but the fault-free circuit fails it too ({how_ref}): not a catch"
                else:
                    how += f"; fault-free: {how_ref}"
            except Exception as e:      # a check that cannot run does not catch anything
                caught, how = False, f"check could not run: {e}"
            results[cname] = (bool(caught), how)
            flow.say(f"[{kit.name}]   {cname}: {'CAUGHT' if caught else 'missed'} ({how})")
        cache.update({k: v for k, v in env["cache"].items() if k.endswith("_ref")})
        caught = all(c for c, _ in results.values())
        how = "; ".join(f"{c}: {'caught' if ok else 'MISSED'}, {h}" for c, (ok, h) in results.items())
        out.append((n, caught, how))
        report[n] = dict(what=f.what, caught=caught, checks={c: dict(caught=ok, how=h) for c, (ok, h) in results.items()})
    path = results_path(kit.name)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(dict(kit=kit.name, faults=report, seconds=time.time() - t0), indent=1))
    return out


def results_path(kit_name: str) -> Path:
    return flow.build_dir(kit_name) / "faults" / "results.json"


def unmet_row(fault: str, check: str) -> str:
    """The row name of one fault's check in spec/unmet.toml: fault:<fault>:<check>."""
    return f"fault:{fault}:{check.replace(' ', '_')}"


def check_verdicts(kit_name: str) -> dict:
    """{(unmet row, None): caught} for every check of the last run_faults on the kit (its
    results.json), for cotile/unmet.reconcile."""
    report = json.loads(results_path(kit_name).read_text())["faults"]
    return {(unmet_row(n, c), None): bool(r["caught"]) for n, f in report.items() for c, r in f["checks"].items()}


def _check_planted(comp, f: Fault) -> None:
    """Every patched file of the scratch build carries the fault's banner, and the netlists the
    benches read (signed-off and bench view) are those patched copies: a fault that is not in
    the simulated netlist cannot be caught."""
    ctx = comp["ctx"]
    for name in f.patches:
        path = ctx.netlist_signoff.parent / name
        if not fault_patches.is_patched(path.read_text(), f.name):
            raise RuntimeError(f"fault {f.name}: {path} is not the patched copy")
    for path in (ctx.netlist_signoff, ctx.netlist):
        if path.name not in f.patches:
            raise RuntimeError(f"fault {f.name}: the benches read {path}, which the fault does not patch")


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="cotile.faults", description="plant each fault in a scratch build; all must be caught")
    p.add_argument("--kit", default="sky130")
    p.add_argument("--only", nargs="*", default=None, help="fault names (default: all)")
    a = p.parse_args(argv)
    if unknown_kit("cotile.faults", a.kit):
        return 2
    try:
        res = run_faults(a.kit, a.only)
    except (KitError, RuntimeError, ValueError) as e:
        print(f"cotile.faults: {e}", file=sys.stderr)
        return 2
    for name, caught, how in res:
        print(f"{a.kit} {name}: {'CAUGHT' if caught else 'NOT CAUGHT'} -- {how}")
    return 0 if res and all(c for _, c, _ in res) else 1


if __name__ == "__main__":
    sys.exit(main())
