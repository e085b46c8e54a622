"""Planted faults: each is drawn into a scratch copy of the design (build/<kit>/faults/<name>/,
never the product folder) and must be CAUGHT by the checks named for it, or `make faults`
exits non-zero.

Registry: FAULTS maps a name to a Fault (what is planted, which checks must catch it).  A check
is a function check(env) -> (caught: bool, how: str), where env holds the fault's compiled
scratch build ('comp'), the fault-free build ('ref') and a cache for shared runs.  Other issues
add their faults (store, layout) with `register(Fault(...))`; `run_faults(kit)` runs them all.

The oscillator's faults (brief, acceptance list):
  ota_input_double_w  the comparator's V_CAP input device (OTA M1) drawn at twice its W:
                      caught by the offset check (mc.offset_limits) and by the period check
                      (the period at the nominal code against the fault-free circuit).
  msb_unit_half       unit 0 of the MSB segment drawn at half length: caught by the ladder
                      monotonicity check (signed-off view) and by the calibrated error (+-1 %)
                      after the two-point trim.
"""
from __future__ import annotations

import argparse
import json
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from . import flow, mc
from .analysis import period
from .kits import KITS, KitError, get_kit

ROOT = Path(__file__).resolve().parents[1]


@dataclass
class Fault:
    name: str
    what: str
    checks: dict = field(default_factory=dict)      # check name -> check(env) -> (caught, how)
    netlist_faults: tuple = ()                      # hooks of cotile.blocks.netlist
    kits: tuple = KITS


FAULTS: dict[str, Fault] = {}


def register(f: Fault) -> Fault:
    if f.name in FAULTS:
        raise ValueError(f"fault {f.name} registered twice")
    FAULTS[f.name] = f
    return f


def scratch_dir(kit_name: str, name: str) -> Path:
    return flow.build_dir(kit_name) / "faults" / name


# ------------------------------------------------------------------------ shared runs
def _offset_typ(env, which: str) -> dict:
    """Offset of the typical (no draw) front end of the fault ('comp') or reference ('ref')."""
    key = f"offset_{which}"
    if key not in env["cache"]:
        comp = env[which]
        ctx = comp["ctx"]
        lim = mc.offset_limits(comp["design"].predictions)
        case = mc.offset_case(ctx, None, 1, sub="faults")
        run = mc.benches.run([case], ctx.kit, f"offset ({which})")[case[0]]
        env["cache"][key] = (mc.parse_offset(run, 1, lim)[0], lim)
    return env["cache"][key]


def _ladder_typ(env, which: str) -> dict:
    key = f"ladder_{which}"
    if key not in env["cache"]:
        ctx = env[which]["ctx"]
        case = mc.ladder_case(ctx, None, 1, sub="faults")
        run = mc.benches.run([case], ctx.kit, f"ladder ({which})")[case[0]]
        env["cache"][key] = mc.monotonicity(mc.parse_ladder(run, 1)[0])
    return env["cache"][key]


def _calibration_typ(env, which: str) -> dict:
    """Two-point calibration + PVT of the typical circuit (characterise.calibrate_samples with
    seed None: the kit's typical models)."""
    key = f"cal_{which}"
    if key not in env["cache"]:
        from . import characterise
        ctx = env[which]["ctx"]
        env["cache"][key] = characterise.calibrate_samples(ctx, [None], label=f"calibration ({which})",
                                                           sub="faults")[None]
    return env["cache"][key]


# ------------------------------------------------------------------------ checks
def offset_check(env):
    fig, lim = _offset_typ(env, "comp")
    chk = mc.offset_check(fig, lim)
    how = (f"offset {fig['offset_37_V'] * 1e3:+.2f} mV at 37 C (limit +-{lim['static_max_V'] * 1e3:.1f} mV), "
           f"drift {fig['drift_pct']:+.3f} % (limit +-{lim['drift_max_pct']:.2f} %)")
    return (not chk["ok"]), how


def period_check(env):
    """Period at the nominal code (interpolated from the calibration codes 64 and 192, typical,
    37 C, nominal VDD) against the fault-free circuit in the same run.  Limit: the comparator's
    share of the trim range as a period change, 0.10 x T'/T_half (mc.offset_limits): a fault
    that moves the period more than the comparator may is a mis-sized device."""
    f, r = _calibration_typ(env, "comp")["cal"], _calibration_typ(env, "ref")["cal"]
    if not (f.get("t1") and f.get("t2")):
        return True, "the faulted circuit does not oscillate at codes 64/192"
    if not (r.get("t1") and r.get("t2")):
        raise RuntimeError("the fault-free reference does not oscillate: the period check has no reference")
    t_f, t_r = (f["t1"] + f["t2"]) / 2, (r["t1"] + r["t2"]) / 2
    lim = mc.offset_limits(env["ref"]["design"].predictions)
    limit = mc.TRIM_SHARE_OFFSET * lim["ramp_share"] * 100
    dev = (t_f / t_r - 1) * 100
    return abs(dev) > limit, f"period at code 128 {dev:+.2f} % from the fault-free circuit (limit +-{limit:.1f} %)"


def monotonicity_check(env):
    m = _ladder_typ(env, "comp")
    return (not m["ok"]), (f"smallest step {m['min_step_ohm']:+.0f} ohm = {m['min_step_lsb']:+.3f} LSB at "
                           f"{m['at_code']} -> {m['at_code'] + 1}, {m['n_bad']} non-increasing steps")


def calibrated_error_check(env):
    c = _calibration_typ(env, "comp")
    err = c.get("err_max_pct")
    if not c["cal"].get("ok") or err is None:
        return True, "the two-point calibration or a PVT point failed (no oscillation)"
    return abs(err) > mc.CAL_ERR_PCT, (f"calibrated error {err:+.3f} % worst over 20-42 C x VDD min/max "
                                       f"(limit +-{mc.CAL_ERR_PCT} %), trimmed code {c['cal'].get('code')}")


register(Fault("ota_input_double_w", "comparator input device M1 (V_CAP side) at twice its W",
               checks={"offset": offset_check, "period": period_check}, netlist_faults=("ota_input_double_w",)))
register(Fault("msb_unit_half", "MSB ladder unit 0 at half length",
               checks={"monotonicity": monotonicity_check, "calibrated error": calibrated_error_check},
               netlist_faults=("msb_unit_half",)))


# ------------------------------------------------------------------------ the flow
def run_faults(kit_name: str, names=None) -> list[tuple[str, bool, str]]:
    """Plant each fault in a scratch build, run its checks; (name, caught, how) per fault.
    A fault counts as caught only if every check named for it catches it."""
    kit = get_kit(kit_name)
    names = list(names or FAULTS)
    unknown = [n for n in names if n not in FAULTS]
    if unknown:
        raise KitError(f"unknown fault(s) {', '.join(unknown)}: use {', '.join(FAULTS)}")
    t0 = time.time()
    ref = flow.compile_kit(kit.name)
    out, report = [], {}
    cache = {}
    for n in names:
        f = FAULTS[n]
        if kit.name not in f.kits:
            continue
        flow.say(f"[{kit.name}] fault {n}: {f.what} (scratch build {scratch_dir(kit.name, n)})")
        comp = flow.compile_kit(kit.name, build=scratch_dir(kit.name, n), faults=f.netlist_faults)
        _check_planted(comp, f)
        env = dict(comp=comp, ref=ref, cache={k: v for k, v in cache.items() if k.endswith("_ref")})
        results = {}
        for cname, fn in f.checks.items():
            try:
                caught, how = fn(env)
            except Exception as e:      # a check that cannot run does not catch anything
                caught, how = False, f"check could not run: {e}"
            results[cname] = (bool(caught), how)
            flow.say(f"[{kit.name}]   {cname}: {'CAUGHT' if caught else 'missed'} ({how})")
        cache.update({k: v for k, v in env["cache"].items() if k.endswith("_ref")})
        caught = all(c for c, _ in results.values())
        how = "; ".join(f"{c}: {'caught' if ok else 'MISSED'}, {h}" for c, (ok, h) in results.items())
        out.append((n, caught, how))
        report[n] = dict(what=f.what, caught=caught, checks={c: dict(caught=ok, how=h) for c, (ok, h) in results.items()})
    path = flow.build_dir(kit.name) / "faults" / "results.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(dict(kit=kit.name, faults=report, seconds=time.time() - t0), indent=1))
    return out


def _check_planted(comp, f: Fault) -> None:
    """The scratch netlist must carry the fault: a fault that is not drawn cannot be caught."""
    text = comp["ctx"].netlist_signoff.read_text()
    for hook in f.netlist_faults:
        if "PLANTED FAULT" not in text or hook not in text:
            raise RuntimeError(f"fault {f.name}: hook {hook} left no mark in {comp['ctx'].netlist_signoff}")


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="cotile.faults", description="plant each fault in a scratch build; all must be caught")
    p.add_argument("--kit", default="sky130")
    p.add_argument("--only", nargs="*", default=None, help="fault names (default: all)")
    a = p.parse_args(argv)
    if a.kit not in KITS:
        print(f"cotile.faults: unknown kit '{a.kit}': use KIT=sky130 or KIT=sg13g2", file=sys.stderr)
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
