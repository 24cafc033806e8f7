"""A built slice for the benches: its layout (a built folder or a fresh build), Magic
extraction with C or R and C, parsed per subcircuit, and the flattening of the top cell
into a bench with stable node names."""
from __future__ import annotations

import json
import logging
import re
import shutil
import tempfile
from dataclasses import dataclass
from pathlib import Path

from umpassadder.cells import library
from umpassadder.errors import CheckFailed, UserError
from umpassadder.sim.netlist import Subckt, net_of, parse
from umpassadder.slices.netlist import SliceNetlist
from umpassadder.verify import magic_flow as mf
from umpassadder.verify.slice_checks import search_dirs
from umpassadder.sim.sliceconfig import BITS
from umpassadder.sim.slicevectors import inputs, outputs

log = logging.getLogger(__name__)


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
