"""Stimulus of the store's transient benches: the serial-loader, write, retention and read
sequence as piecewise-linear sources, written as a small SPICE include with one comment
per phase so a designer can follow the schedule (the bench deck itself stays short).

Timing (all at the kit's nominal supply, edges 0.5 ns, ngspice max step 1 ns: a looser
step gave wrong flip-flop captures at ff/55 C):
  shift: sdin changes on the falling sclk edge, sclk rises mid-bit (period T_CLK); bit
         bits-1 is sent first, so after `bits` clocks stage b holds bit b;
  write: address set, we high for T_WE, we low, address held T_SETUP after;
  retention: inputs low, vdd_p -> 0 and vdd_cell -> v_ret (ramps T_RAMP), hold, back up;
  read:  address set, precharge (pre_n low) T_PRE, re high T_RE with le high in its second
         half, le low, re low, pre_n low again; dout is sampled T_SAMPLE after le falls.
"""
from __future__ import annotations

from dataclasses import dataclass, field

T_EDGE = 0.5e-9
T_CLK = 5e-9
T_WE = 10e-9
T_SETUP = 3e-9
T_PRE = 6e-9
T_RE = 12e-9
T_SAMPLE = 3e-9
T_RAMP = 0.05e-6
# step guide: while the loader, write or read is active, a dummy source has a PWL corner
# every T_GUIDE; every corner is a simulator breakpoint, so the step there stays <= T_GUIDE
# (1-2 ns captured the flip-flops right; 200 ns gave one wrong capture at ss/-15 C), while
# the retention hold, with no corner, is free to take long steps.
T_GUIDE = 1e-9

INPUTS = ("sclk", "sdin", "rst_n", "we", "re", "pre_n", "le")


@dataclass
class Stim:
    vdd: float
    abits: int
    bits: int
    t: float = 0.0
    waves: dict = field(default_factory=dict)
    phases: list = field(default_factory=list)      # (t, comment)
    reads: list = field(default_factory=list)       # (t_sample, word address, expected value)
    loads: list = field(default_factory=list)       # (t_sample, value in the loader)
    quiet: list = field(default_factory=list)       # (t_from, t_to) with no step guide: the retention
                                                    # holds (and the top bench's supply ramps)
    loader: int = 0                                 # what the loader's stages hold (reset: 0)
    hi_inputs: dict = field(default_factory=dict)

    def __post_init__(self):
        names = list(INPUTS) + [f"a{k}" for k in range(self.abits)] + ["vdd_p", "vdd_cell"]
        for n in names:
            self.waves[n] = [(0.0, 0.0)]
        # at t = 0: supplies up, reset asserted (rst_n low), precharge on (pre_n low)
        self.waves["vdd_p"] = [(0.0, self.vdd)]
        self.waves["vdd_cell"] = [(0.0, self.vdd)]
        self.phase("power up, loader in reset, read bitlines precharged")
        self.t = 20e-9
        self.set("rst_n", 1)
        self.t += 10e-9

    # ---- primitives
    def phase(self, text: str) -> None:
        self.phases.append((self.t, text))

    def level(self, name: str) -> float:
        return self.waves[name][-1][1]

    def set(self, name: str, value, t=None) -> None:
        """Digital input (1/0 at the periphery supply) or supply value (V) from time t."""
        t = self.t if t is None else t
        v = value * self.vdd if name in INPUTS or name.startswith("a") else value
        last_t, last_v = self.waves[name][-1]
        if abs(last_v - v) < 1e-12:
            return
        edge = T_RAMP if name in ("vdd_p", "vdd_cell") else T_EDGE
        self.waves[name].append((t, last_v))
        self.waves[name].append((t + edge, v))

    def address(self, word: int) -> None:
        for k in range(self.abits):
            self.set(f"a{k}", (word >> k) & 1)

    # ---- operations
    def shifts_needed(self, value: int) -> int:
        """Fewest clocks that turn the loader's content into value: after k clocks the stages
        hold (old << k | k new bits) & mask, so k works if value's top bits are old's low ones."""
        mask = (1 << self.bits) - 1
        for k in range(self.bits + 1):
            if (value >> k) == (self.loader & (mask >> k)):
                return k
        return self.bits

    def shift_word(self, value: int, n: int | None = None) -> None:
        """Shift value into the loader: all `bits` bits, or only its low n bits (the loader then
        holds value if shifts_needed(value) <= n)."""
        n = self.bits if n is None else n
        self.phase(f"shift in 0x{value:04x} (bit {self.bits - 1} first)" if n == self.bits else
                   f"shift in the low {n} bits of 0x{value:04x}")
        for b in reversed(range(n)):
            self.set("sdin", (value >> b) & 1)          # on the falling sclk edge
            self.t += T_CLK / 2
            self.set("sclk", 1)
            self.t += T_CLK / 2
            self.set("sclk", 0)
        mask = (1 << self.bits) - 1
        self.loader = ((self.loader << n) | (value & ((1 << n) - 1))) & mask
        self.loads.append((self.t + T_SAMPLE, self.loader))

    def write(self, word: int, value: int, min_shift: bool = False) -> None:
        """Shift the word in (all bits; min_shift: only the clocks needed from the loader's
        present content, the ci form's economy) and write it into row `word`."""
        self.shift_word(value, self.shifts_needed(value) if min_shift else None)
        self.phase(f"write word {word}")
        self.address(word)
        self.t += T_SETUP
        self.set("we", 1)
        self.t += T_WE
        self.set("we", 0)
        self.t += T_SETUP

    def retention(self, v_ret: float, hold: float) -> None:
        self.phase(f"retention: inputs low, vdd_p -> 0, vdd_cell -> {v_ret:g} V for {hold * 1e6:g} us")
        for n in INPUTS + tuple(f"a{k}" for k in range(self.abits)):
            if n != "rst_n":
                self.set(n, 0)
        self.set("rst_n", 0)
        self.loader = 0
        self.t += 2e-9
        self.set("vdd_p", 0.0)
        self.set("vdd_cell", v_ret)
        self.quiet.append((self.t + T_RAMP + 5e-9, self.t + T_RAMP + hold - 5e-9))
        self.t += T_RAMP + hold
        self.phase("wake: supplies back to nominal, precharge on")
        self.set("vdd_cell", self.vdd)
        self.set("vdd_p", self.vdd)
        self.t += T_RAMP + 20e-9
        self.set("rst_n", 1)
        self.t += 10e-9

    def read(self, word: int, expect: int) -> None:
        self.phase(f"read word {word} (expect 0x{expect:04x})")
        self.address(word)
        self.set("pre_n", 0)
        self.t += T_PRE
        self.set("pre_n", 1)
        self.t += 1e-9
        self.set("re", 1)
        self.t += T_RE / 2
        self.set("le", 1)
        self.t += T_RE / 2
        self.set("le", 0)
        self.t += 1e-9
        self.set("re", 0)
        self.set("pre_n", 0)
        self.reads.append((self.t + T_SAMPLE, word, expect))
        self.t += T_SAMPLE + 2e-9

    # ---- output
    def spice(self) -> str:
        lines = ["* store stimulus, generated by cotile/sim/store_stim.py; schedule:"]
        lines += [f"*   {t * 1e6:9.4f} us  {text}" for t, text in self.phases]
        lines += [f"*   {self.t * 1e6:9.4f} us  end"]
        waves = dict(self.waves)
        # the step guide (see T_GUIDE): corners every T_GUIDE outside the quiet windows
        pts, t, k = [], 0.0, 0
        end = self.t + 5e-9
        while t < end:
            hold = next((q for q in self.quiet if q[0] <= t < q[1]), None)
            if hold:
                t = hold[1]
                continue
            pts.append((t, 1e-3 * (k % 2)))
            k += 1
            t += T_GUIDE
        waves["guide"] = pts
        lines.append("* step guide: a PWL corner (a breakpoint) every 1 ns outside the quiet windows"
                     + (" (" + ", ".join(f"{a * 1e6:.4f}-{b * 1e6:.4f} us" for a, b in self.quiet) + ")" if self.quiet else "") + ",")
        lines.append("* into 1 Gohm; it touches no circuit node")
        lines.append("Rguide guide 0 1G")
        for name, pts in waves.items():
            src = f"V{name} {name} 0 PWL("
            body = " ".join(f"{t:.12g} {v:.4g}" for t, v in pts)
            # wrap long PWL lines for readability
            words = body.split(" ")
            chunks, cur = [], []
            for k in range(0, len(words), 2):
                cur += words[k:k + 2]
                if len(cur) >= 16:
                    chunks.append(" ".join(cur))
                    cur = []
            if cur:
                chunks.append(" ".join(cur))
            lines.append(src + chunks[0])
            lines += ["+ " + c for c in chunks[1:]]
            lines[-1] += ")"
        return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------- patterns
def patterns(words: int, bits: int) -> dict:
    """Pattern name -> list of rounds, each round a list of words (one value per address).

    all-0, all-1, checkerboard (0x5555.. on even rows, 0xaaaa.. on odd: neighbours differ
    in both directions) and its inverse: one round each.  Walking one: round j puts a single
    1 in word r at bit (r + j words) mod bits; over ceil(bits/words) rounds every column
    (and every word) holds a lone 1 at least once among 0s."""
    full = (1 << bits) - 1
    a = sum(1 << b for b in range(0, bits, 2))                      # bit 0 set: 0x5555
    checker = [a if r % 2 == 0 else full ^ a for r in range(words)]
    n_walk = -(-bits // words)
    # shift (the ci form's pattern): each word is the previous one shifted up by one with one
    # new bit in, so the loader reaches it in one clock instead of `bits`.  The bit sequence
    # (bits + words - 1 long) is chosen, where small enough to search (<= 12 bits), so that the
    # words differ (a wrong row decoded shows) and the columns' values over the words differ
    # (two columns swapped or merged show), with the most 0/1 changes; else 0x55.. shifted with
    # 1, 0, 1, ...  4 x 8: 0x4b, 0x96, 0x2d, 0x5a.  With the inverse round every cell holds a
    # 0 and a 1.
    shift = _shift_words(words, bits)
    return {
        "shift": [shift],
        "shift_inv": [[full ^ v for v in shift]],
        "all0": [[0] * words],
        "all1": [[full] * words],
        "checker": [checker],
        "checker_inv": [[full ^ v for v in checker]],
        "walking1": [[1 << ((r + j * words) % bits) for r in range(words)] for j in range(n_walk)],
    }


def _shift_words(words: int, bits: int) -> list[int]:
    n = bits + words - 1
    full = (1 << bits) - 1
    if n <= 12:
        best = None
        for e in range(1 << n):
            seq = [(e >> (n - 1 - i)) & 1 for i in range(n)]
            ws = [int("".join(map(str, seq[k:k + bits])), 2) for k in range(words)]
            cols = {tuple(seq[s:s + words]) for s in range(bits)}
            score = (len(set(ws)) == words, len(cols), sum(a != b for a, b in zip(seq, seq[1:])))
            if best is None or score > best[0]:
                best = (score, ws)
        return best[1]
    out = [sum(1 << b for b in range(0, bits, 2))]
    for r in range(1, words):
        out.append(((out[-1] << 1) | (r % 2)) & full)
    return out
