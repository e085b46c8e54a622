"""The jitter bench's noise is reproducible (issue 37).

ngspice 45 draws trnoise from a pool it seeds with the process id, so the bench draws the same
waveform itself (cotile/sim/benches.py noise_source: a Gaussian sample every NT from numpy's
PCG64 at spec/conditions.toml [oscillator] noise_seed, linear in between, as a PWL source).
The simulations here are tiny decks (one source into a resistor, a few hundred time points).
"""
import numpy as np
import pytest

from cotile import conditions
from cotile.kits import get_kit
from cotile.sim import benches, ngspice

RMS, NT, TSTOP = 2.5e-3, 100e-9, 5e-6          # the jitter bench's rms and step; 50 samples


def _tiny_deck(source: str) -> str:
    return "\n".join(["* the jitter bench's noise source alone", source, "Rl n 0 1k", ".control",
                      "set wr_singlescale", "set wr_vecnames", "option numdgt=9", f"tran {NT / 10:g} {TSTOP:g} 0 {NT:g}",
                      "wrdata wave.txt v(n)", ".endc", ".end", ""])


def _wave(tmp_path, name, source):
    r = ngspice.run_deck(name, tmp_path / name, _tiny_deck(source), get_kit("sky130"))
    assert r.ok, r.log
    return r.table()


def test_the_noise_source_gives_the_same_sequence_on_every_run(tmp_path):
    """Two ngspice processes, one seed: the same waveform to the last digit; another seed: a
    different one.  The waveform at t = k NT is the drawn sample (the deck carries the draw)."""
    seed = conditions.section("oscillator")["noise_seed"]
    src = lambda s: benches.noise_source("Vn", "n", "0", RMS, NT, TSTOP, s)
    a, b, c = (_wave(tmp_path, n, src(s)) for n, s in (("a", seed), ("b", seed), ("c", seed + 1)))
    assert np.array_equal(a["time"], b["time"]) and np.array_equal(a["v(n)"], b["v(n)"])
    assert len(a["time"]) > 50
    x = benches.white_noise(RMS, NT, TSTOP, seed)
    at = np.interp(np.arange(len(x)) * NT, a["time"], a["v(n)"])
    assert np.allclose(at, x, rtol=1e-6, atol=1e-12)
    at_c = np.interp(np.arange(len(x)) * NT, c["time"], c["v(n)"])
    assert not np.allclose(at_c, x, rtol=0.1)


def test_ngspice_trnoise_is_not_fixed_by_its_seed(tmp_path):
    """Why the bench does not use trnoise: the same deck with `.option seed=1` twice gives two
    sequences (ngspice 45 seeds trnoise's pool from the process id).  If this fails, ngspice
    now seeds trnoise: the bench could go back to it (docs/decisions.md 19)."""
    src = f".option seed=1\nVn n 0 dc 0 trnoise({RMS:g} {NT:g} 0 0)"
    a, b = (_wave(tmp_path, n, src) for n in ("ta", "tb"))
    k = np.arange(1, int(TSTOP / NT)) * NT
    assert not np.allclose(np.interp(k, a["time"], a["v(n)"]), np.interp(k, b["time"], b["v(n)"]))


def test_white_noise_draws():
    """Same seed, same samples; a longer run extends the same sequence; another seed, other
    samples; x_0 = 0; the rms of 4000 samples within 5 % of the asked rms (4.5 sigma)."""
    x = benches.white_noise(RMS, NT, 400e-6, 1)
    assert len(x) == 4001 and x[0] == 0.0
    assert np.array_equal(x, benches.white_noise(RMS, NT, 400e-6, 1))
    assert np.array_equal(x[:51], benches.white_noise(RMS, NT, TSTOP, 1))
    assert not np.allclose(x[1:51], benches.white_noise(RMS, NT, TSTOP, 2)[1:], rtol=0.1)
    assert abs(np.std(x[1:]) / RMS - 1) < 0.05
    for bad in ((-1e-3, NT, TSTOP, 1), (RMS, 0.0, TSTOP, 1), (RMS, NT, 0.0, 1), (RMS, NT, TSTOP, None)):
        with pytest.raises(ValueError):
            benches.white_noise(*bad)


def test_the_jitter_deck_carries_the_seeded_source():
    """The deck text holds the PWL of white_noise at the given seed (no trnoise left in it)."""
    s1 = benches.noise_source("Vnoise", "vin", "vcap", RMS, NT, 20 * NT, 1)
    assert s1 == benches.noise_source("Vnoise", "vin", "vcap", RMS, NT, 20 * NT, 1)
    assert s1 != benches.noise_source("Vnoise", "vin", "vcap", RMS, NT, 20 * NT, 2)
    head, *body = s1.splitlines()
    assert head == "Vnoise vin vcap dc 0 pwl(" and all(ln.startswith("+ ") for ln in body)
    nums = [float(v) for ln in body for v in ln[2:].replace(")", " ").split()]
    assert np.allclose(nums[1::2], benches.white_noise(RMS, NT, 20 * NT, 1), rtol=1e-6)
    assert np.allclose(nums[0::2], np.arange(21) * NT)
    tmpl = (benches.BENCHES / "osc_tran.cir.j2").read_text().splitlines()
    assert not [ln for ln in tmpl if "trnoise" in ln.lower() and not ln.startswith("*")]
    assert "{{ noise_source }}" in tmpl
