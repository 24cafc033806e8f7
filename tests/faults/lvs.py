"""The fixed list of LVS damages (test side only): text edits of a copy of a CDL that
LVS alone must catch, or, for the "inside" kinds, must still match.

A cell's damaged copy is a copy of its hand CDL; a slice's is a copy of its slice CDL
(each leaf cell's hand CDL, then the slice top).  The damages, in ``KINDS`` order:

* ``w_up_past`` / ``w_down_past`` / ``l_up_past`` / ``l_down_past``: one device's W (L) set
  to the nearest value on the 5 nm grid whose difference exceeds the setup's tolerance
  (the kit's sky130A_setup.tcl: ``{w 0.01} {l 0.01}``, relative);
* ``w_up_inside`` / ``w_down_inside`` / ``l_inside``: the farthest grid value still within
  it (which must still match); ``l_inside`` goes up where a grid value inside exists
  there, else down, and does not apply when neither side has one;
* ``ports_line``: two signal ports exchanged in the subcircuit line (the body unchanged:
  the port order alone differs from the library's contract and from the layout);
* ``ports_body``: the same two ports' connections exchanged throughout the body (the
  subcircuit line unchanged: every terminal on the one now sits on the other);
* slices only, ``leaf_ports_line``: two signal ports exchanged in the subcircuit line of
  the damaged leaf cell inside the slice CDL (the slice top connects its instances by
  position, so every instance of that leaf is rewired: the hierarchical counterpart of
  ``ports_line``, which netgen itself must see).

The tolerance as netgen applies it: the difference divided by the schematic's value
(measured on umpa_inv_x1, nfet w=1.1 l=0.5, the damaged value in the schematic: W 1.111
and 1.1109 match, 1.115 / 1.089 / 1.085 do not; L 0.505 and 0.4951 match, 0.51 and
0.495 do not).  With the layout's value v and the schematic's g (both in nm), g is past
when 100 |g - v| > g and inside when 100 |g - v| < g; a grid value exactly at 1 % (99 g =
100 v or 101 g = 100 v) is left out both ways, since netgen's floating-point comparison
decides it either way.  For v = 1.1 um: W up 1.115 past, 1.11 inside (0.90 %); W down
1.085 past (1.38 %), 1.09 inside (0.92 %).  For v = 0.5 um: L up 0.51 past, 0.505 inside
(0.99 %); L down 0.495 is already past (1.01 %), so L has no grid value inside below 0.5.

In a slice the damaged device sits in a leaf cell, not in the slice top: netgen then
reports the property error in that subcell while the top still "matches uniquely"
(``verify.lvs.verdict`` reads the errors of every cell of the hierarchy), so the slices'
W and L kinds are the hierarchical cases, each a case of its own.

The setup merges parallel devices (``parallel enable``, ``{l critical}``, ``{w add}``):
a damaged device beside identical ones (x2 / x4 drives) is compared as part of the
merged device, whose summed W then differs by about 1.35 % / (number of devices) -- the
damage's ``what`` says so (``parallel_twins``).

Fixed rules (none depends on what LVS says):

* the damaged device: the first device (``X``/``M`` line) of the cell's subcircuit; in a
  slice, the first device of the first leaf cell subcircuit of the slice CDL (the CDL
  lists the leaf cells by name) that has a device;
* the two ports: the first pair of signal ports (not VGND VNB VPB VPWR), in the
  subcircuit line's order (pairs (p0, p1), (p0, p2), ..., (p1, p2), ...), whose exchange is
  not a symmetry of the netlist (``is_symmetry``: the body with the two exchanged is
  the same circuit up to renaming internal nets, drain and source interchangeable).  Why:
  a symmetric exchange leaves the very same circuit, which no LVS can tell from the
  original (in ``ports_body``), and in a design that instantiates the cell it wires
  every instance as before (``ports_line``) -- so it is no damage.  A cell with fewer
  than two signal ports (umpa_tiehi, umpa_tielo: one; umpa_tap, umpa_end: none) gets no
  port kinds, a cell without devices (umpa_tap, umpa_end) no W / L kinds.
"""
from __future__ import annotations

import hashlib
import re
from dataclasses import dataclass
from fractions import Fraction

GRID_NM = 5
TOL = Fraction(1, 100)           # the setup's {w 0.01} {l 0.01}
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")

# (kind, what LVS must say: "fail" or "match", the words reports use)
KINDS: tuple[tuple[str, str, str], ...] = (
    ("undamaged", "match", "undamaged copy"),
    ("w_up_past", "fail", "W up, just past 1 %"),
    ("w_down_past", "fail", "W down, just past 1 %"),
    ("l_up_past", "fail", "L up, just past 1 %"),
    ("l_down_past", "fail", "L down, just past 1 %"),
    ("w_up_inside", "match", "W up, inside 1 %"),
    ("w_down_inside", "match", "W down, inside 1 %"),
    ("l_inside", "match", "L inside 1 %"),
    ("ports_line", "fail", "two ports swapped in the subcircuit line"),
    ("ports_body", "fail", "two ports' connections swapped in the body"),
)
SLICE_KINDS: tuple[tuple[str, str, str], ...] = KINDS + (
    ("leaf_ports_line", "fail", "two ports swapped in a leaf cell's subcircuit line"),
)
EXPECT = {k: e for k, e, _ in SLICE_KINDS}
WORDS = {k: w for k, _, w in SLICE_KINDS}
SIZE_KINDS = ("w_up_past", "w_down_past", "l_up_past", "l_down_past",
              "w_up_inside", "w_down_inside", "l_inside")


class NotApplicable(Exception):
    """The damage kind does not apply to this cell or slice (the reason in its text)."""


# ---------------------------------------------------------------- CDL reading

@dataclass
class Element:
    line: int                 # index of its line in the CDL text
    name: str
    nets: list[str]
    ref: str                  # the device model or the subcircuit instantiated
    params: dict[str, str]

    @property
    def is_mos(self) -> bool:
        return re.match(r"sky130_fd_pr__[np]fet", self.ref) is not None


@dataclass
class Subckt:
    name: str
    ports: list[str]
    head: int                 # index of its .subckt line
    elements: list[Element]


def _element(idx: int, tok: list[str]) -> Element:
    params = {}
    rest = tok[1:]
    while rest and "=" in rest[-1]:
        k, v = rest.pop().split("=", 1)
        params[k.lower()] = v
    if len(rest) < 2:
        raise ValueError(f"CDL line {idx + 1}: {' '.join(tok)!r} is no element line")
    return Element(idx, tok[0], rest[:-1], rest[-1], dict(reversed(params.items())))


def parse(text: str) -> dict[str, Subckt]:
    """Every subcircuit of a CDL text by name (element lines with their line index)."""
    out: dict[str, Subckt] = {}
    cur: Subckt | None = None
    for i, raw in enumerate(text.splitlines()):
        tok = raw.split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0].startswith("+"):
            raise ValueError(f"CDL line {i + 1}: continuation lines are not read here")
        head = tok[0].lower()
        if head == ".subckt":
            cur = Subckt(tok[1], tok[2:], i, [])
            out[cur.name] = cur
        elif head == ".ends":
            cur = None
        elif cur is not None and tok[0][0].upper() in "XM":
            cur.elements.append(_element(i, tok))
    return out


def signal_ports(sub: Subckt) -> list[str]:
    return [p for p in sub.ports if p not in SUPPLIES]


# ---------------------------------------------------------------- symmetry

def _graph(sub: Subckt, swap: dict[str, str]) -> tuple[list, list]:
    """(nodes with their first colour, adjacency: node -> [(edge label, node)]) of the
    subcircuit with the nets of ``swap`` renamed; MOS drain and source share one label."""
    nets = sorted({swap.get(n, n) for e in sub.elements for n in e.nets} | set(sub.ports))
    index = {n: k for k, n in enumerate(nets)}
    colour: list = [("port", n) if n in sub.ports else ("net",) for n in nets]
    adj: list[list] = [[] for _ in nets]
    for e in sub.elements:
        k = len(colour)
        props = tuple(sorted((p, v) for p, v in e.params.items() if p in ("w", "l")))
        colour.append(("el", e.ref, props))
        adj.append([])
        for pos, n in enumerate(e.nets):
            label = "sd" if e.is_mos and pos in (0, 2) else f"p{pos}"
            j = index[swap.get(n, n)]
            adj[k].append((label, j))
            adj[j].append((label, k))
    return colour, adj


def _refine(colour: list, adj: list) -> list[str]:
    """Colour refinement (1-WL with edge labels) to a stable partition; each colour is
    named by a digest of its signature, so that the names agree across graphs."""
    def name(x: object) -> str:
        return hashlib.sha1(repr(x).encode()).hexdigest()
    cur = [c if isinstance(c, str) else name(c) for c in colour]
    while True:
        sig = [name((cur[v], sorted((lb, cur[u]) for lb, u in adj[v])))
               for v in range(len(cur))]
        if len(set(sig)) == len(set(cur)):
            return sig          # the same partition, its names telling the neighbourhoods
        cur = sig


def _isomorphic(g1: tuple[list, list], g2: tuple[list, list]) -> bool:
    """Whether the two labelled graphs are isomorphic (refinement, then individualise
    and backtrack; a final mapping is verified edge by edge)."""
    (c1, a1), (c2, a2) = g1, g2
    if len(c1) != len(c2):
        return False

    def search(x1: list, x2: list) -> bool:
        r1, r2 = _refine(x1, a1), _refine(x2, a2)
        if sorted(r1) != sorted(r2):
            return False
        classes: dict[str, list[int]] = {}
        for v, c in enumerate(r1):
            classes.setdefault(c, []).append(v)
        open_ = [c for c, vs in classes.items() if len(vs) > 1]
        if not open_:
            where = {c: v for v, c in enumerate(r2)}
            m = [where[c] for c in r1]
            return all(sorted((lb, m[u]) for lb, u in a1[v]) == sorted(a2[m[v]])
                       for v in range(len(r1)))
        c = min(open_, key=lambda k: (len(classes[k]), k))
        v = classes[c][0]
        for w in (u for u, cc in enumerate(r2) if cc == c):
            y1, y2 = list(r1), list(r2)
            y1[v] = y2[w] = "pick:" + c
            if search(y1, y2):
                return True
        return False
    return search(list(c1), list(c2))


def is_symmetry(sub: Subckt, a: str, b: str) -> bool:
    """Exchanging nets ``a`` and ``b`` throughout the body leaves the same circuit (ports
    fixed by name, internal nets free, MOS drain / source interchangeable)."""
    return _isomorphic(_graph(sub, {}), _graph(sub, {a: b, b: a}))


def port_pair(sub: Subckt) -> tuple[str, str]:
    """The first pair of signal ports whose exchange is not a symmetry (module doc)."""
    sig = signal_ports(sub)
    if len(sig) < 2:
        raise NotApplicable(f"{sub.name} has {len(sig)} signal port"
                            f"{'' if len(sig) == 1 else 's'} ({' '.join(sig) or 'none'}): "
                            "no two to swap")
    for i, a in enumerate(sig):
        for b in sig[i + 1:]:
            if not is_symmetry(sub, a, b):
                return a, b
    raise NotApplicable(f"{sub.name}: every exchange of two signal ports is a symmetry")


# ---------------------------------------------------------------- grid values

def _nm(value: str) -> int:
    f = Fraction(value) * 1000
    if f.denominator != 1:
        raise ValueError(f"{value} um is not a whole number of nm")
    return int(f)


def _um(nm: int) -> str:
    return f"{nm / 1000:.3f}".rstrip("0").rstrip(".")


def _off(g: int, v: int) -> Fraction:
    """The relative difference as netgen takes it: divided by the schematic's value."""
    return Fraction(abs(g - v), g)


def grid_value(v: int, up: bool, past: bool) -> int | None:
    """The grid value (nm) just past the tolerance (``past``) or the farthest inside it,
    above (``up``) or below ``v``; None when no grid value lies inside that way."""
    step = GRID_NM if up else -GRID_NM
    g = (v // GRID_NM + (1 if up else 0)) * GRID_NM if v % GRID_NM else v + step
    inside = None
    while g > 0:
        off = _off(g, v)
        if off > TOL:
            return g if past else inside
        if off < TOL:
            inside = g
        g += step
    return None


def size_edit(kind: str, value: str) -> str:
    """The new W or L (um, as the CDL writes it) of a size kind, from the old one."""
    v = _nm(value)
    if kind == "l_inside":
        g = grid_value(v, True, False) or grid_value(v, False, False)
        if g is None:
            raise NotApplicable(f"no 5 nm grid value within 1 % of L={value}")
        return _um(g)
    up = "_up_" in kind
    g = grid_value(v, up, kind.endswith("_past"))
    if g is None:
        raise NotApplicable(f"no 5 nm grid value {'above' if up else 'below'} {value} "
                            "within 1 %")
    return _um(g)


# ---------------------------------------------------------------- damages

@dataclass
class Damage:
    kind: str
    text: str                  # the damaged CDL
    what: str                  # one line: what was changed


def _first_device(sub: Subckt) -> Element:
    devs = [e for e in sub.elements if e.is_mos]
    if not devs:
        raise NotApplicable(f"{sub.name} has no devices")
    return devs[0]


def _set_param(line: str, key: str, new: str) -> str:
    pat = re.compile(rf"(?<=\s){key}=(\S+)", re.I)
    if len(pat.findall(line)) != 1:
        raise ValueError(f"no single {key}= on {line!r}")
    return pat.sub(f"{key}={new}", line)


def parallel_twins(sub: Subckt, dev: Element) -> list[Element]:
    """The devices netgen merges with ``dev`` (the setup's ``parallel enable``, ``{l
    critical}``, ``{w add}``): same model, gate and bulk, the same two source / drain
    nets, the same L."""
    def key(e: Element) -> tuple:
        return (e.ref, e.nets[1], e.nets[3], frozenset((e.nets[0], e.nets[2])),
                _nm(e.params.get("l", "0")))
    return [e for e in sub.elements if e is not dev and e.is_mos and key(e) == key(dev)]


def _size(lines: list[str], sub: Subckt, kind: str, where: str) -> tuple[list[str], str]:
    dev = _first_device(sub)
    key = kind[0]                              # "w" or "l"
    old = dev.params.get(key)
    if old is None:
        raise ValueError(f"{sub.name} {dev.name} has no {key}=")
    new = size_edit(kind, old)
    out = list(lines)
    out[dev.line] = _set_param(lines[dev.line], key, new)
    pct = float(_off(_nm(new), _nm(old)) * 100)
    what = f"{where}{dev.name} {key.upper()} {old} -> {new} ({pct:.2f} % off)"
    twins = parallel_twins(sub, dev)
    if key == "w" and twins:
        rest = sum(_nm(e.params["w"]) for e in twins)
        a, b = _nm(old) + rest, _nm(new) + rest
        what += (f"; in parallel with {len(twins)} more, merged W {_um(a)} -> {_um(b)} "
                 f"({float(_off(b, a) * 100):.2f} % off)")
    return out, what


def _swap_line(lines: list[str], sub: Subckt, a: str, b: str) -> list[str]:
    tok = lines[sub.head].split()
    ia, ib = tok.index(a), tok.index(b)
    tok[ia], tok[ib] = tok[ib], tok[ia]
    out = list(lines)
    out[sub.head] = " ".join(tok)
    return out


def _swap_body(lines: list[str], sub: Subckt, a: str, b: str) -> tuple[list[str], int]:
    """Nets ``a`` and ``b`` exchanged on every element's terminals (the element name,
    model and parameters untouched); the number of terminals changed."""
    out, n = list(lines), 0
    ex = {a: b, b: a}
    for e in sub.elements:
        hits = [k for k, x in enumerate(e.nets) if x in ex]
        if not hits:
            continue
        tok = lines[e.line].split()
        for k in hits:
            tok[1 + k] = ex[tok[1 + k]]
        out[e.line] = " ".join(tok)
        n += len(hits)
    if n == 0:
        raise ValueError(f"{sub.name}: neither {a} nor {b} is on a terminal of the body")
    return out, n


def _join(lines: list[str], text: str) -> str:
    return "\n".join(lines) + ("\n" if text.endswith("\n") else "")


def cell_damage(text: str, cell: str, kind: str) -> Damage:
    """The damaged copy of a cell's hand CDL ``text`` (NotApplicable when the kind does
    not apply to the cell)."""
    subs = parse(text)
    if cell not in subs:
        raise ValueError(f"the CDL has no .subckt {cell}")
    sub, lines = subs[cell], text.splitlines()
    if kind == "undamaged":
        return Damage(kind, text, "none")
    if kind in SIZE_KINDS:
        out, what = _size(lines, sub, kind, "")
        return Damage(kind, _join(out, text), what)
    if kind == "ports_line":
        a, b = port_pair(sub)
        return Damage(kind, _join(_swap_line(lines, sub, a, b), text),
                      f"{a} <-> {b} in the .subckt line")
    if kind == "ports_body":
        a, b = port_pair(sub)
        out, n = _swap_body(lines, sub, a, b)
        return Damage(kind, _join(out, text), f"{a} <-> {b} on {n} terminals of the body")
    raise NotApplicable(f"{kind} is a slice damage")


def damaged_leaf(subs: dict[str, Subckt], top: str) -> Subckt:
    """The leaf cell subcircuit a slice's device damages go into (module doc)."""
    for name, sub in subs.items():
        if name != top and any(e.is_mos for e in sub.elements):
            return sub
    raise NotApplicable(f"no leaf cell of {top} has a device")


def slice_damage(text: str, top: str, kind: str) -> Damage:
    """The damaged copy of a slice CDL ``text`` (its top subcircuit ``top``)."""
    subs = parse(text)
    if top not in subs:
        raise ValueError(f"the CDL has no .subckt {top}")
    sub, lines = subs[top], text.splitlines()
    if kind == "undamaged":
        return Damage(kind, text, "none")
    if kind in SIZE_KINDS:
        leaf = damaged_leaf(subs, top)
        out, what = _size(lines, leaf, kind, f"{leaf.name}/")
        return Damage(kind, _join(out, text), what)
    if kind == "leaf_ports_line":
        leaf = damaged_leaf(subs, top)
        a, b = port_pair(leaf)
        n = sum(e.ref == leaf.name for e in sub.elements)
        return Damage(kind, _join(_swap_line(lines, leaf, a, b), text),
                      f"{leaf.name}: {a} <-> {b} in its .subckt line ({n} instances)")
    if kind == "ports_line":
        a, b = port_pair(sub)
        return Damage(kind, _join(_swap_line(lines, sub, a, b), text),
                      f"{a} <-> {b} in the .subckt line")
    if kind == "ports_body":
        a, b = port_pair(sub)
        out, n = _swap_body(lines, sub, a, b)
        return Damage(kind, _join(out, text), f"{a} <-> {b} on {n} instance pins of the body")
    raise ValueError(f"unknown damage kind {kind!r}")
