"""The Monte Carlo seeds repeat across ngspice processes (issue 37).

ngspice 45 seeds trnoise from the process id, whatever the seed (tests/test_jitter_noise.py),
so the seeds the Monte Carlo relies on are held here the same way: each deck runs in its own
ngspice process, twice at one seed and once at another.  `.option seed=N` is what the kit
modules write (kit.mc_seed_lines: cotile/mc.py's decks, the transient samples, the store's
retention decks); `setseed N` + `mc_source` in .control is the store's cell Monte Carlo
(cotile/store.py cell_cases).  Both draw AGAUSS when the netlist is parsed, from the generator
the seed sets, before anything of trnoise's is set up.  The kits' own statistical sections:
sg13g2's are held by tests/test_mc.py (test_same_seed_same_numbers); sky130's were checked the
same way once (docs/decisions.md 19: 35 CPU-s, three decks, left out of make test for the budget).
"""
import pytest

from cotile.kits import get_kit
from cotile.sim import ngspice

PLAIN = """* one AGAUSS draw per resistor
.param ra=agauss(1k,100,1) rb=agauss(1k,100,1)
{seed_line}
r1 a 0 {{ra}}
r2 b 0 {{rb}}
i1 0 a 1m
i2 0 b 1m
.control
{ctl}op
echo RESULT va $&v(a)
echo RESULT vb $&v(b)
.endc
.end
"""


def _three(tmp_path, tag, deck_of, kit, keys):
    """Seed 1 twice and seed 2 once, each in its own ngspice process: their results."""
    cases = [(f"{tag}_{n}", tmp_path / f"{tag}_{n}", deck_of(s)) for n, s in (("a", 1), ("b", 1), ("c", 2))]
    runs = ngspice.run_many(cases, kit, f"seed {tag}")
    assert all(r.ok for r in runs.values()), [r.log for r in runs.values() if not r.ok]
    return [tuple(runs[name].results.get(k) for k in keys) for name, _, _ in cases]


@pytest.mark.parametrize("mechanism", ["option", "setseed"])
def test_an_ngspice_seed_repeats_its_draw_in_another_process(tmp_path, mechanism):
    def deck(seed):
        if mechanism == "option":
            return PLAIN.format(seed_line=f".option seed={seed}", ctl="")
        return PLAIN.format(seed_line="", ctl=f"setseed {seed}\nmc_source\n")
    a, b, c = _three(tmp_path, mechanism, deck, get_kit("sky130"), ("va", "vb"))
    assert None not in a and a[0] != a[1]               # two draws per deck
    assert a == b and a != c

