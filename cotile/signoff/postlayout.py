"""Post-layout DC check of rref: R_REF(N) = V_REF / I on the schematic view (osc.sp) and on
the extracted view (PEX netlist), tt, 27 C, V_REF held at its operating level.  Codes
around every carry of the MSB half (127 -> 128 is the largest switch-over) plus both ends.
The extracted R must rise with N at every measured step (a layout that breaks the ladder's
order fails); the view-to-view difference is printed, not limited (calibration absorbs a
common offset).  Corner, temperature and codes: spec/conditions.toml [postlayout] rref.  The
oscillator's post-layout benches (frequency, current, jitter): postlayout_osc.py."""
from __future__ import annotations

from pathlib import Path

from .. import conditions, spec
from ..sim import ngspice

V_REF = 0.15          # the operating V_REF (design: 30 nA x 5 MOhm), as the schematic benches hold it


def rref_conditions() -> dict:
    """corner, temp, codes of the R_REF(N) check (spec/conditions.toml [postlayout] rref)."""
    return conditions.section("postlayout")["rref"]


def monotonic(steps) -> bool:
    """R rises at every measured step: non-increasing steps within spec/mc.toml row
    ladder_monotonic (0), the Monte Carlo's limit.  A step that is not a finite number (a DC
    point that did not converge) is not shown to rise: it counts as a bad step."""
    steps = list(steps)
    bad = sum(1 for d in steps if not (spec.finite(d) and d > 0))
    return bool(steps) and bad <= spec.value("mc", "ladder_monotonic", "max")


def deck(kit, netlist: Path, models: list, view: str) -> str:
    at = rref_conditions()
    temp, codes = at["temp"], at["codes"]
    lines = [f"* Cotile post-layout check: R_REF(N) of rref, {view} view, {at['corner']} {temp:g} C, kit {kit.name}",
             "* R = V_REF / I(Vref) with V_REF held; code bits switched with alter between operating points"]
    lines += models
    lines += [f".include {netlist}", f"Vref vref 0 {V_REF}", f"Vdd vdd 0 {kit.vdd_nom}"]
    lines += [f"Vcode{b} code{b} 0 0" for b in range(8)]
    lines += ["Xr vref 0 vdd " + " ".join(f"code{b}" for b in range(8)) + " rref", ".control",
              f"option temp={temp}"]
    for n in codes:
        for b in range(8):
            lines.append(f"alter Vcode{b} dc={kit.vdd_nom if (n >> b) & 1 else 0}")
        lines += ["op", f"let r = -{V_REF}/i(Vref)", f"echo RESULT r_{n} $&r"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_r(run, codes) -> dict:
    """{"r_<code>": R} of one view's run, every code a finite R, or SimError: a bench that
    failed or read a code as nan decides nothing (never a 'not monotonic' that a planted fault,
    msb_unit_half, would count as caught)."""
    bad = [n for n in codes if not spec.finite(run.results.get(f"r_{n}"))]
    if not run.ok or bad:
        raise ngspice.SimError(f"post-layout R_REF bench {run.name} " + ("failed" if not run.ok else
                               f"read no finite R at codes {bad}") + f": see {run.folder / 'ngspice.log'}")
    return run.results


def run(kit, build: Path, pex_netlist: Path, schematic: Path, out: Path) -> tuple[bool, str]:
    at = rref_conditions()
    codes = at["codes"]
    models = kit.model_lines(at["corner"], tc_mode=kit.tc_modes[0], build=build)
    cases = [(view, out / f"rref_dc_{view}", deck(kit, nl.resolve(), models, view))
             for view, nl in (("schematic", schematic), ("extracted", pex_netlist))]
    runs = ngspice.run_many(cases, kit, "post-layout R_REF(N)")
    rs, rx = (read_r(runs[v], codes) for v in ("schematic", "extracted"))
    rows = ["  code   R schematic (kOhm)   R extracted (kOhm)   extracted/schematic - 1"]
    for n in codes:
        a, b = rs[f"r_{n}"], rx[f"r_{n}"]
        rows.append(f"  {n:4d}   {a / 1e3:18.2f}   {b / 1e3:18.2f}   {100 * (b / a - 1):+8.3f} %")
    steps = [(codes[i], codes[i + 1], rx[f"r_{codes[i + 1]}"] - rx[f"r_{codes[i]}"]) for i in range(len(codes) - 1)]
    mono = monotonic([d for _, _, d in steps])
    worst = min(steps, key=lambda s: s[2])
    rows.append(f"  extracted view monotonic over the measured codes: {'yes' if mono else 'NO'} "
                f"(smallest step {worst[0]}->{worst[1]}: {worst[2] / 1e3:.2f} kOhm)")
    return mono, "\n".join(rows)
