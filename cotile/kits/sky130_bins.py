"""SKY130: the text ngspice runs, with the FET model files narrowed to the bins the deck uses.

Why.  Every sky130 FET subcircuit (models_fet.spice, 2 MB) holds its binned `.model` cards
(48 for nfet_01v8 and for pfet_01v8) inside the subcircuit, and the cards read parameters that depend on the
instance (`rsh = {swx_nrds}` with swx_nrds = 89.1 nf / w + 443.5).  ngspice 45 therefore copies
every card of the subcircuit for every instance before it picks the one bin that fits W and L,
and its subcircuit expansion grows with the square of the device count: measured 2026-12-18,
the 4 x 16 top-level deck (9852 equations) spent 79 CPU-s in "Subckt and Param expansion" and 18
in parsing before its first step, of 117 CPU-s; the store's leakage deck 47 of ~50.  ngspice
drops the unused cards itself only in its HSPICE and Spectre modes (`ngbehavior=hsa|spe`,
which change other semantics too, so our decks do not set them).

What.  `run_text(deck, folder)` returns the deck with each library it reads (a generated file
under build/ that includes models_fet.spice) replaced by a copy whose models_fet.spice keeps, in
every FET subcircuit the deck instantiates, only the cards whose bin (lmin..lmax, wmin..wmax)
holds a W, L of one of its instances, widened by BIN_MARGIN on each edge; the other
subcircuits, every other file and every kept card are the kit's text unchanged, in the kit's
order.  A card that fits an instance is never dropped, so ngspice picks the same bin from the
narrowed file as from the whole one (tests/test_kit_facts.py runs decks both ways and compares
the waves).  Where an instance's W, L or nf cannot be read as a number (a parameter, an
expression), or nf is not 1, the subcircuit keeps every card.  deck.cir stays the deck as
rendered (the top flow and the Liberty check compare it byte for byte); ngspice runs run.cir.
"""
from __future__ import annotations

import hashlib
import os
import re
import threading
from functools import lru_cache
from pathlib import Path

SCALE = 1e-6          # the combined library's `.option scale=1u`: W and L are written in um
BIN_MARGIN = 1e-3     # relative widening of each bin edge: a size on an edge keeps both cards
MODELS_FET = "models_fet.spice"

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_NUM = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.I)
# .include FILE, .inc FILE, .lib FILE SECTION (a `.lib NAME` alone opens a section: not a file)
_INCLUDE = re.compile(r'^\s*\.(include|inc|lib)\s+"?([^\s"]+)"?(.*)$', re.I)


def _match(line: str):
    m = _INCLUDE.match(line)
    if m and m.group(1).lower() == "lib" and not m.group(3).strip():
        return None
    return m


def number(text: str) -> float | None:
    """A SPICE number with an optional scale suffix ('420000u' -> 0.42); None for anything else."""
    m = _NUM.match(text.strip())
    if not m:
        return None
    return float(m.group(1)) * _SUFFIX.get((m.group(2) or "").lower(), 1.0)


@lru_cache(maxsize=32)
def _logical_lines(text: str) -> tuple[str, ...]:
    """Lines with '+' continuations joined, comments dropped (kept per text: the standard-cell
    library is the same object for every deck, its hash computed once)."""
    out = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        else:
            out.append(line)
    return tuple(out)


@lru_cache(maxsize=8)
def fet_subckts(models_text: str) -> frozenset[str]:
    """Names (lower case) of the subcircuits of models_fet.spice."""
    return frozenset(m.group(1).lower() for m in re.finditer(r"^\.subckt\s+(\S+)", models_text, re.M | re.I))


def _instance(words: list[str], names) -> str | None:
    """The subcircuit an X line instantiates: its last word without '=' (nodes come first)."""
    plain = [w.lower() for w in words[1:] if "=" not in w]
    return plain[-1] if plain and plain[-1] in names else None


def _used_bodies(texts) -> list[list[str]]:
    """The X lines that run: those outside any subcircuit, and those of every subcircuit reached
    from them (a library of standard cells adds only the cells the deck instantiates)."""
    bodies, top, sub = {}, [], None
    for text in texts:
        for line in _logical_lines(text):
            low = line.lower()
            if low.startswith(".subckt"):
                sub = low.split()[1]
                bodies.setdefault(sub, [])
            elif low.startswith(".ends"):
                sub = None
            elif line[0] in "xX":       # 'L = 10' read as 'L=10'
                (bodies[sub] if sub else top).append(re.sub(r"\s*=\s*", "=", line).split())
    out, todo, seen = [top], list(top), set()
    while todo:
        name = _instance(todo.pop(), bodies)
        if name and name not in seen:
            seen.add(name)
            out.append(bodies[name])
            todo.extend(bodies[name])
    return out


def instance_sizes(texts, subckts: set[str]) -> dict:
    """{subckt: set of (l_um, w_um), or None where one instance's size is not a plain number}
    over the X lines that run (_used_bodies) and instantiate one of `subckts`."""
    sizes: dict = {}
    for body in _used_bodies(texts):
        for words in body:
            name = _instance(words, subckts)
            if name is None:
                continue
            params = {k.lower(): v for k, v in (w.split("=", 1) for w in words if "=" in w)}
            l, w, nf = (number(params.get(k, d)) for k, d in (("l", ""), ("w", ""), ("nf", "1")))
            if l is None or w is None or nf != 1.0 or sizes.get(name, set()) is None:
                sizes[name] = None          # unknown: the subcircuit keeps every card
            else:
                sizes.setdefault(name, set()).add((l, w))
    return sizes


def _bin(card: str) -> tuple | None:
    vals = {}
    for key in ("lmin", "lmax", "wmin", "wmax"):
        m = re.search(rf"\b{key}\s*=\s*(\S+)", card, re.I)
        v = number(m.group(1)) if m else None
        if v is None:
            return None
        vals[key] = v
    return vals["lmin"], vals["lmax"], vals["wmin"], vals["wmax"]


def fits(card_bin: tuple, l_um: float, w_um: float) -> bool:
    """The size falls in the card's bin, each edge widened by BIN_MARGIN."""
    lmin, lmax, wmin, wmax = card_bin
    l, w = l_um * SCALE, w_um * SCALE
    lo, hi = 1 - BIN_MARGIN, 1 + BIN_MARGIN
    return lmin * lo <= l <= lmax * hi and wmin * lo <= w <= wmax * hi


def narrow(models_text: str, sizes: dict) -> str:
    """models_fet.spice with, inside each subcircuit of `sizes` (known sizes), only the .model
    cards whose bin fits one of them (a card is its line and its '+' lines); every other line
    as it was."""
    lines = models_text.splitlines(keepends=True)
    out, i, sub = [], 0, None
    while i < len(lines):
        s = lines[i].lstrip()
        low = s.lower()
        if low.startswith(".subckt"):
            sub = s.split()[1].lower()
        elif low.startswith(".ends"):
            sub = None
        if low.startswith(".model") and sub is not None and sizes.get(sub):
            j = i + 1
            while j < len(lines) and lines[j].lstrip().startswith("+"):
                j += 1
            card = "".join(lines[i:j])
            b = _bin(card.replace("\n+", " "))
            if b is None or any(fits(b, l, w) for l, w in sizes[sub]):
                out.append(card)
            i = j
            continue
        out.append(lines[i])
        i += 1
    return "".join(out)


_WRITTEN: set = set()


def _write_once(path: Path, text: str) -> Path:
    if not path.is_file() or path.read_text() != text:
        path.parent.mkdir(parents=True, exist_ok=True)
        # one temporary name per process and thread (decks render in a pool of threads)
        tmp = path.with_name(f"{path.name}.{os.getpid()}.{threading.get_ident()}.tmp")
        tmp.write_text(text)
        tmp.replace(path)
    return path


def _includes(text: str, base: Path) -> list[tuple[str, Path]]:
    """(kind, path) of every .include / .lib line of `text`, relative paths from `base`."""
    out = []
    for line in text.splitlines():
        m = _match(line)
        if m:
            p = Path(m.group(2))
            out.append((m.group(1).lower(), p if p.is_absolute() else (base / p)))
    return out


@lru_cache(maxsize=64)
def _read_stamped(path: str, mtime_ns: int, size: int) -> str:
    return Path(path).read_text()


def _read(path: Path) -> str:
    """A file's text, read once per process while its time stamp and size stay (the standard-cell
    library and models_fet.spice are read for every deck)."""
    st = path.stat()
    return _read_stamped(str(path), st.st_mtime_ns, st.st_size)


def _raw_paths(text: str) -> list[str]:
    return [m.group(2) for m in map(_match, text.splitlines()) if m]


def run_text(deck: str, folder: Path) -> str:
    """The deck ngspice runs: each library it names that includes models_fet.spice, replaced by a
    copy (in a folder `bins` beside that library) whose models_fet.spice keeps the bins the
    deck's instances use."""
    libs, netlists = [], []
    for kind, path in _includes(deck, folder):
        if not path.is_file():
            continue
        text = _read(path)
        inc = [(p, raw) for (_, p), raw in zip(_includes(text, path.parent), _raw_paths(text))]
        fet = [p for p, _ in inc if p.name == MODELS_FET]
        if fet and all(Path(raw).is_absolute() for _, raw in inc):    # a copy elsewhere reads the same files
            libs.append((path, text, fet[0]))
        elif kind != "lib":
            netlists.append(text)
    if not libs:
        return deck
    texts = [deck] + netlists
    for path, text, fet in libs:
        models = _read(fet)
        sizes = instance_sizes(texts, fet_subckts(models))
        known = {k: v for k, v in sizes.items() if v}
        if not known:
            continue
        key = hashlib.sha1(f"{fet}\n{len(models)}\n{sorted((k, sorted(v)) for k, v in known.items())}".encode()).hexdigest()[:16]
        cache = path.parent / "bins"
        narrowed = cache / f"models_fet.{key}.spice"
        if narrowed not in _WRITTEN or not narrowed.is_file():    # once per process and file
            _write_once(narrowed, narrow(models, known))
            _WRITTEN.add(narrowed)
        lib_text = text.replace(str(fet), str(narrowed))
        lib_key = hashlib.sha1(f"{path}\n{lib_text}".encode()).hexdigest()[:16]
        new_lib = _write_once(cache / f"{path.name}.{lib_key}.spice", lib_text)
        deck = deck.replace(str(path), str(new_lib))
    return deck
