"""Transistor-level simulation of a whole 4-bit slice on its Magic-extracted layout.

Flow per slice and corner (``simulate_slice``):

1. Layout: a built slice folder (``<slice>.mag`` from ``umpassadder build``) or a fresh
   build (map, prove, place, draw).  The expected values come from the adder itself
   (A + B + C0), never from the layout or the mapped netlist.
2. Extraction: Magic, hierarchical, with parasitic C (mode ``c``; coupling included),
   and with R and C (mode ``rc``) for step 6; the two extractions and the input driver's
   run side by side.  The slice's top subcircuit is flattened into the bench, and
   ``compact_netlist`` then expands every subcircuit of the bench and merges its
   parasitics without changing the circuit equations: zero-valued and supply-to-supply
   capacitors dropped, capacitors to a DC-held node moved to ground (not those to the
   metered VPWR), parallel capacitors and resistors merged.  Of csa4_hybrid's RC bench
   this leaves 1 311 of 1 433 resistors and 1 894 of 4 858 capacitors (each costs a
   load every Newton iteration).  ``eliminate_quick_nodes`` then removes internal RC
   nodes whose own time constant is below RC_TAU_MAX (1 ps; TICER), keeping every
   resistive path and the total capacitance: measured on all 560 steps of csa4_hybrid
   tt against the merged network, bench/sim_speed.py reports the bound.  The kit's
   library is read reduced to the two g5v0d10v5 subcircuits the bench uses
   (``model_lib``: same model cards and parameters, identical waveforms; 0.07 s to
   load instead of 2.9 s per ngspice process).
3. One ngspice process runs the whole vector sequence as one transient: every one of
   the 2^9 = 512 input vectors (A[3:0], B[3:0], C0) once, ordered so that each vector
   follows the not-yet-used vector whose outputs differ from it most (a floating or
   stuck output cannot keep the right value by accident), then C0 -> C4 arcs (C0 rises
   and falls while every bit propagates, A_i xor B_i = 1).  The same process then runs
   DC operating points of a few static states (leakage, keepers).
4. Inputs: an ideal source with a 100 ps 0-100 % edge drives each slice input through
   its own umpa_inv_x1 (our input inverter, extracted with C), supplied separately from
   the slice; each output S0..S3, C4 carries 20 fF to ground.
5. Check: every output at the sample point (90 % of the vector period) must be within
   10 % VDD of the adder's value.  The period is measured, not assumed: it climbs the
   ladder 8, 10, 12, 16 ns, first as far as the short check sequence of step 6 (which
   holds the C0 arcs, the longest carry path) needs with 25 % to spare, then until
   every output of every vector has stayed within 10 % VDD of its sampled value from
   50 % of the period on (the settling time, reported; a longer period costs some run
   time, so the ladder has small steps).  A vector whose outputs
   settled on a wrong value fails as it stands (a longer period cannot mend it).
   A wrong output on any vector fails, naming the first failing vector in time order.
6. Parasitic R: the first vectors of the order and some C0 arcs run on the C and on the
   RC extraction (and on RC with the VGND/VPWR resistor mesh of the top cell dropped),
   one ngspice process per netlist, side by side; if RC moves the worst delay, the
   C0 -> C4 delay or the energy of that sequence by more than 2 %, the full sequence
   runs on RC (without the rail mesh only if that moved nothing by more than 0.5 %).  If C is kept, the worst
   transitions of the C run are re-run on C and RC to confirm.  An RC netlist whose
   split nets are not joined by resistors is refused (``rc_split_nets``).  While the
   check runs, the full sequence already runs on the netlist and period most checks
   pick (RC without the rail mesh, the first period of the ladder); it is kept only
   if the check picks exactly that, else ended (SPECULATE), so the outcome is the one
   of running the two one after the other.

Figures: worst delay (first changing slice input pin crossing VDD/2 to the last output
crossing VDD/2 in that vector, over all 560 transitions) and the C0 -> C4 delay;
energy per operation = VDD x (charge from the slice's VPWR + charge the input drivers
push into the slice inputs, metered by a 0 V source at each input while it flows into
the slice) / 512 over the 512-vector part; high level (at the sample point) of every reduced-swing node: outputs of
umpa_n1 / umpa_n2, what a TG cell passes from them, and the internal pass node of
umpa_n1b, each of which must reach ``cells.library.SWING_MIN_V`` (the level the
datasheets state) or the slice fails; keeper static current = DC I(VPWR) in the state with the most keepers on;
leakage = DC I(VPWR) averaged over 8 static states.
"""
from __future__ import annotations

import csv
import json
import logging
import re
import shutil
import tempfile
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from umpassadder import tools
from umpassadder.cells import library
from umpassadder.errors import CheckFailed, UserError
from umpassadder.sim import ngspice
from umpassadder.sim.netlist import Subckt, find_keeper, net_of, parse
from umpassadder.slices.netlist import SliceNetlist
from umpassadder.tech.pitch import H, TRACK
from umpassadder.verify import magic_flow as mf
from umpassadder.verify.slice_checks import search_dirs

log = logging.getLogger(__name__)

TEMP_C = 27.0
CORNERS = ("tt", "ss")
VDD_DEFAULT = 3.3
BITS = 4
EDGE = 100e-12            # ideal source edge (0-100 %) ahead of the input inverters
C_OUT = 20e-15            # load on every slice output
DRIVER = "umpa_inv_x1"
GMIN = 1e-15              # see cellsim: the default 1e-12 S would swamp the leakage
SAMPLE = 0.90             # sample point in a vector (fraction of the period)
SETTLE_FRAC = 0.50        # every output must have settled by 50 % of the period
BAND = 0.10               # settled / correct: within 10 % VDD
PERIOD0 = 8e-9           # the run time hardly depends on it (idle time is cheap)
PERIODS = (8e-9, 10e-9, 12e-9, 16e-9)   # the ladder the period climbs (s)
TSTEP = 10e-12
# time-step control: KLU solver, truncation-error tolerance 3 (ngspice default 7), max
# step min(1 ns, period / 4).  Measured on 40 vectors of csa4_hybrid (tt, RC netlist)
# against a run with a 20 ps max step: every output crossing within 20 ps (0.8 % of the
# slice's 2.5 ns delay), energy within 0.2 %; trtol 1 gave 6 ps at 1.5x the time points,
# the default (7) with a 100 ps max step 26 ps.  trtol 3 keeps a csa4 corner near 2 min.
TRTOL = 3.0
TMAX = 1e-9
RC_LIMIT_PCT = 2.0
RC_WORST = 6              # worst transitions of a C run re-run on C and RC
RC_CHECK_STEPS = 12       # vectors of the order run on C, RC and RC-ideal-rails first
CHECK_HEADROOM = 1.25     # the full sequence may settle up to 25 % later than the check
RAILS_LIMIT_PCT = 0.5     # drop the VGND/VPWR resistor mesh only if it moves nothing more
N_STATIC = 8              # static states for the leakage average
COMPACT = True            # flatten each bench and merge its parasitics exactly (compact_netlist)
PARALLEL = True           # extractions side by side, RC-check variants in parallel processes
SPECULATE = True          # start the likely full run alongside the RC check (simulate_slice)
TRIM_MODELS = True        # read only the kit's models the bench uses (model_lib)
RC_TAU_MAX = 1e-12        # RC nodes faster than this are removed (eliminate_quick_nodes); 0: none
KLU = True                # the transients on ngspice's KLU solver (else SPARSE 1.3)
DC_SOLVER = "option sparse"   # the DC states' solver (KLU's `op` can return a false point)


def inputs(bits: int = BITS) -> list[str]:
    return [f"A{i}" for i in range(bits)] + [f"B{i}" for i in range(bits)] + ["C0"]


def outputs(bits: int = BITS) -> list[str]:
    return [f"S{i}" for i in range(bits)] + [f"C{bits}"]


Vector = tuple[int, int, int]          # (A, B, C0)


def pins(v: Vector, bits: int = BITS) -> dict[str, int]:
    a, b, c = v
    out = {f"A{i}": (a >> i) & 1 for i in range(bits)}
    out.update({f"B{i}": (b >> i) & 1 for i in range(bits)})
    out["C0"] = c
    return out


def expected(v: Vector, bits: int = BITS) -> dict[str, int]:
    """The adder's outputs: S = (A + B + C0) mod 2^bits, C_bits = carry out."""
    s = v[0] + v[1] + v[2]
    out = {f"S{i}": (s >> i) & 1 for i in range(bits)}
    out[f"C{bits}"] = (s >> bits) & 1
    return out


def describe(v: Vector) -> str:
    return f"A={v[0]} B={v[1]} C0={v[2]}"


def _dist(x: dict[str, int], y: dict[str, int]) -> int:
    return sum(x[k] != y[k] for k in x)


def vector_order(bits: int = BITS) -> list[Vector]:
    """All 2^(2 bits + 1) vectors; each next one is the unused vector whose outputs differ
    most from the current one's (ties: most inputs changed, then the lowest index)."""
    allv = [(a, b, c) for c in (0, 1) for b in range(1 << bits) for a in range(1 << bits)]
    outs = {v: expected(v, bits) for v in allv}
    ins = {v: pins(v, bits) for v in allv}
    left = list(allv)
    cur = left.pop(0)
    seq = [cur]
    while left:
        k = max(range(len(left)), key=lambda j: (_dist(outs[left[j]], outs[cur]),
                                                 _dist(ins[left[j]], ins[cur]), -j))
        cur = left.pop(k)
        seq.append(cur)
    return seq


def carry_arcs(bits: int = BITS) -> list[Vector]:
    """C0 rises and falls with every bit propagating (A xor B all ones): C0 -> C_bits."""
    full = (1 << bits) - 1
    seq: list[Vector] = []
    for a in range(1 << bits):
        b = a ^ full
        seq += [(a, b, 0), (a, b, 1), (a, b, 0)]
    return seq


# ---------------------------------------------------------------- slice netlist logic

def evaluate(nl: SliceNetlist, vec: dict[str, int]) -> dict[str, int]:
    """Logic value of every net of the mapped netlist for one input vector."""
    val = dict(vec)
    insts = list(nl.instances)
    done: set[str] = set()
    while True:
        progress = False
        for inst in insts:
            if inst.name in done:
                continue
            spec = library.spec(inst.cell)
            if spec.logic is None:
                done.add(inst.name)
                continue
            if not all(inst.conn[p] in val for p in spec.inputs):
                continue
            res = spec.logic({p: val[inst.conn[p]] for p in spec.inputs})
            for p, bit in res.items():
                val[inst.conn[p]] = bit
            done.add(inst.name)
            progress = True
        if not progress:
            break
    return val


@dataclass
class Probe:
    """A node whose level is reported: name (net or inst.pin), how to get its logic value."""
    label: str
    inst: str
    port: str            # extracted port name of the instance
    net: str | None      # slice net (None: internal node of a cell)
    inverse_of: str | None = None   # internal node = NOT this net


def reduced_swing_probes(nl: SliceNetlist, subckts: dict[str, Subckt]) -> list[Probe]:
    """Outputs of NMOS pass cells, TG outputs fed by them, internal pass nodes of N1B."""
    out: list[Probe] = []
    red: dict[str, tuple[str, str]] = {}      # net -> (inst, pin)
    for inst in nl.instances:
        spec = library.spec(inst.cell)
        for p in spec.reduced_swing:
            red[inst.conn[p]] = (inst.name, p)
    changed = True
    while changed:
        changed = False
        for inst in nl.instances:
            spec = library.spec(inst.cell)
            # a TG cell passes a reduced level on to its output, unless the output is
            # restored by an inverter inside the cell (umpa_c1b's YB)
            if spec.kind != "pass-tg" or any(o.endswith("B") for o in spec.outputs):
                continue
            for o in spec.outputs:
                data = [p for p in spec.inputs if p != "S" and spec.partner(p) is None and
                        (len(spec.outputs) == 1 or p[1] == o[1])]
                if inst.conn[o] not in red and any(inst.conn[p] in red for p in data):
                    red[inst.conn[o]] = (inst.name, o)
                    changed = True
    for net, (iname, pin) in sorted(red.items()):
        inst = next(i for i in nl.instances if i.name == iname)
        sub = subckts.get(inst.cell)
        port = sub.port_of(pin) if sub else None
        if port:
            out.append(Probe(net, iname, port, net))
    for inst in nl.instances:
        spec = library.spec(inst.cell)
        if "internal_reduced_swing" not in spec.extra:
            continue
        sub = subckts.get(inst.cell)
        k = find_keeper(sub, spec.outputs) if sub else None
        if sub and k and k.node in sub.ports:
            name = spec.extra["internal_reduced_swing"]
            out.append(Probe(f"{inst.name}.{name}", inst.name, k.node, None,
                             inverse_of=inst.conn[k.output]))
    return out


def keeper_nets(nl: SliceNetlist) -> list[tuple[str, str | None]]:
    """(net whose high level turns a keeper on, or None) per keeper: rinv inputs, and the
    N1B internal node (on when its output YB is low)."""
    out: list[tuple[str, str | None]] = []
    for inst in nl.instances:
        spec = library.spec(inst.cell)
        if spec.kind == "restoring":
            out.append((inst.conn["A"], None))
        elif "internal_reduced_swing" in spec.extra:
            out.append((inst.conn[spec.outputs[0]], "inverted"))
    return out


def keepers_on(nl: SliceNetlist, val: dict[str, int]) -> int:
    return sum((val[n] == 1) if how is None else (val[n] == 0) for n, how in keeper_nets(nl))


# ---------------------------------------------------------------- layout and extraction

@dataclass
class Layout:
    name: str
    folder: Path                    # holds <name>.mag
    search: list[Path]              # Magic search path (edited copies first)
    netlist: SliceNetlist
    width_cols: int | None = None
    rows: int | None = None
    built_here: bool = False


def _slice(name: str):  # type: ignore[no-untyped-def]
    from umpassadder.slices.slice import Slice
    return Slice.from_name(name)


def prepare(name: str, out: Path, build: Path | None = None,
            extra_search: list[Path] = ()) -> Layout:
    """The slice's layout folder: ``build`` (a folder with <name>.mag, or with <name>/)
    or a fresh build into ``out``/build/<name> (written to a scratch folder, moved in
    place when complete)."""
    s = _slice(name)
    want = set(inputs()) | set(outputs())
    have = {p.name for p in s.netlist.ports}
    if have != want:
        raise UserError(f"{name}: sim handles {BITS}-bit slices (ports "
                        f"{', '.join(sorted(want))})")
    if build is not None:
        build = Path(build)
        folder = build if (build / f"{name}.mag").exists() else build / name
        if not (folder / f"{name}.mag").exists():
            raise UserError(f"no {name}.mag in {build} or {build / name}")
        width = rows = None
        pj = folder / f"{name}.placement.json"
        if pj.exists():
            try:
                d = json.loads(pj.read_text())
                width, rows = int(d["width"]), int(d["rows"])
            except (ValueError, KeyError, TypeError, json.JSONDecodeError) as exc:
                raise UserError(f"{pj}: malformed placement ({exc})") from exc
        return Layout(name, folder, [*map(Path, extra_search), *search_dirs(folder)],
                      s.netlist, width, rows)
    final = Path(out) / "build" / name
    final.parent.mkdir(parents=True, exist_ok=True)
    log.info("%s: placing (CP-SAT) and drawing into %s", name, final)
    s.place()
    tmp = Path(tempfile.mkdtemp(prefix=f".{name}_", dir=final.parent))
    try:
        s.write_mag(tmp)
        if final.exists():
            shutil.rmtree(final)
        tmp.rename(final)
    finally:
        if tmp.exists():
            shutil.rmtree(tmp)
    pl = s.placement
    return Layout(name, final, [*map(Path, extra_search), *search_dirs(final)], s.netlist,
                  pl.width if pl else None, pl.rows if pl else None, True)


@dataclass
class Extracted:
    mode: str
    path: Path
    top: str
    top_ports: list[str]
    defs: list[str]                             # subckt definitions (not the top)
    body: list[str]                             # top subckt element lines
    subckts: dict[str, Subckt]                  # leaf cells, with equivalent pin names
    inst: dict[str, dict[str, str]]             # instance -> extracted port -> node

    def devices(self) -> int:
        """Transistors in the extracted hierarchy."""
        per = {n: len(s.devices()) for n, s in self.subckts.items()}
        n = sum(per.get(cell, 0) for cell in self.cells_of.values())
        return n + sum(1 for ln in self.body if ln.split()[0][0].upper() == "X"
                       and "fet" in ln)

    @property
    def cells_of(self) -> dict[str, str]:
        out = {}
        for ln in self.body:
            tok = [t for t in ln.split() if "=" not in t]
            if tok[0][0].upper() == "X" and tok[-1] in self.subckts:
                out[tok[0][1:]] = tok[-1]
        return out


def _joined(text: str) -> list[str]:
    lines: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def rc_split_nets(subckts: dict[str, list[str]]) -> list[str]:
    """Nets whose R-split pieces (``net.tN`` / ``net.nN``) are not all joined by the
    extraction's resistors, per subcircuit: a broken RC netlist (cell:net)."""
    out = []
    for name, body in subckts.items():
        parent: dict[str, str] = {}

        def root(x: str) -> str:
            while parent.get(x, x) != x:
                x = parent[x]
            return x
        nodes: set[str] = set()
        for ln in body:
            tok = ln.split()
            if not tok or tok[0][0].upper() not in "XRC" or tok[0].startswith("."):
                continue
            pos = [t for t in tok[1:] if "=" not in t]
            nn = pos[:-1] if tok[0][0].upper() == "X" else pos[:2]
            nodes.update(nn)
            if tok[0][0].upper() == "R":
                a, b = root(pos[0]), root(pos[1])
                parent.setdefault(a, a)
                parent[a] = b
        pieces: dict[str, set[str]] = {}
        for n in nodes:
            pieces.setdefault(net_of(n), set()).add(root(n))
        out += [f"{name}:{net}" for net, r in sorted(pieces.items()) if len(r) > 1]
    return out


def subckt_blocks(path: Path, top: str) -> tuple[dict[str, list[str]], list[str]]:
    """The subcircuits of an extracted netlist (name -> lines from .subckt to .ends) in
    file order; ``top`` must be one of them."""
    blocks: dict[str, list[str]] = {}
    order: list[str] = []
    cur: str | None = None
    for ln in _joined(path.read_text()):
        tok = ln.split()
        if not tok or ln.startswith("*"):
            continue
        if tok[0].lower() == ".subckt":
            cur = tok[1]
            blocks[cur] = [ln]
            order.append(cur)
        elif cur is not None:
            blocks[cur].append(ln)
            if tok[0].lower() == ".ends":
                cur = None
    if top not in blocks:
        raise CheckFailed(f"{path}: no .subckt {top} (extraction of the slice)")
    return blocks, order


def extract(lay: Layout, work: Path, mode: str) -> Extracted:
    """Hierarchical Magic extraction of the slice (mode c or rc), parsed."""
    path = mf.extract(lay.name, lay.search, work, mode)
    blocks, order = subckt_blocks(path, lay.name)
    if mode == "rc":
        cells = {n: b[1:] for n, b in blocks.items() if n != lay.name}
        broken = rc_split_nets(cells)
        if broken:
            raise CheckFailed(f"{path}: RC extraction leaves nets in pieces: "
                              f"{', '.join(broken[:5])}")
    top = blocks[lay.name]
    subckts = {n: parse(path, n, work / f"{n}.ext") for n in order if n != lay.name}
    body = [ln for ln in top[1:] if not ln.split()[0].lower() == ".ends"]
    inst: dict[str, dict[str, str]] = {}
    for ln in body:
        tok = [t for t in ln.split() if "=" not in t]
        if tok[0][0].upper() == "X" and tok[-1] in subckts:
            ports = subckts[tok[-1]].ports
            inst[tok[0][1:]] = dict(zip(ports, tok[1:-1]))
    defs = ["\n".join(blocks[n]) for n in order if n != lay.name]
    return Extracted(mode, path, lay.name, top[0].split()[2:], defs, body, subckts, inst)


_BAD = re.compile(r"[^a-z0-9_]")


class Namer:
    """Bench node names for the flattened top: ports as given, others sanitised."""

    def __init__(self, ports: dict[str, str], prefix: str) -> None:
        self.ports = ports
        self.prefix = prefix
        self.map: dict[str, str] = {}
        self.used: set[str] = set(ports.values())

    def __call__(self, node: str) -> str:
        if node in self.ports:
            return self.ports[node]
        if node not in self.map:
            base = f"{self.prefix}n_" + _BAD.sub("_", node.lower())
            name, k = base, 1
            while name in self.used:
                k += 1
                name = f"{base}_{k}"
            self.used.add(name)
            self.map[node] = name
        return self.map[node]


def flatten(ex: Extracted, namer: Namer, suffix: str = "", ideal_rails: bool = False,
            expose: dict[str, str] | None = None) -> tuple[list[str], list[str]]:
    """(subckt definitions, top element lines) with nodes renamed by ``namer``; leaf
    subckt names get ``suffix`` (so a C and an RC copy can share one deck).

    ``ideal_rails``: drop the top cell's resistors between pieces of VGND / VPWR (the
    RC extraction's rail mesh) and join those pieces to the port: the caller measures
    that this moves no figure (RAILS_LIMIT_PCT) before using it.
    ``expose``: cell -> internal node brought out as an extra last port; every instance
    of the cell gets the bench node ``<prefix>k_<instance>`` there."""
    cells = set(ex.subckts)
    expose = expose or {}
    rails = {"VGND", "VPWR"}

    def node(n: str) -> str:
        return namer(net_of(n) if ideal_rails and net_of(n) in rails else n)

    def rename_def(text: str) -> str:
        out = []
        for ln in text.splitlines():
            tok = ln.split()
            if tok and tok[0].lower() == ".subckt":
                tok[1] += suffix
                ln = " ".join(tok)
            out.append(ln)
        return "\n".join(out)

    defs = []
    for d in ex.defs:
        cell = d.split()[1]
        if cell in expose:
            d = ex.subckts[cell].text(cell, [expose[cell]])
        defs.append(rename_def(d))
    body = []
    for ln in ex.body:
        tok = ln.split()
        kind = tok[0][0].upper()
        name = tok[0][0] + namer.prefix + tok[0][1:]
        if kind == "X":
            pos = [t for t in tok[1:] if "=" not in t]
            par = [t for t in tok[1:] if "=" in t]
            model = pos[-1] + (suffix if pos[-1] in cells else "")
            extra = [f"{namer.prefix}k_{tok[0][1:].lower()}"] if pos[-1] in expose else []
            body.append(" ".join([name, *(node(n) for n in pos[:-1]), *extra, model, *par]))
        elif kind in "RC":
            if ideal_rails and kind == "R" and node(tok[1]) == node(tok[2]):
                continue
            body.append(" ".join([name, node(tok[1]), node(tok[2]), *tok[3:]]))
        else:
            raise CheckFailed(f"{ex.path}: unexpected element in the slice's top: {ln[:60]}")
    return defs, body


def node_of(ex: Extracted, inst: str, pin: str) -> str | None:
    """The extracted top node on pin ``pin`` of instance ``inst`` (None if unknown)."""
    cells = ex.cells_of
    if inst not in ex.inst or inst not in cells:
        return None
    port = ex.subckts[cells[inst]].port_of(pin)
    return ex.inst[inst].get(port) if port else None


def net_nodes(ex: Extracted, nl: SliceNetlist) -> tuple[dict[str, str], list[str]]:
    """Slice net -> extracted node (its driver's pin), and nets split into several nodes
    (an open in the layout: LVS's finding, listed here as information)."""
    nodes: dict[str, str] = {}
    split: list[str] = []
    for net, pins_ in nl.nets().items():
        seen = set()
        drv = None
        for inst, pin in pins_:
            n = node_of(ex, inst.name, pin)
            if n is None:
                continue
            seen.add(n)
            if pin in library.spec(inst.cell).outputs:
                drv = n
        port = nl.port(net)
        if port is not None:
            drv = net
            seen.add(net)
        if drv is not None:
            nodes[net] = drv
        if len(seen) > 1:
            split.append(net)
    return nodes, split


# ---------------------------------------------------------------- exact netlist compaction

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
           "p": 1e-12, "f": 1e-15}
_NUM = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", re.I)
_GROUND = {"0", "gnd"}
_DC_SOURCE = re.compile(r"(?i)^v\S*\s+(\S+)\s+0\s+dc\s+\S+$")


def _value(text: str) -> float | None:
    """A SPICE number (with an optional scale suffix, no unit letters after it), or None."""
    m = _NUM.fullmatch(text.strip())
    if not m:
        return None
    return float(m.group(1)) * _SUFFIX.get((m.group(2) or "").lower(), 1.0)


def compact_netlist(lines: list[str], metered: set[str], tau_max: float = 0.0,
                    max_degree: int = 4) -> tuple[list[str], dict[str, int]]:
    """The bench's element lines with every subcircuit of the bench (the extracted cells,
    the driver) expanded in place and its parasitics merged; the circuit equations stay
    the same, so every node voltage and every metered source current is unchanged.

    - a capacitor whose terminals are the same node, or two nodes each held by an ideal
      DC source to ground (``V<name> <node> 0 DC <v>``), carries no current in a transient
      with those sources constant: dropped;
    - a capacitor from a node to a DC-held node passes the same current as one to ground
      (the held node does not move): moved to ground, unless the DC source's current is
      metered (``metered``: the VPWR supply, whose charge is the slice's energy);
    - capacitors in parallel (same two nodes) are summed (Magic writes zero-valued and
      negative coupling terms: a sum of exactly 0 is dropped, a negative sum kept),
      resistors in parallel joined (1/R summed), a resistor from a node to itself dropped.

    With ``tau_max`` > 0, ``eliminate_quick_nodes`` then removes the internal RC nodes
    faster than ``tau_max`` (an approximation, unlike the steps above).

    Extracted slices hold many parallel and rail-to-rail coupling capacitors (Magic writes
    one per layer pair; a cell's VPWR-VGND or VPB-VPWR capacitors join two supplies once
    placed), and each costs a load every Newton iteration.  Devices (``X`` lines to the
    kit's models) are kept with their parameters; instance paths name the expanded nodes
    (``<instance>.<node>``, as ngspice's own expansion does).  Lines that do not parse
    as plain R/C/X elements are kept as they are; a subcircuit instance or definition with
    parameters stops the compaction (the lines are returned unchanged).
    Returns (lines, counts before/after)."""
    flat: list[str] = []
    for ln in "\n".join(lines).splitlines():
        if ln.startswith("+") and flat:
            flat[-1] += " " + ln[1:].strip()
        else:
            flat.append(ln)
    defs: dict[str, tuple[list[str], list[list[str]]]] = {}
    top: list[str] = []
    cur: str | None = None
    for ln in flat:
        tok = ln.split()
        if tok and tok[0].lower() == ".subckt":
            if any("=" in t for t in tok):
                return lines, {}
            cur = tok[1].lower()
            defs[cur] = (tok[2:], [])
        elif cur is not None:
            if tok and tok[0].lower() == ".ends":
                cur = None
            elif tok and not tok[0].startswith("*"):
                defs[cur][1].append(tok)
        else:
            top.append(ln)
    dc: set[str] = set(_GROUND)
    meter_nodes: set[str] = set()
    for ln in top:
        m = _DC_SOURCE.match(ln.strip())
        if m:
            dc.add(m.group(1).lower())
            if ln.split()[0].lower() in metered:
                meter_nodes.add(m.group(1).lower())
    devices: list[str] = []
    kept: list[str] = []
    res: dict[tuple[str, str], float] = {}
    cap: dict[tuple[str, str], float] = {}
    before = {"R": 0, "C": 0, "X": 0}
    pinned: set[str] = set()          # device terminals, nodes of elements kept as written
    ok = True

    def expand(tok: list[str], path: str, nmap) -> None:  # type: ignore[no-untyped-def]
        nonlocal ok
        kind = tok[0][0].upper()
        pos = [t for t in tok[1:] if "=" not in t]
        if kind == "X" and pos and pos[-1].lower() in defs:
            if any("=" in t for t in tok):
                ok = False
                return
            ports, body = defs[pos[-1].lower()]
            if len(ports) != len(pos) - 1:
                ok = False
                return
            conn = {p.lower(): nmap(n) for p, n in zip(ports, pos[:-1])}
            sub = f"{path}{tok[0].lower()}."
            for el in body:
                expand(el, sub, lambda n, c=conn, s=sub: n.lower() if n.lower() in _GROUND
                       else c.get(n.lower(), s + n.lower()))
            return
        if kind in "RC":
            before[kind] += 1
            a, b = nmap(tok[1]), nmap(tok[2]) if len(tok) > 2 else ""
            v = _value(tok[3]) if len(tok) == 4 else None
            if v is None or (kind == "R" and v <= 0):
                kept.append(" ".join([f"{tok[0]}_{len(kept)}", a, b, *tok[3:]]))
                pinned.update((a, b))
                return
            if kind == "C":
                a = "0" if a in dc and a not in meter_nodes else a
                b = "0" if b in dc and b not in meter_nodes else b
                if a == b or (a in dc and b in dc):
                    return
                key = (a, b) if a < b else (b, a)
                cap[key] = cap.get(key, 0.0) + v
            else:
                if a == b:
                    return
                key = (a, b) if a < b else (b, a)
                res[key] = res.get(key, 0.0) + 1.0 / v
            return
        if kind == "X":
            before["X"] += 1
            par = [t for t in tok[1:] if "=" in t]
            nodes = [nmap(n) for n in pos[:-1]]
            pinned.update(nodes)
            devices.append(" ".join([f"X{len(devices)}", *nodes, pos[-1], *par]))
            return
        ok = False

    out: list[str] = []
    where = None
    for ln in top:
        tok = ln.split()
        if tok and tok[0][0].upper() in "XRC" and not ln.startswith("*"):
            if where is None:
                where = len(out)
            expand(tok, "", lambda n: "0" if n.lower() in _GROUND else n.lower())
        else:
            out.append(ln)
    if not ok or where is None:
        return lines, {}
    # a sum of exactly 0 (Magic writes zero-valued and negative coupling terms) is no capacitor
    cap = {k: c for k, c in cap.items() if c != 0.0}
    r0, c0 = len(res), len(cap)
    quick = 0
    if tau_max > 0:
        keep = pinned | dc | {ln.split()[k] for ln in out for k in (1, 2)
                              if ln[:1] in "Vv" and len(ln.split()) > 2}
        res, cap, quick = eliminate_quick_nodes(res, cap, keep, tau_max, max_degree)
    elems = devices + kept
    elems += [f"R{k} {a} {b} {1.0 / g:.10g}" for k, ((a, b), g) in enumerate(res.items())]
    elems += [f"C{k} {a} {b} {c:.10g}" for k, ((a, b), c) in enumerate(cap.items())]
    out[where:where] = elems
    counts = {"r_before": before["R"], "c_before": before["C"], "r_merged": r0,
              "c_merged": c0, "quick_nodes": quick, "r_after": len(res), "c_after": len(cap),
              "devices": len(devices)}
    return out, counts


def eliminate_quick_nodes(res: dict[tuple[str, str], float], cap: dict[tuple[str, str], float],
                          keep: set[str], tau_max: float, max_degree: int
                          ) -> tuple[dict[tuple[str, str], float],
                                     dict[tuple[str, str], float], int]:
    """Remove internal nodes of the RC network whose own time constant is below
    ``tau_max`` (TICER: Sheehan, "TICER: Realizable reduction of extracted RC circuits",
    ICCAD 1999).  ``res``: conductance per node pair; ``cap``: capacitance per node pair.

    A node qualifies when it is an expanded subcircuit node (its name holds a ".": the
    bench's own nodes, probes and ports never do), touches no device and no element kept
    as written, carries only resistors and capacitors, has at most ``max_degree``
    resistors and no negative capacitor, and C_node / G_node < ``tau_max`` (C_node: all
    its capacitance, G_node: all its conductance).  Its resistors are replaced by the
    star-mesh equivalent (g_ij = g_i g_j / G_node between each pair of its neighbours:
    exact at DC, so every resistive path keeps its resistance) and each of its capacitors
    is split onto its resistive neighbours in the ratio of their conductances (total
    capacitance kept).  The error is of the order of tau_max against the edges it
    moves; the figures it moves are measured against the full network
    (bench/sim_speed.py)."""
    nbr_g: dict[str, dict[str, float]] = {}
    nbr_c: dict[str, dict[str, float]] = {}
    for (a, b), g in res.items():
        nbr_g.setdefault(a, {})[b] = nbr_g.setdefault(a, {}).get(b, 0.0) + g
        nbr_g.setdefault(b, {})[a] = nbr_g.setdefault(b, {}).get(a, 0.0) + g
    for (a, b), c in cap.items():
        nbr_c.setdefault(a, {})[b] = nbr_c.setdefault(a, {}).get(b, 0.0) + c
        nbr_c.setdefault(b, {})[a] = nbr_c.setdefault(b, {}).get(a, 0.0) + c
    gone = 0
    changed = True
    while changed:
        changed = False
        for n in sorted(nbr_g):
            gs = nbr_g.get(n)
            if not gs or "." not in n or n in keep or len(gs) > max_degree:
                continue
            cs = nbr_c.get(n, {})
            if any(c < 0 for c in cs.values()):
                continue
            g_tot = sum(gs.values())
            if not g_tot > 0 or sum(cs.values()) / g_tot >= tau_max:
                continue
            nb = sorted(gs)
            for m in nb:
                del nbr_g[m][n]
            for i, a in enumerate(nb):
                for b in nb[i + 1:]:
                    g = gs[a] * gs[b] / g_tot
                    nbr_g[a][b] = nbr_g[a].get(b, 0.0) + g
                    nbr_g[b][a] = nbr_g[b].get(a, 0.0) + g
            for m, c in cs.items():
                del nbr_c[m][n]
                for j in nb:
                    if j == m:
                        continue
                    share = c * gs[j] / g_tot
                    nbr_c.setdefault(j, {})[m] = nbr_c.setdefault(j, {}).get(m, 0.0) + share
                    nbr_c.setdefault(m, {})[j] = nbr_c[j][m]
            del nbr_g[n]
            nbr_c.pop(n, None)
            gone += 1
            changed = True
    res2 = {(a, b): g for a, d in nbr_g.items() for b, g in d.items() if a < b}
    cap2 = {(a, b): c for a, d in nbr_c.items() for b, c in d.items() if a < b and c != 0.0}
    return res2, cap2, gone


# ---------------------------------------------------------------- model library

# includes of a corner section that define parameters the FET models use; the other model
# files (BJT, diodes, resistors, capacitors, the legacy corner files) are not read
_PARAM_FILES = re.compile(r"^continuous/(parameters_(fet|res|cap)_\w+|models_global)\.spice$")
_SKIP_FILES = re.compile(r"^(continuous/models_(bjt|diodes|resistors|capacitors)\.spice|"
                         r"corners/.*|rescap/.*)$")
_FET_FILE = "continuous/models_fet.spice"


def model_lib(corner: str, devices: set[str], folder: Path) -> Path | None:
    """A library with one section ``corner`` holding what the kit's own section holds for
    the FET subcircuits ``devices``: the section's parameters, its parameter files and
    ``models_global`` included from the kit, and those subcircuits copied verbatim from
    ``models_fet.spice``.  ngspice reads the whole kit library (2 MB of FET models, the
    BJT, diode, resistor and capacitor models, the legacy corner files) in about 2.5 s
    per process; this one in a fraction of a second, with the same model cards and
    parameters (a parameter the copied subcircuits use and the section did not give would
    stop ngspice with an error, not pass silently).  None (use the kit's library) if the
    section holds anything else or a device is not found."""
    lib = tools.pdk_file(tools.SPICE_LIB)
    base = lib.parent
    lines = lib.read_text().splitlines()
    try:
        k0 = next(i for i, ln in enumerate(lines) if ln.split()[:2] == [".lib", corner])
        k1 = next(i for i in range(k0 + 1, len(lines)) if lines[i].split()[:1] == [".endl"])
    except StopIteration:
        return None
    out = [f"* {corner} section of {lib}, reduced to {', '.join(sorted(devices))} "
           "(umpassadder.sim.slicesim.model_lib)", f".lib {corner}"]
    fet = False
    for ln in lines[k0 + 1:k1]:
        tok = ln.split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0].lower() == ".param":
            out.append(ln)
        elif tok[0].lower() == ".include" and len(tok) == 2:
            rel = tok[1].strip("\"'")
            if _PARAM_FILES.match(rel):
                out.append(f".include {base / rel}")
            elif rel == _FET_FILE:
                fet = True
            elif not _SKIP_FILES.match(rel):
                return None
        else:
            return None
    if not fet:
        return None
    found: dict[str, list[str]] = {}
    cur: list[str] | None = None
    for ln in (base / _FET_FILE).read_text().splitlines():
        tok = ln.split()
        if tok and tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1] in devices:
            cur = found.setdefault(tok[1], [])
        if cur is not None:
            cur.append(ln)
            if tok and tok[0].lower() == ".ends":
                cur = None
    if set(found) != devices:
        return None
    for dev in sorted(devices):
        out += found[dev]
    out.append(f".endl {corner}")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"sky130_{corner}_{len(devices)}fet.lib"
    text = "\n".join(out) + "\n"
    if not (path.exists() and path.read_text() == text):
        tmp = path.with_suffix(f".{threading.get_ident()}.tmp")
        tmp.write_text(text)
        tmp.replace(path)
    return path


# ---------------------------------------------------------------- bench

@dataclass
class Bench:
    lines: list[str] = field(default_factory=list)
    saves: list[str] = field(default_factory=list)
    control: list[str] = field(default_factory=list)


def _pwl(values: list[float], period: float, vdd: float) -> str:
    pts = [(0.0, values[0])]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            t = k * period
            pts += [(t, values[k - 1]), (t + EDGE, values[k])]
    return "PWL(" + " ".join(f"{t:.6g} {v:.4g}" for t, v in pts) + ")"


def _driver(drv: Subckt, inst: str, a: str, y: str, supply: str) -> str:
    conn = {"A": a, "Y": y, "VPWR": supply, "VPB": supply, "VGND": "0", "VNB": "0"}
    nodes = []
    for p in drv.ports:
        names = [p] + [m for m, k in drv.equiv.items() if k == p]
        hit = next((conn[n] for n in names if n in conn), None)
        if hit is None:
            raise CheckFailed(f"extracted {DRIVER} has an unexpected port {p}")
        nodes.append(hit)
    return f"X{inst} {' '.join(nodes)} drv_inv"


@dataclass
class Dut:
    """One flattened copy of the slice in a bench."""
    prefix: str
    namer: Namer
    probes: dict[str, str]            # probe label -> bench node


def _add_dut(b: Bench, ex: Extracted, drv: Subckt, prefix: str, suffix: str, vdd: float,
             probes: list[Probe], seq_inputs: list[str], ideal_rails: bool = False) -> Dut:
    ins, outs = inputs(), outputs()
    ports = {p: f"{prefix}{p.lower()}" for p in ins + outs}
    ports["VGND"] = "0"
    ports["VPWR"] = f"{prefix}vpwr"
    missing = [p for p in ins + outs + ["VGND", "VPWR"] if p not in ex.top_ports]
    if missing:
        raise CheckFailed(f"{ex.top}: the extracted slice has no port {', '.join(missing)}")
    namer = Namer(ports, prefix)
    cells = ex.cells_of
    expose: dict[str, str] = {}
    pr: dict[str, str] = {}
    for p in probes:
        cell = cells.get(p.inst, "")
        sub = ex.subckts.get(cell)
        node = ex.inst.get(p.inst, {}).get(p.port)
        if sub is None:
            continue
        if p.net is not None:
            if node is not None:
                pr[p.label] = namer(node)
            continue
        # an internal node: the keeper's node in this extraction (with R it is a terminal
        # of the keeper pfet, not the port of the C extraction)
        k = find_keeper(sub, library.spec(cell).outputs)
        if k is None:
            continue
        if k.node in sub.ports:
            inode = ex.inst[p.inst].get(k.node)
            if inode is not None:
                pr[p.label] = namer(inode)
        else:
            expose[cell] = k.node
            pr[p.label] = f"{prefix}k_{p.inst.lower()}"
    defs, body = flatten(ex, namer, suffix, ideal_rails, expose)
    b.lines += defs
    b.lines.append(f"Vvpwr_{prefix or 'm'} {prefix}vpwr 0 DC {vdd:g}")
    b.lines.append(f"Vdrv_{prefix or 'm'} {prefix}vdrv 0 DC {vdd:g}")
    for p in ins:
        src = f"src_{p.lower()}"
        mid = f"{prefix}d_{p.lower()}"
        b.lines.append(_driver(drv, f"drv_{prefix}{p.lower()}", src, mid, f"{prefix}vdrv"))
        # 0 V meter: the current the driver pushes into the slice input
        b.lines.append(f"Vin_{prefix}{p.lower()} {mid} {ports[p]} 0")
    b.lines += body
    for o in outs:
        b.lines.append(f"Cload_{prefix}{o.lower()} {ports[o]} 0 {C_OUT:g}")
    b.saves += [f"v({ports[p]})" for p in ins + outs] + [f"v({n})" for n in pr.values()]
    tag = prefix or "m"
    b.saves += [f"i(vvpwr_{tag})"] + [f"i(vin_{prefix}{p.lower()})" for p in ins]
    return Dut(prefix, namer, pr)


def _header(b: Bench, name: str, corner: str, vdd: float, period: float, note: str) -> None:
    b.lines += [f"* {name} corner {corner} VDD {vdd:g} T {TEMP_C:g} C period {period:g} {note}",
                f".lib {tools.pdk_file(tools.SPICE_LIB)} {corner}", f".temp {TEMP_C:g}",
                f".option gmin={GMIN:g} trtol={TRTOL:g}{' klu' if KLU else ''}"]


def _sources(b: Bench, seq: list[Vector], period: float, vdd: float,
             dc: Vector | None = None) -> None:
    """Ideal sources ahead of the (inverting) input drivers: the source carries NOT bit."""
    for p in inputs():
        vals = [vdd * (1 - pins(v)[p]) for v in seq]
        dcv = vdd * (1 - pins(dc)[p]) if dc else vals[0]
        b.lines.append(f"Vsrc_{p.lower()} src_{p.lower()} 0 DC {dcv:g} {_pwl(vals, period, vdd)}")


def _deck(b: Bench, tstop: float, raw: str, period: float, compact: bool | None = None,
          work: Path | None = None) -> str:
    tmax = min(TMAX, period / 4)
    ctl = [".control", "set filetype=binary", f"tran {TSTEP:g} {tstop:.6g} 0 {tmax:.4g}",
           f"write {raw} " + " ".join(["time"] + b.saves)] + b.control + [".endc", ".end"]
    lines = b.lines
    if COMPACT if compact is None else compact:
        metered = {m.group(1).lower() for s in b.saves for m in [re.fullmatch(r"i\((\S+)\)", s)]
                   if m}
        lines, n = compact_netlist(b.lines, metered, RC_TAU_MAX)
        if n:
            log.debug("bench compacted: R %d -> %d -> %d, C %d -> %d -> %d, %d quick nodes "
                      "removed", n["r_before"], n["r_merged"], n["r_after"], n["c_before"],
                      n["c_merged"], n["c_after"], n["quick_nodes"])
    k = next((i for i, ln in enumerate(lines) if ln.startswith(".lib ")), None)
    if TRIM_MODELS and work is not None and k is not None:
        devices = {t for ln in "\n".join(lines).splitlines() if ln[:1] in "Xx"
                   for t in ln.split() if t.startswith("sky130_fd_pr__")}
        corner = lines[k].split()[-1]
        lib = model_lib(corner, devices, work / "models") if devices else None
        if lib is not None:
            lines = [*lines[:k], f".lib {lib} {corner}", *lines[k + 1:]]
    return "\n".join(lines + [".save " + " ".join(b.saves)] + ctl) + "\n"


# ---------------------------------------------------------------- analysis

def _at(t: np.ndarray, v: np.ndarray, when: float) -> float:
    return float(np.interp(when, t, v))


@dataclass
class StepResult:
    k: int
    vec: Vector
    delay_ps: float | None
    arc: str
    settle_ns: float
    wrong: list[str]
    settle_out: str = ""


@dataclass
class RunAnalysis:
    steps: list[StepResult]
    first_fail: str | None
    n_fail: int
    settle_ns: float
    worst_delay_ps: float
    worst_vector: str
    worst_step: int
    c0_c4_ps: float
    c0_c4_vector: str
    energy_pJ: float
    energy_vpwr_pJ: float
    energy_inputs_pJ: float
    levels: dict[str, float]
    settle_vector: str = ""


def analyse(run: ngspice.SpiceRun, seq: list[Vector], period: float, vdd: float,
            corner: str, prefix: str, probes: dict[str, str], nl: SliceNetlist | None,
            probe_objs: list[Probe], n_energy: int) -> RunAnalysis:
    t = run.v("time")
    ins, outs = inputs(), outputs()
    vin = {p: run.v(f"{prefix}{p.lower()}") for p in ins}
    vout = {o: run.v(f"{prefix}{o.lower()}") for o in outs}
    thr = vdd / 2
    steps: list[StepResult] = []
    first_fail = None
    n_fail = 0
    for k, vec in enumerate(seq):
        t0 = k * period
        ts = t0 + SAMPLE * period
        want = expected(vec)
        wrong = []
        settle = 0.0
        settle_out = ""
        win = (t >= t0) & (t <= ts)
        for o in outs:
            vs = _at(t, vout[o], ts)
            target = vdd * want[o]
            if abs(vs - target) > BAND * vdd:
                got = "1" if vs > thr else "0"
                wrong.append(f"{o} expected {want[o]} got {got} ({vs:.2f} V)")
            away = np.nonzero(np.abs(vout[o][win] - vs) > BAND * vdd)[0]
            if away.size and float(t[win][away[-1]] - t0) > settle:
                settle = float(t[win][away[-1]] - t0)
                settle_out = o
        delay, arc = None, ""
        if k > 0:
            prev = seq[k - 1]
            changed = [p for p in ins if pins(prev)[p] != pins(vec)[p]]
            tin = [x for p in changed for x in ngspice.crossings(t, vin[p], thr, t0, t0 + period)]
            last, lo = -1.0, ""
            for o in outs:
                xs = ngspice.crossings(t, vout[o], thr, t0, ts)
                if xs and xs[-1] > last:
                    last, lo = xs[-1], o
            if tin and last > 0:
                t_in = min(tin)
                delay = (last - t_in) * 1e12
                src = min(changed, key=lambda p: min(
                    ngspice.crossings(t, vin[p], thr, t0, t0 + period) or [1.0]))
                arc = f"{src}->{lo}"
        if wrong:
            n_fail += 1
            if first_fail is None:
                first_fail = (f"{describe(vec)} (step {k} of {len(seq)}): "
                              f"{'; '.join(wrong)} at {corner}")
        steps.append(StepResult(k, vec, delay, arc, settle * 1e9, wrong, settle_out))
    ok_delays = [s for s in steps if s.delay_ps is not None and not s.wrong]
    worst = max(ok_delays, key=lambda s: s.delay_ps, default=None)  # type: ignore[arg-type]
    # C0 -> C4 arcs: only C0 changes and C4 changes
    c4 = outputs()[-1]
    best_c = (-1.0, "")
    for k in range(1, len(seq)):
        u, v = seq[k - 1], seq[k]
        if u[:2] != v[:2] or u[2] == v[2] or expected(u)[c4] == expected(v)[c4]:
            continue
        t0 = k * period
        xi = ngspice.crossings(t, vin["C0"], thr, t0, t0 + period)
        xo = ngspice.crossings(t, vout[c4], thr, t0, t0 + SAMPLE * period)
        if xi and xo and xo[-1] - xi[0] > best_c[0]:
            best_c = (xo[-1] - xi[0], f"{describe(v)} (C0 {'rise' if v[2] else 'fall'})")
    # energy over the first n_energy vectors
    tend = n_energy * period
    sel = t <= tend
    ivp = -run.v(f"i(vvpwr_{prefix or 'm'})")
    # charge the drivers' supply delivers into the slice inputs: the meter current while
    # it flows into the slice (the pull-up of the driver sources it from its supply)
    idr = sum(np.clip(run.v(f"i(vin_{prefix}{p.lower()})"), 0, None) for p in ins)
    e_vp = vdd * float(np.trapezoid(ivp[sel], t[sel])) / n_energy
    e_in = vdd * float(np.trapezoid(idr[sel], t[sel])) / n_energy
    # reduced-swing levels at the sample point of vectors where the node is 1
    levels: dict[str, float] = {}
    if nl is not None:
        vals = [evaluate(nl, pins(v)) for v in seq[:n_energy]]
        for p in probe_objs:
            if p.label not in probes:
                continue
            w = run.v(probes[p.label])
            hs = []
            for k, val in enumerate(vals):
                bit = val.get(p.net) if p.net else (1 - val[p.inverse_of]
                                                    if p.inverse_of in val else None)
                if bit == 1:
                    hs.append(_at(t, w, k * period + SAMPLE * period))
            if hs:
                levels[p.label] = round(min(hs), 4)
    slow = max(steps, key=lambda s: s.settle_ns)
    slow_txt = (f"{describe(slow.vec)} after {describe(seq[slow.k - 1])}: {slow.settle_out}"
                if slow.k > 0 else "")
    return RunAnalysis(
        steps, first_fail, n_fail, slow.settle_ns,
        worst.delay_ps if worst else float("nan"),
        f"{describe(seq[worst.k - 1])} -> {describe(worst.vec)} ({worst.arc})" if worst else "",
        worst.k if worst else -1,
        best_c[0] * 1e12 if best_c[0] > 0 else float("nan"), best_c[1],
        (e_vp + e_in) * 1e12, e_vp * 1e12, e_in * 1e12, levels, slow_txt)


# ---------------------------------------------------------------- one slice, one corner

@dataclass
class SliceSim:
    slice: str
    corner: str
    vdd: float
    ok: bool
    detail: str
    first_fail: str | None = None
    figures: dict[str, float | str] = field(default_factory=dict)
    levels: dict[str, float] = field(default_factory=dict)
    delays_ps: list[float] = field(default_factory=list)
    wave: dict[str, list[float]] = field(default_factory=dict)   # worst vector, for plots

    def to_json(self) -> str:
        return json.dumps(asdict(self), indent=1, sort_keys=True)

    @classmethod
    def from_json(cls, text: str) -> "SliceSim":
        return cls(**json.loads(text))


def _driver_subckt(work: Path) -> Subckt:
    spec = library.spec(DRIVER)
    path = mf.extract(DRIVER, [spec.folder], work / "driver", "c")
    return parse(path, DRIVER, work / "driver" / f"{DRIVER}.ext")


def _driver_def(drv: Subckt) -> str:
    return drv.text("drv_inv")


def _static_states(nl: SliceNetlist, order: list[Vector]) -> tuple[list[Vector], Vector, int, int]:
    """N_STATIC states for the leakage (all 0, all 1, evenly spaced through the order)
    and the state with the most keepers on (count, of total)."""
    full = (1 << BITS) - 1
    states = [(0, 0, 0), (full, full, 1)]
    step = len(order) // (N_STATIC - 2)
    states += [order[step * i + step // 2] for i in range(N_STATIC - 2)]
    total = len(keeper_nets(nl))
    best = max(order, key=lambda v: keepers_on(nl, evaluate(nl, pins(v))))
    return states, best, keepers_on(nl, evaluate(nl, pins(best))), total


def _start_main(ex: Extracted, drv: Subckt, lay: Layout, probes: list[Probe],
                seq: list[Vector], period: float, corner: str, vdd: float, work: Path,
                statics: list[Vector], ideal_rails: bool = False) -> tuple[ngspice.DeckRun, Dut]:
    """Start the full sequence (and the DC states) in one ngspice process."""
    b = Bench()
    _header(b, lay.name, corner, vdd, period, f"({ex.mode} extraction, {len(seq)} vectors)")
    b.lines.append(_driver_def(drv))
    _sources(b, seq, period, vdd)
    dut = _add_dut(b, ex, drv, "", "", vdd, probes, inputs(), ideal_rails)
    # The DC states on ngspice's SPARSE solver: with KLU, `op` on ripple4_hybrid (tt, all
    # inputs 1) returned a point that breaks KCL at the tie cell's HI net (8.0 uA from
    # VPWR); SPARSE gives 0.15 nA there, and a 200 ns hold in a transient settles to 1.3 nA.
    if statics:
        b.control.append(DC_SOLVER)
    for k, st in enumerate(statics):
        b.control += [f"alter vsrc_{p.lower()} dc={vdd * (1 - bit):g}"
                      for p, bit in pins(st).items()]
        b.control += ["op", f"echo UMPA_DC {k} $&i(vvpwr_m)"]
    tag = f"{lay.name}_{corner}_{ex.mode}{'_rails' if ideal_rails else ''}"
    raw = f"tran_{ex.mode}{'_rails' if ideal_rails else ''}.raw"
    job = ngspice.start_deck(_deck(b, len(seq) * period, raw, period, work=work), work, tag,
                             raw=raw, timeout=3600)
    return job, dut


def _main_run(ex: Extracted, drv: Subckt, lay: Layout, probes: list[Probe], seq: list[Vector],
              period: float, corner: str, vdd: float, work: Path,
              statics: list[Vector], ideal_rails: bool = False) -> tuple[ngspice.SpiceRun, Dut]:
    job, dut = _start_main(ex, drv, lay, probes, seq, period, corner, vdd, work, statics,
                           ideal_rails)
    return job.result(), dut


def _dc_currents(run: ngspice.SpiceRun) -> dict[int, float]:
    out = {}
    for ln in run.stdout.splitlines():
        tok = ln.split()
        if len(tok) == 3 and tok[0] == "UMPA_DC":
            out[int(tok[1])] = -float(tok[2])
    return out


def next_period(period: float) -> float | None:
    """The next step of the PERIODS ladder above ``period`` (None at the top)."""
    return next((p for p in PERIODS if p > period * (1 + 1e-9)), None)


def check_period(settle_ns: float, period: float, headroom: float = CHECK_HEADROOM) -> float:
    """The period for the full run from the settling time of the short check sequence:
    up the PERIODS ladder until that settling time, grown by ``headroom`` for the
    vectors the check did not run, lies within SETTLE_FRAC of the period."""
    while settle_ns * headroom > SETTLE_FRAC * period * 1e9 and next_period(period):
        period = next_period(period)  # type: ignore[assignment]
    return period


def _variant_check(variants: list[tuple[str, Extracted, bool]], drv: Subckt, lay: Layout,
                   short: list[Vector], period: float, corner: str, vdd: float, work: Path,
                   tag: str) -> dict[str, RunAnalysis]:
    """Run the same short vector sequence on several netlist variants, each in its own
    ngspice process, the processes side by side (the variants share nothing but the
    ideal sources, so one deck per variant is the same circuit)."""
    jobs = []
    try:
        for pre, ex, ideal in variants:
            b = Bench()
            _header(b, lay.name, corner, vdd, period, f"(netlist variant {pre}: {tag})")
            b.lines.append(_driver_def(drv))
            _sources(b, short, period, vdd)
            _add_dut(b, ex, drv, pre, f"__{pre.rstrip('_')}", vdd, [], inputs(), ideal)
            raw = f"{tag}_{pre.rstrip('_')}.raw"
            jobs.append((pre, raw, ngspice.start_deck(
                _deck(b, len(short) * period, raw, period, work=work), work,
                f"{lay.name}_{corner}_{tag}_{pre.rstrip('_')}", raw=raw, timeout=1800)))
            if not PARALLEL:
                jobs[-1][2].result()
        return {pre: analyse(job.result(), short, period, vdd, corner, pre, {}, None, [],
                             len(short)) for pre, _, job in jobs}
    finally:
        for _, _, job in jobs:
            job.cancel()


_FIGS = (("delay", "worst_delay_ps"), ("c0_c4", "c0_c4_ps"), ("energy", "energy_pJ"))


def _diffs(res: dict[str, RunAnalysis], ref: str, other: str, key: str
           ) -> tuple[dict[str, float], float]:
    """Figures of two variants and their % difference; returns (figures, max |%|)."""
    out: dict[str, float] = {}
    worst = 0.0
    for name, attr in _FIGS:
        cv, rv = getattr(res[ref], attr), getattr(res[other], attr)
        out[f"{key}_{name}_{ref.rstrip('_')}"] = round(cv, 3)
        out[f"{key}_{name}_{other.rstrip('_')}"] = round(rv, 3)
        if cv == cv and rv == rv and cv:
            pct = 100 * (rv - cv) / cv
            out[f"{key}_{name}_pct"] = round(pct, 2)
            worst = max(worst, abs(pct))
    return out, worst


def _worst_pairs(an: RunAnalysis, seq: list[Vector], n: int) -> list[Vector]:
    ranked = sorted((s for s in an.steps if s.delay_ps is not None and s.k > 0),
                    key=lambda s: -float(s.delay_ps or 0))[:n]
    short: list[Vector] = []
    for s in ranked:
        short += [seq[s.k - 1], s.vec]
    return short


def simulate_slice(name: str, corner: str, work: Path, vdd: float = VDD_DEFAULT,
                   build: Path | None = None, extra_search: list[Path] = (),
                   rc_check: bool = True, period0: float = PERIOD0) -> SliceSim:
    """All 512 vectors of one slice at one corner; see the module docstring."""
    if corner not in CORNERS:
        raise UserError(f"unknown corner {corner!r} (known: {', '.join(CORNERS)})")
    if not vdd > 0:
        raise UserError(f"--vdd must be positive, got {vdd:g}")
    t_start = time.monotonic()
    # absolute: ngspice runs inside ``work`` and reads the decks' includes from there
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    build = build.resolve() if build is not None else None
    lay = prepare(name, work, build, extra_search)
    t_ext = time.monotonic()
    fig: dict[str, float | str] = {"t_prepare_s": round(t_ext - t_start, 1)}
    # the extractions (C, RC, the input driver) are independent Magic processes
    with ThreadPoolExecutor(max_workers=3 if PARALLEL else 1) as pool:
        f_c = pool.submit(extract, lay, work / "ext_c", "c")
        f_rc = pool.submit(extract, lay, work / "ext_rc", "rc") if rc_check else None
        f_drv = pool.submit(_driver_subckt, work)
        c, drv = f_c.result(), f_drv.result()
        rc: Extracted | None = f_rc.result() if f_rc is not None else None
    probes = reduced_swing_probes(lay.netlist, c.subckts)
    nodes, split = net_nodes(c, lay.netlist)
    if split:
        log.warning("%s: nets split in the extraction (open?): %s", name, ", ".join(split))
    fig["t_extract_s"] = round(time.monotonic() - t_ext, 1)
    log.info("%s: extracted (C%s) in %.1f s: %d devices, %d reduced-swing probes",
             name, ", RC" if rc_check else "", time.monotonic() - t_ext, c.devices(),
             len(probes))
    order = vector_order()
    seq = order + carry_arcs()
    statics, kvec, kon, ktot = _static_states(lay.netlist, order)
    statics_all = statics + [kvec]
    period = period0
    ex, ideal = c, False
    ahead: tuple[ngspice.DeckRun, Dut, Extracted, bool, float] | None = None
    if rc_check:
        t_chk = time.monotonic()
        # C vs RC (and RC without the power-rail resistor mesh) on a short sequence that
        # holds the C0 arcs (the longest carry path): it picks the netlist and the period.
        # The full run most checks end in (RC without the rail mesh, the first period)
        # starts alongside; it is used only if the check picks exactly that, else ended.
        assert rc is not None
        if SPECULATE:
            job, dut0 = _start_main(rc, drv, lay, probes, seq, period, corner, vdd, work,
                                    statics_all, True)
            ahead = (job, dut0, rc, True, period)
        short = order[:RC_CHECK_STEPS] + carry_arcs()[:6]
        try:
            res = _variant_check([("c_", c, False), ("r_", rc, False), ("i_", rc, True)],
                                 drv, lay, short, period, corner, vdd, work, "rccheck")
        except BaseException:
            if ahead:
                ahead[0].cancel()
            raise
        f1, pct_rc = _diffs(res, "c_", "r_", "rc")
        f2, pct_rails = _diffs(res, "r_", "i_", "rails")
        fig.update(f1)
        fig.update(f2)
        fig["rc_check_steps"] = len(short)
        fig["rc_max_pct"] = round(pct_rc, 2)
        fig["rails_max_pct"] = round(pct_rails, 3)
        log.info("%s %s: RC check on %d steps: %s", name, corner, len(short),
                 ", ".join(f"{k}={v}" for k, v in {**f1, **f2}.items()))
        if pct_rc > RC_LIMIT_PCT:
            ex, ideal = rc, pct_rails <= RAILS_LIMIT_PCT
        chosen = "c_" if ex is c else ("i_" if ideal else "r_")
        period = check_period(res[chosen].settle_ns, period)
        fig["check_settle_ns"] = round(res[chosen].settle_ns, 3)
        fig["t_rccheck_s"] = round(time.monotonic() - t_chk, 1)
    t_runs = time.monotonic()
    t_spice = t_analysis = 0.0
    while True:
        log.info("%s %s: %d vectors at %.3g ns (%s netlist%s), one ngspice process",
                 name, corner, len(seq), period * 1e9, ex.mode,
                 ", rail R dropped" if ideal else "")
        t0 = time.monotonic()
        if ahead and ahead[2] is ex and ahead[3] == ideal and ahead[4] == period:
            log.info("%s %s: the full run started alongside the RC check is the one "
                     "chosen", name, corner)
            run, dut = ahead[0].result(), ahead[1]
            fig["run_ahead"] = "used"
            ahead = None
        else:
            if ahead:
                ahead[0].cancel()
                fig["run_ahead"] = "ended (other netlist or period chosen)"
                ahead = None
            run, dut = _main_run(ex, drv, lay, probes, seq, period, corner, vdd, work,
                                 statics_all, ideal)
        t1 = time.monotonic()
        an = analyse(run, seq, period, vdd, corner, "", dut.probes, lay.netlist, probes,
                     len(order))
        t_spice += t1 - t0
        t_analysis += time.monotonic() - t1
        log.info("%s %s: ngspice %.1f s, settle %.3f ns (%s), %d failing vectors", name,
                 corner, run.seconds, an.settle_ns, an.settle_vector, an.n_fail)
        fig[f"spice_{ex.mode}_{period * 1e9:g}ns_s"] = round(run.seconds, 1)
        fig[f"cpu_{ex.mode}_{period * 1e9:g}ns_s"] = round(run.cpu_seconds, 1)
        # a longer period only helps outputs that are still moving: a vector whose
        # outputs settled on a wrong value fails as it stands
        settled_wrong = any(s.wrong and s.settle_ns <= SETTLE_FRAC * period * 1e9
                            for s in an.steps)
        if an.settle_ns > SETTLE_FRAC * period * 1e9 and next_period(period) \
                and not settled_wrong:
            period = next_period(period)  # type: ignore[assignment]
            continue
        if ex is c and rc is not None and an.first_fail is None and "rc_confirm" not in fig:
            # C was chosen: confirm on the worst transitions of this run
            short = _worst_pairs(an, seq, RC_WORST) + carry_arcs()[:3]
            res = _variant_check([("c_", c, False), ("r_", rc, False)], drv, lay, short,
                                 period, corner, vdd, work, "rcconfirm")
            f3, pct = _diffs(res, "c_", "r_", "rcw")
            fig.update(f3)
            fig["rc_confirm"] = round(pct, 2)
            if pct > RC_LIMIT_PCT:
                log.info("%s %s: RC moves a worst-vector figure by %.2f %%: full run on "
                         "RC", name, corner, pct)
                ex, ideal = rc, float(fig.get("rails_max_pct", 0)) <= RAILS_LIMIT_PCT
                continue
        break
    fig["t_full_runs_s"] = round(t_spice, 1)          # waiting for the full-sequence run(s)
    fig["t_analysis_s"] = round(t_analysis, 1)
    fig["t_after_check_s"] = round(time.monotonic() - t_runs, 1)
    rc_used = ex is not c
    dc = _dc_currents(run)
    settled = an.settle_ns <= SETTLE_FRAC * period * 1e9
    floor = library.SWING_MIN_V.get(corner)
    weak = {k: v for k, v in an.levels.items() if floor is not None and v < floor}
    ok = an.first_fail is None and settled and len(dc) == len(statics_all) and not weak
    fig.update({
        "corner": corner, "vdd_V": vdd, "temp_C": TEMP_C, "netlist": ex.mode,
        "rc_used": str(rc_used), "rail_r_dropped": str(ideal and rc_used), "period_ns": round(period * 1e9, 3),
        "sample_ns": round(SAMPLE * period * 1e9, 3), "settle_ns": round(an.settle_ns, 3),
        "settle_vector": an.settle_vector,
        "vectors": len(order), "steps": len(seq), "failing_vectors": an.n_fail,
        "delay_ps": round(an.worst_delay_ps, 1), "worst_vector": an.worst_vector,
        "c0_c4_ps": round(an.c0_c4_ps, 1), "c0_c4_vector": an.c0_c4_vector,
        "energy_pJ": round(an.energy_pJ, 4), "energy_vpwr_pJ": round(an.energy_vpwr_pJ, 4),
        "energy_inputs_pJ": round(an.energy_inputs_pJ, 4),
        "devices": c.devices(), "split_nets": " ".join(split),
        "keepers_on": f"{kon} of {ktot}", "keeper_vector": describe(kvec),
    })
    if len(dc) == len(statics_all):
        fig["keeper_static_nA"] = float(f"{dc[len(statics)] * 1e9:.4g}")
        fig["leak_nA"] = float(f"{np.mean([dc[k] for k in range(len(statics))]) * 1e9:.4g}")
        fig["leak_max_nA"] = float(f"{max(dc[k] for k in range(len(statics))) * 1e9:.4g}")
    if lay.width_cols and lay.rows:
        fig["width_cols"] = lay.width_cols
        fig["rows"] = lay.rows
        fig["area_um2"] = round(lay.width_cols * TRACK / 1000 * lay.rows * H / 1000, 1)
    fig["wall_s"] = round(time.monotonic() - t_start, 1)
    fig["wall_sim_s"] = round(time.monotonic() - t_ext, 1)
    if an.first_fail:
        detail = f"{an.n_fail} of {len(seq)} vectors wrong; first: {an.first_fail}"
    elif not settled:
        detail = (f"outputs not settled by {SETTLE_FRAC:.0%} of the longest period "
                  f"{period * 1e9:g} ns (settle {an.settle_ns:.2f} ns)")
    elif weak:
        node, lvl = min(weak.items(), key=lambda kv: kv[1])
        detail = (f"{len(weak)} reduced-swing node(s) below the stated {floor:g} V high "
                  f"level at {corner}; lowest {node} {lvl:.3f} V")
    elif not ok:
        detail = "ngspice printed no DC operating points"
    else:
        detail = (f"{len(order)} vectors + {len(seq) - len(order)} C0 arcs ok at {corner}: "
                  f"delay {an.worst_delay_ps:.0f} ps, C0->C4 {an.c0_c4_ps:.0f} ps, "
                  f"{an.energy_pJ:.3f} pJ/op")
    res = SliceSim(name, corner, vdd, ok, detail, an.first_fail, fig, an.levels,
                   [s.delay_ps for s in an.steps if s.delay_ps is not None])
    if an.worst_step > 0:
        t = run.v("time")
        k = an.worst_step
        sel = (t >= (k - 0.1) * period) & (t <= (k + 1) * period)
        res.wave = {"t_ns": list(np.round((t[sel] - k * period) * 1e9, 5))}
        for p in inputs() + outputs():
            res.wave[p] = list(np.round(run.v(p.lower())[sel], 4))
    return res


# ---------------------------------------------------------------- reports

def write_slice_report(results: list[SliceSim], folder: Path) -> list[Path]:
    """reports/sim/<slice>.md, .csv and PNG plots for one slice (all its corners)."""
    from umpassadder.sim import plots
    folder.mkdir(parents=True, exist_ok=True)
    name = results[0].slice
    cols = ["corner", "ok", "netlist", "period_ns", "sample_ns", "settle_ns", "delay_ps",
            "c0_c4_ps", "energy_pJ", "energy_vpwr_pJ", "energy_inputs_pJ",
            "keeper_static_nA", "keepers_on", "leak_nA", "leak_max_nA", "failing_vectors",
            "rc_delay_pct", "rc_c0_c4_pct", "rc_energy_pct", "rc_used", "devices",
            "area_um2", "wall_s", "worst_vector", "c0_c4_vector", "split_nets"]
    csv_path = folder / f"{name}.csv"
    with csv_path.open("w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["slice"] + cols + ["min_high_V", "first_fail"])
        for r in results:
            w.writerow([name, *(("PASS" if r.ok else "FAIL") if c == "ok" else
                                r.figures.get(c, "") for c in cols),
                        " ".join(f"{k}={v}" for k, v in sorted(r.levels.items())),
                        r.first_fail or ""])
    paths = [csv_path]
    pngs = plots.slice_plots(results, folder)
    paths += pngs
    lines = [f"# {name}: all {2 ** (2 * BITS + 1)} vectors on the extracted layout", "",
             "Produced by `umpassadder sim` (src/umpassadder/sim/slicesim.py; method in its "
             "docstring). Conditions: SKY130 g5v0d10v5, "
             f"T {TEMP_C:g} C; Magic hierarchical extraction with C; inputs: ideal source, "
             f"{EDGE * 1e12:.0f} ps edge, through a {DRIVER} each (own supply); "
             f"{C_OUT * 1e15:.0f} fF on each output; outputs sampled at {SAMPLE:.0%} of the "
             f"period and checked against A + B + C0 (within {BAND:.0%} VDD of the rail).",
             "Delay: first changing slice input pin at VDD/2 to the last output crossing VDD/2 "
             "in that vector. Energy per operation: slice VPWR plus what the drivers deliver "
             "into the slice inputs, averaged over the 512 vectors. Keeper static: DC I(VPWR) "
             "in the state with the most keepers on. Leakage: DC I(VPWR), mean (and max) over "
             f"{N_STATIC} static states.", ""]
    same = {str(r.figures["same_layout_as"]) for r in results if r.figures.get("same_layout_as")}
    if same:
        lines += [f"The layout of {name} is identical to that of {', '.join(sorted(same))} "
                  "(same cells, placement and routing), so it was simulated once and these "
                  "are those runs.", ""]
    lines += ["| " + " | ".join(cols) + " |", "|" + "---|" * len(cols)]
    for r in results:
        lines.append("| " + " | ".join(("PASS" if r.ok else "FAIL") if c == "ok"
                                         else str(r.figures.get(c, "")) for c in cols) + " |")
    lines += ["", "## Parasitic R", "",
              "A short sequence runs on the C extraction, the RC extraction and the RC "
              "extraction without the VGND/VPWR resistor mesh, in parallel processes; the "
              f"full run uses RC if RC moves the worst delay, the C0->C4 delay or the energy by "
              f"more than {RC_LIMIT_PCT:g} % (and drops the rail mesh only if that moves "
              f"nothing by more than {RAILS_LIMIT_PCT:g} %). If C is kept, the worst "
              "transitions of the full run are re-run on C and RC to confirm.", ""]
    for r in results:
        f = r.figures
        if "rc_delay_c" in f:
            lines.append(
                f"- {r.corner} ({f.get('rc_check_steps', '?')} steps: the first vectors of the "
                f"order + 6 C0 arc steps): worst delay C "
                f"{f.get('rc_delay_c')} / RC {f.get('rc_delay_r')} ps ({f.get('rc_delay_pct')} %), "
                f"C0->C4 C {f.get('rc_c0_c4_c')} / RC {f.get('rc_c0_c4_r')} ps "
                f"({f.get('rc_c0_c4_pct')} %), energy C {f.get('rc_energy_c')} / RC "
                f"{f.get('rc_energy_r')} pJ ({f.get('rc_energy_pct')} %); RC with the VGND/VPWR "
                f"resistor mesh dropped differs from full RC by at most {f.get('rails_max_pct')} % "
                f"-> full run on {'RC' if f.get('rc_used') == 'True' else 'C'}"
                f"{' (rail mesh dropped)' if f.get('rail_r_dropped') == 'True' else ''}.")
        if "rc_confirm" in f:
            lines.append(f"- {r.corner}: C chosen; worst transitions re-run on C and RC: "
                         f"{f['rc_confirm']} % (limit {RC_LIMIT_PCT:g} %).")
    order = vector_order()
    outs = [expected(v) for v in order]
    hist: dict[int, int] = {}
    for k in range(1, len(order)):
        d = _dist(outs[k], outs[k - 1])
        hist[d] = hist.get(d, 0) + 1
    lines += ["", "Vector order: each vector follows the unused vector whose outputs differ "
              "most; outputs changed per step: " + ", ".join(
                  f"{n} of 5 in {c} steps" for n, c in sorted(hist.items(), reverse=True)) +
              " (the optimum: all five flip only between output words s and 31 - s).",
              "", "## Reduced-swing nodes: minimum high level (V) at the sample point", "",
              "Outputs of NMOS pass cells (umpa_n1/umpa_n2), TG outputs fed by them, and the "
              "internal pass node X of umpa_n1b, read at the sample point of every vector "
              "where the node is 1; nodes that drive a restoring inverter are pulled to VDD "
              "by its keeper.", "",
              "| node | " + " | ".join(r.corner for r in results) + " |",
              "|---|" + "---|" * len(results)]
    labels = sorted({k for r in results for k in r.levels})
    for lab in labels:
        lines.append(f"| {lab} | " + " | ".join(str(r.levels.get(lab, "")) for r in results)
                     + " |")
    lines += ["", "## Result per corner", ""]
    for r in results:
        lines.append(f"- {r.corner}: {'PASS' if r.ok else 'FAIL'}: {r.detail} "
                     f"(wall {r.figures.get('wall_s')} s)")
    lines += ["", "Plots: " + ", ".join(p.name for p in pngs)]
    md = folder / f"{name}.md"
    md.write_text("\n".join(lines) + "\n")
    return [md] + paths
