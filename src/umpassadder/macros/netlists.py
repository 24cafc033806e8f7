"""The conditional-sum macro as netlists: the block, the carry column, the whole.

Logic (A Pass-transistor Logic Design Method for Adders and Application Examples,
sec. 7.1): ``N = 4 m`` bits are ``m`` identical 4-bit carry-select blocks.  Block ``k``
(bits 4k .. 4k+3) computes its sums with its real carry-in ``C{4k}`` selecting nearest
the outputs and exports its carry-out for carry-in 0 and 1 (``G{k}_0`` / ``G{k}_1``).
The carry column forms the real carries in powers of two, the latest carry selecting
nearest the output:

* ``C{4j} = C{4i} ? P[i,j)_1 : P[i,j)_0`` with ``i = j / 2`` when ``j`` is a power of two
  (C4 from C0, C8 from C4, C16 from C8, C32 from C16: the carry path) and
  ``i = j - lowbit(j)`` otherwise (C12 from C8, C20 and C24 from C16, C28 from C24);
* ``P[i,j)_v`` (carry out of blocks i .. j-1 for carry-in v into block i) is ``G{i}_v``
  for one block, else ``P[i,h)_v ? P[h,j)_1 : P[h,j)_0`` with ``h = (i + j) / 2``.

The block comes from its BDD (``logic.blockbdd``: csa4's diagram after replacement with
the carry-out as the pair C40 / C41 and ``C4 = C0 ? C41 : C40``), mapped by the slices'
mapper (``slices.mapping``) and proved as a whole 4-bit adder.  The mapper's cone that
forms C4 from C0 and the pair -- the pass node selected by C0 and its output inverters
-- is the *stage*: it leaves the block, and every select of the carry column is a copy
of it (a node whose select complement was a shared pin takes the cell with its own
select inverter).  The flat netlist of the macro (every block and stage, nets named
per block) is proved equal to the N-bit adder on its transistors before anything is
drawn (``macros.macro``).
"""
from __future__ import annotations

import logging
from dataclasses import dataclass, field

from umpassadder.cells import library
from umpassadder.errors import CheckFailed, UserError
from umpassadder.slices.mapping import STYLES, Mapping, balance_rows, map_diagram
from umpassadder.slices.netlist import Instance, Port, SliceNetlist

log = logging.getLogger(__name__)

BLOCK_BITS = 4
# the block's seam to the carry column (right ports) and its pair outputs
BLOCK_CI, BLOCK_G = "CI", ("G0", "G1")
# a shared-select cell of the stage -> the same node with its select inverter inside
OWN_SELECT = {"umpa_n1sb": "umpa_n1", "umpa_c1sb": "umpa_c1", "umpa_n1bsb": "umpa_n1b"}


def check_style(style: str) -> str:
    if style not in STYLES:
        raise UserError(f"unknown style {style!r} (choose {', '.join(STYLES)})")
    return style


def block_mapping(style: str) -> Mapping:
    """The block's BDD mapped onto leaf cells in ``style``; proved (switch network and
    flat transistors) as the 4-bit adder it still is with its carry stage."""
    from umpassadder.logic.blockbdd import block_diagram
    from umpassadder.slices.slice import Slice
    check_style(style)
    m = map_diagram(block_diagram(), style, f"blk{BLOCK_BITS}_{style}")
    Slice(m.netlist.name, m.netlist, m.network, m.choices).prove()
    return m


@dataclass
class Stage:
    """The mapper's select of C4 by C0 and its output inverters, as cells to copy: each
    instance (cell, pin -> role); roles ``sel``, ``d0``, ``d1``, ``out`` or an inner net."""

    cells: list[tuple[str, dict[str, str]]]

    def instances(self, prefix: str, sel: str, d0: str, d1: str, out: str,
                  rows: tuple[int, int]) -> list[Instance]:
        """The stage's cells wired to these nets: the node and its inner inverters in
        ``rows[0]``, the output driver in ``rows[1]``."""
        role = {"sel": sel, "d0": d0, "d1": d1, "out": out}
        out_insts = []
        for k, (cell, conn) in enumerate(self.cells):
            last = k == len(self.cells) - 1
            nets = {p: role.get(r, f"{prefix}_{r}") for p, r in conn.items()}
            out_insts.append(Instance(f"{prefix}_{k}", cell, rows[1] if last else rows[0], nets,
                                      note="carry-column select"))
        return out_insts


def split_block(m: Mapping) -> tuple[SliceNetlist, Stage]:
    """The mapped block without its carry stage, and the stage (module docstring)."""
    nl = m.netlist
    n = BLOCK_BITS
    drivers = {net: i for i in nl.instances for p, net in i.conn.items()
               if p in library.spec(i.cell).outputs}
    boundary = {"C0", "C40", "C41"}
    cone: list[Instance] = []
    todo = [f"C{n}"]
    seen: set[str] = set()
    while todo:
        net = todo.pop()
        if net in seen or net in boundary:
            continue
        seen.add(net)
        inst = drivers.get(net)
        if inst is None:
            raise CheckFailed(f"{nl.name}: the carry stage reaches {net}, which no cell drives")
        if inst not in cone:
            cone.append(inst)
        spec = library.spec(inst.cell)
        todo += [inst.conn[p] for p in spec.inputs if p != "SB"]
    nodes = [i for i in cone if library.spec(i.cell).kind.startswith("pass")]
    if len(nodes) != 1 or nodes[0].conn["S"] != "C0" or \
            (nodes[0].conn["D0"], nodes[0].conn["D1"]) != ("C40", "C41"):
        raise CheckFailed(f"{nl.name}: the carry stage is not one C0 select of C40 / C41 "
                          f"({', '.join(i.name for i in cone)})")
    node = nodes[0]
    # inputs first, the output driver last
    order = [node] + [i for i in _chain(cone, node)]
    role = {"C0": "sel", "C40": "d0", "C41": "d1", f"C{n}": "out"}
    cells = []
    for inst in order:
        cell = OWN_SELECT.get(inst.cell, inst.cell)
        conn = {p: role.get(net, net) for p, net in inst.conn.items() if p != "SB"}
        cells.append((cell, conn))
    stage = Stage(cells)
    block = SliceNetlist(f"csb{n}_{m.netlist.name.split('_', 1)[1]}", nl.rows)
    for inst in nl.instances:
        if inst in cone:
            continue
        conn = {p: {"C0": BLOCK_CI, "C40": BLOCK_G[0], "C41": BLOCK_G[1]}.get(v, v)
                for p, v in inst.conn.items()}
        block.add(Instance(inst.name, inst.cell, inst.row, conn, inst.note))
    for p in nl.ports:
        if p.side == "left":
            block.ports.append(Port(p.name, p.direction, p.side, p.row))
    # the stage's cells have left their rows: even the rows out again (the mapper's rule)
    balance_rows(block)
    ci_rows = [i.row for i in block.instances if BLOCK_CI in i.conn.values()]
    out_pin = {i.conn[p]: i for i in block.instances for p in library.spec(i.cell).outputs}
    g_rows = {g: out_pin[g].row for g in BLOCK_G}
    block.ports.append(Port(BLOCK_CI, "input", "right", min(ci_rows)))
    for g in BLOCK_G:
        block.ports.append(Port(g, "output", "right", g_rows[g]))
    block.validate()
    return block, stage


def _chain(cone: list[Instance], node: Instance) -> list[Instance]:
    """The cone's inverters from the node's output to the carry, in signal order."""
    out, net = [], node.conn.get("Y") or node.conn.get("YB")
    rest = [i for i in cone if i is not node]
    while rest:
        nxt = next((i for i in rest if i.conn.get("A") == net), None)
        if nxt is None:
            raise CheckFailed(f"the carry stage's inverters do not chain from {node.name}")
        out.append(nxt)
        rest.remove(nxt)
        net = nxt.conn["Y"]
    return out


# ----------------------------------------------------------------------------- the column
def _pow2(j: int) -> bool:
    return j & (j - 1) == 0


def carry_source(j: int) -> int:
    """The block boundary whose carry selects C{4j} (module docstring)."""
    if j < 1:
        raise ValueError("carry source of boundary 0")
    return j // 2 if _pow2(j) else j - (j & -j)


def carry_name(j: int) -> str:
    return f"C{BLOCK_BITS * j}"


def pair_name(i: int, j: int, v: int) -> str:
    """The pair of blocks i .. j-1 for carry-in v: the block's own outputs for one block."""
    return f"G{i}_{v}" if j == i + 1 else f"P{i}_{j}_{v}"


@dataclass(frozen=True)
class ColumnStage:
    """One select of the carry column: out = sel ? d1 : d0, drawn in column slice ``at``."""

    out: str
    sel: str
    d0: str
    d1: str
    at: int


def column_stages(m: int) -> list[ColumnStage]:
    """Every select of the carry column of ``m`` blocks, in dependency order."""
    if m < 1:
        raise UserError("a macro has at least one block")
    stages: list[ColumnStage] = []
    made: set[str] = set()

    def pair(i: int, j: int) -> None:
        if j == i + 1 or pair_name(i, j, 0) in made:
            return
        h = (i + j) // 2
        pair(i, h)
        pair(h, j)
        for v in (0, 1):
            stages.append(ColumnStage(pair_name(i, j, v), pair_name(i, h, v), pair_name(h, j, 0),
                                      pair_name(h, j, 1), j - 1))
            made.add(pair_name(i, j, v))

    for j in range(1, m + 1):
        i = carry_source(j)
        if j - i > 1 and (j - i) & (j - i - 1):
            raise AssertionError(f"range {i}..{j} is not a power of two")
        pair(i, j)
        stages.append(ColumnStage(carry_name(j), carry_name(i), pair_name(i, j, 0),
                                  pair_name(i, j, 1), j - 1))
    return stages


@dataclass
class Design:
    """A macro's logic: style, blocks, the block netlist, the stage and the column."""

    name: str
    style: str
    blocks: int
    block: SliceNetlist
    stage: Stage
    stages: list[ColumnStage] = field(default_factory=list)

    @property
    def bits(self) -> int:
        return BLOCK_BITS * self.blocks


def design(name: str, style: str, bits: int) -> Design:
    """Map and prove the block, split off its stage, plan the column (no layout)."""
    if bits % BLOCK_BITS or bits < 2 * BLOCK_BITS:
        raise UserError(f"{name}: a conditional-sum macro has a multiple of {BLOCK_BITS} "
                        f"bits, {2 * BLOCK_BITS} or more (got {bits})")
    block, stage = split_block(block_mapping(style))
    return Design(name, style, bits // BLOCK_BITS, block, stage, column_stages(bits // BLOCK_BITS))


def seam_ports(k: int) -> dict[str, str]:
    """The block's ports on its seam to the carry column by their names in the macro at
    block ``k``: the carry-in ``C{4k}``, the pair ``G{k}_0`` / ``G{k}_1``."""
    return {BLOCK_CI: carry_name(k), BLOCK_G[0]: pair_name(k, k + 1, 0),
            BLOCK_G[1]: pair_name(k, k + 1, 1)}


def block_ports(block: SliceNetlist, k: int) -> dict[str, str]:
    """Every port of the block by its name in the macro at block ``k``: ``seam_ports``,
    and A0 .. A3, B*, S* shifted to the block's bits."""
    out = seam_ports(k)
    for p in block.ports:
        if p.side == "left":
            out[p.name] = f"{p.name[0]}{int(p.name[1:]) + BLOCK_BITS * k}"
    return out


def block_net(k: int, net: str) -> str:
    """A block-internal net of block k in the macro's flat netlist."""
    return f"b{k}_{net}"


def flat_netlist(d: Design) -> SliceNetlist:
    """Every block and stage in one netlist of the N-bit adder's ports (rows: bits)."""
    n = d.bits
    flat = SliceNetlist(d.name, n)
    ports = {p.name for p in d.block.ports}
    for k in range(d.blocks):
        base = BLOCK_BITS * k
        ren = block_ports(d.block, k)
        for inst in d.block.instances:
            conn = {pin: ren.get(net) or (net if net in ports else block_net(k, net))
                    for pin, net in inst.conn.items()}
            flat.add(Instance(f"b{k}_{inst.name}", inst.cell, base + inst.row, conn, inst.note))
    for s in d.stages:
        row = BLOCK_BITS * s.at + BLOCK_BITS - 1
        for inst in d.stage.instances(f"s_{s.out}", s.sel, s.d0, s.d1, s.out, (row, row)):
            flat.add(inst)
    for i in range(n):
        flat.ports += [Port(f"A{i}", "input", "left", i), Port(f"B{i}", "input", "left", i),
                       Port(f"S{i}", "output", "left", i)]
    flat.ports += [Port("C0", "input", "bottom", -1), Port(f"C{n}", "output", "top", n)]
    flat.validate()
    return flat
