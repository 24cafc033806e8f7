"""Map a BDD of the adder onto leaf cells, by style (nmos, tg, hybrid), into bit rows.

Mapping (paper sections 3-7):
* every non-literal BDD node is a pass node: its variable drives the select, its 0/1
  children the data inputs; literal children are the input signals themselves, constant
  children come from a tie cell in the row;
* a complement edge is an inverter: ``umpa_rinv_x1`` (with keeper) on an NMOS pass node,
  ``umpa_inv_x1`` on a full-swing signal;
* a carry-select node (its variable is an intermediate carry such as C2), and any node
  that would make a chain of pass nodes longer than SERIES_MAX (the keeper at the chain's
  end must be overpowered), gets restoring inverters on both data inputs -- the paper's "inverter before the carry-propagating node"
  (section 7.1): the late select then switches strongly driven data -- and its output
  polarity flips;
* every output and every intermediate variable leaves through at least one restoring
  inverter (two when the polarity needs it), x2 where it drives many selects;
* select inverters (``slices/cellplan.py``): per BDD level (select variable) and row,
  across both styles, either every node carries its own inside its cell (N1, N2 for two
  NMOS nodes, N1B / C1B with the node's output inverter, C1) or one shared
  ``umpa_inv_x1`` of that variable in that row drives the complement of every node,
  which then takes the cell with SB as a pin (N1SB, N2SB, N1BSB, C1SB).  The
  inverter-inside cells win only where they are narrower (a tie goes to the shared
  inverter) or faster: on a late carry (C0 or an intermediate carry) selecting TG nodes,
  whose select pair must both arrive before the gate conducts, and where one x1 inverter
  would drive every node's SB pair and the wire between them.  There each node is a C1
  and its output inverter a cell of its own.  Measured (`umpassadder sim`, tt, all 512
  vectors, RC): csa4_tg worst delay 2779 ps shared -> 2402 ps inside (C0->C4 1380 ->
  1245 ps, energy 5.76 -> 5.64 pJ, area 738.9 -> 746.5 um^2); csa4_hybrid 2843 -> 2600
  ps (C0->C4 1927 -> 1860 ps, area 822.7 -> 837.9 um^2).  Merging the node with its
  output inverter (C1B) there was worse: csa4_tg 2393 ps at 799.8 um^2, csa4_hybrid
  2958 ps.  Not on NMOS nodes: csa4_nmos with its late selects inside went from 2629 to
  2942 ps (C0->C4 1809 -> 1745 ps, energy +6 %), an NMOS node's SB drives one device
  only.  The input selects stay shared even where inside would be faster (csa4_tg with
  every select inside: 2254 ps, but 868.4 um^2, +16 % area, and C0->C4 1252 ps, no
  faster than with the late carries inside).  ``NodeChoice.cell`` / ``cell_reason``
  record it, with the widths compared and the shared inverter's net (the build's choices
  report, reports/choices/<slice>.md).

Hybrid style (paper section 4): per node, in this order:
1. select path critical (the select is a carry: C0 or an intermediate variable, which
   arrive last)      -> TG (its select drives a gate directly, no inverter on the path);
2. pass path critical (the node sits in a series chain of 3 or more pass nodes) -> NMOS
   (one device per path, lower series RC);
3. large load (capacitance on its output >= LOAD_LARGE_FF, from the pin capacitances of
   our characterised Liberty) -> TG;
4. otherwise NMOS (fewer devices).
``Mapping.choices`` keeps the reason per node so ``build`` can print it.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from umpassadder.errors import UserError
from umpassadder.logic.adder import adder
from umpassadder.logic.bdd import Diagram, Edge
from umpassadder.logic.switchnet import Network
from umpassadder.slices.cellplan import SB_PLANS, plan_cells
from umpassadder.slices.netlist import Instance, Port, SliceNetlist

STYLES = ("nmos", "tg", "hybrid")
LOAD_LARGE_FF = 12.0
SERIES_LONG = 3
# Longest chain of pass nodes between restoring points.  Each chain ends in a restoring
# inverter whose keeper (pfet w 0.42 l 1) the chain must overpower when it pulls low: with
# 8 NMOS pass nodes in series (ripple4, no restore) the keeper won and 36 of 560 vectors
# of ripple4_nmos failed at tt (measured by `umpassadder sim`); 4 in series pull through.
SERIES_MAX = 4
FANOUT_X2 = 4


def pin_cap_ff() -> dict[str, float]:
    """Pin capacitances (fF) of the hybrid rule's load model, from our characterised
    typical Liberty: a pass node's data input (umpa_n1sb D0, also the node's own output
    diffusion, which has the same contact), a restoring inverter's input, a select."""
    from umpassadder.cells.pincaps import cap_ff
    d = cap_ff("umpa_n1sb", "D0")
    return {"S": cap_ff("umpa_n1sb", "S"), "D": d, "A_rinv": cap_ff("umpa_rinv_x1", "A"),
            "A_inv": cap_ff("umpa_inv_x1", "A"), "out": d}


@dataclass
class NodeChoice:
    node: int
    var: str
    row: int
    style: str
    reason: str
    series: int
    load_ff: float
    cell: str = ""            # which cell draws it (n1, n1sb, n1b, pair, c1, c1sb, c1b)
    cell_reason: str = ""     # why: the widths compared


@dataclass
class _Pass:
    node: int
    var: str
    style: str
    d0: str
    d1: str
    out: str
    row: int


@dataclass
class _Inv:
    kind: str          # rinv | inv
    a: str
    y: str
    row: int
    drive: int = 1


@dataclass
class Mapping:
    netlist: SliceNetlist
    network: Network
    choices: list[NodeChoice] = field(default_factory=list)

    def choice_table(self) -> str:
        lines = ["node  var   row style reason                                   series load_fF cell  why"]
        for c in self.choices:
            lines.append(f"n{c.node:<4} {c.var:<5} {c.row:>3} {c.style:<5} {c.reason:<40} {c.series:>6} "
                         f"{c.load_ff:7.1f} {c.cell:<5} {c.cell_reason}")
        return "\n".join(lines)


def _bit(var: str) -> int:
    digits = "".join(ch for ch in var[1:] if ch.isdigit() or ch == "_").split("_")[0]
    return int(digits) if digits else 0


def map_diagram(d: Diagram, style: str, name: str, carry_in_with_data: bool = False) -> Mapping:
    """Map ``d`` onto leaf cells in ``style`` (module docstring).  ``carry_in_with_data``:
    a node selected by C0 sits in the row of its data, as a carry-select node does (the
    conditional-sum block, where C0 selects every output last: each sum's select stands
    in that sum's row); otherwise in row 0, C0's own."""
    if style not in STYLES:
        raise UserError(f"unknown style {style!r} (choose {', '.join(STYLES)})")
    n = d.n
    add = adder(n)
    ivars = set(d.intermediate_vars)
    late = ivars | {"C0"}
    nodes = {nd.id: nd for nd in d.nodes()}
    passn = {i: nd for i, nd in nodes.items() if not nd.is_literal}

    # ---- rows: the bit of the node's variable; carry-select nodes sit with their data
    row: dict[int, int] = {}

    def node_row(i: int) -> int:
        if i in row:
            return row[i]
        nd = passn[i]
        if nd.var in ivars or (carry_in_with_data and nd.var == "C0"):
            kids = [e >> 1 for e in (nd.lo, nd.hi) if (e >> 1) in passn]
            r = max((node_row(k) for k in kids), default=_bit(nd.var))
        else:
            r = min(_bit(nd.var), n - 1)
        row[i] = r
        return r

    for i in passn:
        node_row(i)

    # ---- restoring points: carry-select nodes, and wherever a chain of pass nodes would
    # grow past SERIES_MAX (the node then restores its data inputs, like a carry-select node)
    carry_select = {i for i, nd in passn.items() if nd.var in ivars}
    below: dict[int, int] = {}

    def chain_below(i: int) -> int:
        """Pass nodes in series from a restoring point or input up to and including i."""
        if i not in below:
            nd = passn[i]
            best = 0
            for e in (nd.lo, nd.hi):
                k = e >> 1
                if k in passn and not (e & 1):
                    best = max(best, chain_below(k))
            if i not in carry_select and best + 1 > SERIES_MAX:
                carry_select.add(i)
            below[i] = 1 if i in carry_select else best + 1
        return below[i]

    for i in sorted(passn):
        chain_below(i)

    def chain_in(i: int) -> int:
        nd = passn[i]
        best = 0
        if i not in carry_select:
            for e in (nd.lo, nd.hi):
                k = e >> 1
                if k in passn and not (e & 1):
                    best = max(best, chain_in(k))
        return best + 1

    parents: dict[int, list[tuple[int, bool]]] = {}
    for i, nd in passn.items():
        for e in (nd.lo, nd.hi):
            if (e >> 1) in passn:
                parents.setdefault(e >> 1, []).append((i, bool(e & 1)))

    def chain_out(i: int) -> int:
        best = 0
        for p, comp in parents.get(i, []):
            if not comp and p not in carry_select:
                best = max(best, chain_out(p))
        return best + 1

    root_nodes = {e >> 1 for e in d.roots.values()}

    caps = pin_cap_ff() if style == "hybrid" else {}

    def load_ff(i: int) -> float:
        if not caps:
            return 0.0
        c = 0.0
        for p, comp in parents.get(i, []):
            c += caps["A_rinv"] if (comp or p in carry_select) else caps["D"]
        if i in root_nodes:
            c += caps["A_rinv"] + caps["out"]
        return c + caps["out"]

    choices: list[NodeChoice] = []
    node_style: dict[int, str] = {}
    for i in sorted(passn):
        nd = passn[i]
        series = chain_in(i) + chain_out(i) - 1
        load = load_ff(i)
        if style != "hybrid":
            st, why = style, f"style {style}"
        elif nd.var in late:
            st, why = "tg", f"select {nd.var} is a late carry: select path critical"
        elif series >= SERIES_LONG:
            st, why = "nmos", f"{series} pass nodes in series: pass path critical"
        elif load >= LOAD_LARGE_FF:
            st, why = "tg", f"load {load:.1f} fF >= {LOAD_LARGE_FF:.0f} fF"
        else:
            st, why = "nmos", "short chain, small load: fewer devices"
        node_style[i] = st
        choices.append(NodeChoice(i, nd.var, row[i], st, why, series, load))

    # ---- signals
    passes: list[_Pass] = []
    invs: list[_Inv] = []
    ties: dict[tuple[int, int], str] = {}
    inv_of: dict[str, str] = {}
    reduced: set[str] = set()
    net_row: dict[str, int] = {}
    flip: dict[int, int] = {}
    out_net: dict[int, str] = {}

    def tie(v: int, r: int) -> str:
        key = (r, v)
        if key not in ties:
            ties[key] = f"{'HI' if v else 'LO'}{r}"
        return ties[key]

    def inverter(src: str, r: int) -> str:
        if src not in inv_of:
            y = f"{src}_b"
            invs.append(_Inv("rinv" if src in reduced else "inv", src, y, r))
            inv_of[src] = y
            net_row[y] = r
        return inv_of[src]

    def build_node(i: int) -> None:
        if i in out_net:
            return
        nd = passn[i]
        r = row[i]
        if i in carry_select:
            d0, d1 = get(nd.lo, 1, r, force_restore=True), get(nd.hi, 1, r, force_restore=True)
            flip[i] = 1
        else:
            d0, d1 = get(nd.lo, 0, r), get(nd.hi, 0, r)
            flip[i] = 0
        out = f"n{i}"
        out_net[i] = out
        net_row[out] = r
        # an NMOS node loses a Vth; a TG node passes whatever level its data has
        if node_style[i] == "nmos" or d0 in reduced or d1 in reduced:
            reduced.add(out)
        passes.append(_Pass(i, nd.var, node_style[i], d0, d1, out, r))

    def get(e: Edge, q: int, r: int, force_restore: bool = False) -> str:
        """A net carrying f(e) xor q."""
        nid, c = e >> 1, e & 1
        if nid == 0:
            return tie(1 ^ c ^ q, r)
        nd = nodes[nid]
        if nd.is_literal:
            src = nd.var
            return inverter(src, r) if (c ^ q) else src
        build_node(nid)
        src = out_net[nid]
        want = c ^ q
        if flip[nid] == want and not force_restore:
            return src
        if flip[nid] == want:       # restore and keep polarity: two inverters
            return inverter(inverter(src, r), r)
        return inverter(src, r)

    for i in sorted(passn):
        build_node(i)

    final: dict[str, str] = {}
    for o in list(add.outputs) + [x for x in d.intermediate_vars]:
        e = d.roots[o]
        nid = e >> 1
        r = min(_bit(o), n - 1) if o in add.outputs else row.get(nid, 0)
        if o in add.outputs and o.startswith("S"):
            r = int(o[1:])
        raw = get(e, 1, r)              # carries !o: one more inverter gives o
        fan = sum(1 for nd in passn.values() if nd.var == o)
        drive = 2 if (fan >= FANOUT_X2 or o == f"C{n}") else 1
        kind = "rinv" if (raw in reduced or drive > 1) else "inv"
        invs.append(_Inv(kind, raw, o, r, drive))
        final[o] = o
    return _assemble(name, d, add, passes, invs, ties, choices, final, late)


def _assemble(name: str, d: Diagram, add, passes: list[_Pass], invs: list[_Inv],  # type: ignore[no-untyped-def]
              ties: dict[tuple[int, int], str], choices: list[NodeChoice],
              final: dict[str, str], late: set[str]) -> Mapping:
    n = d.n
    nl = SliceNetlist(name, n)
    net = Network(name, list(add.inputs))
    loads: dict[str, list[str]] = {}
    for p in passes:
        for s in (p.d0, p.d1, p.var):
            loads.setdefault(s, []).append(f"p{p.node}")
    for v in invs:
        loads.setdefault(v.a, []).append(f"i{v.y}")
    merged: set[str] = set()
    cells_of, why, groups = plan_cells(passes, invs, loads, set(final.values()), late)
    shared: dict[tuple[int, str], str] = {}        # (row, select) -> its shared complement
    outs = {v.y for v in invs}
    for g in groups:
        if not g.shared:
            continue
        sb = g.sb_net
        if sb is None:
            sb = f"{g.var}_b" if g.row == _home_row(g.var, n) else f"{g.var}_b{g.row}"
            if sb in outs:              # the variable's data inverter stands in another row
                sb = f"{g.var}_b{g.row}"
            invs.append(_Inv("inv", g.var, sb, g.row))
            outs.add(sb)
        shared[(g.row, g.var)] = sb
    for c in choices:
        if c.node in cells_of:
            c.cell = cells_of[c.node]
            sb = shared.get((c.row, c.var))
            c.cell_reason = why[c.node] + (f"; SB from {sb}" if sb and c.cell in SB_PLANS else "")
    inv_by_out = {v.a: v for v in invs if v.drive == 1}
    for p in passes:
        plan = cells_of[p.node]
        kind = "nmos" if p.style == "nmos" else "tg"
        sbp = {"SB": shared[(p.row, p.var)]} if plan in SB_PLANS else {}
        if plan in ("n1b", "c1b", "n1bsb"):
            inv = inv_by_out[p.out]
            nl.add(Instance(f"x{p.node}b", f"umpa_{plan}", p.row,
                            {"S": p.var, **sbp, "D0": p.d0, "D1": p.d1, "YB": inv.y},
                            note=f"node n{p.node} + output inverter"
                                 + (", shared select inverter" if sbp else "")))
            net.add(kind, name=f"p{p.node}", sel=p.var, d0=p.d0, d1=p.d1, out=p.out)
            net.add("rinv" if p.style == "nmos" else "inv", name=f"i{inv.y}", a=p.out, y=inv.y)
            merged.add(p.out)
        elif plan in ("n1sb", "c1sb"):
            nl.add(Instance(f"x{p.node}", f"umpa_{plan}", p.row,
                            {"S": p.var, **sbp, "D0": p.d0, "D1": p.d1,
                             "Y": p.out}, note=f"node n{p.node}, shared select inverter"))
            net.add(kind, name=f"p{p.node}", sel=p.var, d0=p.d0, d1=p.d1, out=p.out)
    singles = [p for p in passes if cells_of[p.node] in ("n1", "c1", "pair", "pairsb")]
    # N2 / N2SB: pair nodes of one style and one select variable in a row
    used: set[int] = set()
    for p in singles:
        if p.node in used:
            continue
        plan = cells_of[p.node]
        mate = next((q for q in singles if q.node not in used and q.node != p.node
                     and cells_of[q.node] == plan and q.var == p.var and q.style == p.style
                     and q.row == p.row), None) if plan in ("pair", "pairsb") else None
        kind = p.style
        if mate:
            used |= {p.node, mate.node}
            cell = "umpa_n2sb" if plan == "pairsb" else "umpa_n2"
            sbp = {"SB": shared[(p.row, p.var)]} if plan in SB_PLANS else {}
            nl.add(Instance(f"x{p.node}_{mate.node}", cell, p.row,
                            {"S": p.var, **sbp, "D00": p.d0, "D01": p.d1, "Y0": p.out,
                             "D10": mate.d0, "D11": mate.d1, "Y1": mate.out},
                            note=f"nodes n{p.node}, n{mate.node} on {p.var}"))
            for q in (p, mate):
                net.add(kind, name=f"p{q.node}", sel=q.var, d0=q.d0, d1=q.d1, out=q.out)
        else:
            if plan in ("pair", "pairsb"):
                raise AssertionError(f"n{p.node}: planned as a pair but has no mate")
            used.add(p.node)
            cell = "umpa_n1" if kind == "nmos" else "umpa_c1"
            nl.add(Instance(f"x{p.node}", cell, p.row,
                            {"S": p.var, "D0": p.d0, "D1": p.d1, "Y": p.out}, note=f"node n{p.node}"))
            net.add(kind, name=f"p{p.node}", sel=p.var, d0=p.d0, d1=p.d1, out=p.out)
    for v in invs:
        if v.a in merged:
            continue
        if v.kind == "rinv":
            cell = {1: "umpa_rinv_x1", 2: "umpa_rinv_x2", 4: "umpa_rinv_x4"}[v.drive]
        else:
            cell = "umpa_inv_x1"
        nl.add(Instance(f"i_{v.y}", cell, v.row, {"A": v.a, "Y": v.y}, note=f"inverter {v.a} -> {v.y}"))
        net.add(v.kind, name=f"i{v.y}", a=v.a, y=v.y)
    for (r, val), tnet in sorted(ties.items()):
        other = f"{'LO' if val else 'HI'}{r}"
        if any(i.cell == "umpa_tie" and i.row == r for i in nl.instances):
            continue
        hi = tnet if val else other
        lo = other if val else tnet
        nl.add(Instance(f"tie{r}", "umpa_tie", r, {"HI": hi, "LO": lo}, note="constants"))
        net.add("tiehi", name=f"tie1_{r}", y=hi)
        net.add("tielo", name=f"tie0_{r}", y=lo)
    for i in range(n):
        nl.ports += [Port(f"A{i}", "input", "left", i), Port(f"B{i}", "input", "left", i),
                     Port(f"S{i}", "output", "left", i)]
    nl.ports += [Port("C0", "input", "bottom", -1), Port(f"C{n}", "output", "top", n)]
    for o in add.outputs:
        net.outputs[o] = final[o]
    balance_rows(nl)
    return Mapping(nl, net, choices)


def _home_row(var: str, n: int) -> int:
    """The bit row a variable belongs to (its own select inverter is named ``<var>_b``)."""
    return min(_bit(var), n - 1)


def balance_rows(nl: SliceNetlist) -> None:
    """Even out the row widths: while the widest row is wider than the mean, move one of
    its cells to a neighbouring row, the cell with most nets in that row first.  Ports
    stay in their bit's row; vertical nets are routed on met2 anyway."""
    from umpassadder.slices.abstract import abstract

    def widths() -> list[int]:
        w = [0] * nl.rows
        for i in nl.instances:
            w[i.row] += abstract(i.cell).ncols
        return w

    target = -(-sum(widths()) // nl.rows)
    for _ in range(len(nl.instances) * nl.rows):
        w = widths()
        src = max(range(nl.rows), key=lambda r: (w[r], -r))
        if w[src] <= target:
            break
        best = None
        for dst in (src - 1, src + 1):
            if not 0 <= dst < nl.rows:
                continue
            nets_dst = {n for i in nl.instances if i.row == dst for n in i.conn.values()}
            nets_dst |= {p.name for p in nl.ports if p.row == dst}
            port_nets = {p.name for p in nl.ports if p.row == src}
            for inst in nl.instances:
                if inst.row != src:
                    continue
                cw = abstract(inst.cell).ncols
                if w[dst] + cw >= w[src]:
                    continue
                # cells on a port of their row move last; then most nets shared with dst
                score = (not (port_nets & set(inst.conn.values())),
                         sum(1 for n in inst.conn.values() if n in nets_dst), -w[dst], -cw, inst.name)
                if best is None or score > best[0]:
                    best = (score, inst, dst)
        if best is None:
            break
        best[1].row = best[2]
