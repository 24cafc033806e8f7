"""A conditional-sum macro signed off in ngspice: its RC extraction on the N-bit bench
(``sim.adder32``) at one corner in one session, every sum and the carry checked on every
vector, and the high level of every reduced-swing node recorded in the same session.

    m = simulate("csa8_hybrid", folder, work, "tt")      # folder: Macro.write's output
    m.ok, m.line(), m.levels                            # figures as Result32's, + levels

Vectors: the bench's directed ones (the carry walks C0 -> C{n} and B0 -> C{n} rising and
falling with A all ones, two of alternating sums), then ``RANDOM`` = 24 random vectors
from ``random.Random(SEED)`` (SEED = ``sim.adder32.SEED``): 31 vectors, about 1 CPU-s
each on csa8 RC.  With 24 every reduced-swing node of csa8_hybrid is high in at least 6
vectors (8 random: one node in 1).  The session runs at the first of ``adder32.PERIODS``
where every output is right and settled (a slow output reads wrong, so a wrong or
unsettled run moves to the next period; at the last one it is the result): one session
per corner when the first period holds.

Reduced-swing nodes (``reduced_swing``): the rule of ``sim.slicevectors.
reduced_swing_probes`` on the macro's flat netlist (``macros.netlists.flat_netlist``):
outputs of NMOS pass cells (``SPEC.reduced_swing``), TG outputs fed by them, and the
internal pass node of every cell with ``SPEC.extra["internal_reduced_swing"]``.  Each is
found in the flattened extraction (``sim.macroext``: Magic flattens, then extracts;
``locate``).  There a node is named by one of its labels, a pin's dotted path
(``blk1.x22.Y``; ``a_<x>_<y>`` without a label), cut by R into segments ``.t<k>`` /
``.n<k>`` that resistors join; its other labels are only in the flattened layout's one
.ext file (``equiv`` lines, ``labels``), read for them: one name per node is too few
to tell that every pin of a net is on it (no hierarchical .ext, no alias file, no
second Magic run).  A flat instance ``b{k}_x`` is ``blk{k}.x``, a column stage cell the
``col{k}.<name>`` whose pin labels the layout has (``layout_paths``); a pin is the node
of its label ``<path>.<pin>`` with every segment its resistors join; every pin of the
net must land in that one node and no pin of another net in it.  An internal node (no
label) is the node a keeper pulls up: the pfet gated by the cell's output with VPWR on
one side, whose other side gates an nfet onto that output and meets each data pin of
the instance through a transistor (its pass devices), holding no pin.  The segment
probed: the driver's pin where R left its label a segment, else the one bearing the
node's name, else the first by name (no DC current flows along a net at the sample
point: its segments read alike).  A node not found, found twice, or mixed with another
net stops the run (CheckFailed).  The chosen nodes become extra ports of the extracted
subcircuit (``<name>.probed.spice``), written to the raw file by the bench.

Check: at the bench's sample point of every vector (``SAMPLE_BEFORE_NS`` before the end
of its period, where the sums are checked) where a node's logic value
(``sim.slicevectors.evaluate``) is 1, its level must be at least
``cells.library.SWING_MIN_V`` of the corner; a node below fails the run, named with the
vector and the level, and a node never high on the vectors is unchecked, which fails
too.  The minimum per node is reported.  The raw file must hold every vector, finite,
on one time axis reaching the end of the run, or the run fails.
"""
from __future__ import annotations

import logging
import re
from collections.abc import Iterable
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from umpassadder.cells import library
from umpassadder.errors import CheckFailed, UserError
from umpassadder.sim import adder32 as s32
from umpassadder.sim.netlist import net_of, parse
from umpassadder.sim.slicevectors import Probe, evaluate, pins, reduced_swing_probes
from umpassadder.slices.netlist import SliceNetlist
from umpassadder.tech import corners as cn

log = logging.getLogger(__name__)

RANDOM = 24                # random vectors per corner (module docstring)
SEED = s32.SEED
SAMPLE_BEFORE_NS = 0.05    # the sample point of sim.adder32.analyse
RECORD = ("C0", "B0")      # bench inputs written beside the outputs (the walks' edges)


# ------------------------------------------------------------------ the nodes to probe
class _PinPorts:
    """A flat extraction names every pin by its own path: the port of a pin is the pin.
    (No devices: the internal nodes are found on the flat netlist, ``locate``.)"""

    def port_of(self, pin: str) -> str:
        return pin

    def devices(self) -> list:
        return []


def reduced_swing(flat: SliceNetlist) -> list[Probe]:
    """Every reduced-swing node of the flat netlist (module docstring): pin nodes as
    ``slicevectors.reduced_swing_probes`` finds them, then each internal pass node
    (``<inst>.<node>``, logic value the inverse of the cell's output)."""
    out = reduced_swing_probes(flat, {i.cell: _PinPorts() for i in flat.instances})
    for inst in flat.instances:
        spec = library.spec(inst.cell)
        if "internal_reduced_swing" in spec.extra:
            out.append(Probe(f"{inst.name}.{spec.extra['internal_reduced_swing']}", inst.name,
                             "", None, inverse_of=inst.conn[spec.outputs[0]]))
    return out


_LINE = re.compile(r'(?m)^(node|substrate|equiv) "([^"]+)"(?: "([^"]+)")?')


def labels(ext: Path) -> dict[str, str]:
    """Every label of the flattened layout -> the name Magic kept for its node, read from
    its one .ext file (``node`` and ``substrate`` lines name the nodes, ``equiv`` lines
    put the other labels on them; ``#`` dropped, as the netlist drops it)."""
    if not Path(ext).is_file():
        raise CheckFailed(f"no {ext}: the flattened extraction left no .ext file")
    parent: dict[str, str] = {}

    def find(x: str) -> str:
        parent.setdefault(x, x)
        while parent[x] != x:
            parent[x] = parent[parent[x]]
            x = parent[x]
        return x
    named: set[str] = set()
    for m in _LINE.finditer(Path(ext).read_text()):
        a = m.group(2).rstrip("#")
        if m.group(1) == "equiv":
            ra, rb = find(a), find((m.group(3) or a).rstrip("#"))
            if ra != rb:
                parent[max(ra, rb)] = min(ra, rb)
        else:
            find(a)
            named.add(a)
    if not named:
        raise CheckFailed(f"{ext}: no node lines")
    # one name per node: the node line's (the smallest if equiv lines joined several)
    keep: dict[str, str] = {}
    for n in sorted(named):
        keep.setdefault(find(n), n)
    return {x: keep.get(find(x), find(x)) for x in parent}


def layout_paths(names: Iterable[str], top: str, flat: SliceNetlist) -> dict[str, str]:
    """Flat instance name -> its layout path (``b1_x5`` -> ``blk1.x5``; ``s_C4_0`` -> the
    ``col<k>.s_C4_0`` whose pin labels the layout has), from the flattened layout's
    labels ``<cell instance>.<leaf instance>.<pin>``."""
    placed: dict[str, set[str]] = {}
    for n in names:
        parts = n.split(".")
        if len(parts) == 3:
            placed.setdefault(parts[0], set()).add(parts[1])
    out: dict[str, str] = {}
    for inst in flat.instances:
        m = re.fullmatch(r"b(\d+)_(.+)", inst.name)
        if m and m.group(2) in placed.get(f"blk{m.group(1)}", ()):
            out[inst.name] = f"blk{m.group(1)}.{m.group(2)}"
            continue
        where = [p for p, leaves in sorted(placed.items()) if inst.name in leaves]
        if len(where) != 1:
            raise CheckFailed(f"{top}: flat instance {inst.name} is placed in "
                              f"{len(where)} cells of the layout ({', '.join(where)})")
        out[inst.name] = f"{where[0]}.{inst.name}"
    return out


class _Nets:
    """The flat extracted netlist's nodes joined by its resistors (one entry per net)."""

    def __init__(self, body: list[str]) -> None:
        self.parent: dict[str, str] = {}
        self.devices: list[tuple[str, list[str]]] = []       # model, (d, g, s, b)
        for line in body:
            tok = line.split()
            kind = tok[0][0].upper() if tok else ""
            if kind == "R" and len(tok) >= 4:
                self._union(tok[1], tok[2])
            elif kind == "X":
                pos = [t for t in tok[1:] if "=" not in t]
                if len(pos) >= 5:
                    for n in pos[:4]:
                        self.find(n)
                    self.devices.append((pos[4], pos[:4]))
        self.members: dict[str, list[str]] = {}
        for n in sorted(self.parent):
            self.members.setdefault(self.find(n), []).append(n)

    def find(self, x: str) -> str:
        self.parent.setdefault(x, x)
        while self.parent[x] != x:
            self.parent[x] = self.parent[self.parent[x]]
            x = self.parent[x]
        return x

    def _union(self, a: str, b: str) -> None:
        ra, rb = self.find(a), self.find(b)
        if ra != rb:
            self.parent[ra] = rb


def locate(sub_body: list[str], ports: list[str], flat: SliceNetlist, probes: list[Probe],
           paths: dict[str, str], alias: dict[str, str]) -> dict[str, str]:
    """Probe label -> the extracted node to probe (module docstring); CheckFailed when a
    node is missing, ambiguous or joined to another net.  ``alias``: ``labels``."""
    nets = _Nets(sub_body)
    by_key: dict[str, set[str]] = {}                       # node name -> nets (roots)
    for n in nets.parent:
        base = net_of(n)
        by_key.setdefault(alias.get(base, base), set()).add(nets.find(n))
    by_inst = {i.name: i for i in flat.instances}

    def net_at(inst: str, pin: str) -> str | None:
        name = f"{paths[inst]}.{pin}"
        roots = by_key.get(alias.get(name, name), set())
        if len(roots) > 1:
            raise CheckFailed(f"{name}: {len(roots)} unconnected nodes in the extraction")
        return next(iter(roots), None)

    owner: dict[str, set[str]] = {}                        # root -> flat nets on it
    for inst in flat.instances:
        for pin, net in inst.conn.items():
            root = net_at(inst.name, pin)
            if root is not None:
                owner.setdefault(root, set()).add(net)
    port_set = set(ports)
    flat_nets = flat.nets()
    out: dict[str, str] = {}
    for p in probes:
        if p.net is not None:
            roots = {net_at(i.name, pin) for i, pin in flat_nets[p.net]}
            if None in roots or len(roots) != 1:
                raise CheckFailed(f"reduced-swing net {p.net}: its pins are on "
                                  f"{len(roots - {None})} extracted nodes"
                                  f"{' (a pin not found)' if None in roots else ''}")
            root = roots.pop()
            assert root is not None
            if owner[root] != {p.net}:
                raise CheckFailed(f"reduced-swing net {p.net}: its extracted node also "
                                  f"holds {', '.join(sorted(owner[root] - {p.net}))}")
        else:
            root = _keeper_node(nets, by_inst[p.inst], paths[p.inst], net_at, port_set, p.label)
            if owner.get(root):
                raise CheckFailed(f"{p.label}: its extracted node also holds "
                                  f"{', '.join(sorted(owner[root]))}")
        cands = [n for n in nets.members[root] if n not in port_set]
        if not cands:
            raise CheckFailed(f"{p.label}: its extracted node is a port of the layout")
        pin = f"{paths[p.inst]}.{p.port}" if p.net is not None else None
        out[p.label] = min(cands, key=lambda n: (n != pin, alias.get(n, n) != n or
                                                 net_of(n) != n, n))
    return out


def _keeper_node(nets: _Nets, inst, path: str, net_at, ports: set[str], label: str) -> str:
    """The node the keeper of ``inst`` pulls up (module docstring)."""
    spec = library.spec(inst.cell)
    y = net_at(inst.name, spec.outputs[0])
    data = [net_at(inst.name, p) for p in spec.inputs if p != "S" and spec.partner(p) is None]
    vpwr = nets.find("VPWR") if "VPWR" in ports else None
    if y is None or vpwr is None or not data or None in data:
        raise CheckFailed(f"{label}: no extracted node for {path}.{spec.outputs[0]}, its "
                          "data pins or VPWR")
    channels = {frozenset((nets.find(n[0]), nets.find(n[2]))) for _m, n in nets.devices}
    found = set()
    for model, (d, g, s, _b) in nets.devices:
        if "pfet" not in model or nets.find(g) != y:
            continue
        sides = {nets.find(d), nets.find(s)}
        if vpwr not in sides or len(sides) != 2:
            continue
        (k,) = sides - {vpwr}
        if any("nfet" in m and nets.find(n[1]) == k and y in (nets.find(n[0]), nets.find(n[2]))
               for m, n in nets.devices) and \
                all(frozenset((k, dn)) in channels for dn in data):
            found.add(k)
    if len(found) != 1:
        raise CheckFailed(f"{label}: {len(found)} keeper nodes found in {path}")
    return found.pop()


def probed_netlist(netlist: Path, top: str, bits: int, nodes: list[str], out: Path) -> Path:
    """A copy of the wrapped extraction whose layout subcircuit exports ``nodes`` and
    whose wrapper ``top`` takes them as ``rs_<k>`` after VPWR VGND."""
    text = netlist.read_text()
    sub = parse(netlist, f"{top}_layout")
    head = re.compile(rf"(?m)^\.subckt {re.escape(top)}_layout .*(?:\n\+.*)*$")
    wrap = re.compile(rf"(?ms)^\.subckt {re.escape(top)} .*?^\.ends\s*$")
    if len(head.findall(text)) != 1 or len(wrap.findall(text)) != 1:
        raise CheckFailed(f"{netlist}: not a wrapped extraction of {top}")
    if len(set(nodes)) != len(nodes) or set(nodes) & set(sub.ports):
        raise CheckFailed(f"{top}: the probed nodes repeat or are ports already")
    ports = sub.ports + list(nodes)
    lines = [f".subckt {top}_layout " + " ".join(ports[:12])]
    lines += ["+ " + " ".join(ports[k:k + 12]) for k in range(12, len(ports), 12)]
    text = head.sub(lambda _m: "\n".join(lines), text)
    ins, outs = s32.ports(bits)
    rs = [f"rs_{k}" for k in range(len(nodes))]
    text = wrap.sub(lambda _m: "\n".join([
        f".subckt {top} {' '.join(ins + outs + list(s32.SUPPLIES) + rs)}",
        f"Xlayout {' '.join(sub.ports + rs)} {top}_layout", ".ends"]), text)
    tmp = out.with_suffix(".tmp")
    tmp.write_text(text)
    tmp.replace(out)
    return out


# ------------------------------------------------------------------ the levels
def highs(flat: SliceNetlist, probes: list[Probe], seq: list[s32.Vector],
          bits: int) -> dict[str, list[int]]:
    """Logic value of every probe on every vector (the flat netlist's logic)."""
    vals = [evaluate(flat, pins(v, bits)) for v in seq]
    out: dict[str, list[int]] = {}
    for p in probes:
        if p.net is not None:
            out[p.label] = [val[p.net] for val in vals]
        else:
            out[p.label] = [1 - val[p.inverse_of] for val in vals]
    return out


def levels(t: np.ndarray, waves: dict[str, np.ndarray], high: dict[str, list[int]],
           seq: list[s32.Vector], period_ns: float, floor: float
           ) -> tuple[dict[str, tuple[float, int]], list[str], list[str]]:
    """(label -> (lowest level at a sample where the node is 1, its vector), the nodes
    below ``floor`` with vector and level, the nodes never 1)."""
    per = period_ns * 1e-9
    idx = [min(int(t.searchsorted((k + 1) * per - SAMPLE_BEFORE_NS * 1e-9)), len(t) - 1)
           for k in range(len(seq))]
    mins: dict[str, tuple[float, int]] = {}
    low: list[str] = []
    never: list[str] = []
    for label, bits in high.items():
        w = waves[label]
        at = [(float(w[idx[k]]), k) for k, b in enumerate(bits) if b == 1]
        if not at:
            never.append(label)
            continue
        lvl, k = min(at)
        mins[label] = (round(lvl, 4), k)
        under = [(v, j) for v, j in at if v < floor]
        if under:
            v = seq[k]
            low.append(f"{label} {lvl:.3f} V < {floor:g} V at vector {k} "
                       f"({v[0]:#x} + {v[1]:#x} + {v[2]}), {len(under)} of {len(at)} "
                       f"high samples below")
    return mins, low, never


@dataclass
class MacroSim:
    """One corner of the sign-off (times in ns, energy in pJ per random vector, levels
    in V; ``levels``: label -> lowest high level; ``nodes``: label -> extracted node)."""

    top: str
    corner: str
    vdd: float
    period_ns: float
    seed: int
    vectors: int
    n_random: int
    sessions: int = 1
    wrong: list[str] = field(default_factory=list)
    unsettled: list[str] = field(default_factory=list)
    worst_delay_ns: float = 0.0
    worst_vector: str = ""
    c0_rise_ns: float | None = None
    c0_fall_ns: float | None = None
    b0_rise_ns: float | None = None
    b0_fall_ns: float | None = None
    energy_pj: float = 0.0
    cpu_s: float = 0.0
    wall_s: float = 0.0
    floor_v: float = 0.0
    levels: dict[str, float] = field(default_factory=dict)
    level_vector: dict[str, int] = field(default_factory=dict)
    nodes: dict[str, str] = field(default_factory=dict)
    low: list[str] = field(default_factory=list)
    unchecked: list[str] = field(default_factory=list)

    @property
    def min_level(self) -> tuple[str, float] | None:
        """(node, level) of the lowest high level of any reduced-swing node."""
        if not self.levels:
            return None
        return min(self.levels.items(), key=lambda kv: (kv[1], kv[0]))

    @property
    def ok(self) -> bool:
        return (self.vectors > 0 and not self.wrong and not self.unsettled
                and None not in (self.c0_rise_ns, self.c0_fall_ns, self.b0_rise_ns,
                                 self.b0_fall_ns)
                and bool(self.nodes) and not self.low and not self.unchecked
                and set(self.levels) == set(self.nodes))

    def line(self) -> str:
        lo = self.min_level
        n = self.top.split("_")[0].removeprefix("csa")
        return (f"{self.top} {self.corner} {self.vdd:g} V: {self.vectors} vectors "
                f"({self.n_random} random, seed {self.seed}), period {self.period_ns:g} ns, "
                f"{len(self.wrong)} wrong outputs, worst delay {self.worst_delay_ns:.3f} ns, "
                f"C0->C{n} rise/fall {self.c0_rise_ns} / {self.c0_fall_ns} ns, "
                f"B0->C{n} rise/fall {self.b0_rise_ns} / {self.b0_fall_ns} ns, "
                f"energy {self.energy_pj:.3f} pJ/op, reduced swing: {len(self.nodes)} nodes, "
                f"lowest {f'{lo[1]:.3f} V ({lo[0]})' if lo else 'none'}, floor "
                f"{self.floor_v:g} V, {len(self.low)} below, {len(self.unchecked)} unchecked, "
                f"{self.cpu_s:.0f} CPU-s")

    def to_dict(self) -> dict:
        return asdict(self)


# ------------------------------------------------------------------ running
@dataclass
class Prepared:
    """A built macro extracted, its reduced-swing nodes found and brought out."""

    top: str
    bits: int
    flat: SliceNetlist
    probes: list[Probe]
    nodes: dict[str, str]
    netlist: Path


def prepare(name: str, folder: Path, work: Path) -> Prepared:
    """Extract the macro built in ``folder`` (RC) and bring its reduced-swing nodes out."""
    from umpassadder.macros.macro import parse_name
    from umpassadder.macros.netlists import design, flat_netlist
    from umpassadder.sim import macroext
    bits, style = parse_name(name)
    info = macroext.built_macro(Path(folder), name)
    if (info.get("bits"), info.get("style")) != (bits, style):
        raise UserError(f"{folder}: {name}.macro.json describes {info.get('bits')} bits, "
                        f"style {info.get('style')}")
    work = Path(work).resolve()
    netlist = macroext.extract(name, Path(folder), work, "rc")
    flat = flat_netlist(design(name, style, bits))
    probes = reduced_swing(flat)
    sub = parse(netlist, f"{name}_layout")
    alias = labels(macroext.ext_file(work, name, "rc"))
    nodes = locate(sub.body, sub.ports, flat, probes, layout_paths(alias, name, flat), alias)
    log.info("%s: %d reduced-swing nodes found in the extraction", name, len(nodes))
    probed = probed_netlist(netlist, name, bits, [nodes[p.label] for p in probes],
                            work / f"{name}.probed.spice")
    return Prepared(name, bits, flat, probes, nodes, probed)


def _checked(run, names: list[str], tstop: float, where: str) -> None:
    """The raw file holds every vector on one time axis that reaches ``tstop``, finite."""
    t = run.v("time")
    arrays = [run.v(n) for n in names]
    if len(t) < 2 or any(len(a) != len(t) for a in arrays):
        raise CheckFailed(f"{where}: the raw file's vectors differ in length")
    if not all(np.all(np.isfinite(a)) for a in [t, *arrays]) or np.any(np.diff(t) < 0):
        raise CheckFailed(f"{where}: the raw file holds values that are not a waveform")
    if t[-1] < tstop * (1 - 1e-9):
        raise CheckFailed(f"{where}: the raw file ends at {t[-1] * 1e9:.3f} ns of "
                          f"{tstop * 1e9:g} ns")


def run(prep: Prepared, work: Path, corner: str, vdd: float = 3.3, n_random: int = RANDOM,
        seed: int = SEED, periods: tuple[float, ...] = s32.PERIODS) -> MacroSim:
    """One corner (module docstring): sessions at the periods in turn until every output
    is right and settled; the levels of the last session."""
    if corner not in s32.CORNERS:
        raise UserError(f"unknown corner {corner!r} (choose {', '.join(s32.CORNERS)})")
    floor = library.SWING_MIN_V[cn.id_of(corner, vdd)]
    _ins, outs = s32.ports(prep.bits)
    rs = [f"rs_{k}" for k in range(len(prep.probes))]
    if not periods:
        raise UserError("no period to run at")
    cpu = wall = 0.0
    for n, period in enumerate(periods, 1):
        where = f"{prep.top} {corner} at {period:g} ns"
        try:
            res, spice, seq = s32.session(prep.netlist, prep.top, prep.bits,
                                          Path(work) / f"p{period:g}", corner, vdd, n_random,
                                          seed, period, probes=rs, record=RECORD)
        except (ValueError, IndexError, OSError, EOFError) as exc:
            raise CheckFailed(f"{where}: unreadable ngspice output "
                              f"({type(exc).__name__}: {exc})") from None
        _checked(spice, ["i(vpwr)", *outs, *RECORD, *rs], len(seq) * period * 1e-9, where)
        cpu, wall = cpu + res.cpu_s, wall + res.wall_s
        if not res.wrong and not res.unsettled:
            break
        log.info("%s: %d wrong, %d not settled", where, len(res.wrong), len(res.unsettled))
    waves = {p.label: spice.v(r) for p, r in zip(prep.probes, rs)}
    mins, low, never = levels(spice.v("time"), waves, highs(prep.flat, prep.probes, seq,
                                                            prep.bits), seq, period, floor)
    figs = {k: v for k, v in asdict(res).items() if k in MacroSim.__dataclass_fields__}
    figs.update(cpu_s=round(cpu, 1), wall_s=round(wall, 1))
    out = MacroSim(**figs, sessions=n, floor_v=floor,
                   levels={k: v[0] for k, v in mins.items()},
                   level_vector={k: v[1] for k, v in mins.items()}, nodes=dict(prep.nodes),
                   low=low, unchecked=never)
    log.info("%s", out.line())
    return out


def simulate(name: str, folder: Path, work: Path, corner: str, vdd: float = 3.3,
             n_random: int = RANDOM, seed: int = SEED) -> MacroSim:
    """Extract the macro built in ``folder`` and sign it off at one corner (module
    docstring); work files under ``work``."""
    if corner not in s32.CORNERS:
        raise UserError(f"unknown corner {corner!r} (choose {', '.join(s32.CORNERS)})")
    cn.id_of(corner, vdd)
    prep = prepare(name, folder, work)
    return run(prep, Path(work) / f"{corner}_{vdd:g}V", corner, vdd, n_random, seed)
